import pytest

from model import blocks

# ngspice log lines around an operating point, as the offset bench prints them
LOGS = {
    "singular_in_gmin_stepping": 'Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node n.xcmp.xm38.nsg13_lv_nmos#NOI\n\nNote: Dynamic gmin stepping completed\n\nInitial Transient Solution\n--------------------------\nresidual_mv = 0.05\n',
    "singular_before_gmin_stepping": 'Warning: singular matrix:  check node n.xcmp.xm33.nsg13_lv_nmos#NOI\n\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nInitial Transient Solution\nresidual_mv = 0.05\n',
    "singular_stepping_failed": 'Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node botn\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\nresidual_mv = 0.05\n',
    "singular_in_transient": 'Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nInitial Transient Solution\nWarning: singular matrix:  check node topp\nReset re-loads circuit\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nresidual_mv = 0.05\n',
}


@pytest.mark.parametrize("name", ["singular_in_gmin_stepping", "singular_before_gmin_stepping"])
def test_singular_matrix_that_stepping_recovers_passes(name):
    assert blocks.first_failure(LOGS[name]) is None


@pytest.mark.parametrize("name, node", [("singular_stepping_failed", "botn"),
                                        ("singular_in_transient", "topp")])
def test_singular_matrix_left_standing_fails(name, node):
    failure = blocks.first_failure(LOGS[name])
    assert failure is not None and node in failure


def test_timestep_too_small_fails():
    assert "timestep too small" in blocks.first_failure("Note: Starting dynamic gmin stepping\n"
                                                         "Note: Dynamic gmin stepping completed\n"
                                                         "Error: Transient op failed, timestep too small\n")

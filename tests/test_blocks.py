import os

import pytest

from model import blocks

CASES = os.path.join(os.path.dirname(__file__), "cases", "logs")


def read(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


@pytest.mark.parametrize("name", ["singular_in_gmin_stepping.log", "singular_before_gmin_stepping.log"])
def test_singular_matrix_that_stepping_recovers_passes(name):
    assert blocks.first_failure(read(name)) is None


@pytest.mark.parametrize("name, node", [("singular_stepping_failed.log", "botn"),
                                        ("singular_in_transient.log", "topp")])
def test_singular_matrix_left_standing_fails(name, node):
    failure = blocks.first_failure(read(name))
    assert failure is not None and node in failure


def test_timestep_too_small_fails():
    assert "timestep too small" in blocks.first_failure("Note: Starting dynamic gmin stepping\n"
                                                         "Note: Dynamic gmin stepping completed\n"
                                                         "Error: Transient op failed, timestep too small\n")

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=1u pre_layout=0
X3 a b cap_cmim l=7u w=7u
C0 a vss 1.5f
.ends
"""


def devices(text):
    return [line.split() for line in text if line.startswith("Xm")]


def parameter(words, name):
    return merge_fingers.number(next(word.split("=")[1] for word in words if word.startswith(name + "=")))


def test_parallel_fingers_merge_with_their_areas():
    text, fingers, count = merge_fingers.merge(NETLIST.splitlines(True))
    assert (fingers, count) == (3, 2)
    merged = [words for words in devices(text) if parameter(words, "l") == pytest.approx(0.5e-6)]
    assert len(merged) == 1
    words = merged[0]
    assert words[1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert parameter(words, "w") == pytest.approx(4e-6)
    assert parameter(words, "ng") == 2
    # X1 is drawn b to a, so its source area 0.38p joins a's 0.38p on the drain side
    assert parameter(words, "ad") == pytest.approx(0.76e-12)
    assert parameter(words, "as") == pytest.approx(1.06e-12)
    assert parameter(words, "ps") == pytest.approx(7.06e-6)


def test_another_length_stays_apart():
    text, _, _ = merge_fingers.merge(NETLIST.splitlines(True))
    longer = [words for words in devices(text) if parameter(words, "l") == pytest.approx(1e-6)]
    assert len(longer) == 1 and parameter(longer[0], "w") == pytest.approx(1e-6)


def test_capacitors_kept_and_devices_inside_the_cell():
    text, _, _ = merge_fingers.merge(NETLIST.splitlines(True))
    assert "X3 a b cap_cmim l=7u w=7u" in text
    assert "C0 a vss 1.5f" in text
    assert text.index(".ends") > max(text.index(" ".join(words)) for words in devices(text))


def test_other_gate_or_bulk_not_merged():
    netlist = NETLIST.replace("X1 b g a vss", "X1 b h a vss")
    _, fingers, count = merge_fingers.merge(netlist.splitlines(True))
    assert (fingers, count) == (3, 3)


@pytest.mark.parametrize("netlist", [
    "",
    ".subckt cell a\nX0 a g b vss sg13_lv_nmos w=2u l=0.5u\n",
    ".subckt cell a\nX0 a g b vss sg13_lv_nmos w=2u\n.ends\n",
    ".subckt cell a\nX0 a g b vss sg13_lv_nmos w=two l=0.5u\n.ends\n",
    ".subckt cell a\nC0 a 0 1f\n.ends\n",
])
def test_garbled_netlists_fail(netlist):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(netlist.splitlines(True))


def test_missing_file_fails(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 2
    assert "can't read" in capsys.readouterr().err

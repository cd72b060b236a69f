import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import rules  # noqa: E402

DBU = 0.001
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def um(value):
    return round(value / DBU)


def box(x1, y1, x2, y2):
    return db.Box(um(x1), um(y1), um(x2), um(y2))


def write(tmp_path, shapes, name="case.gds"):
    """A one-cell GDS from (layer, box) pairs."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("top")
    for layer, shape in shapes:
        cell.shapes(layout.layer(*layer)).insert(shape)
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def counts(path, top=None):
    return {result.rule: result.count for result in rules.check(path, top)}


# substrate ties and n+ areas

def tie(x, y):
    """A 1 um ptap with its lower left corner at x, y."""
    return [(rules.ACTIV, box(x, y, x + 1, y + 1)), (rules.PSD, box(x - 0.1, y - 0.1, x + 1.1, y + 1.1))]


def nplus(x, y, width=1.0):
    return [(rules.ACTIV, box(x, y, x + width, y + 1))]


@pytest.mark.parametrize("gap, failing", [(19.9, 0), (20.1, 1)])
def test_latchup_at_the_limit(tmp_path, gap, failing):
    # the tie ends at x = 1, so the area's far edge lies gap um from it
    path = write(tmp_path, tie(0, 0) + nplus(gap, 0))
    assert counts(path)["LU.b"] == failing


def test_latchup_diagonal_is_euclidean(tmp_path):
    # far corner 14 um from the tie's corner (1, 1) along each axis is 19.80 um away, 14.28 um is 20.19 um
    inside = write(tmp_path, tie(0, 0) + [(rules.ACTIV, box(14.8, 14.8, 15, 15))], "inside.gds")
    outside = write(tmp_path, tie(0, 0) + [(rules.ACTIV, box(15.08, 15.08, 15.28, 15.28))], "outside.gds")
    assert counts(inside)["LU.b"] == 0
    assert counts(outside)["LU.b"] == 1


def test_latchup_every_part_counts(tmp_path):
    # a long n+ strip starting beside the tie still fails at its far end
    path = write(tmp_path, tie(0, 0) + nplus(1.5, 0, 25))
    assert counts(path)["LU.b"] == 1


@pytest.mark.parametrize("order", [0, 1])
def test_latchup_worst_of_two_areas_either_order(tmp_path, order):
    near = nplus(10, 0)
    far = nplus(30, 0)
    areas = near + far if order == 0 else far + near
    path = write(tmp_path, tie(0, 0) + areas)
    [result] = [r for r in rules.check(path) if r.rule == "LU.b"]
    assert result.count == 1
    assert "worst 30.000 um" in result.worst


@pytest.mark.parametrize("side", [-1, 1])
def test_latchup_nearest_of_two_ties_either_side(tmp_path, side):
    # ties 25 um left and 15 um right of the area, or mirrored
    area = nplus(0, 0)
    ties = tie(-26, 0) + tie(16, 0) if side > 0 else tie(-16, 0) + tie(26, 0)
    path = write(tmp_path, ties + area)
    assert counts(path)["LU.b"] == 0


def test_latchup_tie_in_nwell_does_not_count(tmp_path):
    well = [(rules.NWELL, box(-1, -1, 2, 2))]
    path = write(tmp_path, tie(0, 0) + well + nplus(5, 0))
    assert counts(path)["LU.b"] == 1


def test_latchup_tie_under_pwell_block_does_not_count(tmp_path):
    block = [(rules.PWELL_BLOCK, box(-1, -1, 2, 2))]
    path = write(tmp_path, tie(0, 0) + block + nplus(5, 0))
    assert counts(path)["LU.b"] == 1


def test_latchup_n_plus_in_nwell_is_not_checked(tmp_path):
    well = [(rules.NWELL, box(49, -1, 52, 2))]
    path = write(tmp_path, tie(0, 0) + well + nplus(50, 0))
    assert counts(path)["LU.b"] == 0


def test_latchup_n_plus_drawn_with_nsd_counts(tmp_path):
    area = nplus(30, 0) + [((7, 0), box(29.9, -0.1, 31.1, 1.1))]
    path = write(tmp_path, tie(0, 0) + area)
    assert counts(path)["LU.b"] == 1


def test_latchup_activ_under_nsd_block_is_not_n_plus(tmp_path):
    area = nplus(30, 0) + [(rules.NSD_BLOCK, box(29.9, -0.1, 31.1, 1.1))]
    path = write(tmp_path, tie(0, 0) + area)
    assert counts(path)["LU.b"] == 0


def test_latchup_without_any_tie(tmp_path):
    path = write(tmp_path, nplus(0, 0))
    [result] = [r for r in rules.check(path) if r.rule == "LU.b"]
    assert result.count == 1
    assert "no substrate tie" in result.worst


# wide metal spacing

def lines(layer, width, space, run, neighbour_width=0.2):
    """A line of the given width and a neighbour above it, overlapping over run um."""
    return [(layer, box(0, 0, run, width)), (layer, box(0, width + space, run, width + space + neighbour_width))]


@pytest.mark.parametrize("space, failing", [(0.215, 1), (0.225, 0)])
def test_metal1_space_at_the_limit(tmp_path, space, failing):
    path = write(tmp_path, lines(METAL1, 0.5, space, 2))
    assert counts(path)["M1.e"] == failing


@pytest.mark.parametrize("width, failing", [(0.3, 0), (0.31, 1)])
def test_metal1_width_at_the_limit(tmp_path, width, failing):
    path = write(tmp_path, lines(METAL1, width, 0.2, 2))
    assert counts(path)["M1.e"] == failing


@pytest.mark.parametrize("run, failing", [(1.0, 0), (1.01, 1)])
def test_metal1_run_at_the_limit(tmp_path, run, failing):
    path = write(tmp_path, lines(METAL1, 0.5, 0.2, run))
    assert counts(path)["M1.e"] == failing


def test_narrow_lines_are_not_flagged(tmp_path):
    # both 0.2 um, legal at 0.18 um, so the wide rule must stay silent
    path = write(tmp_path, lines(METAL1, 0.2, 0.19, 5) + lines(METAL3, 0.3, 0.22, 5))
    found = counts(path)
    assert found["M1.e"] == 0 and found["M3.e"] == 0


@pytest.mark.parametrize("order", [0, 1])
def test_wide_line_on_either_side(tmp_path, order):
    # the wide line below or above its narrow neighbour, shapes written in either order
    wide = (METAL3, box(0, 0, 3, 0.5))
    narrow = (METAL3, box(0, -0.43, 3, -0.23)) if order else (METAL3, box(0, 0.73, 3, 0.93))
    path = write(tmp_path, [wide, narrow] if order else [narrow, wide])
    [result] = [r for r in rules.check(path) if r.rule == "M3.e"]
    assert result.count == 1
    assert "worst space 0.230 um" in result.worst


@pytest.mark.parametrize("order", [0, 1])
def test_metal_worst_of_two_spaces_either_order(tmp_path, order):
    close = lines(METAL3, 0.5, 0.20, 2)
    far = [(layer, shape.moved(0, um(10))) for layer, shape in lines(METAL3, 0.5, 0.23, 2)]
    path = write(tmp_path, close + far if order == 0 else far + close)
    [result] = [r for r in rules.check(path) if r.rule == "M3.e"]
    assert result.count == 2
    assert "worst space 0.200 um" in result.worst


def test_two_wide_lines_count_once(tmp_path):
    path = write(tmp_path, lines(METAL3, 0.5, 0.2, 2, neighbour_width=0.5))
    assert counts(path)["M3.e"] == 1


def test_narrowed_line_checks_its_wide_part_only(tmp_path):
    # bottom edge straight, wide for 2 um then narrow for 3 um, a neighbour 0.2 um below
    line = db.Polygon([db.Point(0, 0), db.Point(0, um(0.5)), db.Point(um(2), um(0.5)),
                       db.Point(um(2), um(0.2)), db.Point(um(5), um(0.2)), db.Point(um(5), 0)])
    path = write(tmp_path, [(METAL1, line), (METAL1, box(0, -0.4, 5, -0.2))])
    assert counts(path)["M1.e"] == 1
    short = db.Polygon([db.Point(0, 0), db.Point(0, um(0.5)), db.Point(um(0.9), um(0.5)),
                        db.Point(um(0.9), um(0.2)), db.Point(um(5), um(0.2)), db.Point(um(5), 0)])
    path = write(tmp_path, [(METAL1, short), (METAL1, box(0, -0.4, 5, -0.2))], "short.gds")
    assert counts(path)["M1.e"] == 0


@pytest.mark.parametrize("space, width, run, failing", [
    (0.59, 10.5, 10.5, 1), (0.61, 10.5, 10.5, 0), (0.59, 10.0, 10.5, 0), (0.59, 10.5, 10.0, 0)])
def test_very_wide_metal(tmp_path, space, width, run, failing):
    path = write(tmp_path, lines(METAL3, width, space, run))
    found = counts(path)
    assert found["M3.f"] == failing
    assert found["M3.e"] == 0


@pytest.mark.parametrize("space, width, run, failing", [
    (4.9, 5.1, 51, 1), (5.1, 5.1, 51, 0), (4.9, 5.0, 51, 0), (4.9, 5.1, 50, 0)])
def test_topmetal2(tmp_path, space, width, run, failing):
    path = write(tmp_path, lines(TOPMETAL2, width, space, run, neighbour_width=2))
    assert counts(path)["TM2.bR"] == failing


def test_metal_in_a_child_cell_is_seen(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    for layer, shape in lines(METAL1, 0.5, 0.2, 2):
        child.shapes(layout.layer(*layer)).insert(shape)
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(um(100), um(100))))
    path = tmp_path / "hierarchy.gds"
    layout.write(str(path))
    assert counts(str(path))["M1.e"] == 1


# command line

def test_clean_file_exits_zero(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0) + nplus(5, 0) + lines(METAL1, 0.5, 0.3, 2))
    assert rules.main([path]) == 0
    output = capsys.readouterr().out.splitlines()
    assert output[-1] == "rules.violations = 0"
    assert len(output) == 1 + len(rules.WIDE_RULES) + 1


def test_violations_exit_one(tmp_path, capsys):
    path = write(tmp_path, nplus(0, 0) + lines(METAL1, 0.5, 0.2, 2))
    assert rules.main([path]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "rules.violations = 2"


def test_missing_file_exits_two(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "can't read" in capsys.readouterr().err


def test_garbled_file_exits_two(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    assert rules.main([str(path)]) == 2
    assert "error: rules:" in capsys.readouterr().err


def test_missing_top_cell_exits_two(tmp_path, capsys):
    path = write(tmp_path, nplus(0, 0))
    assert rules.main([path, "--top", "nocell"]) == 2
    assert "no cell nocell" in capsys.readouterr().err


def test_two_top_cells_need_a_name(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("first")
    layout.create_cell("second")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert rules.main([str(path)]) == 2
    assert "name one with --top" in capsys.readouterr().err

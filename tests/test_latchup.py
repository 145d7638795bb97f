import math
import re
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, Result, assert_fails

SCRIPT = ROOT / "layout" / "latchup.py"
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)


def write_layout(path, shapes, cell="core", children=()):
    """A GDS with boxes in um on (layer, datatype), and instances of child cells."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for name, child_shapes, displacement in children:
        child = layout.cell(name) if layout.has_cell(name) else layout.create_cell(name)
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(*displacement))))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2, overlap=0.1):
    """A ptap: Activ under a pSD that overlaps it."""
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - overlap, y1 - overlap, x2 + overlap, y2 + overlap))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def run_latchup(*args):
    completed = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT,
                               capture_output=True, text=True, timeout=120)
    return Result(completed)


def measure(tmp_path, shapes, **options):
    result = run_latchup(write_layout(tmp_path / "test.gds", shapes, **options), "core")
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["lu_b_max_um"]
    return result


# KNOWN DISTANCES

def test_area_inside_reach(tmp_path):
    # the far side at x = 17 lies 16 um from the tie's edge at x = 1
    result = measure(tmp_path, tie(0, 0, 1, 10) + nplus(15, 4, 17, 6))
    assert result.figures["lu_b_max_um"] == pytest.approx(16.0, abs=0.002)
    assert "from (15.000, 4.000) to (17.000, 6.000) um" in result.details[1]
    assert "farthest at (17.000" in result.details[1]


def test_area_just_outside_reach(tmp_path):
    result = measure(tmp_path, tie(0, 0, 1, 10) + nplus(15, 4, 21.1, 6))
    assert result.figures["lu_b_max_um"] == pytest.approx(20.1, abs=0.002)


def test_long_area_with_a_tie_at_one_end(tmp_path):
    # the near end abuts the tie, which the kit's rule accepts; the far end is 39 um away
    result = measure(tmp_path, tie(0, 0, 1, 1, overlap=0) + nplus(1, 0, 40, 1))
    assert result.figures["lu_b_max_um"] == pytest.approx(39.0, abs=0.002)
    assert "farthest at (40.000" in result.details[1]


def test_distance_is_euclidean(tmp_path):
    result = measure(tmp_path, tie(0, 0, 1, 1) + nplus(10, 10, 12, 12))
    assert result.figures["lu_b_max_um"] == pytest.approx(11 * math.sqrt(2), abs=0.002)


def test_farthest_point_inside_the_area(tmp_path):
    # a tie butted to one end of the strip and one 3 um past the other: the worst point is at
    # x = 17, on no corner and off the strip's middle
    shapes = tie(0, 0, 1, 1, overlap=0) + nplus(1, 0, 30, 1) + tie(33, 0, 34, 1)
    result = measure(tmp_path, shapes)
    assert result.figures["lu_b_max_um"] == pytest.approx(16.0, abs=0.002)
    farthest = re.search(r"farthest at \(([-0-9.]+), ([-0-9.]+)\)", result.details[1])
    assert float(farthest.group(1)) == pytest.approx(17.0, abs=0.002)


def test_area_that_is_no_rectangle(tmp_path):
    # an L of two strips with the tie beyond the end of the lower one
    shapes = tie(0, 0, 1, 1, overlap=0) + nplus(1, 0, 11, 1) + nplus(10, 1, 11, 21)
    result = measure(tmp_path, shapes)
    assert result.figures["lu_b_max_um"] == pytest.approx(math.hypot(10, 20), abs=0.002)
    assert "1 N+ areas" in result.details[0]


def test_butted_tie(tmp_path):
    # one Activ, pSD over its first 10 um: the rest is N+ up to 25 um from the tie
    result = measure(tmp_path, [(ACTIV, (0, 0, 35, 2)), (PSD, (-0.1, -0.1, 10, 2.1))])
    assert result.figures["lu_b_max_um"] == pytest.approx(25.0, abs=0.002)


@pytest.mark.parametrize("left, right, worst", [
    (17, 53.1, "from (10.000, 4.000) to (17.000, 6.000) um"),
    (13.1, 57, "from (43.000, 4.000) to (57.000, 6.000) um"),
])
def test_worst_area(tmp_path, left, right, worst):
    # one area 16 um and one 12.1 um from its own tie, in both orders
    shapes = tie(0, 0, 1, 10) + nplus(10, 4, left, 6) + tie(40, 0, 41, 10) + nplus(43, 4, right, 6)
    result = measure(tmp_path, shapes)
    assert result.figures["lu_b_max_um"] == pytest.approx(16.0, abs=0.002)
    assert worst in result.details[1]
    assert "2 N+ areas, 2 substrate ties" in result.details[0]


# WELLS AND HIERARCHY

def test_area_in_nwell_is_left_out(tmp_path):
    shapes = tie(0, 0, 1, 10) + nplus(5, 4, 7, 6)
    shapes += [(NWELL, (40, 0, 60, 20))] + nplus(45, 5, 50, 10)  # an ntap, far away
    result = measure(tmp_path, shapes)
    assert result.figures["lu_b_max_um"] == pytest.approx(6.0, abs=0.002)


def test_part_outside_nwell_counts(tmp_path):
    shapes = tie(0, 0, 1, 10) + [(NWELL, (24, 0, 40, 10))] + nplus(20, 4, 30, 6)
    result = measure(tmp_path, shapes)
    assert result.figures["lu_b_max_um"] == pytest.approx(23.0, abs=0.002)


def test_psd_in_nwell_is_no_tie(tmp_path):
    # a PMOS diffusion next to the area does not tie the substrate
    shapes = tie(0, 0, 1, 10) + nplus(20, 4, 22, 6)
    shapes += [(NWELL, (23, 0, 30, 10)), (ACTIV, (24, 4, 26, 6)), (PSD, (23.9, 3.9, 26.1, 6.1))]
    result = measure(tmp_path, shapes)
    assert result.figures["lu_b_max_um"] == pytest.approx(21.0, abs=0.002)


def test_other_layers_are_ignored(tmp_path):
    shapes = tie(0, 0, 1, 10) + nplus(15, 4, 17, 6) + [(METAL1, (0, 0, 40, 10))]
    result = measure(tmp_path, shapes)
    assert result.figures["lu_b_max_um"] == pytest.approx(16.0, abs=0.002)


def test_areas_in_child_cells(tmp_path):
    children = [("finger", nplus(0, 0, 2, 2), (15, 4)), ("finger", [], (30, 4))]
    result = measure(tmp_path, tie(0, 0, 1, 10), children=children)
    assert result.figures["lu_b_max_um"] == pytest.approx(31.0, abs=0.002)
    assert "2 N+ areas" in result.details[0]


# REFUSED INPUT

def test_missing_file(tmp_path):
    assert_fails(run_latchup(tmp_path / "none.gds", "core"), "none.gds: file not found")


def test_missing_cell(tmp_path):
    path = write_layout(tmp_path / "test.gds", tie(0, 0, 1, 10) + nplus(15, 4, 17, 6))
    assert_fails(run_latchup(path, "top"), "no cell 'top'")


def test_no_nplus_area(tmp_path):
    path = write_layout(tmp_path / "test.gds", tie(0, 0, 1, 10) + [(NWELL, (10, 0, 20, 10))] + nplus(12, 2, 14, 4))
    assert_fails(run_latchup(path, "core"), "no N+ area")


def test_no_tie(tmp_path):
    path = write_layout(tmp_path / "test.gds", nplus(15, 4, 17, 6))
    assert_fails(run_latchup(path, "core"), "no substrate tie")


def test_garbled_file(tmp_path):
    path = tmp_path / "test.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03garbage")
    assert_fails(run_latchup(path, "core"), "test.gds")


# SEVERAL BLOCKS

def test_each_block_and_the_largest(tmp_path):
    near = write_layout(tmp_path / "near.gds", tie(0, 0, 1, 10) + nplus(5, 4, 7, 6), cell="near")
    far = write_layout(tmp_path / "far.gds", tie(0, 0, 1, 10) + nplus(15, 4, 17, 6), cell="far")
    result = run_latchup(near, "near", far, "far")
    assert result.returncode == 0, result.stderr
    assert result.figures["lu_b_near_um"] == pytest.approx(6.0, abs=0.002)
    assert result.figures["lu_b_far_um"] == pytest.approx(16.0, abs=0.002)
    assert result.figures["lu_b_max_um"] == pytest.approx(16.0, abs=0.002)


def test_block_without_its_cell(tmp_path):
    path = write_layout(tmp_path / "test.gds", tie(0, 0, 1, 10) + nplus(15, 4, 17, 6))
    assert_fails(run_latchup(path, "core", path), "GDS CELL")


def test_block_named_twice(tmp_path):
    path = write_layout(tmp_path / "test.gds", tie(0, 0, 1, 10) + nplus(15, 4, 17, 6))
    assert_fails(run_latchup(path, "core", path, "core"), "named twice")


def test_one_block_failing_fails_all(tmp_path):
    good = write_layout(tmp_path / "good.gds", tie(0, 0, 1, 10) + nplus(5, 4, 7, 6), cell="good")
    assert_fails(run_latchup(good, "good", tmp_path / "none.gds", "none"), "none.gds: file not found")

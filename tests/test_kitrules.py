"""Known-answer tests of layout/kitrules.py on small drawn cases (written here, um units)."""
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import kitrules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def draw(path, shapes):
    """shapes: (layer, x1, y1, x2, y2) in um, inserted in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def measure_lu(path):
    layout, cell = kitrules.load(path)
    return kitrules.lu_b(layout, cell)


def test_lu_b_far_end_of_a_long_area(tmp_path):
    # tie 0..1 um; N+ from 10 to 25 um: its far end is 24 um from the tie
    path = draw(tmp_path / "far.gds", tie(0, 0, 1, 1) + [(ACTIV, 10, 0, 25, 1)])
    uncovered, reach = measure_lu(path)
    assert uncovered.count() == 1
    assert reach == pytest.approx(24.0, abs=0.05)


def test_lu_b_area_within_reach(tmp_path):
    path = draw(tmp_path / "near.gds", tie(0, 0, 1, 1) + [(ACTIV, 10, 0, 19, 1)])
    uncovered, reach = measure_lu(path)
    assert uncovered.is_empty()
    assert reach == pytest.approx(18.0, abs=0.05)


def test_lu_b_diagonal_distance_is_euclidean(tmp_path):
    # far corner of the N+ at (16, 16) from the tie's corner at (1, 1): 15 * sqrt(2) = 21.2 um
    path = draw(tmp_path / "diag.gds", tie(0, 0, 1, 1) + [(ACTIV, 15, 15, 16, 16)])
    uncovered, reach = measure_lu(path)
    assert uncovered.count() == 1
    assert reach == pytest.approx(21.21, abs=0.05)


def test_lu_b_ignores_n_plus_inside_nwell(tmp_path):
    path = draw(tmp_path / "ntap.gds", tie(0, 0, 1, 1) + [
        (ACTIV, 40, 0, 41, 1), (NWELL, 39, -1, 42, 2)])
    uncovered, reach = measure_lu(path)
    assert uncovered.is_empty()
    assert reach == 0.0


def test_lu_b_no_tie_at_all(tmp_path):
    path = draw(tmp_path / "none.gds", [(ACTIV, 0, 0, 1, 1)])
    uncovered, reach = measure_lu(path)
    assert uncovered.count() == 1
    assert reach == float("inf")


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_violation_found_in_either_order(tmp_path, order):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, 3, 0, 4, 1), (ACTIV, 30, 0, 31, 1)]
    path = draw(tmp_path / f"order{order}.gds", shapes[::order])
    uncovered, reach = measure_lu(path)
    assert uncovered.count() == 1
    assert uncovered.bbox().left == 30000
    assert reach == pytest.approx(30.0, abs=0.05)


def wide_pairs(path, name, space, wider, run):
    layout, cell = kitrules.load(path)
    return kitrules.wide_space(layout, cell, name, space, wider, run)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("gap, run, expected", [
    (0.22, 3.0, 1),   # under 0.24 um over a 3 um run
    (0.25, 3.0, 0),   # far enough
    (0.22, 0.8, 0),   # run not above 1 um
])
def test_metal2_beside_a_wide_line(tmp_path, order, gap, run, expected):
    shapes = [(METAL2, 0, 0, 0.5, 5), (METAL2, 0.5 + gap, 1, 0.7 + gap, 1 + run)]
    path = draw(tmp_path / "m2.gds", shapes[::order])
    assert wide_pairs(path, "Metal2", 0.24, 0.39, 1.0).count() == expected


def test_metal2_two_narrow_lines_are_not_measured(tmp_path):
    # 0.38 um is not wider than 0.39 um
    path = draw(tmp_path / "narrow.gds", [(METAL2, 0, 0, 0.38, 5), (METAL2, 0.6, 0, 0.8, 5)])
    assert wide_pairs(path, "Metal2", 0.24, 0.39, 1.0).count() == 0


@pytest.mark.parametrize("gap, expected", [(0.20, 1), (0.23, 0)])
def test_metal1_beside_a_wide_line(tmp_path, gap, expected):
    path = draw(tmp_path / "m1.gds", [(METAL1, 0, 0, 0.35, 4), (METAL1, 0.35 + gap, 0, 0.51 + gap, 4)])
    pairs = wide_pairs(path, "Metal1", 0.22, 0.30, 1.0)
    assert pairs.count() == expected
    if expected:
        assert next(pairs.each()).distance() * 0.001 == pytest.approx(gap, abs=0.001)


def test_metal2_very_wide_line_needs_0u6(tmp_path):
    path = draw(tmp_path / "vwide.gds", [(METAL2, 0, 0, 11, 12), (METAL2, 11.5, 0, 11.7, 12)])
    assert wide_pairs(path, "Metal2", 0.60, 10.0, 10.0).count() == 1
    assert wide_pairs(path, "Metal2", 0.24, 0.39, 1.0).count() == 0


def test_topmetal2_wide_line(tmp_path):
    path = draw(tmp_path / "tm2.gds", [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 10, 2, 12, 58)])
    assert wide_pairs(path, "TopMetal2", 5.0, 5.0, 50.0).count() == 1


def test_clean_case_exits_zero_and_violation_exits_one(tmp_path, capsys):
    clean = draw(tmp_path / "clean.gds", tie(0, 0, 1, 1) + [(ACTIV, 3, 0, 4, 1)])
    assert kitrules.main(["kitrules", clean]) == 0
    dirty = draw(tmp_path / "dirty.gds", tie(0, 0, 1, 1) + [
        (ACTIV, 3, 0, 4, 1), (METAL2, 0, 0, 0.5, 5), (METAL2, 0.7, 0, 0.9, 5)])
    assert kitrules.main(["kitrules", dirty]) == 1
    out = capsys.readouterr().out
    assert "Metal2 0.24 um beside lines wider than 0.39 um over more than 1 um: 1 violations" in out


def test_missing_input_fails(tmp_path):
    assert kitrules.main(["kitrules", str(tmp_path / "absent.gds")]) == 2


def test_garbled_input_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    assert kitrules.main(["kitrules", str(garbled)]) == 2


def test_named_cell_must_exist(tmp_path):
    path = draw(tmp_path / "named.gds", tie(0, 0, 1, 1))
    assert kitrules.main(["kitrules", path, "column"]) == 2

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)


def draw(tmp_path, boxes, name="case.gds"):
    """A one-cell GDS from (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return path


def figures(path):
    layout, cell = rules.load(path)
    return dict(rules.measure(layout, cell))


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


# LU.B
@pytest.mark.parametrize("gap, broken", [(18.5, 0), (19.5, 1)])
def test_nplus_beyond_20um_of_a_tie(tmp_path, gap, broken):
    # tie edge at x = 1, N+ from 1 + gap to 2 + gap, so its far side lies gap + 1 from the tie
    path = draw(tmp_path, tie(0, 0) + [(ACTIV, 1 + gap, 0, 2 + gap, 1)])
    assert figures(path)["lub_violations"] == broken


def test_the_far_end_of_a_long_nplus_strip_counts(tmp_path):
    # touches the tie's reach near one end only, so a whole-shape test would pass it
    path = draw(tmp_path, tie(0, 0) + [(ACTIV, 2, 0, 60, 1)])
    found = figures(path)
    assert found["lub_violations"] == 1
    assert found["lub_far_um2"] == pytest.approx(60 - 21, abs=0.2)


def test_reach_is_a_distance_not_a_square(tmp_path):
    # 14.9 um right and 14.9 um up of the tie's corner: inside a 20 um square, 21.1 um away
    path = draw(tmp_path, tie(0, 0) + [(ACTIV, 15.9, 15.9, 16.4, 16.4)])
    assert figures(path)["lub_violations"] == 1


def test_nplus_in_the_nwell_and_pplus_are_not_checked(tmp_path):
    path = draw(tmp_path, tie(0, 0) + [(ACTIV, 50, 0, 51, 1), (NWELL, 49, -1, 52, 2),
                                       (ACTIV, 80, 0, 81, 1), (PSD, 79.8, -0.2, 81.2, 1.2)])
    assert figures(path)["lub_violations"] == 0


def test_nplus_with_no_tie_at_all(tmp_path):
    assert figures(draw(tmp_path, [(ACTIV, 0, 0, 1, 1)]))["lub_violations"] == 1


# WIDE METAL SPACING
def pair(layer, width, space, run, narrow=0.2):
    """A wide line and a narrow neighbour above it, sharing a parallel run."""
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + narrow)]


@pytest.mark.parametrize("space, broken", [(0.21, 1), (0.22, 0)])
def test_metal1_beside_a_wide_line(tmp_path, space, broken):
    assert figures(draw(tmp_path, pair(M1, 0.5, space, 5.0)))["m1_wide_space_violations"] == broken


def test_metal1_at_the_width_or_a_short_run_is_not_wide(tmp_path):
    assert figures(draw(tmp_path, pair(M1, 0.3, 0.21, 5.0)))["m1_wide_space_violations"] == 0
    assert figures(draw(tmp_path, pair(M1, 0.305, 0.21, 5.0)))["m1_wide_space_violations"] == 1
    assert figures(draw(tmp_path, pair(M1, 0.5, 0.21, 1.0)))["m1_wide_space_violations"] == 0
    assert figures(draw(tmp_path, pair(M1, 0.5, 0.21, 1.01)))["m1_wide_space_violations"] == 1


@pytest.mark.parametrize("layer, space, broken", [(M2, 0.23, 1), (M2, 0.24, 0), (M1, 0.23, 0)])
def test_metal2_to_5_need_more_than_metal1(tmp_path, layer, space, broken):
    assert figures(draw(tmp_path, pair(layer, 0.45, space, 5.0)))["mn_wide_space_violations"] == broken


@pytest.mark.parametrize("space, run, broken", [(0.5, 12.0, 1), (0.6, 12.0, 0), (0.5, 9.0, 0)])
def test_very_wide_line(tmp_path, space, run, broken):
    found = figures(draw(tmp_path, pair(M3, 12.0, space, run, narrow=0.5)))
    assert found["mx_very_wide_space_violations"] == broken


@pytest.mark.parametrize("space, run, broken", [(4.9, 60.0, 1), (5.0, 60.0, 0), (4.9, 40.0, 0)])
def test_topmetal2(tmp_path, space, run, broken):
    found = figures(draw(tmp_path, pair(TM2, 6.0, space, run, narrow=2.0)))
    assert found["tm2_wide_space_violations"] == broken


# COMMAND
def test_command_exit_codes(tmp_path, capsys):
    clean = draw(tmp_path, tie(0, 0) + pair(M1, 0.5, 0.3, 5.0), "clean.gds")
    broken = draw(tmp_path, tie(0, 0) + pair(M1, 0.5, 0.2, 5.0), "broken.gds")
    assert rules.main([str(clean)]) == 0
    assert "m1_wide_space_violations = 0" in capsys.readouterr().out
    assert rules.main([str(broken)]) == 1


def test_missing_garbled_or_ambiguous_layout_fails(tmp_path):
    assert rules.main([str(tmp_path / "missing.gds")]) == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    assert rules.main([str(garbled)]) == 2
    layout = db.Layout()
    layout.create_cell("a")
    layout.create_cell("b")
    two = tmp_path / "two.gds"
    layout.write(str(two))
    assert rules.main([str(two)]) == 2
    assert rules.main([str(two), "--cell", "a"]) == 0
    assert rules.main([str(two), "--cell", "c"]) == 2

from pathlib import Path

import pytest

from nachain.tracks import (OFF_GRID, Grid, Pattern, Placement, TrackError, column_period,
                            count_points, format_um, parse_um, read_make_tracks)

CASES = Path(__file__).resolve().parent / "cases" / "pinaccess"

# Columns and rows as in tests/cases/pinaccess/make_tracks.tcl
LI1_X = 230
MET1_X = 170
ROW_Y = 170
PITCH_LI1 = 460
PITCH_MET1 = 340
PITCH_Y = 340
TRACKS = 100


def grid_from(tracks):
    columns = {layer: (Pattern(tracks[layer]["x_offset"], tracks[layer]["x_pitch"], TRACKS),)
               for layer in ("li1", "met1")}
    rows = tuple(Pattern(tracks[layer]["y_offset"], tracks[layer]["y_pitch"], TRACKS)
                 for layer in ("li1", "met1"))
    return Grid(columns, rows)


@pytest.fixture(scope="module")
def grid():
    return grid_from(read_make_tracks((CASES / "make_tracks.tcl").read_text()))


def test_make_tracks_in_whole_nanometres():
    tracks = read_make_tracks((CASES / "make_tracks.tcl").read_text())
    assert tracks["li1"] == {"x_offset": LI1_X, "x_pitch": PITCH_LI1,
                             "y_offset": ROW_Y, "y_pitch": PITCH_Y}
    assert tracks["met1"]["x_offset"] == MET1_X
    assert tracks["met1"]["x_pitch"] == PITCH_MET1


def test_garbled_make_tracks_fails_with_its_line():
    with pytest.raises(TrackError, match=":2: "):
        read_make_tracks((CASES / "garbled_make_tracks.tcl").read_text())


def test_make_tracks_without_met1_fails():
    with pytest.raises(TrackError, match="no tracks for met1"):
        read_make_tracks("make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34\n")


def test_column_period_moves_both_column_sets_onto_themselves():
    tracks = read_make_tracks((CASES / "make_tracks.tcl").read_text())
    period = column_period(tracks)
    assert period == 7820
    assert period % PITCH_LI1 == 0 and period % PITCH_MET1 == 0


@pytest.mark.parametrize("text, nm", [("0.17", 170), ("2.72", 2720), ("-0.085", -85), ("7", 7000)])
def test_micrometres_to_whole_nanometres(text, nm):
    assert parse_um(text) == nm
    assert parse_um(format_um(nm)) == nm


@pytest.mark.parametrize("text", ["0.1705", "0.17000000000000000000000000001", "abc", "", "nan", "inf"])
def test_micrometres_that_are_not_whole_nanometres_fail(text):
    with pytest.raises(TrackError):
        parse_um(text)


def test_point_just_off_a_li1_column_and_a_row_is_off_grid(grid):
    x = LI1_X + 2 * PITCH_LI1 + 5
    y = ROW_Y + 3 * PITCH_Y + 5
    assert grid.classify(x, y) == OFF_GRID
    assert grid.classify(x, y - 5) == OFF_GRID
    assert grid.classify(x - 5, y) == OFF_GRID


def test_point_on_a_li1_column_and_a_row_is_on_grid(grid):
    assert grid.classify(LI1_X + 2 * PITCH_LI1, ROW_Y + 3 * PITCH_Y) == "li1"


def test_point_on_a_met1_column_and_a_row_is_on_grid(grid):
    x = MET1_X + 3 * PITCH_MET1
    assert (x - LI1_X) % PITCH_LI1 != 0
    assert grid.classify(x, ROW_Y + 3 * PITCH_Y) == "met1"
    assert grid.classify(x + 5, ROW_Y + 3 * PITCH_Y) == OFF_GRID


def test_point_on_both_column_sets_counts_once_on_li1(grid):
    x = 3910
    assert (x - LI1_X) % PITCH_LI1 == 0 and (x - MET1_X) % PITCH_MET1 == 0
    assert grid.classify(x, ROW_Y) == "li1"


def test_total_counts_every_point_on_and_off_the_grid(grid):
    y = ROW_Y + 3 * PITCH_Y
    li1 = (LI1_X + 2 * PITCH_LI1, y)
    met1 = (MET1_X + 3 * PITCH_MET1, y)
    off = [(li1[0] + 5, y), (met1[0] + 5, y)]
    count = count_points([li1, met1, *off], grid, Placement(0, 0, "R0", 46000, 2720))
    assert (count.li1, count.met1, count.off) == (1, 1, 2)
    assert count.on_grid == 2
    assert count.total == 4


def test_pattern_holds_only_its_tracks_from_first_to_last():
    pattern = Pattern(170, 340, 3)
    assert pattern.holds(170) and pattern.holds(850)
    assert not pattern.holds(170 - 340)
    assert not pattern.holds(850 + 340)
    assert not pattern.holds(171)


def test_pattern_needs_a_positive_step_and_count():
    with pytest.raises(TrackError):
        Pattern(170, 0, 3)
    with pytest.raises(TrackError):
        Pattern(170, 340, 0)


def test_grid_without_met1_columns_fails():
    with pytest.raises(TrackError, match="met1"):
        Grid({"li1": (Pattern(230, 460, 10),)}, (Pattern(170, 340, 10),))


def test_mx_flip_maps_die_rows_to_cell_rows(grid):
    height = 2720
    placed = Placement(7820, 5440, "MX", 3680, height)
    cell_point = (690, 1190)
    die = placed.to_die(*cell_point)
    assert die == (7820 + 690, 5440 + height - 1190)
    assert placed.to_cell(*die) == cell_point
    count = count_points([die], grid, placed)
    assert (count.li1, count.met1, count.off) == (1, 0, 0)
    assert count.rows == {1190}


def test_mx_flip_of_an_asymmetric_pin_keeps_its_rows(grid):
    height = 2720
    upright = Placement(7820, 2720, "R0", 3680, height)
    flipped = Placement(7820, 5440, "MX", 3680, height)
    cell_points = [(690, 850), (690, 1190), (695, 1190)]
    for placed in (upright, flipped):
        count = count_points([placed.to_die(*point) for point in cell_points], grid, placed)
        assert (count.li1, count.off) == (2, 1)
        assert count.rows == {850, 1190}


def test_mx_row_one_nanometre_off_is_off_grid(grid):
    placed = Placement(7820, 5440, "MX", 3680, 2720)
    x, y = placed.to_die(690, 1190)
    assert count_points([(x, y + 1)], grid, placed).off == 1
    assert count_points([(x, y - 1)], grid, placed).off == 1


def test_orientations_other_than_r0_and_mx_fail():
    with pytest.raises(TrackError):
        Placement(0, 0, "R180", 460, 2720)

"""Gate contact heights against hand-computed figures, in nm."""

from nachain.contacts import (
    Heights, column_heights, floor_and_ceiling, heights_at, heights_beside, p_level,
    pad_gap, split_heights,
)
from nachain.rules import load_rules

RULES = load_rules()

X = 1000


def legal(heights, y):
    return heights.low <= y <= heights.high


def under(width):
    """An N device of width directly under X."""
    return "n", (X - 200, 235, X + 200, 235 + width)


def over(width):
    """A P device of width directly over X."""
    return "p", (X - 200, 2485 - width, X + 200, 2485)


def test_rule_values():
    assert (RULES["licon.1"], RULES["licon.14"], RULES["licon.9 + psdm.5a"]) == (170, 190, 235)
    assert (RULES.ndiff_bottom, RULES.pdiff_top, RULES.min_device_width) == (235, 2485, 420)
    assert RULES.gate_contact_centre == 1160

    # 330 + 210
    assert pad_gap(RULES) == 540


def test_floor_and_ceiling():
    # 235 + 420 + 190 + 85 and 2485 - 420 - 235 - 85
    assert floor_and_ceiling(RULES) == (930, 1745)


def test_narrow_nfet_below():
    # 235 + 420 + 190 + 85; at 925 the licon is 185 from the diffusion
    heights = heights_at(RULES, X, [under(420)])
    assert heights.low == 930
    assert legal(heights, 930)
    assert not legal(heights, 925)


def test_kit_height_beside_wide_nfet():
    # 235 + 650 + 190 + 85
    heights = heights_at(RULES, X, [under(650)])
    assert heights.low == 1160
    assert legal(heights, 1160)
    assert not legal(heights, 1155)


def test_wide_pfet_above():
    # 1485 - 235 - 85; at 1170 the licon is 230 from P diffusion
    heights = heights_at(RULES, X, [over(1000)])
    assert heights.high == 1165
    assert legal(heights, 1165)
    assert not legal(heights, 1170)


def test_track_190_too_close_to_wide_pfet():
    # licon.14 alone would allow 1485 - 190 - 85 = 1210; licon.9 with psdm.5a does not
    assert not legal(heights_at(RULES, X, [over(1000)]), 1190)
    assert not legal(heights_beside(RULES, None, 1000), 1190)


def test_narrow_pfet_above():
    # 2065 - 235 - 85
    assert heights_at(RULES, X, [over(420)]).high == 1745


def test_diffusion_to_the_side():
    # Licon edge at X + 85, box 114 beyond: sqrt(190^2 - 114^2) = 152,
    # so 885 + 152 + 85 = 1122, up to the grid 1125
    left = X + 85 + 114
    heights = heights_at(RULES, X, [("n", (left, 235, left + 400, 885))])
    assert heights.low == 1125


def test_diffusion_far_to_the_side():
    # Box 190 beyond the licon edge, taller than the whole channel
    left = X + 85 + 190
    heights = heights_at(RULES, X, [("n", (left, 235, left + 400, 2000))])
    assert heights == Heights(930, 1745)


def test_pfet_to_the_side_keeps_wider_spacing():
    # P box 190 beyond the licon edge: sqrt(235^2 - 190^2) = 138.3, rise 139,
    # so 1485 - 139 - 85 = 1261, down to the grid 1260
    left = X + 85 + 190
    heights = heights_at(RULES, X, [("p", (left, 1485, left + 400, 2485))])
    assert heights.high == 1260


def test_order_independent():
    # The 650 nm device wins: 235 + 650 + 190 + 85
    boxes = [under(420), under(650)]
    assert heights_at(RULES, X, boxes).low == 1160
    assert heights_at(RULES, X, boxes[::-1]).low == 1160


def test_no_room():
    heights = heights_at(RULES, X, [under(1000), over(1000)])
    assert not heights


def test_heights_beside():
    assert heights_beside(RULES, 420, 420) == Heights(930, 1745)
    assert heights_beside(RULES, 650, 1000) == Heights(1160, 1165)

    # Missing rows
    assert heights_beside(RULES, None, 1000) == Heights(930, 1165)
    assert heights_beside(RULES, 650, None) == Heights(1160, 1745)
    assert heights_beside(RULES, None, None) == Heights(930, 1745)


def test_p_level():
    # Tracks at 170 + 340 k: 1530 is the highest under the ceiling 1745
    assert p_level(RULES) == 1530


def test_split_narrow_devices():
    heights = heights_beside(RULES, 420, 420)
    n, p = split_heights(RULES, heights, heights, p_level(RULES))
    assert (n, p) == (930, 1530)
    assert p - n >= 540


def test_split_at_pad_gap():
    # 930 + 540 fits; 930 + 535 leaves the pads 205 apart, inside poly.2
    heights_n = Heights(930, 1745)
    assert split_heights(RULES, heights_n, Heights(930, 1470), 1470) == (930, 1470)
    assert split_heights(RULES, heights_n, Heights(930, 1465), 1465) is None


def test_split_wide_devices_one_contact():
    heights = heights_beside(RULES, 650, 1000)
    assert split_heights(RULES, heights, heights, p_level(RULES)) is None


def test_split_empty():
    empty = Heights(1165, 1160)
    assert split_heights(RULES, empty, Heights(930, 1745), 1530) is None


def test_column_heights():
    channel = RULES.gate_contact_centre
    assert column_heights(RULES, Heights(1160, 1165), channel, 1530) == (1160,)

    # 930 + 540 = 1470 is within one li1 width of 1530
    assert column_heights(RULES, Heights(930, 1745), channel, 1530) == (930, 1160, 1530)

    assert column_heights(RULES, Heights(1165, 1160), channel, 1530) == ()

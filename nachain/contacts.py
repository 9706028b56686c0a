"""Gate contact heights between the diffusion rows, taken from the rules.

A poly contact's licon keeps licon.14 from every diffusion and licon.9 with
psdm.5a from P diffusion, so the room for a contact depends on the devices
beside its column. Distances are Euclidean, as in the decks, and every
height is a whole number of grid steps.
"""

import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Heights:
    """The lowest and highest licon centre that the rules allow at one x."""

    low: int
    high: int

    def __bool__(self):
        return self.low <= self.high


def _least_rise(spacing, dx):
    """The least vertical gap that keeps spacing at horizontal gap dx."""
    if dx >= spacing:
        return None
    need = spacing * spacing - dx * dx
    rise = math.isqrt(need)
    return rise if rise * rise == need else rise + 1


def _round_up(value, grid):
    return -(-value // grid) * grid


def _round_down(value, grid):
    return value // grid * grid


def _p_spacing(rules):
    return max(rules["licon.14"], rules["licon.9 + psdm.5a"])


def floor_and_ceiling(rules):
    """The contact centres beside devices of the least width in each row."""
    half = rules["licon.1"] // 2
    floor = rules.ndiff_bottom + rules.min_device_width + rules["licon.14"] + half
    ceiling = rules.pdiff_top - rules.min_device_width - _p_spacing(rules) - half
    return _round_up(floor, rules.grid), _round_down(ceiling, rules.grid)


def heights_at(rules, x, diffusion):
    """Legal licon centres at x against diffusion, as (row, box) pairs.

    N boxes lie below the contact and P boxes above it. The result is empty
    (false) where no height is legal.
    """
    half = rules["licon.1"] // 2
    low, high = floor_and_ceiling(rules)
    for row, (left, bottom, right, top) in diffusion:
        dx = max(0, left - (x + half), (x - half) - right)
        if row == "n":
            rise = _least_rise(rules["licon.14"], dx)
            if rise is not None:
                low = max(low, _round_up(top + rise + half, rules.grid))
        else:
            rise = _least_rise(_p_spacing(rules), dx)
            if rise is not None:
                high = min(high, _round_down(bottom - rise - half, rules.grid))
    return Heights(low, high)


def pad_gap(rules):
    """The least distance between two contact centres in one column (poly.2 between pads)."""
    return rules.poly_pad_long + rules["poly.2"]


def split_heights(rules, heights_n, heights_p, p_level):
    """The N and P contact centres of a split column, or None when they do not fit.

    The N contact sits as low as the rules allow and the P contact at the P
    row's first li1 level, lower when the devices leave less room, or higher
    when the pads would otherwise come within poly.2.
    """
    if not heights_n or not heights_p:
        return None
    n = heights_n.low
    p = max(min(heights_p.high, p_level), n + pad_gap(rules))
    if not heights_p.low <= p <= heights_p.high:
        return None
    return n, p


def column_heights(rules, heights, channel, p_level):
    """Contact centres offered in one column.

    These are the kit's channel where it is legal, the lowest centre for N
    gates, and for P gates the P level (or the highest centre below it) and
    the least centre that a split column allows above the lowest. A centre
    closer than one li1 width to one already offered adds nothing and is
    left out.
    """
    if not heights:
        return ()
    offered = []
    split = heights.low + pad_gap(rules)
    for y in (channel, heights.low, min(heights.high, p_level), split):
        legal = heights.low <= y <= heights.high
        if legal and all(abs(y - other) >= rules["li.1"] for other in offered):
            offered.append(y)
    return tuple(sorted(offered))


def heights_beside(rules, n_width, p_width):
    """Legal centres in a column whose widest devices are n_width and p_width (None for none).

    Each device is taken to lie straight under or over the contact.
    """
    diffusion = []
    if n_width is not None:
        diffusion.append(("n", (0, rules.ndiff_bottom, 0, rules.ndiff_bottom + n_width)))
    if p_width is not None:
        diffusion.append(("p", (0, rules.pdiff_top - p_width, 0, rules.pdiff_top)))
    return heights_at(rules, 0, diffusion)


def p_level(rules):
    """The P row's first li1 level: the highest track row that a P contact's licon clears."""
    ceiling = floor_and_ceiling(rules)[1]
    index = (ceiling - rules.track_y0) // rules.track_pitch_y
    return rules.track_y(index)

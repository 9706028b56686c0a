"""Layout of nachain_maj3m_1, placed and routed by hand on the template grid.

Both rows hold one unbroken diffusion chain in the same gate order, so every
gate is one straight poly column. The order is

    N row:  N_C | A | VGND | B | N_AB | A | XB | C | N_C | B | VGND | XB | X
    P row:  P_C | A | VPWR | B | P_AB | A | XB | C | P_C | B | VPWR | XB | X

The two A gates meet on li1 in the gate-contact channel, the two B gates on a
poly strap above the P row, and XB reaches the inverter gate on met1.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from nachain.draw import CellWriter, DrawError  # noqa: E402
from nachain.netlist import read_cell  # noqa: E402
from nachain.rules import load_rules  # noqa: E402

NAME = "nachain_maj3m_1"
CDL = ROOT / "cells" / NAME / f"{NAME}.cdl"
SITES = 8

# The diffusion starts this far right of its keep-out so that the pads of B
# and C each cover a track point.
LEFT_SHIFT = 0.11


def widths(subckt):
    return {device.name: device.w for device in subckt.devices}


def draw(rules, subckt):
    r = rules
    w = widths(subckt)
    cell = CellWriter(r, NAME, SITES)

    # Named distances
    contact_step = r.contacted_gate_pitch / 2
    pad_pitch = max(r.li1_pad_long + r["li.3"], r.poly_pad_short + r["poly.2"])
    pad_to_gate = r.poly_pad_short / 2 + r["poly.2"] + r.gate_length / 2
    end_contact = r["licon.5a"] + r["licon.1"] / 2
    half_licon = r["licon.1"] / 2
    half_li = r["li.1"] / 2
    wide_li = r.li1_pad_long / 2
    met1_half = r["ct.1"] / 2 + r["m1.4"]

    # Columns, left to right
    left = r.snap(r.keepout_diff + LEFT_SHIFT)
    c0 = r.snap(left + end_contact)
    g0 = r.snap(c0 + contact_step)
    c1 = r.snap(g0 + contact_step)
    g1 = r.snap(c1 + contact_step)
    g2 = r.snap(g1 + pad_to_gate)
    g3 = r.snap(g2 + pad_pitch)
    g4 = r.snap(g3 + pad_pitch)
    g5 = r.snap(g4 + pad_pitch)
    c3 = r.snap((g2 + g3) / 2)
    c4 = r.snap((g3 + g4) / 2)
    c5 = r.snap((g4 + g5) / 2)
    c6 = r.snap(cell.width - r.keepout_diff - end_contact)
    right = r.snap(c6 + end_contact)

    # Contact rows, one li1 track pitch apart
    n_low = r.snap(r.ndiff_bottom + r["licon.5c"] + half_licon)
    n_high = r.snap(n_low + r["licon.1"] + r["li.3"])
    p_low = r.snap(r.pdiff_bottom + r["licon.5c"] + half_licon)
    p_high = r.snap(p_low + r["licon.1"] + r["li.3"])
    p_top = r.snap(p_high + r["licon.1"] + r["li.3"])
    channel = r.snap((r.gate_contact_bottom + r.gate_contact_top) / 2)

    # Diffusion
    n_top = r.snap(r.ndiff_bottom + w["MN_C"])
    p_majority_top = r.snap(r.pdiff_bottom + w["MP_C"])
    p_inverter_top = r.snap(r.pdiff_bottom + w["MP_X"])
    p_step = r.snap(g5 - r.gate_length / 2 - r["poly.7"])
    cell.diffusion(left, r.ndiff_bottom, right, n_top)
    cell.diffusion(left, r.pdiff_bottom, p_step, p_majority_top)
    cell.diffusion(p_step, r.pdiff_bottom, right, p_inverter_top)

    # Gates
    gate_bottom = r.snap(r.ndiff_bottom - r["poly.8"])
    majority_cap = r.snap(p_majority_top + r["poly.8"])
    strap_top = r.snap(r.row_height - r.keepout_poly)
    strap_bottom = r.snap(strap_top - r["poly.1a"])
    if strap_bottom - majority_cap < r["poly.2"] - 1e-9:
        raise DrawError(f"{NAME}: the B strap comes closer than poly.2 to the majority gate ends")
    for x in (g0, g2, g3):
        cell.gate(x, gate_bottom, majority_cap)
    for x in (g1, g4):
        cell.gate(x, gate_bottom, strap_top)
    cell.gate(g5, gate_bottom, r.snap(p_inverter_top + r["poly.8"]))
    cell.poly(g1 - r.gate_length / 2, strap_bottom, g4 + r.gate_length / 2, strap_top)

    # Gate contacts
    for x in (g0, g2, g3, g4, g5):
        cell.gate_contact(x)
    pad_bottom = r.gate_contact_bottom
    pad_top = r.gate_contact_top
    cell.pin("A", g0 - wide_li, pad_bottom, g2 + wide_li, pad_top, r.track_x(1), channel)
    cell.pin("C", g3 - wide_li, pad_bottom, g3 + wide_li, pad_top, r.track_x(4), channel)
    cell.pin("B", g4 - wide_li, pad_bottom, g4 + wide_li, pad_top, r.track_x(5), channel)

    # N_C and P_C along the low tracks
    for x in (c0, c4):
        cell.diff_contact(x, n_low, "h")
        cell.diff_contact(x, p_low, "h")
    cell.li1(c0 - wide_li, n_low - half_licon, c4 + wide_li, n_low + half_licon)
    cell.li1(c0 - wide_li, p_low - half_licon, c4 + wide_li, p_low + half_licon)

    # VGND, on met1 at c1 because N_C passes below on li1
    cell.diff_contact(c1, n_high, "h")
    cell.mcon(c1, n_high, "v")
    cell.met1(c1 - met1_half, 0, c1 + met1_half, n_high)
    cell.diff_contact(c5, n_low, "v")
    cell.diff_contact(c5, n_high, "h")
    cell.li1(c5 - half_li, 0, c5 + half_li, n_high)

    # VPWR
    for x in (c1, c5):
        cell.diff_contact(x, p_high, "h")
        cell.li1(x - half_li, p_high, x + half_li, r.row_height)

    # XB to the inverter gate on met1
    cell.diff_contact(c3, n_high, "h")
    cell.diff_contact(c3, p_high, "h")
    cell.mcon(c3, n_high, "v")
    cell.mcon(c3, p_high, "v")
    cell.met1(c3 - met1_half, n_high, c3 + met1_half, p_high)
    cell.mcon(g5, channel, "h")
    cell.met1(c3 - met1_half, channel - met1_half, g5, channel + met1_half)

    # X, wide over the rows and narrow through the channel
    for y in (n_low, n_high, p_low, p_high, p_top):
        cell.diff_contact(c6, y, "h")
    cell.li1(c6 - wide_li, n_low - half_licon, c6 + wide_li, n_high + half_licon)
    cell.li1(c6 - wide_li, p_low - half_licon, c6 + wide_li, p_top + half_licon)
    cell.pin("X", c6 - half_li, n_low - half_licon, c6 + half_li, p_top + half_licon,
             r.track_x(7), r.track_y(1))

    cell.finish()
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Draw {NAME}")
    parser.add_argument("-o", "--output", default=str(ROOT / "build" / "gds" / f"{NAME}.gds"))
    args = parser.parse_args(argv)
    rules = load_rules()
    cell = draw(rules, read_cell(CDL, NAME))
    print(cell.write(args.output))


if __name__ == "__main__":
    main()

"""Layout of nachain_maj3m_1, placed and routed by hand on the template grid.

Both rows hold one unbroken diffusion chain in the same gate order, so every
gate is one straight poly column:

    N row:  N_C | A | VGND | B | N_AB | A | XB | C | N_C | B | VGND | XB | X
    P row:  P_C | A | VPWR | B | P_AB | A | XB | C | P_C | B | VPWR | XB | X

Every signal net is on li1 or poly. The two A gates meet on li1 in the
gate-contact channel and the two B gates on a poly strap above the P row. XB
crosses the channel at its own contacts and runs along the N row above the
N_C and VGND contacts to the inverter's gate pad. N_C runs low in the N row
and P_C high above the short P devices, so the VGND and VPWR contacts between
their ends reach the rails through short met1 stubs. Each input pin reaches
from the channel into the P row on a li1 track column, which gives it access
points in two track rows with no met1 nearby.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from nachain.draw import CellWriter  # noqa: E402
from nachain.netlist import read_cell  # noqa: E402
from nachain.rules import load_rules  # noqa: E402

NAME = "nachain_maj3m_1"
CDL = ROOT / "cells" / NAME / f"{NAME}.cdl"
SITES = 8


def widths(subckt):
    return {device.name: device.w for device in subckt.devices}


def next_track(rules, x):
    """The first li1 track column at or right of x."""
    index = 0
    while rules.track_x(index) < x:
        index += 1
    return rules.track_x(index)


def draw(rules, subckt):
    r = rules
    w = widths(subckt)
    cell = CellWriter(r, NAME, SITES)

    # Named distances
    contact_step = r.contacted_gate_pitch / 2
    pad_to_gate = r.poly_pad_short / 2 + r["poly.2"] + r.gate_length / 2
    pad_pitch = r.poly_pad_short + r["poly.2"]
    end_contact = r["licon.5a"] + r["licon.1"] / 2
    half_licon = r["licon.1"] / 2
    half_li = r["li.1"] / 2
    wide_li = r.li1_pad_long / 2
    li_clear = half_li + r["li.3"] + half_li
    wide_clear = wide_li + r["li.3"] + wide_li

    # Contact rows
    n_low = r.ndiff_bottom + r["licon.5c"] + half_licon
    n_high = n_low + r["licon.1"] + r["li.3"]
    p_low = r.pdiff_bottom + r["licon.5c"] + half_licon
    p_high = p_low + r["licon.1"] + r["li.3"]
    p_top = p_high + r["licon.1"] + r["li.3"]
    channel = r.gate_contact_centre
    pin_row = r.track_y(4)

    # Columns, left to right
    left = r.keepout_diff
    c0 = left + end_contact
    g0 = c0 + contact_step
    c1 = g0 + contact_step
    g1 = c1 + contact_step
    g2 = g1 + pad_to_gate
    c3 = g2 + li_clear
    c_column = next_track(r, c3 + li_clear)
    b_column = next_track(r, c_column + li_clear)
    c_pad = b_column - pad_pitch
    g3 = c_pad
    g4 = b_column
    c4 = g3 + contact_step
    c5 = max(c4 + wide_clear, g4 + contact_step)
    g5 = max(c5 + contact_step, g4 + pad_pitch)
    x_column = r.track_x(SITES - 1)
    c6 = max(g5 + li_clear, x_column - half_li)
    right = c6 + end_contact
    a_column = r.track_x(1)

    # Diffusion, with the P row widened for the inverter just before its gate
    n_top = r.ndiff_bottom + w["MN_C"]
    p_majority_top = r.pdiff_bottom + w["MP_C"]
    p_inverter_top = r.pdiff_bottom + w["MP_X"]
    p_step = g5 - r.gate_length / 2 - r["poly.7"]
    cell.diffusion(left, r.ndiff_bottom, right, n_top)
    cell.diffusion(left, r.pdiff_bottom, p_step, p_majority_top)
    cell.diffusion(p_step, r.pdiff_bottom, right, p_inverter_top)

    # Gates, with the B strap above the short P devices
    gate_bottom = r.ndiff_bottom - r["poly.8"]
    majority_cap = p_majority_top + r["poly.8"]
    strap_top = r.row_height - r.keepout_poly
    strap_bottom = strap_top - r["poly.1a"]
    for x in (g0, g2, g3):
        cell.gate(x, gate_bottom, majority_cap)
    for x in (g1, g4):
        cell.gate(x, gate_bottom, strap_top)
    cell.gate(g5, gate_bottom, p_inverter_top + r["poly.8"])
    cell.poly(g1 - r.gate_length / 2, strap_bottom, g4 + r.gate_length / 2, strap_top)

    # Gate pads; the narrow ones leave room for XB beside A and C
    cell.gate_contact(g0)
    cell.gate_contact(g2, spread="v")
    cell.gate_contact(g3, pad_x=c_pad, spread="v")
    cell.gate_contact(g4, pad_x=b_column)
    cell.gate_contact(g5, spread="v")

    # A: both pads joined in the channel, with a stem into the P row
    pad_bottom = r.gate_contact_bottom
    pad_top = r.gate_contact_top
    stem_top = pin_row + half_li
    cell.pin("A", g0 - wide_li, pad_bottom, g2 + half_li, pad_top, a_column, channel)
    cell.pin_extension("A", a_column - half_li, pad_top, a_column + half_li, stem_top)

    # C and B: pads with stems on their track columns
    cell.pin("C", c_column - half_li, channel - wide_li, c_column + half_li, stem_top,
             c_column, channel)
    cell.pin("B", b_column - wide_li, pad_bottom, b_column + wide_li, pad_top, b_column, channel)
    cell.pin_extension("B", b_column - half_li, pad_top, b_column + half_li, stem_top)

    # N_C along the low N track, under the VGND and XB contacts
    for x in (c0, c4):
        cell.diff_contact(x, n_low, "h")
    cell.li1(c0 - wide_li, n_low - half_licon, c4 + wide_li, n_low + half_licon)

    # P_C along the top of the short P devices, over the VPWR and XB contacts
    for x in (c0, c4):
        cell.licon(x, p_high)
        cell.li1(x - half_li, (p_high - wide_li), x + half_li, p_top + half_licon)
    cell.li1(c0 - half_li, p_top - half_licon, c4 + half_li, p_top + half_licon)

    # VGND and VPWR at c1 through met1 stubs, since N_C and P_C pass them
    cell.diff_contact(c1, n_high, "h")
    cell.mcon(c1, n_high, "v")
    cell.met1(c1 - half_licon - r["met1.4"], 0, c1 + half_licon + r["met1.4"], n_high)
    cell.diff_contact(c1, p_high, "h")
    cell.mcon(c1, p_high, "v")
    cell.met1(c1 - half_licon - r["met1.4"], p_high, c1 + half_licon + r["met1.4"], r.row_height)

    # VGND and VPWR at c5 straight to the rails on li1
    cell.diff_contact(c5, n_low, "h")
    cell.li1(c5 - half_li, 0, c5 + half_li, n_low)
    cell.diff_contact(c5, p_high, "h")
    cell.li1(c5 - half_li, p_high, c5 + half_li, r.row_height)

    # XB: through the channel at c3, then along the high N track to the inverter pad
    cell.diff_contact(c3, n_high, "h")
    cell.diff_contact(c3, p_high, "h")
    cell.li1(c3 - half_li, n_high, c3 + half_li, p_high)
    cell.li1(c3 - wide_li, n_high - half_licon, g5 + half_li, n_high + half_licon)
    cell.li1(g5 - half_li, n_high, g5 + half_li, channel)

    # X, narrow beside the inverter pad and wide at its ends, clear of the rails
    for y in (n_high, p_low, p_high):
        cell.licon(c6, y)
    cell.diff_contact(c6, n_low, "h")
    cell.diff_contact(c6, p_top, "h")
    cell.pin("X", c6 - half_li, n_low - half_licon, c6 + half_li, p_top + half_licon,
             c6, r.track_y(1))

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

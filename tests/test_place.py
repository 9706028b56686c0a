import multiprocessing
import os
import random
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from nachain import place as place_module
from nachain.chain import Chaining, Step
from nachain.netlist import Device, read_cell
from nachain.place import (Budget, Placement, PlacedDevice, Placer, PlaceError, Splits, State,
                           _expand, _mirrored, _shared_ends, arrange, budget, check_placement,
                           columns_of, crossings, cut_excess, demand_columns, expansion,
                           gate_clashes, insert_columns, net_terminals, pack_row, place,
                           place_groups, rmst_length, separate_gates, signal_nets, stretcher,
                           terminal_rows, widen, window_demand)
from nachain.rules import load_rules

ROOT = Path(__file__).resolve().parents[1]
MAJ3M = ROOT / "cells" / "nachain_maj3m_1" / "nachain_maj3m_1.cdl"

RULES = load_rules()
COLUMNS = columns_of(RULES)
SPLITS = Splits(RULES)


def nfet(name, source, drain, w=420, gate="G", m=1):
    return Device(name, "sky130_fd_pr__nfet_01v8", drain, gate, source, "VNB", w, 150, m, 0)


def pfet(name, source, drain, w=420, gate="G"):
    return Device(name, "sky130_fd_pr__pfet_01v8_hvt", drain, gate, source, "VPB", w, 150, 1, 0)


def maj3m():
    return read_cell(MAJ3M, "nachain_maj3m_1").devices


def inverter():
    return [nfet("MN", "VGND", "Y", gate="A"), pfet("MP", "VPWR", "Y", gate="A")]


def nand(prefix, a, b, y):
    internal = f"{prefix}_N"
    return [nfet(f"{prefix}N1", "VGND", internal, gate=a), nfet(f"{prefix}N2", internal, y, gate=b),
            pfet(f"{prefix}P1", "VPWR", y, gate=a), pfet(f"{prefix}P2", "VPWR", y, gate=b)]


def two_nands():
    """Two NAND2 gates joined by one net, Y, the first's output and the second's input."""
    return nand("U1", "A", "B", "Y") + nand("U2", "Y", "C", "Z")


def placed(device, row, gate, left, right, left_net, right_net):
    return PlacedDevice(device, row, gate, left, right, left_net, right_net)


def placement(devices):
    return Placement(tuple(devices), 4, Fraction(0), 0, 1, Fraction(2), 5)


def columns_and_nets(result):
    return [(d.device.name, d.row, d.gate, d.left, d.right, d.left_net, d.right_net)
            for d in result.devices]


# Rectilinear minimum spanning tree

def test_rmst_length_by_hand():
    # One diagonal step: rectilinear 3 + 4, Euclidean 5, largest step 4
    assert rmst_length([(0, 0), (3, 4)]) == 7

    # An L of three points: 4 up and 3 across
    assert rmst_length([(0, 0), (0, 4), (3, 0)]) == 7

    # Two far points joined through a close pair: 6 + 2 + 6, where a star from (0, 0) gives 22
    assert rmst_length([(0, 0), (10, 0), (5, 1), (5, -1)]) == 14

    # A plus without its centre: three edges of 2 + 2, Euclidean about 8.5
    assert rmst_length([(2, 0), (0, 2), (-2, 0), (0, -2)]) == 12

    # A plus with its centre: four arms of 2
    assert rmst_length([(0, 0), (2, 0), (0, 2), (-2, 0), (0, -2)]) == 8

    assert rmst_length([(0, 0), (0, 0), (5, 1), (5, 1)]) == 6
    assert rmst_length([(7, 9)]) == 0
    assert rmst_length([(7, 9), (7, 9)]) == 0
    assert rmst_length([]) == 0


# Uniform expansion

def test_expansion_by_hand():
    # Gate terminals at y 1160, N at 235 + 210 = 445, P at 2485 - 210 = 2275.
    # Y spans the rows, 1830 high, and its x does not count. A has one
    # point. Beta 2 adds 2 * 420 * 1830 / 2720 = 19215/34 nm (about 565).
    terminals = {"Y": {(680, 445), (1940, 2275)}, "A": {(470, 1160)}}
    assert expansion(terminals, RULES, Fraction(2)) == Fraction(19215, 34)

    # B adds 1160 - 445 = 715 and its width of 5000 adds nothing
    terminals["B"] = {(0, 445), (5000, 1160)}
    assert expansion(terminals, RULES, Fraction(2)) == Fraction(2 * 420 * (1830 + 715), 2720)
    assert expansion(terminals, RULES, Fraction(1, 2)) == Fraction(420 * (1830 + 715), 2 * 2720)
    assert expansion(terminals, RULES, Fraction(0)) == 0
    assert expansion({}, RULES, Fraction(2)) == 0


def test_inverter_layout_by_hand():
    # The N and P transistor of an inverter, one object in each row. Both
    # pack to gate column 1 and contacts 0 and 2, with Y at column 2.
    n, p = inverter()
    state = State([Chaining(((Step(n, "VGND", "Y"),),)), Chaining(((Step(p, "VPWR", "Y"),),))],
                  ["n", "p"], {"n": [(0, 0, False)], "p": [(1, 0, False)]})
    placer = Placer(RULES, [n, p])
    separated, cost, wirelength = placer.layout(state)
    assert separated == {"n": [(n, 1, 0, 2, "VGND", "Y")], "p": [(p, 1, 0, 2, "VPWR", "Y")]}

    # The cost takes the paper's expansion: 19215/34 nm is 1281/476 columns
    # (about 2.69) at 210 nm, which puts the last column at 2 + 3 = 5, and
    # diffusion ends at 260 + 5 * 210 + 125 = 1435 nm, 1570 nm with the
    # keep-out, 4 sites. Y runs straight up, A's gates share one point, and
    # no net crosses a column cut.
    assert wirelength == 1830
    assert cost == Fraction(4 * 460 * 2720, 10 ** 6) + Fraction(1830, 1000)

    # The drawn cell takes only its demand, which the room covers: diffusion
    # ends at 260 + 2 * 210 + 125 = 805 nm, 940 nm with the keep-out, 3 sites
    result = placer.result(state)
    assert columns_and_nets(result) == [("MN", "n", 1, 0, 2, "VGND", "Y"),
                                        ("MP", "p", 1, 0, 2, "VPWR", "Y")]
    assert (result.sites, result.last_column, result.method) == (3, 2, "whole")
    assert result.budget == Budget(3, 0, 0, 0)


def test_stretch_rounds_half_up():
    # The move is shift * column / last, rounded half up
    assert stretcher(Fraction(99, 100), 2)(1) == 1
    assert stretcher(Fraction(1), 2)(1) == 2
    assert stretcher(Fraction(49, 10), 10)(5) == 7
    assert stretcher(Fraction(5), 10)(5) == 8

    assert stretcher(Fraction(7), 10)(0) == 0
    assert stretcher(Fraction(7), 10)(10) == 17
    assert stretcher(Fraction(7), 0)(3) == 3


def test_expand_moves_every_column():
    # Shift 5/2 over last column 5 moves column c by round(c / 2)
    a, b = nfet("M1", "A", "B"), nfet("M2", "B", "C", w=840)
    rows = {"n": [(a, 1, 0, 3, "A", "B"), (b, 4, 3, 5, "B", "C")], "p": []}
    assert _expand(rows, Fraction(5, 2), 5) == {
        "n": [(a, 2, 0, 5, "A", "B"), (b, 6, 5, 8, "B", "C")], "p": []}


# Column grid

def test_columns_of_the_rule_table():
    # The contacted gate pitch is poly.1a 0.15 + 2 * licon.11 0.05 +
    # licon.1 0.17 = 0.42 um, and a column is half of it, 210 nm.
    # Diffusion passes a contact centre by licon.1 / 2 + licon.5a =
    # 85 + 40 = 125 nm. Column 0 sits that far inside the side keep-out of
    # difftap.3 / 2 = 135 nm, at 260 nm.
    # A break needs 125 + 270 + 125 = 520 nm between contact centres, 3 columns.
    # A width step needs 210 + 125 + 75 + 75 (poly.4) + 75 = 560 nm from
    # the narrower gate to the wider one, 3 columns. With the contact one
    # column from the wider gate, its diffusion edge is 210 + 125 - 75 = 260 nm
    # from that gate, which keeps poly.7 0.25 um.
    columns = columns_of(RULES)
    assert (columns.origin, columns.pitch, columns.overhang) == (260, 210, 125)
    assert (columns.break_gap, columns.step_gap) == (3, 3)
    assert columns.x(0) == 260 and columns.x(4) == 1100

    # Column 18 ends at 260 + 3780 + 125 + 135 = 4300 nm, in 10 sites of 460
    assert columns.sites(RULES, 18) == 10
    assert columns.sites(RULES, 17) == 9


# Packing

def test_pack_row_same_width():
    a, b = nfet("M1", "A", "B"), nfet("M2", "B", "C")
    expected = [(a, 1, 0, 2, "A", "B"), (b, 3, 2, 4, "B", "C")]
    assert pack_row([((a, "A", "B"), (b, "B", "C"))], COLUMNS) == expected

    # Two objects sharing an end net share the contact column
    assert pack_row([((a, "A", "B"),), ((b, "B", "C"),)], COLUMNS) == expected


def test_pack_row_width_change():
    # The contact sits one column from the wider gate, the gates 3 columns apart
    narrow, wide = nfet("M1", "A", "B"), nfet("M2", "B", "C", w=840)
    assert pack_row([((narrow, "A", "B"), (wide, "B", "C"))], COLUMNS) == [
        (narrow, 1, 0, 3, "A", "B"), (wide, 4, 3, 5, "B", "C")]

    wide, narrow = nfet("M1", "A", "B", w=840), nfet("M2", "B", "C")
    assert pack_row([((wide, "A", "B"), (narrow, "B", "C"))], COLUMNS) == [
        (wide, 1, 0, 2, "A", "B"), (narrow, 4, 2, 5, "B", "C")]

    # Between objects as well
    assert pack_row([((wide, "A", "B"),), ((narrow, "B", "C"),)], COLUMNS) == [
        (wide, 1, 0, 2, "A", "B"), (narrow, 4, 2, 5, "B", "C")]


def test_pack_row_break():
    # Objects without a shared end net are break_gap columns apart
    a, b, c = nfet("M1", "A", "B"), nfet("M2", "C", "D"), nfet("M3", "D", "E", w=840)
    assert pack_row([((a, "A", "B"),), ((b, "C", "D"), (c, "D", "E"))], COLUMNS) == [
        (a, 1, 0, 2, "A", "B"), (b, 6, 5, 8, "C", "D"), (c, 9, 8, 10, "D", "E")]

    # Only the oriented left net counts: M4 ends on B but starts on C
    d = nfet("M4", "B", "C")
    assert pack_row([((a, "A", "B"),), ((d, "C", "B"),)], COLUMNS)[1][1:4] == (6, 5, 7)
    assert pack_row([((a, "A", "B"),), ((d, "B", "C"),)], COLUMNS)[1][1:4] == (3, 2, 4)


# Moves

@pytest.mark.parametrize("devices", [maj3m(), inverter()], ids=["maj3m_1", "inverter"])
def test_moves_keep_a_legal_placement(devices):
    placer = Placer(RULES, devices, seed=3)
    state = placer.initial()
    seen = set()
    for _ in range(300):
        state = placer.move(state)
        result = placer.result(state)
        check_placement(result, devices, COLUMNS, SPLITS)
        seen.add(tuple(columns_and_nets(result)))
    assert len(seen) > 1


def test_check_placement_refuses():
    a, b = nfet("M1", "A", "B"), nfet("M2", "B", "C")
    good = [placed(a, "n", 1, 0, 2, "A", "B"), placed(b, "n", 3, 2, 4, "B", "C")]
    check_placement(placement(good), [a, b], COLUMNS, SPLITS)

    bad = {
        "overlap": [good[0], placed(b, "n", 2, 1, 3, "B", "C")],
        "row": [good[0], placed(b, "p", 3, 2, 4, "B", "C")],
        "missing": [good[0]],
        "twice": [good[0], good[0], good[1]],
        "gate": [good[0], placed(b, "n", 5, 2, 4, "B", "C")],
        "nets": [good[0], placed(b, "n", 3, 2, 4, "B", "D")],
        "break": [good[0], placed(b, "n", 5, 4, 6, "B", "C")],
        "shared": [good[0], placed(b, "n", 3, 2, 4, "C", "B")],
    }
    messages = {
        "overlap": "M1 and M2 overlap in row n",
        "row": "M2 is a n device in row p",
        "missing": r"placement holds \['M1'\], the cell has \['M1', 'M2'\]",
        "twice": r"placement holds \['M1', 'M1', 'M2'\]",
        "gate": "M2 has gate column 5 outside its diffusion 2 to 4",
        "nets": "M2 sits between B and D",
        "break": "M1 and M2 are 2 columns apart in row n, a break needs 3",
        "shared": "row n column 2 holds both B and C",
    }
    for kind, devices in bad.items():
        with pytest.raises(PlaceError, match=messages[kind]):
            check_placement(placement(devices), [a, b], COLUMNS, SPLITS)

    # A width step needs step_gap columns between the gates, in either order
    wide = nfet("M2", "B", "C", w=840)
    for first, second in ((a, wide), (wide, a)):
        left, right = (first, "A", "B"), (second, "B", "C")
        if first is wide:
            left, right = (wide, "C", "B"), (a, "B", "A")
        close = [placed(left[0], "n", 1, 0, 2, left[1], left[2]),
                 placed(right[0], "n", 3, 2, 4, right[1], right[2])]
        apart = [placed(left[0], "n", 1, 0, 3, left[1], left[2]),
                 placed(right[0], "n", 4, 3, 5, right[1], right[2])]
        check_placement(placement(apart), [a, wide], COLUMNS, SPLITS)
        with pytest.raises(PlaceError, match="differ in width and their gates are 2 columns "
                                             "apart in row n, a width step needs 3"):
            check_placement(placement(close), [a, wide], COLUMNS, SPLITS)


def test_check_placement_refuses_gate_clashes():
    # A full-width device of each kind leaves room for one contact only
    n, p = nfet("MN", "X", "Y", gate="A", w=650), pfet("MP", "X", "Y", gate="B", w=1000)
    n_placed = placed(n, "n", 1, 0, 2, "X", "Y")

    def at(device, column):
        return placement([n_placed, placed(device, "p", column, column - 1, column + 1, "X", "Y")])

    for column in (1, 2):
        with pytest.raises(PlaceError, match=f"the gates of MN and MP clash in columns 1 and {column}"):
            check_placement(at(p, column), [n, p], COLUMNS, SPLITS)
    check_placement(at(p, 3), [n, p], COLUMNS, SPLITS)

    # Gates of one net may share a column
    same = pfet("MP", "X", "Y", gate="A", w=1000)
    check_placement(at(same, 1), [n, same], COLUMNS, SPLITS)

    # Narrow devices split the column, each gate contacted on its own side
    narrow = pfet("MP", "X", "Y", gate="B")
    check_placement(at(narrow, 1), [n, narrow], COLUMNS, SPLITS)


# Seeds

def test_same_seed_same_placement():
    options = {"seed": 4, "max_temperatures": 2}
    first = Placer(RULES, maj3m(), **options).anneal()
    second = Placer(RULES, maj3m(), **options).anneal()
    assert columns_and_nets(first) == columns_and_nets(second)
    assert (first.cost, first.sites, first.seed) == (second.cost, second.sites, 4)


def test_same_seed_under_another_hash_seed():
    # Set order changes with PYTHONHASHSEED, the placement must not
    script = ("from nachain.rules import load_rules\n"
              "from nachain.netlist import read_cell\n"
              "from nachain.place import Placer\n"
              f"devices = read_cell({str(MAJ3M)!r}, 'nachain_maj3m_1').devices\n"
              "result = Placer(load_rules(), devices, seed=4, max_temperatures=2).anneal()\n"
              "print([(d.device.name, d.gate, d.left, d.right, d.left_net, d.right_net) "
              "for d in result.devices])\n")
    outputs = set()
    for hash_seed in ("1", "2"):
        environment = dict(os.environ, PYTHONHASHSEED=hash_seed)
        run = subprocess.run([sys.executable, "-c", script], cwd=ROOT, env=environment,
                             capture_output=True, text=True, check=True)
        outputs.add(run.stdout)
    assert len(outputs) == 1


# Gate clashes

def test_gate_clashes_by_hand():
    a, b = nfet("MA", "X", "Y", gate="A", w=650), pfet("MB", "X", "Y", gate="B", w=1000)
    same = pfet("MS", "X", "Y", gate="A", w=1000)

    # N gate of A at 5, P gate of B at 5, 6 and 7: clashes at 5 and 6 only
    for column, clashes in ((5, 1), (6, 1), (7, 0), (4, 1), (3, 0)):
        rows = {"n": [(a, 5, 4, 6, "X", "Y")], "p": [(b, column, column - 1, column + 1, "X", "Y")]}
        assert gate_clashes(rows, SPLITS) == clashes

        # The rows swapped
        swapped = {"n": [(b, column, column - 1, column + 1, "X", "Y")], "p": [(a, 5, 4, 6, "X", "Y")]}
        assert gate_clashes(swapped, SPLITS) == clashes

    # Gates of one net share the contact
    assert gate_clashes({"n": [(a, 5, 4, 6, "X", "Y")], "p": [(same, 5, 4, 6, "X", "Y")]},
                        SPLITS) == 0
    assert gate_clashes({"n": [(a, 5, 4, 6, "X", "Y")],
                         "p": [(b, 4, 3, 5, "X", "Y"), (b, 6, 5, 7, "X", "Y")]}, SPLITS) == 2
    assert gate_clashes({"n": [(a, 5, 4, 6, "X", "Y")], "p": []}, SPLITS) == 0


def test_split_needs_room_on_both_sides():
    # 0.42 um devices leave room for contacts at 0.93 and 1.53 um, and a
    # 0.65 um nfet with a 0.42 um pfet at 1.16 and 1.70 um. A 1.00 um pfet
    # allows no P contact above 1.165 um, so it clashes with either nfet.
    cases = [((420, 420), 0), ((650, 420), 0), ((420, 1000), 1), ((650, 1000), 1),
             ((650, 650), 1), ((420, 650), 0)]
    for (n_width, p_width), expected in cases:
        rows = {"n": [(nfet("MA", "X", "Y", gate="A", w=n_width), 5, 4, 6, "X", "Y")],
                "p": [(pfet("MB", "X", "Y", gate="B", w=p_width), 5, 4, 6, "X", "Y")]}
        assert gate_clashes(rows, SPLITS) == expected, (n_width, p_width)

    # A wider neighbour on the same diffusion takes the room, in either order
    narrow = nfet("MA", "X", "Y", gate="A")
    wide = nfet("MW", "Y", "Z", gate="W", w=650)
    p = pfet("MB", "X", "Y", gate="B", w=650)
    for n_row in ([(narrow, 5, 4, 6, "X", "Y"), (wide, 8, 6, 9, "Y", "Z")],
                  [(wide, 2, 1, 4, "Z", "Y"), (narrow, 5, 4, 6, "Y", "X")]):
        assert gate_clashes({"n": n_row, "p": [(p, 5, 4, 6, "X", "Y")]}, SPLITS) == 1


def test_separate_gates_by_hand():
    a, b = nfet("MA", "X", "Y", gate="A", w=650), pfet("MB", "X", "Y", gate="B", w=1000)

    def gates(rows):
        return {row: [item[1:4] for item in placed] for row, placed in rows.items()}

    # The right-hand gate moves to two columns past the other, on a tie the
    # P gate. Its left contact stays and its right contact moves with it.
    cases = [
        ((5, 6), {"n": [(5, 4, 6)], "p": [(7, 5, 8)]}),
        ((6, 5), {"n": [(7, 5, 8)], "p": [(5, 4, 6)]}),
        ((5, 5), {"n": [(5, 4, 6)], "p": [(7, 4, 8)]}),
        ((5, 7), {"n": [(5, 4, 6)], "p": [(7, 6, 8)]}),
        ((7, 5), {"n": [(7, 6, 8)], "p": [(5, 4, 6)]}),
    ]
    for (n_gate, p_gate), expected in cases:
        rows = {"n": [(a, n_gate, n_gate - 1, n_gate + 1, "X", "Y")],
                "p": [(b, p_gate, p_gate - 1, p_gate + 1, "X", "Y")]}
        assert gates(separate_gates(rows, SPLITS)) == expected, (n_gate, p_gate)

    # N and P gates of one net stay, and so do gates that split a column
    same = pfet("MS", "X", "Y", gate="A", w=1000)
    narrow = pfet("MN", "X", "Y", gate="B")
    for other in (same, narrow):
        for column in (5, 6):
            rows = {"n": [(a, 5, 4, 6, "X", "Y")],
                    "p": [(other, column, column - 1, column + 1, "X", "Y")]}
            assert separate_gates(rows, SPLITS) == rows

    # The row moves by as many columns from the moved gate on, and stays on its left
    c, d = pfet("MC", "V", "W", gate="C", w=1000), pfet("MD", "Y", "Z", gate="D", w=1000)
    rows = {"n": [(a, 5, 4, 6, "X", "Y")],
            "p": [(c, 2, 1, 3, "V", "W"), (b, 6, 5, 7, "X", "Y"), (d, 8, 7, 9, "Y", "Z")]}
    assert separate_gates(rows, SPLITS) == {
        "n": [(a, 5, 4, 6, "X", "Y")],
        "p": [(c, 2, 1, 3, "V", "W"), (b, 7, 5, 8, "X", "Y"), (d, 9, 8, 10, "Y", "Z")]}


def test_separate_gates_mends_the_leftmost_clash_first():
    # Moving MB from 4 to 5 brings MD onto MC at 9, so MD moves again. From
    # the right, MC would move first and end at 11 instead.
    a, c = nfet("MA", "X", "Y", gate="A", w=650), nfet("MC", "X", "Y", gate="C", w=650)
    b, d = pfet("MB", "X", "Y", gate="B", w=1000), pfet("MD", "X", "Y", gate="D", w=1000)
    rows = {"n": [(a, 3, 2, 4, "X", "Y"), (c, 9, 8, 10, "X", "Y")],
            "p": [(b, 4, 3, 5, "X", "Y"), (d, 8, 7, 9, "X", "Y")]}
    assert separate_gates(rows, SPLITS) == {
        "n": [(a, 3, 2, 4, "X", "Y"), (c, 9, 8, 10, "X", "Y")],
        "p": [(b, 5, 3, 6, "X", "Y"), (d, 11, 8, 12, "X", "Y")]}


# Expansion by demand

def _row(*items):
    return [(device, gate, gate - 1, gate + 1, left, right)
            for device, gate, left, right in items]


def test_a_cell_within_its_room_gets_no_columns():
    # An inverter: one gate contact and Y crossing, against three columns of
    # 0.42 um devices with two places each, room 3
    n, p = inverter()
    rows = {"n": [(n, 1, 0, 2, "VGND", "Y")], "p": [(p, 1, 0, 2, "VPWR", "Y")]}
    assert window_demand(rows, SPLITS) == [(0, 2, 3, 2)]
    assert demand_columns(rows, SPLITS) == {}
    assert insert_columns(rows, {}) == rows

    # A split column of A and B makes the demand 3, equal to the room
    b = pfet("MP", "VPWR", "Y", gate="B")
    split = {"n": rows["n"], "p": [(b, 1, 0, 2, "VPWR", "Y")]}
    assert window_demand(split, SPLITS) == [(0, 3, 3, 2)]
    assert demand_columns(split, SPLITS) == {}


def test_window_demand_by_hand():
    # Window 0 (columns 0 to 3) holds the gates of A, B and C in columns 1
    # and 3 (A and B share column 1) and the crossing of Y, which is nearest
    # between N column 2 and P column 2. Window 4 (columns 4 to 7) holds one
    # gate, D in column 5. Full-width devices give one place a column.
    a, b = nfet("MA", "VGND", "Y", gate="A", w=650), pfet("MB", "VPWR", "Y", gate="B", w=1000)
    c = nfet("MC", "Y", "VGND", gate="C", w=650)
    d = nfet("MD", "VGND", "Z", gate="D", w=650)
    rows = {"n": [(a, 1, 0, 2, "VGND", "Y"), (c, 3, 2, 4, "Y", "VGND"),
                  (d, 5, 4, 6, "VGND", "Z")],
            "p": [(b, 1, 0, 2, "VPWR", "Y")]}
    assert crossings(rows) == {"Y": 2}

    # Columns 0 to 2 have both kinds at full width, 3 to 6 the nfet only
    assert window_demand(rows, SPLITS) == [(0, 4, Fraction(5, 2), 1), (4, 1, Fraction(6, 2), 2)]

    # 4 against 5/2 at half a contact a column needs 3 columns, in the window's middle
    assert demand_columns(rows, SPLITS) == {2: 3}

    # The windows swapped: the demand follows the gates
    swapped = {"n": [(d, 1, 0, 2, "VGND", "Z"), (a, 5, 4, 6, "VGND", "Y"),
                     (c, 7, 6, 8, "Y", "VGND")],
               "p": [(b, 5, 4, 6, "VPWR", "Y")]}
    assert [row[1] for row in window_demand(swapped, SPLITS)] == [1, 4, 0]
    assert demand_columns(swapped, SPLITS) == {6: 3}

    # The least places of a window, not those of its first column: column 0
    # is empty, columns 1 to 3 hold the full-width pair
    shifted = {"n": [(a, 2, 1, 3, "VGND", "Y")], "p": [(b, 2, 1, 3, "VPWR", "Y")]}
    assert window_demand(shifted, SPLITS) == [(0, 3, Fraction(5, 2), 1)]
    assert demand_columns(shifted, SPLITS) == {2: 1}


def test_insert_columns_moves_everything_right_of_the_insertion():
    a, b = nfet("M1", "A", "B"), nfet("M2", "B", "C")
    rows = {"n": [(a, 1, 0, 2, "A", "B"), (b, 3, 2, 4, "B", "C")], "p": []}
    assert insert_columns(rows, {2: 3, 4: 1}) == {
        "n": [(a, 1, 0, 5, "A", "B"), (b, 6, 5, 8, "B", "C")], "p": []}
    assert insert_columns(rows, {0: 2}) == {
        "n": [(a, 3, 2, 4, "A", "B"), (b, 5, 4, 6, "B", "C")], "p": []}


def test_expansion_keeps_whole_sites_shared_diffusion_and_breaks():
    devices = maj3m()
    trial = Placer(RULES, devices, seed=2, max_temperatures=3).anneal()
    sites = []
    for widening in range(5):
        widened = widen(RULES, trial, widening) if widening else trial
        assert isinstance(widened.sites, int) and widened.widening == widening
        assert widened.sites * RULES.site_width >= COLUMNS.x(widened.last_column)
        check_placement(widened, devices, COLUMNS, SPLITS)

        # Neighbours that shared diffusion still do, breaks stay breaks
        for row in ("n", "p"):
            packed = sorted((item.left, item.right, item.device.name)
                            for item in trial.packed if item.row == row)
            moved = {item.device.name: (item.left, item.right)
                     for item in widened.devices if item.row == row}
            for (_, right, first), (left, _, second) in zip(packed, packed[1:]):
                assert (moved[first][1] == moved[second][0]) == (right == left)
        sites.append(widened.sites)

    # Each quarter step adds columns, and four add the paper's whole figure
    assert sites == sorted(sites) and sites[-1] > sites[0]
    separated = {row: [(item.device, item.gate, item.left, item.right, item.left_net,
                        item.right_net) for item in trial.packed if item.row == row]
                 for row in ("n", "p")}
    figure = expansion(net_terminals(separated, COLUMNS, terminal_rows(RULES)), RULES, trial.beta)
    widest = widen(RULES, trial, 4)
    assert widest.budget.expansion - trial.budget.expansion == pytest.approx(
        figure / COLUMNS.pitch, abs=1)


def test_budget_by_hand():
    # Row p: two objects with a break, columns 0 to 2 and 5 to 7; the break
    # takes 3 columns. Separation added 2 columns and expansion 4.
    a, b = pfet("M1", "VPWR", "Y"), pfet("M2", "VPWR", "Z")
    n = nfet("M3", "VGND", "Y")
    rows = {"n": [(n, 1, 0, 2, "VGND", "Y")], "p": [(a, 1, 0, 2, "VPWR", "Y"), (b, 6, 5, 7, "VPWR", "Z")]}
    separated = {"n": rows["n"], "p": [(a, 1, 0, 2, "VPWR", "Y"), (b, 8, 7, 9, "VPWR", "Z")]}
    expanded = {"n": rows["n"], "p": [(a, 1, 0, 2, "VPWR", "Y"), (b, 12, 11, 13, "VPWR", "Z")]}
    assert budget(rows, COLUMNS, separated, expanded) == Budget(5, 3, 2, 4)
    assert str(Budget(5, 3, 2, 4)) == "5 gate, 3 break, 2 separation and 4 expansion columns"


# Cut term

def test_cut_excess_by_hand():
    # A spans columns 1 (its N gate) to 5 (P diffusion), C 3 to 4 (two
    # gates), B only column 2. The cuts after columns 1 to 4 carry 1, 1, 2
    # and 1 nets.
    a = nfet("MA", "VGND", "B", gate="A")
    b = nfet("MB", "B", "VGND", gate="C")
    c = pfet("MC", "VPWR", "A", gate="C")
    rows = {"n": [(a, 1, 0, 2, "VGND", "B"), (b, 4, 2, 5, "B", "VGND")],
            "p": [(c, 3, 2, 5, "VPWR", "A")]}
    assert cut_excess(rows, tracks=0) == 5
    assert cut_excess(rows, tracks=1) == 1
    assert cut_excess(rows, tracks=2) == 0
    assert cut_excess({"n": [], "p": []}) == 0


# Parameters

def test_bad_parameters():
    devices = inverter()
    cases = [
        ({"trials": 0}, "trials must be a whole number of at least 1, not 0"),
        ({"beta": -1}, "beta must be at least 0, not -1"),
        ({"w1": 0.5}, "w1 must be an integer or a Fraction, not 0.5"),
        ({"w1": True}, "w1 must be an integer or a Fraction, not True"),
        ({"moves_per_object": 0}, "moves per object must be a whole number of at least 1, not 0"),
        ({"group": 0}, "group size must be a whole number of at least 1, not 0"),
        ({"whole": 0}, "whole-cell trials must be a whole number of at least 1, not 0"),
    ]
    for options, message in cases:
        with pytest.raises(PlaceError, match=message):
            place(RULES, devices, **options)

    with pytest.raises(PlaceError, match="no transistors to place"):
        place(RULES, [])
    with pytest.raises(PlaceError, match="unknown placer option 'seed'"):
        place(RULES, devices, seed=3)
    with pytest.raises(PlaceError, match="m=2; write each finger"):
        place(RULES, [nfet("MN", "VGND", "Y", gate="A", m=2), devices[1]])


# Trials

def test_place_sorts_trials():
    devices = maj3m()
    results = place(RULES, devices, trials=3)
    keys = [(result.sites, result.cost, result.method, result.seed) for result in results]
    assert keys == sorted(keys)
    assert sorted(result.seed for result in results) == [1, 2, 3]
    for result in results:
        check_placement(result, devices, COLUMNS, SPLITS)


def test_place_gives_the_same_trials_in_a_pool():
    devices = two_nands()
    alone = place(RULES, devices, trials=2, group=4, max_temperatures=3)
    with multiprocessing.get_context("fork").Pool(2) as pool:
        pooled = place(RULES, devices, trials=2, group=4, pool=pool, max_temperatures=3)
    assert [columns_and_nets(item) for item in alone] == [columns_and_nets(item) for item in pooled]
    assert sorted((item.method, item.seed) for item in alone) == [
        ("groups", 1), ("groups", 2), ("whole", 1), ("whole", 2)]

    # Fewer trials annealed whole
    fewer = place(RULES, devices, trials=2, group=4, whole=1, max_temperatures=3)
    assert sorted((item.method, item.seed) for item in fewer) == [
        ("groups", 1), ("groups", 2), ("whole", 1)]


# Groups

def test_arrange_keeps_every_transistor_within_the_limit():
    devices = maj3m()
    for limit in (1, 2, 3, 5, 12):
        groups = arrange(devices, limit, random.Random(1))
        assert sorted(d.name for group in groups for d in group) == sorted(d.name for d in devices)
        assert all(1 <= len(group) <= limit for group in groups), limit
    assert len(arrange(devices, 12, random.Random(1))) == 1


def test_arrange_cuts_between_blocks():
    devices = two_nands()
    blocks = [sorted(d.name for d in devices[:4]), sorted(d.name for d in devices[4:])]
    for seed in range(5):
        groups = arrange(devices, 4, random.Random(seed))
        assert sorted(sorted(d.name for d in group) for group in groups) == blocks
        nets = [set().union(*map(signal_nets, group)) for group in groups]
        assert nets[0] & nets[1] == {"Y"}


def test_arrange_puts_first_the_half_sharing_more_nets(monkeypatch):
    # G1 shares A and P with G2 and only P with G3
    g1 = (nfet("M1", "VGND", "P", gate="A"), pfet("M2", "VPWR", "P", gate="A"))
    g2 = (nfet("M3", "VGND", "Q", gate="P"), pfet("M4", "VPWR", "Q", gate="A"))
    g3 = (nfet("M5", "VGND", "R", gate="P"), pfet("M6", "VPWR", "R", gate="S"))

    def halves(*splits):
        table = {frozenset(first + second): (first, second) for first, second in splits}
        monkeypatch.setattr(place_module, "bipartition",
                            lambda part, rng, nets_of: table[frozenset(part)])

    # G2 follows G1 whichever way its split with G3 comes
    for split in ((g3, g2), (g2, g3)):
        halves((g1, g2 + g3), split)
        assert arrange(g1 + g2 + g3, 2, random.Random(1)) == [g1, g2, g3]

    # With nothing on its left a split keeps its order
    halves((g2 + g3, g1), (g3, g2))
    assert arrange(g1 + g2 + g3, 2, random.Random(1)) == [g3, g2, g1]


def test_place_groups_is_legal_and_repeats():
    devices = two_nands()
    first = place_groups(RULES, devices, 4, seed=3)
    check_placement(first, devices, COLUMNS, SPLITS)
    again = place_groups(RULES, devices, 4, seed=3)
    assert columns_and_nets(first) == columns_and_nets(again)
    assert (first.cost, first.sites, first.seed, first.method) == \
        (again.cost, again.sites, 3, "groups")

    # place uses it for a cell of more transistors than the group, beside the whole-cell trial
    grouped = place(RULES, devices, trials=1, group=4)
    assert sorted(item.method for item in grouped) == ["groups", "whole"]
    (from_place,) = [item for item in grouped if item.method == "groups"]
    assert columns_and_nets(from_place) == columns_and_nets(place_groups(RULES, devices, 4, seed=1))


def test_groups_share_diffusion_where_their_ends_meet():
    a, b = (nfet("MA", "VGND", "Y"),), (nfet("MB", "Y", "Z"),)
    left = {"n": [((a[0], "VGND", "Y"),)], "p": []}

    # The next group starts on Y, or ends on it and is mirrored
    c = nfet("MC", "Z", "W")
    starts = {"n": [((b[0], "Y", "Z"),), ((c, "Z", "W"),)], "p": []}
    ends = {"n": [((c, "W", "Z"),), ((b[0], "Z", "Y"),)], "p": []}
    assert _shared_ends(left, starts) == 1
    assert _shared_ends(left, ends) == 0
    assert _mirrored(ends["n"]) == starts["n"]
    assert _shared_ends({"n": [], "p": []}, starts) == 0

    # Packed as one row, the shared end needs no break
    packed = pack_row(left["n"] + starts["n"], COLUMNS)
    assert [item[2:4] for item in packed] == [(0, 2), (2, 4), (4, 6)]


def test_place_groups_only_cells_larger_than_the_group(monkeypatch):
    limits = []
    grouped = place_module.place_groups

    def recorded(rules, devices, limit, **options):
        limits.append(limit)
        return grouped(rules, devices, limit, **options)

    monkeypatch.setattr(place_module, "place_groups", recorded)
    devices = two_nands()
    (flat,) = place(RULES, devices, trials=1)
    for group in (8, 9):
        (result,) = place(RULES, devices, trials=1, group=group)
        assert columns_and_nets(result) == columns_and_nets(flat)
    assert limits == []
    assert len(place(RULES, devices, trials=1, group=7)) == 2
    assert limits == [7]

"""Combinational arcs, their Liberty and Verilog views, checked against values by hand."""

import math
import os
import re
from pathlib import Path

import pytest

from nachain.char import verilog
from nachain.char.comb import Arc, Characterised, characterise, keep_slowest
from nachain.char.corners import CornerError, corner
from nachain.char.kit import index_grid
from nachain.char.liberty import library
from nachain.char.read_liberty import LibertyError, read, table

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
TT = corner("tt_025C_1v80")
VDD = TT.vdd
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "X")
LINE_DELAY = 100e-12
SLEWS = (60e-12, 200e-12)
LOADS = (1e-15, 10e-15)


def close(measured, expected, share):
    return abs(measured - expected) <= share * abs(expected)


def hand_cell(name, function, folder):
    """characterise on one of the hand-built cells of tests/cases/char."""
    return characterise(TT, CASES / f"{name}.spice", f"nachain_{name}", PORTS, ("A",), "X",
                        function, SLEWS, LOADS, folder)


@pytest.fixture(scope="module")
def follower(tmp_path_factory):
    return hand_cell("follower", lambda values: values["A"], tmp_path_factory.mktemp("follower"))


@pytest.fixture(scope="module")
def square(tmp_path_factory):
    return hand_cell("square", lambda values: not values["A"], tmp_path_factory.mktemp("square"))


# Thresholds by hand

def test_delay_line_by_hand(follower):
    (arc,) = follower.arcs
    assert arc.sense == "positive_unate"
    for edge in ("rise", "fall"):
        for i, slew in enumerate(SLEWS):
            for j in range(len(LOADS)):
                assert close(arc.delay[(edge, i, j)], LINE_DELAY, 0.01)

                # A 10% to 90% transition would be 4/3 of the slew
                assert close(arc.transition[(edge, i, j)], slew, 0.01)


def test_inverting_edges_by_hand(square):
    """X is 1.8 V less A squared over 1.8 V, so its rising and falling delays differ.

    With u the delayed input's share of VDD and T the ramp time, a rising
    input gives a falling X that crosses 50% at u = 0.707, and a falling input
    a rising X that crosses 50% at u = 0.293. X passes 20% and 80% at u of
    sqrt(0.8) and sqrt(0.2), on either edge.
    """
    (arc,) = square.arcs
    assert arc.sense == "negative_unate"
    offset = math.sqrt(0.5) - 0.5
    for i, slew in enumerate(SLEWS):
        ramp = slew / 0.6
        for j in range(len(LOADS)):
            assert close(arc.delay[("fall", i, j)], LINE_DELAY + offset * ramp, 0.01)
            assert close(arc.delay[("rise", i, j)], LINE_DELAY - offset * ramp, 0.01)
            for edge in ("rise", "fall"):
                transition = (math.sqrt(0.8) - math.sqrt(0.2)) * ramp
                assert close(arc.transition[(edge, i, j)], transition, 0.01)


# Capacitance and leakage by hand

def test_capacitance_by_hand(follower):
    assert follower.capacitance.keys() == {("A", "rise"), ("A", "fall")}
    for value in follower.capacitance.values():
        assert close(value, 2e-15, 0.01)


def test_leakage_by_hand(square):
    supply, well, inputs = VDD ** 2 / 1e9, VDD ** 2 / 2e9, VDD ** 2 / 1e9
    assert square.leakage.keys() == {"!A", "A"}
    assert close(square.leakage["!A"], supply + well, 0.01)
    assert close(square.leakage["A"], supply + well + inputs, 0.01)


# Energy of a kit cell

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root)


def kit_netlist(cell, folder):
    """The kit's schematic subcircuit of cell, copied into folder."""
    source = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    match = re.search(rf"^\.subckt {cell} (.*?)\n.*?^\.ends\b.*?\n", source.read_text(),
                      re.M | re.S | re.I)
    assert match, f"{source} has no subcircuit {cell}"
    netlist = folder / f"{cell}.spice"
    netlist.write_text(match.group(0))
    return netlist, tuple(match.group(1).split())


def test_energy_by_hand(tmp_path):
    """The reported rising energy has the load's C VDD^2 taken off.

    We add it back at two loads. The difference is then the load difference
    times VDD^2, and the reported energy itself barely changes with the load.
    """
    cell = "sky130_fd_sc_hd__inv_1"
    netlist, ports = kit_netlist(cell, tmp_path)
    loads = (5e-15, 50e-15)
    result = characterise(TT, netlist, cell, ports, ("A",), "Y", lambda values: not values["A"],
                          (100e-12,), loads, tmp_path / "run")
    (arc,) = result.arcs
    drawn = [arc.energy[("rise", 0, j)] + load * VDD ** 2 for j, load in enumerate(loads)]
    assert close(drawn[1] - drawn[0], (loads[1] - loads[0]) * VDD ** 2, 0.05)


# Slowest side state

def test_keep_slowest_side_state():
    key = ("rise", 0, 0)
    slow = {"delay": 3e-10, "transition": 2e-10, "energy": 5e-15}
    fast = {"delay": 1e-10, "transition": 7e-11, "energy": 4e-15}
    for order in (((slow, {"B": True}), (fast, {"B": False})),
                  ((fast, {"B": False}), (slow, {"B": True}))):
        arc = Arc("A", "positive_unate")
        for values, side in order:
            keep_slowest(arc, key, values, side)
        assert arc.delay == {key: slow["delay"]}
        assert arc.transition == {key: slow["transition"]}
        assert arc.energy == {key: slow["energy"]}
        assert arc.side == {key: {"B": True}}


# Liberty writer

def hand_result():
    """A characterised cell with a 2 by 3 grid and a distinct value at every point."""
    slews, loads = (0.05e-9, 0.4e-9), (1e-15, 5e-15, 20e-15)
    arc = Arc("A", "positive_unate")
    for edge, shift in (("rise", 0.0), ("fall", 0.5)):
        for i in range(len(slews)):
            for j in range(len(loads)):
                arc.delay[(edge, i, j)] = (1 + i + 0.1 * j + shift) * 1e-10
                arc.transition[(edge, i, j)] = (2 + i + 0.1 * j + shift) * 1e-10
                arc.energy[(edge, i, j)] = (3 + i + 0.1 * j + shift) * 1e-15
                arc.side[(edge, i, j)] = {}
    return Characterised("nachain_follower", "X", TT, slews, loads, [arc],
                         {("A", "rise"): 2e-15, ("A", "fall"): 2.5e-15},
                         {"!A": 4e-9, "A": 6e-9}, 0)


def test_liberty_tables_read_back():
    result = hand_result()
    generator = "tests/test_char_arcs.py"
    text = library("nachain_hand", TT, [(result, 3.75, "A")], generator)
    assert text.splitlines()[0] == f"/* Generated by {generator}; do not edit. */"

    top = read(text, "hand.lib")
    assert top.name == "nachain_hand"
    assert top.attribute("time_unit") == "1ns"
    assert top.attribute("leakage_power_unit") == "1nW"
    assert top.attribute("capacitive_load_unit") == ["1.0000000000", "pf"]
    (template,) = top.subgroups("lu_table_template")
    assert template.name == "del_1_2_3"
    assert [len(template.attribute(key)[0].split(",")) for key in ("index_1", "index_2")] == [2, 3]

    (cell,) = top.subgroups("cell")
    assert float(cell.attribute("area")) == 3.75
    assert float(cell.attribute("cell_leakage_power")) == pytest.approx(5.0)
    leakage = {group.attribute("when"): float(group.attribute("value"))
               for group in cell.subgroups("leakage_power")}
    assert leakage == pytest.approx({"!A": 4.0, "A": 6.0})

    pins = {pin.name: pin for pin in cell.subgroups("pin")}
    assert float(pins["A"].attribute("rise_capacitance")) == pytest.approx(0.002)
    assert float(pins["A"].attribute("fall_capacitance")) == pytest.approx(0.0025)
    assert float(pins["A"].attribute("capacitance")) == pytest.approx(0.00225)
    assert float(pins["X"].attribute("max_capacitance")) == pytest.approx(0.02)

    # Every table in ns, pF and pJ
    (arc,) = result.arcs
    (timing,) = pins["X"].subgroups("timing")
    (power,) = pins["X"].subgroups("internal_power")
    expected = ((timing, "cell_rise", arc.delay, "rise", 1e9),
                (timing, "cell_fall", arc.delay, "fall", 1e9),
                (timing, "rise_transition", arc.transition, "rise", 1e9),
                (timing, "fall_transition", arc.transition, "fall", 1e9),
                (power, "rise_power", arc.energy, "rise", 1e12),
                (power, "fall_power", arc.energy, "fall", 1e12))
    for group, kind, values, edge, scale in expected:
        (found,) = group.subgroups(kind)
        index_1, index_2, rows = table(found)
        assert index_1 == pytest.approx([0.05, 0.4])
        assert index_2 == pytest.approx([0.001, 0.005, 0.02])
        assert len(rows) == 2
        for i, row in enumerate(rows):
            assert row == pytest.approx([values[(edge, i, j)] * scale for j in range(3)]), kind


# Committed views

def test_specify_is_the_middle_entry():
    top = read((ROOT / "lib/nachain__tt_025C_1v80.lib").read_text(), "lib")
    (cell,) = [group for group in top.subgroups("cell") if group.name == "nachain_maj3m_1"]
    (output,) = [pin for pin in cell.subgroups("pin") if pin.name == "X"]
    entries = {}
    for timing in output.subgroups("timing"):
        pair = []
        for kind in ("cell_rise", "cell_fall"):
            index_1, index_2, values = table(timing.subgroups(kind)[0])
            assert (index_1[3], index_2[3]) == pytest.approx((0.122474, 0.00882184))
            pair.append(f"{values[3][3]:.4f}")
        entries[timing.attribute("related_pin")] = tuple(pair)

    text = (ROOT / "verilog/nachain_maj3m_1.v").read_text()
    specify = {pin: (rise, fall) for pin, rise, fall in
               re.findall(r"^\s*\((\w+) => X\) = \(([0-9.]+), ([0-9.]+)\);$", text, re.M)}
    assert specify.keys() == {"A", "B", "C"}
    assert specify == entries


def test_verilog_reproduced(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    arguments = ["lib/nachain__tt_025C_1v80.lib", "nachain_maj3m_1", "--out-dir", str(tmp_path)]
    assert verilog.main(arguments) == 0
    written = (tmp_path / "nachain_maj3m_1.v").read_bytes()
    assert written == (ROOT / "verilog/nachain_maj3m_1.v").read_bytes()


def fall_and_rise(path, cell, slew, load):
    """cell_fall and cell_rise of cell's A to X arc at one index point, from a Liberty file."""
    top = read(path.read_text(), str(path))
    (found,) = [group for group in top.subgroups("cell") if group.name == cell]
    (output,) = [pin for pin in found.subgroups("pin") if pin.name == "X"]
    (timing,) = [group for group in output.subgroups("timing")
                 if group.attribute("related_pin") == "A"]
    entries = []
    for kind in ("cell_fall", "cell_rise"):
        index_1, index_2, values = table(timing.subgroups(kind)[0])
        i = min(range(len(index_1)), key=lambda k: abs(index_1[k] - slew))
        j = min(range(len(index_2)), key=lambda k: abs(index_2[k] - load))
        assert (index_1[i], index_2[j]) == pytest.approx((slew, load), rel=1e-4)
        entries.append(values[i][j])
    return entries


def test_kit_reference_agrees_with_the_kit():
    cell, slew, load = "sky130_fd_sc_hd__maj3_1", 0.122474, 0.0088218
    ours_fall, ours_rise = fall_and_rise(ROOT / "lib/kit_reference__tt_025C_1v80.lib",
                                         cell, slew, load)
    kit = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    kit_fall, _ = fall_and_rise(kit, cell, slew, load)
    assert close(ours_fall, kit_fall, 0.10)

    # The bound refuses a factor of 2 and the other edge
    assert not close(2 * ours_fall, kit_fall, 0.10)
    assert not close(ours_rise, kit_fall, 0.10)


# Unreadable input

@pytest.mark.parametrize("text, line", (
    ('library ("nachain") {\n    time_unit : "1ns";\n    cell ("x") { area : "3 ; }\n}\n', 3),
    ('library ("nachain") {\n    time_unit : "1ns";\n    area 3.75;\n}\n', 3),
    ('/* not a library */\ncell ("nachain_maj3m_1") {\n    area : 3.75;\n}\n', 2),
), ids=("open_string", "no_colon", "no_library"))
def test_unreadable_liberty(text, line):
    with pytest.raises(LibertyError, match=rf"^bad\.lib:{line}: "):
        read(text, "bad.lib")


def test_truncated_liberty():
    with pytest.raises(LibertyError, match="bad.lib"):
        read('library ("nachain") {\n    time_unit : "1ns";\n', "bad.lib")


def test_kit_lacks_the_cell():
    with pytest.raises(CornerError, match="no cell nokit_cell"):
        index_grid("tt_025C_1v80", "nokit_cell")

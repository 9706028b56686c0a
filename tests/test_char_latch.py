"""Latch characterisation: the hold rule, the Liberty and Verilog views, and runs on the kit's latch.

The rule and the writers are checked against values by hand. The searches run
once on the kit's schematic netlist of sky130_fd_sc_hd__dlxtp_1, copied from
the PDK, and are set against the kit's own tt Liberty.
"""

import os
import re
from pathlib import Path

import pytest

from nachain.char import seq, verilog
from nachain.char.corners import corner
from nachain.char.latch import PORTS, ramp, written
from nachain.char.liberty import library
from nachain.char.read_liberty import read, table
from nachain.char.search import SearchError

ROOT = Path(__file__).resolve().parent.parent
TT = corner("tt_025C_1v80")
VDD = TT.vdd
CELL = "sky130_fd_sc_hd__dlxtp_1"
LATCHES = ("nachain_dicelat_1", "nachain_tmrlat_1")
COMMITTED = "lib/nachain__tt_025C_1v80.lib"
MIDDLE_SLEW = 0.5e-9


# Hold rule

@pytest.mark.parametrize("kept", (0.0, VDD), ids=("low", "high"))
def test_hold_rule(kept):
    inward = 1 if kept == 0 else -1

    def level(share):
        return kept + inward * share * VDD

    assert seq.hold_verdict(level(0.11), kept, kept, VDD) > 0
    assert seq.hold_verdict(level(0.09), kept, kept, VDD) <= 0
    assert seq.hold_verdict(level(0.09), level(0.09), kept, VDD) <= 0
    assert seq.hold_verdict(level(0.50), level(0.11), kept, VDD) is None
    assert seq.hold_verdict(level(1.00), level(1.00), kept, VDD) is None


# Storage nodes in the constraint runs

TMR = {"M1": False, "M2": False, "M3": False, "R1": True, "R2": True, "R3": True}


def node_levels(value, late=None, late_value=None):
    """NODE_end values of the TMR latch holding value, with one node at late_value's level."""
    levels = {f"{node.lower()}_end": VDD * (value if follows else 1 - value)
              for node, follows in TMR.items()}
    if late:
        levels[f"{late.lower()}_end"] = VDD * (late_value if TMR[late] else 1 - late_value)
    return levels


@pytest.mark.parametrize("value", (0, 1))
def test_written_rule(value):
    assert written(node_levels(value), TMR, value, VDD)
    assert not written(node_levels(value), TMR, 1 - value, VDD)
    assert written({}, None, value, VDD)

    # 10% of VDD from the level passes, just past it fails
    for node, follows in TMR.items():
        level = VDD * (value if follows else 1 - value)
        inward = -1 if level else 1
        at = node_levels(value) | {f"{node.lower()}_end": level + inward * 0.1 * VDD}
        past = node_levels(value) | {f"{node.lower()}_end": level + inward * (0.1 * VDD + 1e-4)}
        assert written(at, TMR, value, VDD), node
        assert not written(past, TMR, value, VDD), node


class Stand:
    """Stands in for an ngspice session, answering each transient with model(parameters, rising).

    rising tells a deck of D rising from one of D falling, by its title or label.
    """

    def __init__(self, model):
        self.model = model
        self.transients = 0
        self.label = "stand-in"
        self.rising = None

    def __call__(self, deck, folder, label):
        title = deck.splitlines()[0] + label
        self.rising = "rising" in title if "rising" in title or "falling" in title else None
        return self

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        pass

    def close(self):
        pass

    def transient(self, parameters, step, stop, measures, what, optional=()):
        self.transients += 1
        values = self.model(parameters, self.rising)
        assert set(values) >= {name for name in measures if name not in optional}, what
        return values


LATE = 0.3e-9
EARLY = 0.2e-9


def stand_in(monkeypatch, model):
    from nachain.char import latch
    session = Stand(model)
    for module in (seq, latch):
        monkeypatch.setattr(module, "Session", session)
        monkeypatch.setattr(module, "header", lambda corner: "* models\n")
    return session


@pytest.mark.parametrize("storage, expected", ((TMR, LATE), (None, EARLY)),
                         ids=("every_node", "q_alone"))
def test_pulse_waits_for_every_node(storage, expected, monkeypatch, tmp_path):
    # Q is written from 0.2 ns and M1 from 0.3 ns
    def model(parameters, rising):
        d0, d1, width = parameters["d0"], parameters["d1"], parameters["width"]
        return {"qend": VDD * (d1 if width >= EARLY else d0)} | node_levels(
            d1, "M1", d1 if width >= LATE else d0)

    stand_in(monkeypatch, model)
    found, _ = seq.pulse_table(TT, "latch.spice", CELL, (0.01e-9,), 9e-15, tmp_path, storage)
    assert expected <= found[0] <= expected + 0.1e-12


@pytest.mark.parametrize("storage, expected", ((TMR, LATE), (None, EARLY)),
                         ids=("every_node", "q_alone"))
def test_hold_waits_for_every_node(storage, expected, monkeypatch, tmp_path):
    # Q keeps the value from a hold of 0.2 ns and M2 from 0.3 ns
    def model(parameters, rising):
        hold = parameters["td"] - parameters["tg"]
        kept = 0 if rising else 1
        glitch = 0.0 if hold >= EARLY else 0.5
        return {"extreme": VDD * abs(kept - glitch), "qend": VDD * kept} | node_levels(
            kept, "M2", kept if hold >= LATE else 1 - kept)

    stand_in(monkeypatch, model)
    found, _ = seq.hold_table(TT, "latch.spice", CELL, (0.01e-9,), 9e-15, tmp_path, storage)
    for edge in ("rise", "fall"):
        assert expected - 1e-15 <= found[(edge, 0, 0)] <= expected + 0.1e-12, edge


@pytest.mark.parametrize("storage, expected", ((TMR, LATE), (None, EARLY)),
                         ids=("every_node", "q_alone"))
def test_setup_waits_for_every_node(storage, expected, monkeypatch, tmp_path):
    # D to Q pushes out below a setup of 0.2 ns and R3 is stored from 0.3 ns
    def model(parameters, rising):
        setup = parameters["tsetup"]
        value = 1 if rising else 0
        return {"dq": 100e-12 if setup >= EARLY else 150e-12, "qend": VDD * value} | \
            node_levels(value, "R3", value if setup >= LATE else 1 - value)

    stand_in(monkeypatch, model)
    found, _ = seq.setup_table(TT, "latch.spice", CELL, (0.01e-9,), 9e-15, tmp_path, storage)
    for edge in ("rise", "fall"):
        assert expected <= found[(edge, 0, 0)] <= expected + 0.1e-12, edge


def test_characterise_hands_the_storage_nodes_to_each_constraint(monkeypatch, tmp_path):
    given = {}

    def table(name):
        def run(*arguments):
            given[name] = arguments[-1]
            return {}, 0
        return run

    for name in ("setup_table", "hold_table", "pulse_table"):
        monkeypatch.setattr(seq, name, table(name))
    for name in ("capacitance", "d_to_q", "gate_to_q"):
        monkeypatch.setattr(seq, name, lambda *arguments: ({}, 0))
    monkeypatch.setattr(seq, "leakage", lambda *arguments: {})
    seq.characterise(TT, "latch.spice", CELL, (1e-10,), (1e-15, 2e-15, 4e-15), (1e-11,),
                     tmp_path, TMR)
    assert given == {"setup_table": TMR, "hold_table": TMR, "pulse_table": TMR}


def test_pulse_of_the_extracted_tmr_latch(tmp_path):
    """The least GATE pulse at a 0.01 ns slew and tt, by Q alone and by every storage node.

    The Repair issue's simulation, with Q loaded by 13.07 fF, wrote Q from
    0.134 ns and every storage node only from 0.1624 ns, because latch 1
    carries the most capacitance and is written last. Here Q is loaded by
    8.95 fF, the middle load at tt, and both widths are held within 5%.
    """
    extracted = ROOT / "build" / "extracted" / "nachain_tmrlat_1.spice"
    assert extracted.is_file(), f"{extracted} is missing; make builds it"
    widths = {}
    for name, storage in (("q_alone", None), ("every_node", TMR)):
        found, _ = seq.pulse_table(TT, extracted, "nachain_tmrlat_1", (0.01e-9,), 8.95062e-15,
                                   tmp_path / name, storage)
        widths[name] = found[0]
    assert widths["q_alone"] == pytest.approx(0.134e-9, rel=0.05)
    assert widths["every_node"] == pytest.approx(0.1624e-9, rel=0.05)


# Committed Verilog against the committed Liberty

def cell_group(top, name):
    (found,) = [cell for cell in top.subgroups("cell") if cell.name == name]
    return found


def pin_group(cell, name):
    (found,) = [pin for pin in cell.subgroups("pin") if pin.name == name]
    return found


def timing_group(pin, related, timing_type):
    (found,) = [timing for timing in pin.subgroups("timing")
                if timing.attribute("related_pin") == related
                and timing.attribute("timing_type") == timing_type]
    return found


def entry(timing, kind, i, j):
    (found,) = timing.subgroups(kind)
    return table(found)[2][i][j]


def specify(text):
    """The printed numbers of a latch model's four specify lines, by line."""
    number = r"(-?\d+\.\d+)"
    patterns = {
        "D to Q": rf"\(D => Q\) = \({number}, {number}\);",
        "GATE to Q": rf"\(posedge GATE => \(Q \+: D\)\) = \({number}, {number}\);",
        "setuphold": rf"\$setuphold \(negedge GATE, D, {number}, {number}\);",
        "width": rf"\$width \(posedge GATE, {number}\);",
    }
    found = {}
    for name, pattern in patterns.items():
        matches = re.findall(rf"^\s*{pattern}$", text, re.M)
        assert len(matches) == 1, f"{name}: {len(matches)} lines"
        found[name] = matches[0] if isinstance(matches[0], tuple) else (matches[0],)
    return found


@pytest.mark.parametrize("name", LATCHES)
def test_specify_is_the_named_liberty_entry(name):
    cell = cell_group(read((ROOT / COMMITTED).read_text(), COMMITTED), name)
    d, gate, q = (pin_group(cell, pin) for pin in ("D", "GATE", "Q"))

    # Delays at slew and load index 4 of 7
    d_to_q = timing_group(q, "D", "combinational")
    gate_to_q = timing_group(q, "GATE", "rising_edge")
    index_1, index_2, _ = table(d_to_q.subgroups("cell_rise")[0])
    assert (len(index_1), len(index_2)) == (7, 7)

    # Constraints at the middle of the 3 by 3 grid, the larger edge
    constraints = []
    for timing_type in ("setup_falling", "hold_falling"):
        timing = timing_group(d, "GATE", timing_type)
        constraints.append(max(entry(timing, kind, 1, 1)
                               for kind in ("rise_constraint", "fall_constraint")))
    widths = timing_group(gate, "GATE", "min_pulse_width")
    assert table(widths.subgroups("rise_constraint")[0])[0][1] == pytest.approx(0.5)

    expected = {
        "D to Q": (entry(d_to_q, "cell_rise", 3, 3), entry(d_to_q, "cell_fall", 3, 3)),
        "GATE to Q": (entry(gate_to_q, "cell_rise", 3, 3), entry(gate_to_q, "cell_fall", 3, 3)),
        "setuphold": tuple(constraints),
        "width": (entry(widths, "rise_constraint", 0, 1),),
    }
    printed = specify((ROOT / "verilog" / f"{name}.v").read_text())
    assert printed.keys() == expected.keys()
    for line, numbers in printed.items():
        assert len(numbers) == len(expected[line])
        for text, value in zip(numbers, expected[line]):
            decimals = len(text.split(".")[1])
            assert abs(float(text) - value) <= 0.5 * 10 ** -decimals + 1e-12, (line, text, value)


def test_models_made_again_from_the_liberty(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert verilog.main([COMMITTED, *LATCHES, "--out-dir", str(tmp_path)]) == 0
    for name in LATCHES:
        written = (tmp_path / f"{name}.v").read_bytes()
        assert written == (ROOT / "verilog" / f"{name}.v").read_bytes(), name


# Liberty writer

SLEWS = (0.05e-9, 0.4e-9)
LOADS = (2e-15, 20e-15)
CONSTRAINT_SLEWS = (0.01e-9, 0.5e-9, 1.5e-9)
PULSES = (0.2e-9, 0.84e-9, 2.6e-9)


def hand_latch():
    """A latch result with a distinct value at every point of small grids."""
    result = seq.LatchResult("nachain_handlat_1", TT, SLEWS, LOADS, CONSTRAINT_SLEWS)
    for edge, shift in (("rise", 0.0), ("fall", 0.5)):
        for i in range(len(SLEWS)):
            for j in range(len(LOADS)):
                step = i + 0.1 * j + shift
                result.d_to_q[(edge, i, j)] = ((1 + step) * 1e-10, (2 + step) * 1e-10,
                                               (3 + step) * 1e-15)
                result.gate_to_q[(edge, i, j)] = ((4 + step) * 1e-10, (5 + step) * 1e-10,
                                                  (6 + step) * 1e-15)
        for i in range(len(CONSTRAINT_SLEWS)):
            for j in range(len(CONSTRAINT_SLEWS)):
                step = i + 0.1 * j + shift
                result.setup[(edge, i, j)] = (1 + step) * 1e-10
                result.hold[(edge, i, j)] = -(2 + step) * 1e-10
    result.pulse = dict(enumerate(PULSES))
    result.capacitance = {("D", "rise"): 1.5e-15, ("D", "fall"): 1.7e-15,
                          ("GATE", "rise"): 1.9e-15, ("GATE", "fall"): 2.1e-15}
    result.leakage = {"D&GATE&Q": 4e-9, "!D&GATE&!Q": 6e-9}
    return result


def test_latch_liberty_read_back():
    result = hand_latch()
    top = read(library("nachain_hand", TT, [(result, 20.0, None)], "tests/test_char_latch.py"),
               "hand.lib")
    templates = {group.name: group for group in top.subgroups("lu_table_template")}
    sizes = {name: [len(group.attribute(key)[0].split(","))
                    for key in ("index_1", "index_2") if group.attribute(key)]
             for name, group in templates.items()}
    assert sizes == {"del_1_2_2": [2, 2], "vio_3_3_1": [3, 3], "constraint_3_0_1": [3]}
    assert templates["vio_3_3_1"].attribute("variable_1") == "related_pin_transition"
    assert templates["vio_3_3_1"].attribute("variable_2") == "constrained_pin_transition"

    cell = cell_group(top, "nachain_handlat_1")
    assert float(cell.attribute("area")) == 20.0
    assert float(cell.attribute("cell_leakage_power")) == pytest.approx(5.0)
    leakage = {group.attribute("when"): float(group.attribute("value"))
               for group in cell.subgroups("leakage_power")}
    assert leakage == pytest.approx({"D&GATE&Q": 4.0, "!D&GATE&!Q": 6.0})
    (latch,) = cell.subgroups("latch")
    assert latch.arguments == ["IQ", "IQ_N"]
    assert (latch.attribute("data_in"), latch.attribute("enable")) == ("D", "GATE")

    # Pins in pF
    d, gate, q = (pin_group(cell, pin) for pin in ("D", "GATE", "Q"))
    for pin, rise, fall in ((d, 0.0015, 0.0017), (gate, 0.0019, 0.0021)):
        assert pin.attribute("direction") == "input"
        assert float(pin.attribute("rise_capacitance")) == pytest.approx(rise)
        assert float(pin.attribute("fall_capacitance")) == pytest.approx(fall)
        assert float(pin.attribute("capacitance")) == pytest.approx((rise + fall) / 2)
    assert gate.attribute("clock") == "true"
    assert d.attribute("clock") is None
    assert (q.attribute("direction"), q.attribute("function")) == ("output", "IQ")
    assert float(q.attribute("max_capacitance")) == pytest.approx(0.02)

    # Constraint tables in ns, index_1 the GATE slew and index_2 the D slew
    for timing_type, values in (("setup_falling", result.setup), ("hold_falling", result.hold)):
        timing = timing_group(d, "GATE", timing_type)
        for kind, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            (found,) = timing.subgroups(kind)
            assert found.name == "vio_3_3_1"
            index_1, index_2, rows = table(found)
            assert index_1 == pytest.approx([0.01, 0.5, 1.5])
            assert index_2 == pytest.approx([0.01, 0.5, 1.5])
            assert len(rows) == 3
            for i, row in enumerate(rows):
                expected = [values[(edge, i, j)] * 1e9 for j in range(3)]
                assert row == pytest.approx(expected), (timing_type, kind, i)
    (width,) = timing_group(gate, "GATE", "min_pulse_width").subgroups("rise_constraint")
    assert width.name == "constraint_3_0_1"
    index_1, index_2, rows = table(width)
    assert index_1 == pytest.approx([0.01, 0.5, 1.5])
    assert index_2 is None
    assert rows == [pytest.approx([0.2, 0.84, 2.6])]

    # Arcs in ns and energies in pJ
    arcs = ((timing_group(q, "D", "combinational"), "positive_unate", result.d_to_q),
            (timing_group(q, "GATE", "rising_edge"), "non_unate", result.gate_to_q))
    for timing, sense, values in arcs:
        assert timing.attribute("timing_sense") == sense
        related = timing.attribute("related_pin")
        (power,) = [group for group in q.subgroups("internal_power")
                    if group.attribute("related_pin") == related]
        for group, kind, edge, position, scale in (
                (timing, "cell_rise", "rise", 0, 1e9), (timing, "cell_fall", "fall", 0, 1e9),
                (timing, "rise_transition", "rise", 1, 1e9),
                (timing, "fall_transition", "fall", 1, 1e9),
                (power, "rise_power", "rise", 2, 1e12), (power, "fall_power", "fall", 2, 1e12)):
            index_1, index_2, rows = table(group.subgroups(kind)[0])
            assert index_1 == pytest.approx([0.05, 0.4])
            assert index_2 == pytest.approx([0.002, 0.02])
            for i, row in enumerate(rows):
                expected = [values[(edge, i, j)][position] * scale for j in range(2)]
                assert row == pytest.approx(expected), (related, kind, i)


# Pin capacitance on a stand-in session

def test_capacitance_measures_both_edges_of_each_pin(tmp_path, monkeypatch):
    runs = []

    def charge(levels):
        """A distinct charge for each set of levels, so that every edge is told apart."""
        code = 1 + 2 * levels["g0"] + 4 * levels["g1"] + 8 * levels["d0"] + 16 * levels["d1"]
        return -code * 1e-15

    class Recorded:
        """Stands in for ngspice, recording each transient's levels and measure."""

        def __init__(self, deck, folder, label):
            self.label = label
            self.transients = 0

        def __enter__(self):
            return self

        def __exit__(self, *exception):
            pass

        def transient(self, parameters, step, stop, measures, what, optional=()):
            runs.append((dict(parameters), measures["charge"]))
            self.transients += 1
            return {"charge": charge(parameters)}

    monkeypatch.setattr(seq, "Session", Recorded)
    monkeypatch.setattr(seq, "header", lambda corner: "* models\n")
    found, transients = seq.capacitance(TT, "latch.spice", CELL, MIDDLE_SLEW, tmp_path)

    # D swings with GATE high, GATE swings with D low
    edges = {("D", "rise"): {"g0": 1, "g1": 1, "d0": 0, "d1": 1},
             ("D", "fall"): {"g0": 1, "g1": 1, "d0": 1, "d1": 0},
             ("GATE", "rise"): {"g0": 0, "g1": 1, "d0": 0, "d1": 0},
             ("GATE", "fall"): {"g0": 1, "g1": 0, "d0": 0, "d1": 0}}
    assert transients == len(runs) == len(edges)
    assert found == {key: abs(charge(levels)) / VDD for key, levels in edges.items()}
    for (pin, _), levels in edges.items():
        source = "i(vd)" if pin == "D" else "i(vgate)"
        (measure,) = [measure for parameters, measure in runs if parameters == levels]
        assert f"integ {source}" in measure, (pin, measure)


# Runs on the kit's latch

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """The kit's schematic netlist of the latch, copied with its ports checked."""
    source = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    match = re.search(rf"^\.subckt {CELL} (.*?)\n.*?^\.ends\b.*?\n", source.read_text(),
                      re.M | re.S | re.I)
    assert match, f"{source} has no subcircuit {CELL}"
    assert tuple(match.group(1).split()) == PORTS
    path = tmp_path_factory.mktemp("kit") / f"{CELL}.spice"
    path.write_text(match.group(0))
    return path


@pytest.fixture(scope="module")
def kit_latch():
    """The latch's cell group in the kit's tt Liberty."""
    path = pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    return cell_group(read(path.read_text(), str(path)), CELL)


@pytest.fixture(scope="module")
def load(kit_latch):
    """The middle load of the kit's delay grid, the load nachain.char gives the constraints."""
    timing = timing_group(pin_group(kit_latch, "Q"), "D", "combinational")
    loads = table(timing.subgroups("cell_rise")[0])[1]
    return loads[len(loads) // 2] * 1e-12


def kit_constraint(cell, timing_type, kind):
    """The kit's constraint at the middle slew of GATE and D, in seconds."""
    index_1, index_2, rows = table(timing_group(pin_group(cell, "D"), "GATE", timing_type)
                                   .subgroups(kind)[0])
    i, j = index_1.index(MIDDLE_SLEW * 1e9), index_2.index(MIDDLE_SLEW * 1e9)
    return rows[i][j] * 1e-9


def near(ours, kit):
    """Within 25% of the kit's value or 25 ps, whichever is larger."""
    return abs(ours - kit) <= max(0.25 * abs(kit), 25e-12)


def rise_near(ours, kit):
    """Of the kit's sign, and more than half but at most the whole of its size."""
    return ours * kit > 0 and 0.5 * abs(kit) < abs(ours) <= abs(kit)


def test_setup_and_hold_of_the_kit_latch(netlist, kit_latch, load, tmp_path):
    """The D rising and D falling constraints land on the kit's matching edges.

    The schematic netlist has none of the layout's capacitance, so D rising
    reaches the storage node sooner and the rise constraints come out at
    about 57% of the kit's, 108.7 ps setup against 190 ps (the extracted
    netlist gives 172.2 ps). The rise edges are held between half and the
    whole of the kit's value, and the fall edges within the 25% or 25 ps.
    """
    setup, _ = seq.setup_table(TT, netlist, CELL, (MIDDLE_SLEW,), load, tmp_path / "setup")
    hold, _ = seq.hold_table(TT, netlist, CELL, (MIDDLE_SLEW,), load, tmp_path / "hold")
    for timing_type, ours in (("setup_falling", setup), ("hold_falling", hold)):
        rise, fall = ours[("rise", 0, 0)], ours[("fall", 0, 0)]
        kit_rise = kit_constraint(kit_latch, timing_type, "rise_constraint")
        kit_fall = kit_constraint(kit_latch, timing_type, "fall_constraint")
        assert rise_near(rise, kit_rise), (timing_type, rise, kit_rise)
        assert near(fall, kit_fall), (timing_type, fall, kit_fall)

        # Swapped edges and doubled values fall outside
        assert not rise_near(fall, kit_rise) and not near(rise, kit_fall)
        assert not rise_near(2 * rise, kit_rise) and not rise_near(rise / 2, kit_rise)
        assert not near(2 * fall, kit_fall)


def test_pulse_floor_of_the_kit_latch(netlist, kit_latch, load, tmp_path):
    slews = (0.01e-9, MIDDLE_SLEW)
    widths, _ = seq.pulse_table(TT, netlist, CELL, slews, load, tmp_path / "pulse")
    for i, slew in enumerate(slews):
        assert widths[i] >= 2 * ramp(slew), (slew, widths[i])
    floor = 2 * ramp(MIDDLE_SLEW)
    assert widths[1] == pytest.approx(floor + 1e-12, rel=1e-9)

    # The kit states slew / 0.6 there
    (stated,) = timing_group(pin_group(kit_latch, "GATE"), "GATE", "min_pulse_width") \
        .subgroups("rise_constraint")
    index_1, _, rows = table(stated)
    kit_width = rows[0][index_1.index(MIDDLE_SLEW * 1e9)] * 1e-9
    assert widths[1] - kit_width == pytest.approx(1e-12, abs=0.1e-12)


# Searches that reach their count

def test_hold_search_stops_at_its_count(netlist, load, tmp_path, monkeypatch):
    calls = []
    verdict = seq.HoldSearch.verdict

    def counted(search, hold, d_slew, gate_slew):
        calls.append(hold)
        return verdict(search, hold, d_slew, gate_slew)

    # Both first holds pass, because the kit latch's rise hold is near -94 ps
    monkeypatch.setattr(seq.HoldSearch, "verdict", counted)
    monkeypatch.setattr(seq, "LIMIT", 2)
    with pytest.raises(SearchError, match="no bracket after 2 runs"):
        seq.hold_table(TT, netlist, CELL, (MIDDLE_SLEW,), load, tmp_path / "hold")
    assert len(calls) == 2


def test_failed_search_names_the_cell_and_corner(netlist, load, tmp_path, monkeypatch):
    monkeypatch.setattr(seq, "LIMIT", 2)
    with pytest.raises(SearchError) as error:
        seq.hold_table(TT, netlist, CELL, (MIDDLE_SLEW,), load, tmp_path / "hold")
    assert CELL in str(error.value) and TT.name in str(error.value), str(error.value)


@pytest.mark.parametrize("name", ["nachain_dicelat_1", "nachain_tmrlat_1"])
def test_leakage_in_every_state_of_our_latches(name, tmp_path):
    # The schematic netlist from the CDL; the nodesets put the storage nodes
    # at each GATE-low state's levels, and Q must settle at its rail
    from nachain.char.__main__ import CELLS
    from nachain.bench.write import cdl_to_spice

    path = tmp_path / f"{name}.spice"
    path.write_text(cdl_to_spice(Path(__file__).resolve().parent.parent / "cells" / name /
                                 f"{name}.cdl", name))
    found = seq.leakage(TT, path, name, tmp_path / "leakage", CELLS[name]["storage"])
    assert sorted(found) == sorted(["D&GATE&Q", "!D&GATE&!Q", "D&!GATE&Q", "!D&!GATE&!Q",
                                    "D&!GATE&!Q", "!D&!GATE&Q"])

    # No state draws a contention current: all lie within a factor of 3
    assert max(found.values()) < 3 * min(found.values())
    assert all(value > 0 for value in found.values())


def test_kit_latch_leakage_with_gate_high_only(netlist, tmp_path):
    found = seq.leakage(TT, netlist, CELL, tmp_path / "leakage")
    assert sorted(found) == ["!D&GATE&!Q", "D&GATE&Q"]

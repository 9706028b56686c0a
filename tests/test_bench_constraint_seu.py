"""Strikes after constrained writes: the Liberty's tables, the cases, the waveforms and verdicts."""

from pathlib import Path

import pytest

from nachain.bench import constraint_seu
from nachain.bench.constraint_seu import (MARGIN, SETTLE, Bench, BenchError, Case, Tables,
                                          cases, flipping_sense, intended, judge,
                                          liberty_tables, main, padded, waveforms)
from nachain.bench.seu import STEP, WINDOW, delivered_fraction, read_netlist
from nachain.char import seq
from nachain.char.corners import corner, header
from nachain.char.latch import STORAGE, ramp
from nachain.char.liberty import library

ROOT = Path(__file__).resolve().parent.parent
TT = corner("tt_025C_1v80")
VDD = TT.vdd
CELL = "nachain_tmrlat_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
TMR = STORAGE[CELL]

GATE_SLEWS = (0.01e-9, 0.5e-9, 1.5e-9)
D_SLEWS = (0.02e-9, 0.6e-9, 2e-9)
LOADS = (1e-15, 4e-15, 9e-15, 30e-15)


def exactly(value):
    """Equal to a part in a million, with no absolute slack, since seconds and farads are small."""
    return pytest.approx(value, rel=1e-6, abs=0)


# Hand Liberty

def hand_liberty():
    """A latch whose every constraint has its own value, written by our Liberty writer."""
    result = seq.LatchResult(CELL, TT, (0.05e-9, 0.4e-9), LOADS, GATE_SLEWS)
    for edge in ("rise", "fall"):
        for i in range(2):
            for j in range(len(LOADS)):
                result.d_to_q[(edge, i, j)] = (1e-10, 1e-10, 1e-15)
                result.gate_to_q[(edge, i, j)] = (2e-10, 1e-10, 1e-15)
    for e, edge in enumerate(("rise", "fall")):
        for i in range(3):
            for j in range(3):
                result.setup[(edge, i, j)] = (100 + 10 * i + j + 50 * e) * 1e-12
                result.hold[(edge, i, j)] = -(200 + 10 * i + j + 50 * e) * 1e-12
    result.pulse = {0: 130e-12, 1: 840e-12, 2: 2510e-12}
    result.capacitance = {(pin, edge): 1e-15 for pin in ("D", "GATE") for edge in ("rise", "fall")}
    result.leakage = {"D&GATE&Q": 1e-9}
    text = library("nachain_hand", TT, [(result, 50.0, None)], "tests")

    # The writer takes the D slews of the constraint grid from GATE's, so
    # index_2 is given its own values here to tell the two apart
    return text.replace('index_2("0.01, 0.5, 1.5")', 'index_2("0.02, 0.6, 2")')


def test_tables_from_a_hand_liberty():
    tables = liberty_tables(hand_liberty(), "hand.lib", CELL)
    assert tables.gate_slews == exactly(GATE_SLEWS)
    assert tables.d_slews == exactly(D_SLEWS)
    assert tables.pulse == exactly({0: 130e-12, 1: 840e-12, 2: 2510e-12})

    # Index 1 is GATE's slew and index 2 D's, for each edge
    assert tables.setup[("rise", 2, 1)] == exactly(121e-12)
    assert tables.setup[("rise", 1, 2)] == exactly(112e-12)
    assert tables.setup[("fall", 0, 0)] == exactly(150e-12)
    assert tables.hold[("rise", 2, 0)] == exactly(-220e-12)
    assert tables.hold[("fall", 0, 2)] == exactly(-252e-12)

    # The middle load of four is the third, as the characteriser takes it
    assert tables.load == exactly(9e-15)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace(f'cell ("{CELL}")', 'cell ("nachain_otherlat_1")'),
     "0 groups"),
    (lambda text: text[:len(text) // 2], "ends inside a group"),
    (lambda text: text.replace("hold_falling", "hold_rising"), "hold_falling of GATE"),
    (lambda text: text.replace('values("0.13, 0.84, 2.51")', 'values("0.13, 0.84")'),
     "min_pulse_width has"),
    (lambda text: text.replace('"0.1, 0.101, 0.102"', '"0.1, 0.101"'), "is not 3 by 3"),
    (lambda text: text.replace('"0.1, 0.101, 0.102"', '"0.1, x, 0.102"'), "could not convert"),
], ids=("no_cell", "cut_off", "no_hold", "short_pulse_row", "short_setup_row", "garbled"))
def test_bad_liberty_fails(change, words):
    text = hand_liberty()
    changed = change(text)
    assert changed != text
    with pytest.raises(BenchError, match=words):
        liberty_tables(changed, "hand.lib", CELL)


# Cases

def test_every_constraint_is_a_case():
    tables = liberty_tables(hand_liberty(), "hand.lib", CELL)
    found = cases(tables)
    assert len(found) == 2 * 3 + 2 * 2 * 9
    kinds = [case.kind for case in found]
    assert kinds.count("pulse") == 6 and kinds.count("setup") == 18 and kinds.count("hold") == 18

    # Setup stores D's new value, hold keeps the old one
    values = {(case.kind, case.edge): case.value for case in found if case.kind != "pulse"}
    assert values == {("setup", "rise"): 1, ("setup", "fall"): 0,
                      ("hold", "rise"): 0, ("hold", "fall"): 1}
    assert {case.value for case in found if case.kind == "pulse"} == {0, 1}

    (point,) = [case for case in found if case.kind == "hold" and case.edge == "fall"
                and case.gate_slew == exactly(GATE_SLEWS[2])
                and case.d_slew == exactly(D_SLEWS[1])]
    assert point.liberty == exactly(-271e-12)


@pytest.mark.parametrize("liberty, applied", ((200e-12, 210e-12), (-200e-12, -190e-12)),
                         ids=("positive", "negative"))
def test_margin_on_the_safe_side(liberty, applied):
    assert MARGIN == 0.05
    assert Case("hold", 1, 0.01e-9, 0.01e-9, liberty, "fall").applied == exactly(applied)


# Waveforms

def crossing(points, share):
    """The time a piecewise-linear waveform first crosses share of the swing."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - share) * (v1 - share) < 0:
            return t0 + (share - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"no crossing of {share}")


def last_crossing(points, share):
    found = None
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - share) * (v1 - share) < 0:
            found = t0 + (share - v0) * (t1 - t0) / (v1 - v0)
    return found


@pytest.mark.parametrize("liberty", (-0.3e-9, 0.2e-9), ids=("negative", "positive"))
def test_hold_waveform(liberty):
    case = Case("hold", 1, 0.5e-9, 1.5e-9, liberty, "fall")
    gate, d, strike = waveforms(case)
    assert crossing(d, 0.5) - crossing(gate, 0.5) == exactly(case.applied)
    assert crossing(gate, 0.2) - crossing(gate, 0.8) == exactly(0.5e-9)
    assert crossing(d, 0.2) - crossing(d, 0.8) == exactly(1.5e-9)
    assert d[0][1] == 1 and d[-1][1] == 0 and gate[0][1] == 1 and gate[-1][1] == 0
    assert strike == exactly(max(gate[-1][0], d[-1][0]) + SETTLE)
    assert min(time for time, _ in gate + d if time > 0) > 0


@pytest.mark.parametrize("liberty", (-0.3e-9, 0.2e-9), ids=("negative", "positive"))
def test_setup_waveform(liberty):
    case = Case("setup", 1, 1.5e-9, 0.5e-9, liberty, "rise")
    gate, d, strike = waveforms(case)
    assert crossing(gate, 0.5) - crossing(d, 0.5) == exactly(case.applied)
    assert d[0][1] == 0 and d[-1][1] == 1
    assert strike == exactly(max(gate[-1][0], d[-1][0]) + SETTLE)
    assert min(time for time, _ in gate + d if time > 0) > 0


def test_pulse_waveform():
    case = Case("pulse", 0, 0.5e-9, 0.0, 0.9e-9)
    gate, d, strike = waveforms(case)

    # The old value is written first, then D moves before the pulse
    assert d[0][1] == 1 and d[-1][1] == 0
    start = crossing(gate[3:], 0.5)
    assert d[-1][0] < gate[3][0]
    assert last_crossing(gate, 0.5) - start == exactly(case.applied)
    assert crossing(gate[3:], 0.8) - crossing(gate[3:], 0.2) == exactly(0.5e-9)
    assert strike == exactly(gate[-1][0] + SETTLE)


def test_pulse_no_longer_than_its_ramps_fails():
    width = 2 * ramp(0.5e-9) / (1 + MARGIN)
    with pytest.raises(BenchError, match="no longer than its ramps"):
        waveforms(Case("pulse", 1, 0.5e-9, 0.0, width))


def test_padded_points():
    points = padded([(0, 1), (1e-9, 0)], 4, VDD)
    assert [time for time, _ in points] == exactly([0, 1e-9, 2e-9, 3e-9])
    assert [volts for _, volts in points] == [VDD, 0, 0, 0]
    with pytest.raises(BenchError, match="3 points"):
        padded([(0, 1), (1e-9, 1), (2e-9, 0)], 2, VDD)


# Verdicts

def test_storage_levels_and_senses():
    assert [intended(follows, 1) for node, follows in TMR.items()] == [0, 0, 0, 1, 1, 1]
    assert [intended(follows, 0) for node, follows in TMR.items()] == [1, 1, 1, 0, 0, 0]

    # A node at 1 is pulled down by n diffusion, a node at 0 up by p diffusion
    assert (flipping_sense(1), flipping_sense(0)) == ("n", "p")


def measures(q_after, nodes=None, delivered_fc=414, q_before=None):
    values = {"q_before": q_after if q_before is None else q_before, "q_after": q_after,
              "delivered": delivered_fc * 1e-15 * delivered_fraction(WINDOW)}
    levels = {node: VDD * intended(follows, 1) for node, follows in TMR.items()}
    levels |= nodes or {}
    return values | {f"{node.lower()}_before": volts for node, volts in levels.items()}


ONE = Case("pulse", 1, 0.01e-9, 0.0, 0.2e-9)


@pytest.mark.parametrize("q_after, upset", ((0.9 * VDD, False), (0.9 * VDD - 1e-4, True),
                                            (0.0, True)),
                         ids=("at_the_level", "just_below", "other_rail"))
def test_upset_past_the_level(q_after, upset):
    assert judge(measures(q_after), ONE, "m1", "p", TMR, VDD, 414, "case").upset is upset


def test_q_after_not_before_decides():
    strike = judge(measures(VDD, q_before=0.0), ONE, "m1", "p", TMR, VDD, 414, "case")
    assert not strike.upset
    strike = judge(measures(0.0, q_before=VDD), ONE, "m1", "p", TMR, VDD, 414, "case")
    assert strike.upset


@pytest.mark.parametrize("volts, unwritten", ((0.1 * VDD, ()), (0.1 * VDD + 1e-4, ("M2",))),
                         ids=("at_the_level", "just_past"))
def test_unwritten_node(volts, unwritten):
    strike = judge(measures(VDD, {"M2": volts}), ONE, "m1", "p", TMR, VDD, 414, "case")
    assert strike.unwritten == unwritten


@pytest.mark.parametrize("error, fails", ((0.0099, False), (0.0101, True), (-0.0101, True)),
                         ids=("inside", "over", "under"))
def test_delivered_charge_within_one_percent(error, fails):
    values = measures(VDD, delivered_fc=414 * (1 + error))
    if fails:
        with pytest.raises(BenchError, match="delivered"):
            judge(values, ONE, "m1", "p", TMR, VDD, 414, "case")
    else:
        judge(values, ONE, "m1", "p", TMR, VDD, 414, "case")


# Options and inputs

def test_missing_liberty_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    netlist = ROOT / "cells" / CELL / f"{CELL}.cdl"
    code = main(["--netlist", str(netlist), "--corner", "tt_025C_1v80", "--vdd", "1.8",
                 "--out-dir", str(tmp_path), "--liberty", str(tmp_path / "none.lib")])
    assert code == 1
    assert "cannot read the Liberty" in capsys.readouterr().err


def test_cell_without_storage_nodes_fails(tmp_path):
    text = (ROOT / "cells" / CELL / f"{CELL}.cdl").read_text().replace(
        CELL, "sky130_fd_sc_hd__dlxtp_1")
    netlist = read_netlist(text, "renamed")
    with pytest.raises(BenchError, match="no storage nodes known"):
        Bench(netlist, TT.name, VDD, tmp_path / "header.spice", tmp_path, 9e-15)


# Runs on the extracted TMR latch

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; make builds it"
    folder = tmp_path_factory.mktemp("constraint_seu")
    (folder / "header.spice").write_text(header(TT))
    netlist = read_netlist(EXTRACTED.read_text(), str(EXTRACTED))
    running = Bench(netlist, TT.name, VDD, folder / "header.spice", folder, 8.95062e-15)
    yield running
    running.close()


def test_short_pulse_leaves_latch_one_unwritten(bench, monkeypatch):
    """0 over 1 with a 0.1407 ns pulse at a 0.01 ns GATE slew, Q loaded by 8.95 fF.

    A pulse 5% past 0.134 ns, the width that Q alone gave, writes latches 2
    and 3 only, and a strike on M2 then sets Q back to 1. The Repair issue's
    simulation, with Q loaded by 13.07 fF, gave 9.7 fC as the least such
    charge. A bisection with this bench gave 9.56 fC, and 9.47 fC with a
    2 ps step from the start, so 10.5 fC upsets and 8.5 fC holds with either
    step. The strike on M1, the unwritten latch, pushes it further from the
    value, and Q holds.
    """
    case = Case("pulse", 0, 0.01e-9, 0.0, 0.134e-9)
    sense = flipping_sense(intended(False, 0))
    above = bench.strike(case, "m2", sense, 10.5)
    assert above.unwritten == ("M1", "R1")
    assert above.q_before < 0.1 * VDD and above.upset
    assert not bench.strike(case, "m2", sense, 8.5).upset
    assert not bench.strike(case, "m1", "n", 414).upset

    # Second simulation, with the SEU bench's 2 ps step from the start
    monkeypatch.setattr(constraint_seu, "WRITE_STEP", STEP)
    assert bench.strike(case, "m2", sense, 10.5).upset
    assert not bench.strike(case, "m2", sense, 8.5).upset


def test_full_pulse_holds_at_the_bound(bench):
    case = Case("pulse", 0, 0.01e-9, 0.0, 0.4e-9)
    for node in ("m1", "m2", "m3"):
        strike = bench.strike(case, node, "n", 414)
        assert not strike.unwritten and not strike.upset, node


# The run over cases and nodes, with a stand-in bench

def test_run_strikes_each_written_node_in_its_flipping_sense(monkeypatch, tmp_path):
    struck = []

    class Recorded:
        """Stands in for the ngspice bench: M2 holds latch 2 unwritten and upsets in pulses."""

        def __init__(self, netlist, corner, vdd, header, folder, load):
            self.storage = TMR
            self.nets = {"m1": "np", "m2": "np", "m3": "np"}
            self.session = type("Counted", (), {"transients": 0})()

        def strike(self, case, node, sense, charge):
            struck.append((case.kind, case.value, node, sense, charge))
            self.session.transients += 1
            upset = case.kind == "pulse" and node == "m1"
            return constraint_seu.Strike(case.name, node, sense, charge, 0.0, 0.0,
                                         ("M2",) if case.kind == "pulse" else (), upset)

        def close(self):
            pass

    monkeypatch.setattr(constraint_seu, "Bench", Recorded)
    tables = liberty_tables(hand_liberty(), "hand.lib", CELL)
    netlist = read_netlist((ROOT / "cells" / CELL / f"{CELL}.cdl").read_text(), "cdl")
    result = constraint_seu.run(netlist, TT.name, VDD, tmp_path / "header", tmp_path, tables)

    assert len(struck) == 3 * len(cases(tables)) == result["transients"]
    assert {node for _, _, node, _, _ in struck} == {"m1", "m2", "m3"}
    assert {charge for *_, charge in struck} == {414}

    # M nodes hold the complement: a stored 1 leaves them at 0, struck on p diffusion
    assert {sense for _, value, _, sense, _ in struck if value == 1} == {"p"}
    assert {sense for _, value, _, sense, _ in struck if value == 0} == {"n"}
    assert (result["upsets"], result["partial_writes"], result["cases"]) == (6, 6, 42)

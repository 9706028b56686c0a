"""The SEU testbench: nets and senses, the charge search, the strike source and failures."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from nachain.bench.seu import (CASES, CEILING, CHARGE_TOLERANCE, FLOOR, HARDENED_FIRST, LEVELS,
                               RESOLUTION, TAU_FALL, TAU_RISE, BenchError, Candidate, NetResult,
                               bisect, bracket, candidates, delivered_fraction, judge, least,
                               least_below, main, read_netlist, sources, struck_nets,
                               struck_text, worst_of)
from nachain.char.ngspice import Session

ROOT = Path(__file__).resolve().parent.parent
TMR = ROOT / "cells" / "nachain_tmrlat_1" / "nachain_tmrlat_1.cdl"
DICE = ROOT / "cells" / "nachain_dicelat_1" / "nachain_dicelat_1.cdl"
KIT_LATCH = ROOT / "build" / "extracted" / "sky130_fd_sc_hd__dlxtp_1.spice"
VDD = 1.8


def tmr():
    return read_netlist(TMR.read_text(), str(TMR))


# Nets and senses

def test_sense_follows_the_diffusion():
    nets = struck_nets(tmr())
    assert (nets["nk1"], nets["pk1"], nets["m1"], nets["q"]) == ("n", "p", "np", "np")

    senses = {(option.net, option.sense) for option in candidates(nets)}
    assert ("nk1", "n") in senses and ("nk1", "p") not in senses
    assert ("pk1", "p") in senses and ("pk1", "n") not in senses
    assert {("m1", "n"), ("m1", "p")} <= senses

    # An n strike sinks into VGND, a p strike comes from VPWR
    lines = sources({"nk1": "n", "pk1": "p"})
    assert lines[0].split()[1:3] == ["nk1", "node_strike_0_n"]
    assert lines[1].split()[1:4] == ["node_strike_0_n", "vgnd", "0"]
    assert lines[2].split()[1:3] == ["node_strike_1_p", "pk1"]
    assert lines[3].split()[1:4] == ["vpwr", "node_strike_1_p", "0"]
    assert not any("vpwr" in line for line in lines[:2])


def test_every_case_of_every_net():
    options = candidates({"nk1": "n", "m1": "np"})
    assert len(options) == len(CASES) * 3
    assert {(case.stored, case.d) for case in CASES} == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_inputs_and_supplies_are_not_struck():
    nets = struck_nets(tmr())
    assert not {"d", "gate", "vgnd", "vpwr", "vnb", "vpb"} & set(nets)
    assert {"db1", "gn1", "m1", "r1", "nk1", "pk1", "qb", "n_v12", "p_v3", "q"} <= set(nets)


def test_added_net_is_struck():
    text = TMR.read_text().replace(
        ".ENDS", "MN_EXTRA EXTRA R1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n.ENDS")
    nets = struck_nets(read_netlist(text, "case"))
    assert nets["extra"] == "n"
    assert Candidate("extra", CASES[0], "n") in candidates(nets)
    assert any(line.split()[1] == "extra" for line in sources(nets))


def test_extracted_cards():
    text = """* extracted
.subckt nachain_dicelat_1 D GATE VGND VNB VPB VPWR Q
X0 q x2 VGND VNB sky130_fd_pr__special_nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42
+ l=0.15
X1 VPWR x2 q VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 x2 x1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Cw0 q VGND 1e-16
R0 x2 x2_1 10
.ends nachain_dicelat_1
"""
    netlist = read_netlist(text, "case")
    assert netlist.name == "nachain_dicelat_1"
    assert struck_nets(netlist) == {"q": "np", "x2": "p"}


def test_sources_go_into_the_cell():
    text = """.subckt other a y
X0 y a vgnd vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.SUBCKT nachain_dicelat_1 D GATE VGND VNB VPB VPWR Q
X1 VPWR x2 q VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ENDS
"""
    netlist = read_netlist(text, "case")
    struck = struck_text(netlist, struck_nets(netlist)).splitlines()
    assert struck[:3] == text.splitlines()[:3]
    assert struck[-2].startswith("v_strike_0_p vpwr") and struck[-1] == ".ENDS"


@pytest.mark.parametrize("change, words", [
    (("Cw0 q VGND 1e-16", "D0 q VGND diode"), "cannot read the card"),
    (("X2 x2 x1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt", "X2 x2 x1 VPWR VPB sky130_fd_pr__res"),
     "not a kit nfet or pfet"),
    (("X2 x2 x1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15", "X2 x2 x1"),
     "cannot read the card"),
    ((".ends nachain_dicelat_1", ""), "has no .ends"),
    (("D GATE VGND VNB VPB VPWR Q", "D GATE VGND VNB VPB VPWR QN"), "the bench needs d gate"),
    (("nachain_dicelat_1 D", "nokit_latch D"), "defines nokit_latch"),
])
def test_bad_netlist(change, words):
    text = """.subckt nachain_dicelat_1 D GATE VGND VNB VPB VPWR Q
X1 VPWR x2 q VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 x2 x1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Cw0 q VGND 1e-16
.ends nachain_dicelat_1
"""
    assert change[0] in text
    with pytest.raises(BenchError, match=words):
        read_netlist(text.replace(*change), "case")


def test_netlist_without_q_diffusion():
    text = ".subckt nachain_dicelat_1 D GATE VGND VNB VPB VPWR Q\n" \
           "X1 VPWR x2 x3 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n"
    with pytest.raises(BenchError, match="Q has no diffusion"):
        struck_nets(read_netlist(text, "case"))


# Charge search on stand-in responses

def threshold(value):
    """A response that upsets from value on, counting its strikes."""
    struck = []

    def upsets(charge):
        struck.append(charge)
        return charge >= value
    upsets.struck = struck
    return upsets


def near(found, value):
    return value <= found <= value * RESOLUTION


# Flip points just past each end of each bracket
EDGES = [level * factor for level in LEVELS for factor in (0.999, 1.001)]


@pytest.mark.parametrize("first", (HARDENED_FIRST, LEVELS[0]), ids=("hardened", "baseline"))
@pytest.mark.parametrize("value", EDGES, ids=[f"{value:g}" for value in EDGES])
def test_search_finds_each_edge(first, value):
    upsets = threshold(value)
    found = bracket(upsets, first)
    if value > CEILING:
        assert found is None
        return
    lower, upper = found
    assert lower < value <= upper
    assert near(bisect(upsets, lower, upper, "case"), value)


def test_hardened_search_starts_at_414():
    upsets = threshold(700)
    assert bracket(upsets, HARDENED_FIRST) == (414, 1000)
    assert upsets.struck == [414, 1000]

    upsets = threshold(50)
    assert bracket(upsets, HARDENED_FIRST) == (10, 100)
    assert upsets.struck == [414, 1, 10, 100]


def test_baseline_stops_at_the_first_upset():
    upsets = threshold(50)
    assert bracket(upsets, LEVELS[0]) == (10, 100)
    assert upsets.struck == [1, 10, 100]


def test_floor_is_struck_before_it_is_trusted():
    upsets = threshold(0.05)
    assert bracket(upsets, LEVELS[0]) == (FLOOR, 1)
    with pytest.raises(BenchError, match="upsets at the floor"):
        bisect(upsets, FLOOR, 1, "case")


@pytest.mark.parametrize("values", ({"a": 50, "b": 20}, {"a": 20, "b": 50}))
def test_least_over_options_in_both_orders(values):
    charge, option = least(lambda option, charge: charge >= values[option], ["a", "b"],
                           LEVELS[0], "case")
    lowest = min(values, key=values.get)
    assert option == lowest and near(charge, values[lowest])


def test_least_skips_brackets_above_the_best():
    struck = {"a": [], "b": []}

    def upsets(option, charge):
        struck[option].append(charge)
        return charge >= {"a": 500, "b": 20}[option]
    charge, option = least(upsets, ["a", "b"], HARDENED_FIRST, "case")
    assert option == "b" and near(charge, 20)
    assert struck["a"] == [414, 1000]


def test_least_of_nothing_is_the_ceiling():
    assert least(lambda option, charge: False, ["a"], HARDENED_FIRST, "case") == (None, None)


def result(net, charge):
    return NetResult(net, "np", charge, charge == CEILING, "stored 1, D 0", "n", None, None)


@pytest.mark.parametrize("charges", ((600.0, 900.0), (900.0, 600.0)))
def test_worst_net_in_both_orders(charges):
    results = [result("x1", charges[0]), result("x2", charges[1])]
    assert worst_of(results).least_fc == 600.0
    assert worst_of(results).net == ("x1" if charges[0] == 600.0 else "x2")


def test_worst_of_no_net_fails():
    with pytest.raises(BenchError, match="no net"):
        worst_of([])


@pytest.mark.parametrize("values", ({"a": 30, "b": 7}, {"a": 7, "b": 30}))
def test_least_below_in_both_orders(values):
    struck = {"a": [], "b": [], "c": []}

    def upsets(option, charge):
        struck[option].append(charge)
        return charge >= values[option]
    charge, option = least_below(upsets, ["a", "b", "c"],
                                 lambda option, charge: option != "c" and charge >= values[option],
                                 "case")
    lowest, other = sorted(values, key=values.get)
    assert option == lowest and near(charge, 7)

    # The group narrows, so an option that holds at 10 fC is struck no lower
    assert min(struck[other]) == 10 and not struck["c"]


@pytest.mark.parametrize("value", (414 * 0.999, 414 * 1.001, 1000 * 0.999, 1000 * 1.001))
def test_least_below_at_the_edges(value):
    def upsets(option, charge):
        return charge >= value
    charge, option = least_below(upsets, ["a"], upsets, "case")
    if value > CEILING:
        assert (charge, option) == (None, None)
    else:
        assert option == "a" and near(charge, value)


# One strike's judgement

def measures(q_after, delivered_fc=414.0, q_before=VDD):
    return {"q_before": q_before, "q_after": q_after, "peak": -1.0, "excursion": 1.0,
            "delivered": delivered_fc * 1e-15 * delivered_fraction(2e-9)}


STORED_ONE = next(case for case in CASES if case.stored == 1)


@pytest.mark.parametrize("q_after, upset", ((0.9 * VDD, False), (0.9 * VDD - 1e-4, True),
                                            (0.0, True), (VDD, False)),
                         ids=("at_the_level", "just_below", "other_rail", "rail"))
def test_upset_past_the_level(q_after, upset):
    assert judge(measures(q_after), STORED_ONE, VDD, (), 414, "case").upset is upset


@pytest.mark.parametrize("error, fails", ((0.0099, False), (0.0101, True), (-0.0101, True)),
                         ids=("inside", "over", "under"))
def test_delivered_charge_within_one_percent(error, fails):
    values = measures(VDD, 414 * (1 + error))
    if fails:
        with pytest.raises(BenchError, match="delivered"):
            judge(values, STORED_ONE, VDD, (), 414, "case")
    else:
        judge(values, STORED_ONE, VDD, (), 414, "case")
    assert CHARGE_TOLERANCE == 0.01


def test_latch_must_hold_before_the_strike():
    with pytest.raises(BenchError, match="does not hold 1"):
        judge(measures(VDD, q_before=0.5 * VDD), STORED_ONE, VDD, (), 414, "case")


def test_one_latch_flipped_while_q_holds():
    values = measures(VDD) | {"r1_before": VDD, "r1_after": 0.1, "r2_before": VDD,
                              "r2_after": VDD}
    strike = judge(values, STORED_ONE, VDD, ("r1", "r2"), 414, "case")
    assert strike.latch_flipped and not strike.upset

    values["q_after"] = 0.0
    assert not judge(values, STORED_ONE, VDD, ("r1", "r2"), 414, "case").latch_flipped


# The strike source against a hand calculation

def test_delivered_charge_by_hand():
    # 1 - (50 exp(-2) - 5 exp(-20)) / 45 over a 100 ps window
    assert delivered_fraction(100e-12) == pytest.approx(0.849628, abs=1e-6)
    assert delivered_fraction(2e-9) == pytest.approx(1.0, abs=1e-12)


def test_strike_source_in_ngspice(tmp_path):
    """414 fC into 1 kOhm: the charge in the first 100 ps and the peak current.

    In closed form the current peaks at 5 * 50 / 45 * ln(10) = 12.79 ps with
    414 fC / 45 ps * (exp(-0.2558) - exp(-2.5584)) = 6.411 mA.
    """
    deck = "\n".join(["* strike source", ".param tstrike=0 q_strike_0_n=414",
                      "vvgnd vgnd 0 0", "vvpwr vpwr 0 1.8", "rload x vgnd 1k",
                      *sources({"x": "n"}), ".end"]) + "\n"
    with Session(deck, tmp_path, "strike source") as session:
        values = session.transient({}, 0.1e-12, 100e-12, {
            "charge": "meas tran charge integ i(v_strike_0_n) from=0 to=100p",
            "peak": "meas tran peak max i(v_strike_0_n) from=0 to=100p",
            "at": "meas tran at when i(v_strike_0_n)=6.3e-3 rise=1",
        }, "the strike source", maximum=0.1e-12)
    assert values["charge"] == pytest.approx(414e-15 * 0.849628, rel=0.01)
    assert values["peak"] == pytest.approx(6.411e-3, rel=0.005)
    assert 0 < values["at"] < 12.79e-12
    assert TAU_RISE < TAU_FALL


# ngspice failures through a stand-in

PRINTS = {f"print {name}": f"{name} = {value}\n" for name, value in (
    ("q_before", "0"), ("q_after", "0"), ("peak", "-1.0"), ("excursion", "0"),
    ("delivered", "4.14e-13"))}


@pytest.mark.parametrize("replies, words", [
    ({"print q_after": "q_after = 1.2.3\n"}, "cannot read the number"),
    ({"print q_after": ""}, "no value printed for q_after"),
    ({key: "" for key in PRINTS}, "no value printed for q_before"),
    ({"tran": "doAnalyses: TRAN:  Timestep too small; time = 4.1e-10\n"}, "Timestep too small"),
], ids=("garbled", "missing", "empty", "not_converged"))
def test_failed_run_names_the_strike(tmp_path, stand_in_ngspice, capsys, replies, words):
    stand_in_ngspice(PRINTS | replies)
    header = tmp_path / "header.spice"
    header.write_text("* models\n")

    code = main(["--netlist", str(DICE), "--header", str(header), "--corner", "tt_025C_1v80",
                 "--vdd", "1.8", "--out-dir", str(tmp_path / "run")])
    error = capsys.readouterr().err
    assert code == 1
    assert "nachain_dicelat_1 at tt_025C_1v80, d1 (stored 0, D 0, n diffusion" in error
    assert "414 fC" in error and words in error
    assert not (tmp_path / "run" / "seu.json").exists()


@pytest.mark.parametrize("arguments, words", [
    (["--corner", "tt_025C_1v80", "--vdd", "1.8"], "not given: --netlist"),
    (["--netlist", "nowhere.spice", "--corner", "tt_025C_1v80", "--vdd", "1.8"],
     "cannot read the netlist"),
    (["--netlist", str(DICE), "--corner", "tt_025C_1v80", "--vdd", "high"], "not a number"),
    (["--netlist", str(DICE), "--corner", "nokit_corner", "--vdd", "1.8"], "unknown corner"),
])
def test_bad_options(tmp_path, monkeypatch, capsys, arguments, words):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert main(arguments + ["--out-dir", str(tmp_path)]) == 1
    assert words in capsys.readouterr().err


# The baseline against the architecture's probe

PROBE_FC = {"tt_025C_1v80": (1.8, 8.58), "ss_100C_1v60": (1.6, 6.92)}


def test_kit_latch_against_the_probe(tmp_path):
    """sky130_fd_sc_hd__dlxtp_1 within 10% of the probe on its storage and keeper nodes.

    The probe found its least charge on those two nets with the stored value
    at 1. The whole cell's figure is signoff's bench seu_dlxtp_1.
    """
    assert KIT_LATCH.is_file(), f"{KIT_LATCH} is missing; make builds it"
    runs = {}
    for corner, (vdd, _) in PROBE_FC.items():
        runs[corner] = subprocess.Popen(
            [sys.executable, "-m", "nachain.bench.seu", "--netlist", str(KIT_LATCH),
             "--corner", corner, "--vdd", str(vdd), "--out-dir", str(tmp_path / corner),
             "--nets", "a_560_47", "a_659_47"],
            cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    for corner, process in runs.items():
        out, error = process.communicate(timeout=900)
        assert process.returncode == 0, error
        figure = float(out.split("least_upset_fc = ")[1].split()[0])
        assert figure == pytest.approx(PROBE_FC[corner][1], rel=0.10), corner
        assert math.isfinite(figure)

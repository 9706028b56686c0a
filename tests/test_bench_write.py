import os
import re
import sys
from pathlib import Path

import pytest

from nachain.bench.write import (CASES, JUDGED, LEAD_PS, PULSE_PS, RAMP_PS, SETTLE_PS, BenchError,
                                 cdl_to_spice, judge, main, measure_name, waveforms)
from nachain.char.ngspice import VALUES

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
TENTH_MV = 1e-4
FIGURE = re.compile(r"(\w+) = (\S+)")
SETTINGS = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR")
MEASURE = re.compile(r"meas tran (\w+) find v\((q|xdut\.\w+)\) at=(\d+)p")

# A stand-in for `ngspice -p`. It logs every command, echoes each batch marker
# and answers the echo of the values marker with $STAND_IN_OUTPUT, which holds
# that marker itself unless a test leaves it out. In mode silent it ends at
# once, and in mode exit_code it prints the output and exits with 1.
STAND_IN = """#!{python}
import os
import sys

mode, output = os.environ["STAND_IN_MODE"], os.environ["STAND_IN_OUTPUT"]
if mode == "silent":
    sys.exit(0)
if mode == "exit_code":
    print(output, end="", flush=True)
    sys.exit(1)
with open(os.environ["STAND_IN_COMMANDS"], "w") as commands:
    for line in sys.stdin:
        commands.write(line)
        words = line.split()
        if words == ["quit"]:
            break
        if words == ["echo", "{values}"]:
            print(output, end="", flush=True)
        elif words[:1] == ["echo"]:
            print(" ".join(words[1:]), flush=True)
"""


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    """The kit's tt models with whole paths, at 25 C."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    combined = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined")
    library = (combined / "sky130.lib.spice").read_text()
    section = re.search(r"(?ms)^\.lib tt\s*$(.*?)^\.endl", library)[1]
    lines = [line.replace(".include ", f".include {combined}/", 1)
             for line in section.splitlines() if line.startswith((".param", ".include"))]
    path = tmp_path_factory.mktemp("header") / "header.spice"
    path.write_text("\n".join(lines + [".temp 25"]) + "\n")
    return path


def schematic(cell, folder):
    path = folder / f"{cell}.spice"
    path.write_text(cdl_to_spice(ROOT / "cells" / cell / f"{cell}.cdl", cell))
    return path


def rails(cell):
    """Measured values with every judged node at its rail, in judging order."""
    measured = {}
    for case in CASES:
        for node in JUDGED[cell]["follow"]:
            measured[measure_name(case, node)] = VDD * case.value
        for node in JUDGED[cell]["complement"]:
            measured[measure_name(case, node)] = VDD * (1 - case.value)
    return measured


def printed(measured):
    """ngspice's output for the values marker and a print of each measured value."""
    lines = [VALUES] + [f"{name} = {value:.10e}" for name, value in measured.items()]
    return "\n".join(lines) + "\n"


def stand_in(output, tmp_path, monkeypatch, mode="answer"):
    """Put the stand-in for ngspice first on PATH. Returns the file of its commands."""
    program = tmp_path / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text(STAND_IN.format(python=sys.executable, values=VALUES))
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{program.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("STAND_IN_MODE", mode)
    monkeypatch.setenv("STAND_IN_OUTPUT", output)
    monkeypatch.setenv("STAND_IN_COMMANDS", str(tmp_path / "commands.txt"))
    return tmp_path / "commands.txt"


def bench(netlist, header, folder, capsys, *more):
    arguments = ["--netlist", netlist, "--header", header, "--corner", "tt", "--vdd", VDD,
                 "--out-dir", folder, *more]
    code = main([str(argument) for argument in arguments])
    out = capsys.readouterr()
    return code, dict(FIGURE.findall(out.out)), out


# Judge

@pytest.mark.parametrize("case", CASES, ids=lambda case: case.key)
@pytest.mark.parametrize("node", ["Q", "X2"])
@pytest.mark.parametrize("past", [True, False], ids=["past", "short"])
def test_judge_threshold(case, node, past):
    cell = "nachain_dicelat_1"
    high = (node in JUDGED[cell]["follow"]) == bool(case.value)
    threshold = (0.9 if high else 0.1) * VDD
    offset = TENTH_MV if past == high else -TENTH_MV

    measured = rails(cell)
    measured[measure_name(case, node)] = threshold + offset
    verdict = judge(cell, VDD, measured)

    expected = (1 if past else -1) * 100 * TENTH_MV / VDD
    assert (verdict.case, verdict.node) == (case.name, node)
    assert verdict.least_margin_pct == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("worst", ["first", "last"])
def test_judge_picks_least(worst):
    cell = "nachain_tmrlat_1"
    measured = rails(cell)

    # Each node moves from its rail by a different amount, the most for the worst
    steps = [0.01 * (index + 1) for index in range(len(measured))]
    if worst == "first":
        steps.reverse()
    for (name, volts), step in zip(measured.items(), steps):
        measured[name] = volts - step if volts else step

    verdict = judge(cell, VDD, measured)
    expected = (CASES[0].name, "Q") if worst == "first" else (CASES[-1].name, "M3")
    assert (verdict.case, verdict.node) == expected
    assert verdict.least_margin_pct == pytest.approx(10 - 100 * max(steps) / VDD)
    assert sorted(verdict.margins.values())[1] > verdict.least_margin_pct


def test_unknown_cell_fails(tmp_path, capsys):
    with pytest.raises(BenchError, match="unknown cell"):
        judge("nachain_other_1", VDD, rails("nachain_dicelat_1"))

    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt nachain_other_1 D GATE VGND VNB VPB VPWR Q\n.ends\n")
    code, figures, out = bench(netlist, netlist, tmp_path, capsys)
    assert code == 1 and not figures
    assert "unknown cell" in out.err and "at tt" in out.err


# Waveforms

def crossings(points, vdd):
    """(time, rising) where a piecewise linear waveform crosses half of vdd."""
    found = []
    for (start, before), (end, after) in zip(points, points[1:]):
        if (before - vdd / 2) * (after - vdd / 2) < 0:
            found.append((start + (end - start) * (vdd / 2 - before) / (after - before),
                          after > before))
    return found


def test_input_ramps_centred_on_the_move():
    a_points, gate_points, _, _ = waveforms(VDD, PULSE_PS)

    # Points of A in time order, with one ramp a case
    times = [time for time, _ in a_points]
    assert all(earlier < later for earlier, later in zip(times, times[1:])), a_points
    ramps = [end - start for (start, before), (end, after) in zip(a_points, a_points[1:])
             if before != after]
    assert ramps == [RAMP_PS] * len(CASES)

    # D moves LEAD_PS after the long pulse falls and SETTLE_PS before the
    # short pulse rises, to the value that the case writes
    gate = crossings(gate_points, VDD)
    moves = crossings(a_points, VDD)
    assert len(gate) == 4 * len(CASES) and len(moves) == len(CASES)
    for index, (case, (time, rising)) in enumerate(zip(CASES, moves)):
        long_fall, short_rise = gate[4 * index + 1][0], gate[4 * index + 2][0]
        assert time == pytest.approx(long_fall + LEAD_PS)
        assert time == pytest.approx(short_rise - SETTLE_PS)
        assert rising == (case.value == 0)


# ngspice output, read by the shared session through a stand-in for ngspice

def test_output_read(header, tmp_path, monkeypatch, capsys):
    cell = "nachain_tmrlat_1"
    measured = rails(cell)
    commands = stand_in(printed(measured), tmp_path, monkeypatch)
    code, figures, out = bench(schematic(cell, tmp_path), header, tmp_path / "run", capsys)
    assert code == 0, out.err
    assert float(figures["least_margin_pct"]) == pytest.approx(100 * (1 - 0.9))

    # A deck without analysis, and one transient at a 1 ps step
    deck = (tmp_path / "run" / "deck.sp").read_text()
    assert ".control" not in deck and deck.endswith(".end\n")
    lines = commands.read_text().splitlines()
    transients = [line.split() for line in lines if line.startswith("tran ")]
    stop = waveforms(VDD, PULSE_PS)[3]
    assert len(transients) == 1 and len(transients[0]) == 3
    assert float(transients[0][1]) == 1e-12
    assert float(transients[0][2]) == pytest.approx(stop * 1e-12)

    # Each judged node read at its case's measure time
    times = waveforms(VDD, PULSE_PS)[2]
    judged = [(case, node) for case in CASES
              for node in JUDGED[cell]["follow"] + JUDGED[cell]["complement"]]
    found = [MEASURE.fullmatch(line) for line in lines if line.startswith("meas ")]
    assert all(found) and len(found) == len(judged)
    for match, (case, node) in zip(found, judged):
        assert match[1] == measure_name(case, node)
        assert match[2] == ("q" if node == "Q" else f"xdut.{node.lower()}")
        assert float(match[3]) == times[case.key]


@pytest.mark.parametrize("value", ["1.2.3", "nan", "1.8e+00x"])
def test_garbled_value_fails(value, header, tmp_path, monkeypatch, capsys):
    measured = rails("nachain_dicelat_1")
    output = printed(measured).replace("one_over_zero_x3 = 1.8000000000e+00",
                                       f"one_over_zero_x3 = {value}")
    stand_in(output, tmp_path, monkeypatch)
    code, figures, out = bench(schematic("nachain_dicelat_1", tmp_path), header,
                               tmp_path / "run", capsys)
    assert code == 1 and not figures
    assert f"one_over_zero_x3: cannot read the number {value!r}" in out.err


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "the printed values are missing"),
    (lambda text: text.replace(VALUES, ""), "the printed values are missing"),
    (lambda text: text.replace("zero_over_one_x4 = 1.8000000000e+00\n", ""),
     "no value printed for zero_over_one_x4"),
    (lambda text: text + "zero_over_one_q = 0.0000000000e+00\n", "zero_over_one_q printed twice"),
    (lambda text: text + " meas tran zero_over_one_q find v(q) at=16800p failed!\n", "failed!"),
], ids=["empty", "section", "measure", "twice", "failed"])
def test_unusable_output_fails(change, message, header, tmp_path, monkeypatch, capsys):
    stand_in(change(printed(rails("nachain_dicelat_1"))), tmp_path, monkeypatch)
    code, figures, out = bench(schematic("nachain_dicelat_1", tmp_path), header,
                               tmp_path / "run", capsys)
    assert code == 1 and not figures
    assert message in out.err


def test_convergence_failure_fails(header, tmp_path, monkeypatch, capsys):
    output = "doAnalyses: TRAN:  Timestep too small\n" + printed(rails("nachain_dicelat_1"))
    stand_in(output, tmp_path, monkeypatch)
    code, figures, out = bench(schematic("nachain_dicelat_1", tmp_path), header,
                               tmp_path / "run", capsys)
    assert code == 1 and not figures
    assert "Timestep too small" in out.err


@pytest.mark.parametrize("mode, garbled", [
    ("answer", True),
    ("silent", False),
    ("exit_code", False),
], ids=["garbled", "silent", "exit_code"])
def test_bench_prints_no_figure_on_failure(mode, garbled, header, tmp_path, monkeypatch, capsys):
    output = printed(rails("nachain_dicelat_1"))
    if garbled:
        output = output.replace("zero_over_one_q = 0.0000000000e+00", "zero_over_one_q = 1.2.3")
    stand_in(output, tmp_path, monkeypatch, mode)

    netlist = schematic("nachain_dicelat_1", tmp_path)
    code, figures, out = bench(netlist, header, tmp_path / "run", capsys)
    assert code == 1 and not figures
    assert "nachain_dicelat_1 at tt" in out.err


def test_missing_settings_fail(monkeypatch, capsys):
    for name in SETTINGS:
        monkeypatch.delenv(name, raising=False)
    assert main([]) == 1
    out = capsys.readouterr()
    assert not FIGURE.search(out.out)
    assert all(f"${name}" in out.err for name in SETTINGS)


# ngspice runs

@pytest.mark.parametrize("cell", sorted(JUDGED))
@pytest.mark.parametrize("pulse, passes", [(PULSE_PS, True), (5, False)], ids=["claimed", "runt"])
def test_write(cell, pulse, passes, header, tmp_path, capsys):
    netlist = schematic(cell, tmp_path)
    code, figures, out = bench(netlist, header, tmp_path / "run", capsys, "--pulse-ps", pulse)
    assert code == 0, out.err
    assert float(figures["pulse_ps"]) == pulse
    assert (float(figures["least_margin_pct"]) > 0) == passes, out.out
    assert "# worst node" in out.out

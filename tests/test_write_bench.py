import os
import re
from pathlib import Path

import pytest

from nachain.write_bench import (BEGIN, CASES, END, JUDGED, PULSE_PS, BenchError, cdl_to_spice,
                                 judge, main, measure_name, read_measures)

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
TENTH_MV = 1e-4
FIGURE = re.compile(r"(\w+) = (\S+)")
SETTINGS = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR")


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
    """ngspice's standard output for the measured values."""
    lines = ["Circuit: * write bench", "No. of Data Rows : 17368", BEGIN]
    lines += [f"{name} = {value:e}" for name, value in measured.items()]
    return "\n".join(lines + [END, "Note: Simulation executed from .control section"]) + "\n"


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


# ngspice output

def test_output_read():
    measured = rails("nachain_tmrlat_1")
    assert read_measures(printed(measured), "", list(measured)) == pytest.approx(measured)


@pytest.mark.parametrize("value", ["1.2.3", "nan", "1.8e+00x"])
def test_garbled_value_fails(value):
    measured = rails("nachain_dicelat_1")
    text = printed(measured).replace("one_over_zero_x3 = 1.800000e+00",
                                     f"one_over_zero_x3 = {value}")
    with pytest.raises(BenchError, match="one_over_zero_x3 is not a number"):
        read_measures(text, "", list(measured))


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "printed nothing"),
    (lambda text: text.replace(END, ""), "no single section"),
    (lambda text: text.replace("zero_over_one_x4 = 1.800000e+00\n", ""),
     "no value for measure zero_over_one_x4"),
    (lambda text: text + " meas tran zero_over_one_q find v(q) at=16800p failed!\n", "failed!"),
], ids=["empty", "section", "measure", "failed"])
def test_unusable_output_fails(change, message):
    measured = rails("nachain_dicelat_1")
    with pytest.raises(BenchError, match=message):
        read_measures(change(printed(measured)), "", list(measured))


def test_convergence_failure_fails():
    measured = rails("nachain_dicelat_1")
    with pytest.raises(BenchError, match="Timestep too small"):
        read_measures(printed(measured), "doAnalyses: TRAN:  Timestep too small\n", list(measured))


@pytest.mark.parametrize("script, garbled", [
    ("printf '%s' \"$OUTPUT\"", True),
    ("exit 0", False),
    ("printf '%s' \"$OUTPUT\"; exit 1", False),
], ids=["garbled", "silent", "exit_code"])
def test_bench_prints_no_figure_on_failure(script, garbled, header, tmp_path, monkeypatch,
                                           capsys):
    output = printed(rails("nachain_dicelat_1"))
    if garbled:
        output = output.replace("zero_over_one_q = 0.000000e+00", "zero_over_one_q = 1.2.3")

    # A stand-in for ngspice that prints the output
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("OUTPUT", output)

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

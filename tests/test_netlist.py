import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from nachain.netlist import NetlistError, read_cdl, read_cell
from nachain.rules import DEFAULT_TABLE, load_rules

CASES = Path(__file__).resolve().parent / "cases" / "netlist"

INVERTER = """\
.SUBCKT inverter A Y VPWR VGND VPB VNB
{card}
.ENDS
"""

NFET = "MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8"


def write_cell(tmp_path, card):
    path = tmp_path / "cell.cdl"
    path.write_text(INVERTER.format(card=card))
    return path


def assert_fails(path, line, words, rules=None):
    with pytest.raises(NetlistError) as error:
        read_cdl(path, rules)
    assert str(error.value).startswith(f"{path}:{line}: ")
    assert words in str(error.value)


def test_good_inverter():
    cells = read_cdl(CASES / "good_inverter.cdl")
    assert list(cells) == ["inverter"]

    cell = cells["inverter"]
    assert cell.ports == ("A", "Y", "VPWR", "VGND", "VPB", "VNB")
    assert cell.line == 3
    assert cell.instances == []

    n, p = cell.devices
    assert (n.name, n.drain, n.gate, n.source, n.body) == ("MN0", "Y", "A", "VGND", "VNB")
    assert (n.polarity, n.w, n.l, n.m, n.line) == ("n", 420, 150, 1, 4)
    assert (p.name, p.model, p.body) == ("MP0", "sky130_fd_pr__pfet_01v8_hvt", "VPB")
    assert (p.polarity, p.w, p.l, p.m, p.line) == ("p", 640, 150, 2, 5)


def test_two_cells():
    cells = read_cdl(CASES / "good_two_cells.cdl")
    assert list(cells) == ["inverter", "buffer"]
    buffer = cells["buffer"]
    assert (buffer.line, [device.name for device in buffer.devices]) == (7, ["MN0", "MP0"])
    (instance,) = buffer.instances
    assert (instance.name, instance.nets[0], instance.subckt, instance.line) == ("X1", "mid", "inverter", 10)


def test_read_cell():
    assert read_cell(CASES / "good_inverter.cdl", "inverter").name == "inverter"
    path = CASES / "good_inverter.cdl"
    with pytest.raises(NetlistError) as error:
        read_cell(path, "nand2")
    assert str(error.value).startswith(f"{path}:0: no subckt named nand2")


@pytest.mark.parametrize("name, line, words", [
    ("bad_model.cdl", 3, "sky130_fd_pr__nfet_01v8_lvt"),
    ("bad_width.cdl", 3, "W=0.410 um, below the 0.420 um model floor"),
    ("bad_length.cdl", 4, "L=0.180 um, only 0.150 um is allowed"),
    ("short_card.cdl", 4, "found 3 fields"),
    ("bad_value.cdl", 3, "not a length: 'abc'"),
    ("outside_subckt.cdl", 2, "'MN0' card outside .SUBCKT"),
    ("missing_ends.cdl", 2, ".SUBCKT inverter has no .ENDS"),
    ("missing_ends_second.cdl", 5, ".SUBCKT buffer has no .ENDS"),
    ("no_such_file.cdl", 0, "cannot read"),
    ("continuation_first.cdl", 2, "continuation line with no card"),
    ("nested_subckt.cdl", 4, ".SUBCKT inside inverter"),
    ("subckt_twice.cdl", 6, "subckt inverter is defined twice"),
    ("ends_alone.cdl", 5, ".ENDS with no open .SUBCKT"),
    ("ends_other_name.cdl", 4, "'.ENDS buffer' does not close inverter"),
    ("ends_extra.cdl", 4, "'.ENDS inverter A' does not close inverter"),
    ("subckt_no_name.cdl", 2, ".SUBCKT has no name"),
    ("subckt_parameters.cdl", 2, ".SUBCKT parameters are not supported"),
    ("device_twice.cdl", 5, "MN0 is defined twice in inverter"),
])
def test_bad_netlist(name, line, words):
    assert_fails(CASES / name, line, words)


def test_unreadable_file(tmp_path):
    path = tmp_path / "latin1.cdl"
    text = "* Inverter at 25 \u00b0C\n" + INVERTER.format(card="")
    path.write_bytes(text.encode("latin-1"))
    assert_fails(path, 0, "cannot read the netlist")


@pytest.mark.parametrize("parameters, w, l, m", [
    ("W=0.42 L=0.15", 420, 150, 1),
    ("W=0.42u L=150n", 420, 150, 1),
    ("w=420N l=.15U M=3", 420, 150, 3),
    ("W=.42 L=0.150 m=1", 420, 150, 1),
    ("W=0.4200 L=0.15u", 420, 150, 1),
    ("W=1 L=0.15", 1000, 150, 1),
    ("W=1000n L=0.15", 1000, 150, 1),
])
def test_lengths(tmp_path, parameters, w, l, m):
    device = read_cell(write_cell(tmp_path, f"{NFET} {parameters}"), "inverter").devices[0]
    assert (device.w, device.l, device.m) == (w, l, m)


@pytest.mark.parametrize("card, words", [
    # Parameters
    (f"{NFET} W= L=0.15", "garbled parameter 'W='"),
    (f"{NFET} =0.42 W=0.42 L=0.15", "garbled parameter '=0.42'"),
    (f"{NFET} W=0.42 L=0.15 W=0.42", "parameter W given twice"),
    (f"{NFET} W=0.42 L=0.15 w=0.42", "parameter w given twice"),
    (f"{NFET} W=0.42 L=0.15 VNB", "field 'VNB' after the parameters"),

    # Device fields, model and parameter names
    ("MN0 Y A VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15", "found 5 fields"),
    ("MN0 Y A VGND VNB VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15", "found 7 fields"),
    ("MN0 Y A VGND VNB nokit_nfet W=0.42 L=0.15", "MN0 uses model nokit_nfet, allowed are"),
    (f"{NFET} W=0.42 L=0.15 nf=2", "unsupported parameter nf"),
    (f"{NFET} L=0.15", "MN0 has no W"),
    (f"{NFET} W=0.42", "MN0 has no L"),

    # Lengths
    (f"{NFET} W=abc L=0.15", "not a length: 'abc'"),
    (f"{NFET} W=0.42um L=0.15", "not a length: '0.42um'"),
    (f"{NFET} W=-0.42 L=0.15", "not a length: '-0.42'"),
    (f"{NFET} W=4.2e-1 L=0.15", "not a length: '4.2e-1'"),
    (f"{NFET} W=0.42 L=\u0660.15", "not a length"),
    (f"{NFET} W=0.4205 L=0.15", "'0.4205' is not a whole number of nanometres"),
    (f"{NFET} W=0.4199 L=0.15", "'0.4199' is not a whole number of nanometres"),
    (f"{NFET} W=0.42000000000000000000000000001 L=0.15", "not a whole number of nanometres"),
    (f"{NFET} W=0.42 L=150.5n", "'150.5n' is not a whole number of nanometres"),

    # Width floor and gate length
    (f"{NFET} W=0.419 L=0.15", "MN0 has W=0.419 um, below the 0.420 um model floor"),
    (f"{NFET} W=419n L=0.15", "W=0.419 um, below the 0.420 um model floor"),
    (f"{NFET} W=0.42 L=0.149", "MN0 has L=0.149 um, only 0.150 um is allowed"),
    (f"{NFET} W=0.42 L=0.151", "MN0 has L=0.151 um, only 0.150 um is allowed"),

    # Multiplier
    (f"{NFET} W=0.42 L=0.15 m=0", "MN0 has m=0, not a positive integer"),
    (f"{NFET} W=0.42 L=0.15 m=1.5", "MN0 has m=1.5, not a positive integer"),
    (f"{NFET} W=0.42 L=0.15 m=abc", "MN0 has m=abc, not a positive integer"),
    (f"{NFET} W=0.42 L=0.15 m=-1", "MN0 has m=-1, not a positive integer"),

    # Instances and other cards
    ("X1 inverter2", "expected 'Xname net ... subckt', found 2 fields"),
    ("X1 A Y inverter2 w=1", "X1 has parameters, which are not supported"),
    (".param wn=0.42", "unsupported card '.param'"),
    ("R1 a b 1k", "unsupported card 'R1'"),
    ("C1 a b 1f", "unsupported card 'C1'"),
])
def test_bad_card(tmp_path, card, words):
    assert_fails(write_cell(tmp_path, card), 2, words)


def test_instances_and_duplicates(tmp_path):
    path = write_cell(tmp_path, "X1 A mid VPWR VGND VPB VNB inv\nX2 mid Y VPWR VGND VPB VNB inv")
    assert read_cell(path, "inverter").instances[1].nets == ("mid", "Y", "VPWR", "VGND", "VPB", "VNB")

    path = write_cell(tmp_path, "X1 A inv")
    assert read_cell(path, "inverter").instances[0].nets == ("A",)

    path = write_cell(tmp_path, "X1 A mid VPWR VGND VPB VNB inv\nX1 mid Y VPWR VGND VPB VNB inv")
    assert_fails(path, 3, "X1 is defined twice in inverter")

    path = tmp_path / "ports.cdl"
    path.write_text(".SUBCKT inverter A A Y\n.ENDS\n")
    assert_fails(path, 1, "inverter lists port A twice")


@pytest.mark.parametrize("edits, good, bad, words", [
    ({r'^("model\.width" = \{.*value = )0\.42\b': r"\g<1>0.50",
      r"^min_device_width = 0\.42$": "min_device_width = 0.50"},
     "W=0.50 L=0.15", "W=0.42 L=0.15", "W=0.420 um, below the 0.500 um model floor"),
    ({r'^("poly\.1a" = \{.*value = )0\.15\b': r"\g<1>0.18",
      r"^gate_length = 0\.15$": "gate_length = 0.18"},
     "W=0.42 L=0.18", "W=0.42 L=0.15", "L=0.150 um, only 0.180 um is allowed"),
])
def test_limits_from_rule_table(tmp_path, edits, good, bad, words):
    text = DEFAULT_TABLE.read_text()
    for pattern, replacement in edits.items():
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        assert count == 1, pattern
    table = tmp_path / "sky130A.toml"
    table.write_text(text)
    rules = load_rules(table)

    assert read_cell(write_cell(tmp_path, f"{NFET} {good}"), "inverter", rules).devices
    assert_fails(write_cell(tmp_path, f"{NFET} {bad}"), 2, words, rules)


def test_utf8_under_an_ascii_locale():
    """A UTF-8 netlist reads the same whatever the locale's encoding."""
    script = ("from nachain.netlist import read_cell; "
              f"print(read_cell({str(CASES / 'utf8_comment.cdl')!r}, 'inverter').devices[0].w)")
    ascii_locale = {**os.environ, "LC_ALL": "C", "PYTHONCOERCECLOCALE": "0", "PYTHONUTF8": "0"}
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                            cwd=Path(__file__).resolve().parent.parent, env=ascii_locale)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "420"

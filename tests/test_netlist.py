import re
from pathlib import Path

import pytest

from nachain.netlist import NetlistError, read_cdl, read_cell

CASES = Path(__file__).resolve().parent / "cases" / "netlist"

INVERTER = """\
.SUBCKT inverter A Y VPWR VGND VPB VNB
{card}
.ENDS
"""


def write_cell(tmp_path, card):
    path = tmp_path / "cell.cdl"
    path.write_text(INVERTER.format(card=card))
    return path


def test_good_inverter():
    cells = read_cdl(CASES / "good_inverter.cdl")
    assert list(cells) == ["inverter"]

    cell = cells["inverter"]
    assert cell.ports == ("A", "Y", "VPWR", "VGND", "VPB", "VNB")
    assert cell.line == 3
    assert cell.instances == []

    n, p = cell.devices
    assert (n.name, n.drain, n.gate, n.source, n.body) == ("MN0", "Y", "A", "VGND", "VNB")
    assert (n.polarity, n.w, n.l, n.m, n.line) == ("n", 0.42, 0.15, 1, 4)
    assert (p.name, p.model, p.body) == ("MP0", "sky130_fd_pr__pfet_01v8_hvt", "VPB")
    assert (p.polarity, p.w, p.l, p.m, p.line) == ("p", 0.64, 0.15, 2, 5)


def test_read_cell():
    assert read_cell(CASES / "good_inverter.cdl", "inverter").name == "inverter"
    with pytest.raises(NetlistError, match=r"good_inverter\.cdl:0: no subckt named nand2"):
        read_cell(CASES / "good_inverter.cdl", "nand2")


@pytest.mark.parametrize("name, line, words", [
    ("bad_model.cdl", 3, "sky130_fd_pr__nfet_01v8_lvt"),
    ("bad_width.cdl", 3, "W=0.41"),
    ("bad_length.cdl", 4, "L=0.18"),
    ("short_card.cdl", 4, "found 3 fields"),
    ("bad_value.cdl", 3, "'abc'"),
    ("outside_subckt.cdl", 2, "outside .SUBCKT"),
    ("missing_ends.cdl", 2, "no .ENDS"),
    ("no_such_file.cdl", 0, "cannot read"),
])
def test_bad_netlist(name, line, words):
    path = CASES / name
    with pytest.raises(NetlistError) as error:
        read_cdl(path)
    assert str(error.value).startswith(f"{path}:{line}: ")
    assert words in str(error.value)


@pytest.mark.parametrize("width, passes", [
    ("0.42", True), ("420n", True), ("0.42u", True), ("0.419", False),
])
def test_width_floor(tmp_path, width, passes):
    path = write_cell(tmp_path, f"MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W={width} L=0.15")
    if passes:
        assert read_cell(path, "inverter").devices[0].w == 0.42
    else:
        with pytest.raises(NetlistError, match=rf"^{re.escape(str(path))}:2: .*below the 0.42 um"):
            read_cdl(path)


@pytest.mark.parametrize("card, words", [
    (".param wn=0.42", "unsupported card '.param'"),
    ("R1 a b 1k", "unsupported card 'R1'"),
    ("C1 a b 1f", "unsupported card 'C1'"),
    ("MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=2", "unsupported parameter nf"),
    ("MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42", "has no L"),
    ("MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=0", "not a positive integer"),
    ("X1 A Y inverter2 w=1", "parameters"),
    ("X1 inverter2", "found 2 fields"),
])
def test_bad_card(tmp_path, card, words):
    path = write_cell(tmp_path, card)
    with pytest.raises(NetlistError) as error:
        read_cdl(path)
    assert str(error.value).startswith(f"{path}:2: ")
    assert words in str(error.value)


def test_instances_and_duplicates(tmp_path):
    path = write_cell(tmp_path, "X1 A mid VPWR VGND VPB VNB inv\nX2 mid Y VPWR VGND VPB VNB inv")
    assert read_cell(path, "inverter").instances[1].nets == ("mid", "Y", "VPWR", "VGND", "VPB", "VNB")

    path = write_cell(tmp_path, "X1 A mid VPWR VGND VPB VNB inv\nX1 mid Y VPWR VGND VPB VNB inv")
    with pytest.raises(NetlistError, match=r":3: X1 is defined twice"):
        read_cdl(path)

    path = tmp_path / "ports.cdl"
    path.write_text(".SUBCKT inverter A A Y\n.ENDS\n")
    with pytest.raises(NetlistError, match=r":1: inverter lists port A twice"):
        read_cdl(path)

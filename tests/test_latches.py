"""The latches' CDL against their description in doc/cells.rst."""

import re
from pathlib import Path

import pytest

from nachain.netlist import read_cell

ROOT = Path(__file__).resolve().parent.parent
CELLS_DOC = ROOT / "doc" / "cells.rst"
LATCHES = ("nachain_dicelat_1", "nachain_tmrlat_1")
PORTS = ("D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q")


def section(text, name):
    """The text of a cell's section, up to the next heading."""
    match = re.search(rf"^{name}\n-+\n(.*?)(?=^\S[^\n]*\n-+\n|\Z)", text, re.M | re.S)
    assert match, f"doc/cells.rst has no section {name}"
    return match.group(1)


def list_tables(text):
    """Rows of every list-table in the text, each row a list of cell texts."""
    tables = []
    for block in re.split(r"^\.\. list-table::", text, flags=re.M)[1:]:
        rows = []
        for line in block.splitlines():
            if line and not line.startswith(" "):
                break
            item = re.match(r"\s+(\*\s+)?-(?:\s+(.*))?$", line)
            if item is None:
                continue
            cell = (item.group(2) or "").strip()
            if item.group(1):
                rows.append([cell])
            elif rows:
                rows[-1].append(cell)
        tables.append(rows)
    return tables


def described(name):
    tables = list_tables(section(CELLS_DOC.read_text(), name))
    stages = next(rows for rows in tables if rows[0][0] == "Stage")
    nets = next(rows for rows in tables if rows[0][0] == "Net")
    total = next(row for row in stages if row[0] == "Total")
    counts = [int(row[3]) for row in stages[1:] if row[0] != "Total"]
    return int(total[3]), counts, [row[0] for row in nets[1:]]


@pytest.mark.parametrize("name", LATCHES)
def test_cdl_matches_its_description(name):
    subckt = read_cell(ROOT / "cells" / name / f"{name}.cdl", name)
    assert subckt.ports == PORTS

    total, counts, nets = described(name)
    assert len(subckt.devices) == total == sum(counts)
    assert sum(device.polarity == "n" for device in subckt.devices) == total // 2

    inner = {net for device in subckt.devices
             for net in (device.drain, device.gate, device.source)} - set(PORTS)
    assert len(nets) == len(set(nets))
    assert set(nets) == inner


def test_description_parser_reads_a_changed_row():
    # A node map naming a net the CDL lacks, and a wrong total, are read as written
    text = CELLS_DOC.read_text().replace("   * - GN4\n", "   * - GN5\n", 1)
    text = text.replace("     -\n     -\n     - 36\n", "     -\n     -\n     - 35\n", 1)
    tables = list_tables(section(text, "nachain_dicelat_1"))
    nets = [row[0] for row in next(rows for rows in tables if rows[0][0] == "Net")]
    stages = next(rows for rows in tables if rows[0][0] == "Stage")
    assert "GN5" in nets and "GN4" not in nets
    assert stages[-1] == ["Total", "", "", "35"]

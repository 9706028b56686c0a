import importlib.util
from pathlib import Path

import pytest

from nachain.lef import lef_text
from nachain.netlist import read_cell
from nachain.rules import load_rules

ROOT = Path(__file__).resolve().parent.parent
NAME = "nachain_maj3m_1"


@pytest.fixture(scope="module")
def drawn():
    spec = importlib.util.spec_from_file_location("maj3m_1_layout", ROOT / "cells" / NAME / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    rules = load_rules()
    subckt = read_cell(ROOT / "cells" / NAME / f"{NAME}.cdl", NAME)
    return rules, subckt, module.draw(rules, subckt)


def test_pins_on_track_points(drawn):
    rules, subckt, cell = drawn
    signal_ports = {port for port in subckt.ports if not port.startswith("V")}
    assert set(cell.pins) == signal_ports

    points = [(rules.track_x(i), rules.track_y(j)) for i in range(cell.sites) for j in range(8)]
    for name, (x0, y0, x1, y1) in cell.pins.items():
        covered = [p for p in points if x0 <= p[0] <= x1 and y0 <= p[1] <= y1]
        assert covered, f"pin {name} covers no track point"


def test_lef_pins_match_ports(drawn):
    rules, subckt, cell = drawn
    text = lef_text(cell.layout, cell.cell, rules)
    pins = {line.split()[1] for line in text.splitlines() if line.strip().startswith("PIN ")}
    assert pins == set(subckt.ports)
    assert "SIZE 3.680 BY 2.720 ;" in text

"""Fixtures that several test modules share."""

from pathlib import Path

import pytest

from nachain.generate import read_record, replay
from nachain.netlist import read_cell
from nachain.rules import load_rules

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def maj3m_1_replayed():
    """nachain_maj3m_1 replayed from its committed record, as make builds it."""
    name = "nachain_maj3m_1"
    rules = load_rules()
    subckt = read_cell(ROOT / "cells" / name / f"{name}.cdl", name)
    path = ROOT / "cells" / name / "trial.toml"
    return rules, subckt, replay(rules, subckt, read_record(path, name), path)

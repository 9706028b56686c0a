"""Layout of nachain_maj3m_1, generated from its CDL by the placer and router."""

import sys
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from nachain.generate import WIDENINGS, cell_main, generate  # noqa: E402
from nachain.netlist import read_cell  # noqa: E402
from nachain.rules import load_rules  # noqa: E402

NAME = "nachain_maj3m_1"
CDL = ROOT / "cells" / NAME / f"{NAME}.cdl"
TRIALS = 20

# Beta 1 routes the cell in 9 sites; the generator widens from there if it must
BETA = Fraction(1)


def build(rules, subckt, trials=TRIALS, beta=BETA, widenings=WIDENINGS):
    """Generate the cell; the trials use seeds 1 to trials."""
    return generate(rules, subckt, trials=trials, beta=beta, widenings=widenings)


def draw(rules, subckt):
    return build(rules, subckt).cell


if __name__ == "__main__":
    cell_main(__file__, trials=TRIALS, beta=BETA)

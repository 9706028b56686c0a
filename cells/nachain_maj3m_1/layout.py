"""Layout of nachain_maj3m_1, replayed from its recorded trial by the generator."""

import sys
from fractions import Fraction
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from nachain.generate import cell_main  # noqa: E402

# Options of make search, which tries seeds 1 to TRIALS. Beta 1 is the
# paper's expansion that the anneal's cost takes; the cell routes within it.
TRIALS = 20
BETA = Fraction(1)

# The kit's maj3_1 takes 8 sites
TARGET = 8

if __name__ == "__main__":
    cell_main(__file__, trials=TRIALS, beta=BETA, target=TARGET)

"""Layout of nachain_dicelat_1, generated from its CDL by the placer and router."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from nachain.generate import cell_main  # noqa: E402

# Trials use seeds 1 to TRIALS. The cell is placed in groups of at most GROUP
# transistors, because one annealing of all of them leaves too many nets
# across the middle of the cell for its tracks (doc/generator.rst, Groups).
TRIALS = 20
BETA = 2
GROUP = 9

if __name__ == "__main__":
    cell_main(__file__, trials=TRIALS, beta=BETA, group=GROUP)

"""Layout of nachain_tmrlat_1, replayed from its recorded trial by the generator."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from nachain.generate import cell_main  # noqa: E402

# Options of make search. Trials use seeds 1 to TRIALS and are placed in
# groups of at most GROUP transistors, and WHOLE of them are also annealed
# as a whole. A whole-cell anneal of this latch has not routed in any trial
# so far (doc/generator.rst, Groups), so only a few are kept.
TRIALS = 20
BETA = 2
GROUP = 12
WHOLE = 5

# The density repair's target; the TMR latch keeps a tap segment per bit
TARGET = 36

if __name__ == "__main__":
    cell_main(__file__, trials=TRIALS, beta=BETA, group=GROUP, whole=WHOLE, target=TARGET)

"""Layout of nachain_dicelat_1, generated from its CDL by the placer and router."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from nachain.generate import cell_main  # noqa: E402

# Trials use seeds 1 to TRIALS. The cell is placed in groups of at most GROUP
# transistors, and WHOLE trials are also annealed as a whole. A whole-cell
# anneal of this latch has not routed in any trial so far (doc/generator.rst,
# Groups), so only a few are kept, to hold generation time down.
TRIALS = 20
BETA = 2
GROUP = 8
WHOLE = 5

if __name__ == "__main__":
    cell_main(__file__, trials=TRIALS, beta=BETA, group=GROUP, whole=WHOLE)

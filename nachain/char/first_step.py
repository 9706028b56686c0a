"""Time one ss transient and one setup point of a latch's extracted netlist.

This is the characteriser's first step (the architecture, Characterisation):
it measures what the budget rests on before whole tables are run. The setup
point is the kit's middle constraint grid point at the corner, both slews at
its middle index, with D rising.
"""

import argparse
import sys
import time
from pathlib import Path

from .corners import CornerError, corner
from .latch import LONG_SETUP, SetupSearch
from .ngspice import SimulationError
from .search import SearchError

# Middle of sky130_fd_sc_hd__dlxtp_1's 3 by 3 constraint grid, in seconds
MIDDLE_SLEW = {"tt_025C_1v80": 0.5e-9, "ss_100C_1v60": 2.5e-9}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="the cell's netlist from signoff extract")
    parser.add_argument("--cell", default=None, help="default: the netlist's file name")
    parser.add_argument("--corner", default="ss_100C_1v60")
    parser.add_argument("--out-dir", default="build/char/first_step")
    args = parser.parse_args(argv)
    netlist = Path(args.netlist).resolve()
    cell = args.cell or netlist.stem
    try:
        selected = corner(args.corner)
        slew = MIDDLE_SLEW[selected.name]
        if not netlist.is_file():
            raise SimulationError(f"{netlist}: no such netlist; run signoff extract first")

        start = time.perf_counter()
        search = SetupSearch(selected, netlist, cell, Path(args.out_dir) / f"{cell}.{selected.name}")
        try:
            loaded = time.perf_counter()
            search.run(LONG_SETUP, slew, slew)
            first = time.perf_counter()
            search.run(LONG_SETUP, slew, slew)
            second = time.perf_counter()
            point = search.point(slew, slew)
            done = time.perf_counter()
        finally:
            search.close()
    except (CornerError, SimulationError, SearchError, RuntimeError) as error:
        print(f"first_step: {error}", file=sys.stderr)
        return 1

    print(f"{cell} at {selected.name}, slews {slew * 1e9:g} ns, D rising")
    print(f"  start of ngspice and reading of the deck: {loaded - start:.2f} s")
    print(f"  first transient, with the models loaded: {first - loaded:.2f} s")
    print(f"  one more transient: {second - first:.2f} s")
    print(f"  setup point: {point.setup * 1e12:.1f} ps, D to Q {point.long_delay * 1e12:.1f} ps "
          f"with a long setup, {point.transients} transients in {done - second:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

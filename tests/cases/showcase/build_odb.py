"""Build an unplaced OpenDB database from a final netlist for the read-back tests.

Run as `openroad -python -exit build_odb.py NETLIST TOP OUT LEF...`. The
tests start from the showcase run's final Verilog netlist, so no routed
database needs to be kept in the repository.
"""

import sys

from openroad import Design, Tech


def main():
    netlist, top, target, *lefs = sys.argv[1:]
    tech = Tech()
    for lef in lefs:
        tech.readLef(lef)
    design = Design(tech)
    design.readVerilog(netlist)
    design.link(top)
    if not design.getBlock().getInsts():
        sys.exit(f"{netlist}: no instances after linking {top}")
    design.writeDb(target)


main()

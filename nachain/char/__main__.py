"""Characterise the libraries' voters and latches and write their Liberty files.

Each cell runs in its own worker, with its own folder and one ngspice session,
on the netlist that `signoff extract` wrote for it. Our cells take the whole
index grid of their kit counterpart; the kit's own cells take the sub-grid of
indices 2, 4 and 6.
"""

import argparse
import multiprocessing
import os
import re
import sys
import time
from pathlib import Path

from . import seq
from .comb import CharError, characterise
from .search import SearchError
from .corners import CORNERS, CornerError, corner
from .kit import area as kit_area
from .kit import constraint_grid, index_grid
from .latch import STORAGE
from .liberty import library
from .ngspice import SimulationError

GENERATOR = "python -m nachain.char"
PORTS = ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X")
SUB_GRID = (1, 3, 5)


def majority(values):
    return (values["A"] and values["B"]) or (values["B"] and values["C"]) or \
        (values["A"] and values["C"])


# Cells, with their ports, function and the kit cell whose grid they take
VOTER = dict(ports=PORTS, inputs=("A", "B", "C"), output="X", function=majority,
             liberty="(A&B) | (A&C) | (B&C)", kit="sky130_fd_sc_hd__maj3_1")
LATCH = dict(latch=True, liberty=None, kit="sky130_fd_sc_hd__dlxtp_1")

CELLS = {
    "nachain_maj3m_1": VOTER,
    "nachain_dicelat_1": dict(LATCH, storage=STORAGE["nachain_dicelat_1"]),
    "nachain_tmrlat_1": dict(LATCH, storage=STORAGE["nachain_tmrlat_1"]),
    "sky130_fd_sc_hd__maj3_1": VOTER,
    "sky130_fd_sc_hd__dlxtp_1": LATCH,
}

LIBRARIES = {
    "nachain": ("nachain_maj3m_1", "nachain_dicelat_1", "nachain_tmrlat_1"),
    "kit_reference": ("sky130_fd_sc_hd__maj3_1", "sky130_fd_sc_hd__dlxtp_1"),
}


def lef_area(path):
    """Width times height from a LEF's SIZE line, in um2."""
    text = Path(path).read_text()
    match = re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", text, re.M)
    if match is None:
        raise CharError(f"{path}: no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def job(arguments):
    cell, corner_name, netlist_dir, work = arguments
    entry = CELLS[cell]
    selected = corner(corner_name)
    slews, loads = index_grid(corner_name, entry["kit"])
    if cell.startswith("sky130_fd_sc_hd__"):
        slews = tuple(slews[index] for index in SUB_GRID)
        loads = tuple(loads[index] for index in SUB_GRID)
    netlist = Path(netlist_dir, f"{cell}.spice").resolve()
    if not netlist.is_file():
        raise CharError(f"{netlist}: no netlist; run signoff extract signoff/nachain.toml {cell}")
    start = time.perf_counter()
    folder = Path(work) / f"{cell}.{corner_name}"
    if entry.get("latch"):
        result = seq.characterise(selected, netlist, cell, slews, loads,
                                  constraint_grid(corner_name, entry["kit"]), folder,
                                  entry.get("storage"))
    else:
        result = characterise(selected, netlist, cell, entry["ports"], entry["inputs"],
                              entry["output"], entry["function"], slews, loads, folder)
    return result, time.perf_counter() - start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--library", action="append", choices=sorted(LIBRARIES),
                        help="default: every library")
    parser.add_argument("--corner", action="append", help="default: every corner")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef-dir", default="lef")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--out-dir", required=True)
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="default: the processors this process may run on")
    args = parser.parse_args(argv)

    libraries = args.library or sorted(LIBRARIES)
    try:
        corners = [corner(name) for name in (args.corner or CORNERS)]
        jobs = [(cell, selected.name, args.netlists, args.work)
                for library_name in libraries for selected in corners
                for cell in LIBRARIES[library_name]]
        results = {}
        with multiprocessing.Pool(max(1, min(args.workers, len(jobs)))) as pool:
            for result, seconds in pool.imap_unordered(job, jobs):
                print(f"{result.cell} at {result.corner.name}: {result.transients} transients "
                      f"in {seconds:.1f} s", flush=True)
                results[(result.cell, result.corner.name)] = result

        out = Path(args.out_dir)
        out.mkdir(parents=True, exist_ok=True)
        for library_name in libraries:
            for selected in corners:
                entries = []
                for cell in LIBRARIES[library_name]:
                    if cell.startswith("sky130_fd_sc_hd__"):
                        area = kit_area(selected.name, cell)
                    else:
                        area = lef_area(Path(args.lef_dir) / f"{cell}.lef")
                    entries.append((results[(cell, selected.name)], area, CELLS[cell]["liberty"]))
                name = f"{library_name}__{selected.name}"
                path = out / f"{name}.lib"
                path.write_text(library(name, selected, entries,
                                        f"{GENERATOR} --library {library_name} "
                                        f"--corner {selected.name}"))
                print(f"nachain.char: wrote {path}", flush=True)
    except (CharError, CornerError, SimulationError, SearchError, RuntimeError, OSError) as error:
        print(f"nachain.char: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

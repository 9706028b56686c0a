"""OpenROAD pin-access table and report for standard cells.

For each cell and orientation, pin_access.tcl places one instance on the sky130hd
platform and runs pin_access, and read_access.py reads the access points back
and classes them. When pin_access stops with DRT-0073 on a pin, that pin gets a
row of zeros and the run is repeated with the pin left without a net, which
pin_access skips, so that every other pin is still measured. Each repeat drops
at least one pin, so a cell takes at most one run more than it has signal pins.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from access_table import (NO_ACCESS_NOTE, Row, TableError, format_rows,  # noqa: E402
                          read_lef_pins, read_table, signal_pins, write_table)
from nachain.tracks import (ORIENTATIONS, Count, TrackError, column_period,  # noqa: E402
                            format_um, read_make_tracks)

SCRIPT = "flow/pinaccess/pin_access.py"
READ_SCRIPT = "flow/pinaccess/read_access.py"
HERE = Path(__file__).resolve().parent
TABLE_NAME = "pin_access_openroad.csv"
REPORT_NAME = "pin_access_openroad.md"
NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for u0/(\S+) \((\S+)\)\.")

# OpenROAD stops at 3 points a pin by default. A pin that reaches this limit
# fails the read-back, because pin_access may have stopped early on it.
MIN_POINTS = 1000


class RunError(Exception):
    """An OpenROAD run failed for a reason other than a pin without access."""


def platform_paths():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise RunError("FLOW_HOME is not set; it must name the OpenROAD-flow-scripts flow folder")
    platform = Path(home) / "platforms" / "sky130hd"
    paths = {
        "tech": platform / "lef" / "sky130_fd_sc_hd.tlef",
        "kit": platform / "lef" / "sky130_fd_sc_hd_merged.lef",
        "tracks": platform / "make_tracks.tcl",
    }
    for path in paths.values():
        if not path.is_file():
            raise RunError(f"{path}: no such platform file")
    return paths


def openroad(arguments, log, env=None):
    with open(log, "w") as out:
        try:
            done = subprocess.run(["openroad", "-threads", "1", "-no_init", "-exit", *arguments],
                                  stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  env=env)
        except FileNotFoundError:
            raise RunError("openroad is not on PATH") from None
    return done.returncode


def zero_rows(cell, orientation, pins):
    empty = Count(0, 0, 0, frozenset())
    return [Row(cell, pin, orientation, empty, NO_ACCESS_NOTE) for pin in pins]


def measure(cell, orientation, pins, lefs, margin, min_points, run):
    """Return the table rows of one cell in one orientation."""
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    unconnected = []
    for attempt in range(1, len(pins) + 1):
        env = dict(os.environ,
                   PINACCESS_CELL=cell, PINACCESS_ORIENTATION=orientation,
                   PINACCESS_LEFS=" ".join(str(path) for path in lefs),
                   PINACCESS_UNCONNECTED=" ".join(unconnected),
                   PINACCESS_MARGIN=str(margin), PINACCESS_MIN_POINTS=str(min_points),
                   PINACCESS_RUN=str(run))
        log = run / f"pin_access.{attempt}.log"
        if openroad([str(HERE / "pin_access.tcl")], log, env) == 0:
            break
        failed = [pin for pin, master in NO_ACCESS.findall(log.read_text(errors="replace"))
                  if master == cell]
        new = [pin for pin in dict.fromkeys(failed) if pin in pins and pin not in unconnected]
        if not failed or len(new) != len(set(failed)):
            raise RunError(f"{cell} {orientation}: OpenROAD failed; see {log}")
        unconnected.extend(new)
        print(f"pin_access: {cell} {orientation}: DRT-0073, no access point for "
              f"{', '.join(new)}; measuring the other pins without them")
        if len(unconnected) == len(pins):
            return zero_rows(cell, orientation, pins)

    # Read-back
    table = run / "access.csv"
    log = run / "read_access.log"
    arguments = ["-python", str(HERE / "read_access.py"), str(run / "pin_access.odb"), cell,
                 orientation, str(table), "--min-points", str(min_points)]
    if unconnected:
        arguments += ["--unconnected", *unconnected]
    if openroad(arguments, log) != 0:
        raise RunError(f"{cell} {orientation}: read-back failed; see {log}")
    rows = read_table(table, READ_SCRIPT)
    found = sorted(row.pin for row in rows if (row.cell, row.orientation) == (cell, orientation))
    if found != pins or len(rows) != len(pins):
        raise RunError(f"{cell} {orientation}: read-back gave pins {found}, expected {pins}")
    return rows


def openroad_version():
    try:
        done = subprocess.run(["openroad", "-version"], capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise RunError("openroad is not on PATH") from None
    if done.returncode != 0 or not done.stdout.strip():
        raise RunError("openroad -version failed")
    return done.stdout.split()[0]


def cell_table(rows, cell, reference):
    """Markdown rows of one of our cells beside the reference cell's pins of the same name."""
    by_key = {row.key: row for row in rows}
    lines = [
        "| pin | orientation | li1 | met1 | off-grid | rows (um) "
        "| kit li1 | kit met1 | kit off-grid | kit rows (um) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        if row.cell != cell:
            continue
        ours = row.count
        kit = by_key.get((reference, row.pin, row.orientation))
        cells = [row.pin, row.orientation, ours.li1, ours.met1, ours.off,
                 format_rows(ours.rows) or row.note or "none"]
        if kit:
            cells += [kit.count.li1, kit.count.met1, kit.count.off, format_rows(kit.count.rows) or "none"]
        else:
            cells += ["", "", "", "no pin of this name"]
        lines.append("| " + " | ".join(str(value) for value in cells) + " |")
    return lines


def reference_of(cell, pins, references):
    """The reference cell that shares the most pin names with the cell, the first on a tie."""
    return max(references, key=lambda reference: len(set(pins[cell]) & set(pins[reference])))


def report_text(rows, ours, references, pins, version, min_points, margin):
    failed = [row for row in rows if row.note]
    lines = [
        f"Generated by {SCRIPT} from OpenROAD's pin_access; do not edit.",
        "",
        "# Pin access from OpenROAD",
        "",
        f"We placed one instance of each cell in R0 and one in MX on the sky130hd platform, "
        f"with the platform's tracks, and ran OpenROAD {version}'s pin_access with "
        f"-min_access_points {min_points}, so that no pin stops at the usual 3 points. "
        "Every access point it kept was read back from the database. A point is on-grid "
        "when its y lies on a horizontal track and its x on a li1 or met1 column, and "
        "off-grid otherwise. The rows are the y values of the on-grid points in the cell's "
        "own frame, so the rows of an MX instance read like the LEF.",
        "",
        f"Each instance has its left edge {format_um(margin)} um from the die's, a common "
        "multiple of the li1 and met1 column pitches, so the columns lie where they would "
        "with the cell at the die's edge. A cell placed elsewhere in a row may see the met1 "
        "columns shifted.",
        "",
        "A pin that OpenROAD rejected with DRT-0073 has zeros in every column. The other "
        "pins of that cell were measured in a second run with the rejected pin left without "
        "a net, which pin_access skips.",
        "",
    ]
    for cell in ours:
        reference = reference_of(cell, pins, references)
        lines += [f"## {cell} beside {reference}", ""]
        lines += cell_table(rows, cell, reference)
        lines.append("")
    if failed:
        lines += ["## Pins without access", "",
                  "| cell | pin | orientation | OpenROAD |", "|---|---|---|---|"]
        lines += [f"| {row.cell} | {row.pin} | {row.orientation} | {row.note} |" for row in failed]
        lines.append("")
    lines += ["## All pins", "",
              "| cell | pin | orientation | li1 | met1 | off-grid | rows (um) |",
              "|---|---|---|---|---|---|---|"]
    for row in rows:
        count = row.count
        lines.append(f"| {row.cell} | {row.pin} | {row.orientation} | {count.li1} | {count.met1} "
                     f"| {count.off} | {format_rows(count.rows) or row.note or 'none'} |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+", help="our cells and the kit's, in report order")
    parser.add_argument("--lef", action="append", default=[], help="one of our LEF files")
    parser.add_argument("--reference", action="append", required=True,
                        help="a kit cell that our cells are set beside, by their pin names")
    parser.add_argument("--out-dir", default="build/pinaccess")
    parser.add_argument("--min-points", type=int, default=MIN_POINTS)
    args = parser.parse_args(argv)
    out = Path(args.out_dir)
    for name in (TABLE_NAME, REPORT_NAME):
        (out / name).unlink(missing_ok=True)

    try:
        paths = platform_paths()
        lefs = [Path(path).resolve() for path in args.lef]
        for reference in args.reference:
            if reference not in args.cells:
                raise RunError(f"the reference {reference} is not among the cells")
        kit = read_lef_pins([paths["kit"]])
        own = read_lef_pins(lefs)
        ours = [cell for cell in args.cells if cell in own]
        pins = {cell: signal_pins(own if cell in own else kit, cell) for cell in args.cells}
        margin = column_period(read_make_tracks(paths["tracks"].read_text(), str(paths["tracks"])))
        version = openroad_version()
        rows = []
        for cell in args.cells:
            for orientation in ORIENTATIONS:
                rows += measure(cell, orientation, pins[cell], lefs, margin, args.min_points,
                                out / f"{cell}.{orientation}")
    except (RunError, TableError, TrackError) as error:
        print(f"pin_access: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    sources = " ".join([paths["kit"].name, *(path.name for path in lefs)])
    write_table(out / TABLE_NAME, rows, SCRIPT, sources)
    (out / REPORT_NAME).write_text(report_text(rows, ours, args.reference, pins, version,
                                               args.min_points, margin))
    print(f"pin_access: wrote {out / TABLE_NAME} and {out / REPORT_NAME}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

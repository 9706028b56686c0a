"""Check our cells' OpenROAD access points against the template rule and the kit.

Every signal pin of our cells must have, in R0 and in MX, at least two on-grid
access points in two different rows. A pin with fewer on-grid points than the
kit's reference pin of the same name needs a row pinaccess:CELL:PIN in
signoff/pending whose reason gives both numbers. Anything the check cannot
read or decide is a failure.
"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from access_table import (PENDING_PREFIX, TableError, pending_key, read_lef_pins,  # noqa: E402
                          read_pending, read_table, signal_pins)
from nachain.tracks import ORIENTATIONS, format_um  # noqa: E402

TABLE_SCRIPT = "flow/pinaccess/pin_access.py"
MIN_ROWS = 2


def missing_rows(rows, macros, cell):
    """Return findings for a cell whose pins are not all in the table."""
    pins = signal_pins(macros, cell)
    listed = {(row.pin, row.orientation) for row in rows if row.cell == cell}
    if not listed:
        return [f"{cell}: absent from the table"]
    findings = []
    for pin in pins:
        for orientation in ORIENTATIONS:
            if (pin, orientation) not in listed:
                findings.append(f"{cell} {pin} {orientation}: no row in the table")
    for pin, orientation in sorted(listed):
        if pin not in pins:
            findings.append(f"{cell} {pin} {orientation}: not a signal pin of the LEF macro")
    return findings


def template_findings(row):
    count = row.count
    where = f"{row.cell} {row.pin} {row.orientation}"
    if count.total == 0:
        return [f"{where}: {row.note or 'no access point'}"]
    if count.on_grid == 0:
        return [f"{where}: {count.off} access points, none of them on-grid"]
    if len(count.rows) < MIN_ROWS:
        rows = ", ".join(format_um(y) for y in sorted(count.rows))
        return [f"{where}: {count.on_grid} on-grid points, all at y = {rows} um, "
                f"where {MIN_ROWS} rows are needed"]
    return []


def shortfalls(by_key, macros, references, cell, pin):
    """Return (orientation, reference, ours, kit) wherever our pin has fewer on-grid points."""
    found = []
    for reference in references:
        if pin not in signal_pins(macros, reference):
            continue
        for orientation in ORIENTATIONS:
            ours = by_key[(cell, pin, orientation)].count.on_grid
            kit = by_key[(reference, pin, orientation)].count.on_grid
            if ours < kit:
                found.append((orientation, reference, ours, kit))
    return found


def kit_findings(by_key, macros, references, pending, cell, pin):
    key = pending_key(cell, pin)
    short = shortfalls(by_key, macros, references, cell, pin)
    if not short:
        if key in pending:
            return [f"{cell} {pin}: {key} is pending but the pin is not short of the kit; "
                    "remove the row"], []
        return [], []
    reason = pending.get(key)
    findings = []
    accepted = []
    for orientation, reference, ours, kit in short:
        where = f"{cell} {pin} {orientation}: {ours} on-grid points against {kit} on {reference}"
        if reason is None:
            findings.append(f"{where}, and signoff/pending has no row {key}")
            continue
        numbers = set(re.findall(r"\b[0-9]+\b", reason))
        absent = [str(value) for value in (ours, kit) if str(value) not in numbers]
        if absent:
            findings.append(f"{where}, and the reason of {key} does not give {' and '.join(absent)}")
        else:
            accepted.append(f"{where}, pending: {reason}")
    return findings, accepted


def check(table, pending_path, lefs, references, cells):
    rows = read_table(table, TABLE_SCRIPT)
    macros = read_lef_pins(lefs)
    pending = read_pending(pending_path)

    findings = []
    for cell in [*cells, *references]:
        findings += missing_rows(rows, macros, cell)
    if findings:
        return findings, [], pending

    by_key = {row.key: row for row in rows}
    accepted = []
    for cell in cells:
        for pin in signal_pins(macros, cell):
            for orientation in ORIENTATIONS:
                findings += template_findings(by_key[(cell, pin, orientation)])
            more, fine = kit_findings(by_key, macros, references, pending, cell, pin)
            findings += more
            accepted += fine
    return findings, accepted, pending


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table")
    parser.add_argument("cells", nargs="+", help="our cells")
    parser.add_argument("--pending", required=True)
    parser.add_argument("--lef", action="append", required=True,
                        help="a LEF file of our cells or of the reference cells")
    parser.add_argument("--reference", action="append", required=True,
                        help="a kit cell to compare with")
    args = parser.parse_args(argv)

    try:
        findings, accepted, pending = check(args.table, args.pending, args.lef, args.reference,
                                            args.cells)
    except TableError as error:
        print(f"FAIL {error}")
        print("pin access check: FAIL (the check could not run)")
        return 1

    for line in accepted:
        print(f"open {line}")
    for line in findings:
        print(f"FAIL {line}")
    if findings:
        rows = [f"{key} {reason}" for key, reason in pending.items()
                if key.startswith(PENDING_PREFIX + ":")]
        print(f"{args.pending} rows for pin access: {len(rows) or 'none'}")
        for row in rows:
            print(f"  {row}")
        print(f"pin access check: FAIL ({len(findings)} findings)")
        return 1
    print(f"pin access check: PASS ({', '.join(args.cells)}; {len(accepted)} pending)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

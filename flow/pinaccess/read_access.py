"""Read the access points of one pin_access database back as rows of the pin-access table.

Run by OpenROAD's Python, as
    openroad -python -no_init -exit read_access.py DATABASE CELL ORIENTATION TABLE \
        --min-points N [--unconnected PIN ...]
The database holds one placed instance, written by pin_access.tcl. OpenROAD
stores each point relative to the lower-left corner of the instance in its
placed orientation, and every point is checked to lie on its pin, so that a
change of that frame fails here instead of shifting the counts.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import odb  # noqa: E402

from access_table import NO_ACCESS_NOTE, SUPPLY_USES, Row, write_table  # noqa: E402
from nachain.tracks import COLUMN_LAYERS, Grid, Pattern, Placement, count_points  # noqa: E402

SCRIPT = "flow/pinaccess/read_access.py"


class ReadError(Exception):
    """The database is not the one pin_access.tcl writes."""


def patterns(grid, axis):
    number = getattr(grid, f"getNumGridPatterns{axis}")()
    found = []
    for index in range(number):
        origin, lines, step = getattr(grid, f"getGridPattern{axis}")(index)
        found.append(Pattern(origin, step, lines))
    return tuple(found)


def track_grid(block):
    tech = block.getDb().getTech()
    columns = {}
    rows = []
    for name in COLUMN_LAYERS:
        layer = tech.findLayer(name)
        grid = block.findTrackGrid(layer) if layer else None
        if grid is None:
            raise ReadError(f"no tracks on {name}")
        columns[name] = patterns(grid, "X")
        rows.extend(patterns(grid, "Y"))
    return Grid(columns, tuple(rows))


def only_instance(block, cell, orientation):
    instances = list(block.getInsts())
    if len(instances) != 1:
        raise ReadError(f"expected one instance, found {len(instances)}")
    instance = instances[0]
    master = instance.getMaster()
    if master.getName() != cell:
        raise ReadError(f"instance is of {master.getName()}, not {cell}")
    if instance.getOrient() != orientation:
        raise ReadError(f"instance is in {instance.getOrient()}, not {orientation}")
    if not instance.isPlaced():
        raise ReadError("instance is not placed")
    return instance


def pin_shapes(mterm):
    shapes = []
    for mpin in mterm.getMPins():
        for box in mpin.getGeometry():
            layer = box.getTechLayer()
            if layer is not None:
                shapes.append((layer.getName(), box.xMin(), box.yMin(), box.xMax(), box.yMax()))
    return shapes


def on_shape(shapes, layer, x, y):
    return any(name == layer and left <= x <= right and bottom <= y <= top
               for name, left, bottom, right, top in shapes)


def read_rows(path, cell, orientation, unconnected, min_points):
    if not Path(path).is_file():
        raise ReadError(f"{path}: no such database")
    db = odb.dbDatabase.create()
    odb.read_db(db, str(path))
    chip = db.getChip()
    block = chip.getBlock() if chip else None
    if block is None:
        raise ReadError(f"{path}: no block")

    # Instance and tracks
    instance = only_instance(block, cell, orientation)
    master = instance.getMaster()
    box = instance.getBBox()
    placement = Placement(box.xMin(), box.yMin(), orientation, master.getWidth(), master.getHeight())
    if (box.xMax() - box.xMin(), box.yMax() - box.yMin()) != (placement.width, placement.height):
        raise ReadError(f"instance outline {box.xMax() - box.xMin()} by "
                        f"{box.yMax() - box.yMin()} is not the master's size")
    grid = track_grid(block)

    # Signal pins and their nets
    terms = {}
    for iterm in instance.getITerms():
        mterm = iterm.getMTerm()
        if mterm.getSigType() in SUPPLY_USES:
            continue
        pin = mterm.getName()
        connected = iterm.getNet() is not None
        if connected == (pin in unconnected):
            state = "has" if connected else "has no"
            raise ReadError(f"{cell}/{pin} {state} a net, against --unconnected")
        terms[pin] = mterm
    stray = sorted(set(unconnected) - set(terms))
    if stray:
        raise ReadError(f"{cell} has no signal pin {', '.join(stray)}")

    # Access points, checked against their pin shapes
    points = {pin: [] for pin in terms}
    shapes = {pin: pin_shapes(mterm) for pin, mterm in terms.items()}
    for point in block.getAccessPoints():
        mpin = point.getMPin()
        if mpin is None:
            continue
        mterm = mpin.getMTerm()
        pin = mterm.getName()
        if mterm.getMaster().getName() != cell or pin not in terms:
            raise ReadError(f"access point on {mterm.getMaster().getName()}/{pin}, "
                            f"which is not a signal pin of {cell}")
        x, y = point.getPoint()
        die = (box.xMin() + x, box.yMin() + y)
        layer = point.getLayer().getName()
        if not on_shape(shapes[pin], layer, *placement.to_cell(*die)):
            raise ReadError(f"access point ({x}, {y}) of {cell}/{pin} on {layer} "
                            f"does not lie on the pin in {orientation}")
        points[pin].append(die)

    # Rows
    rows = []
    for pin in sorted(terms):
        count = count_points(points[pin], grid, placement)
        if pin in unconnected and count.total:
            raise ReadError(f"{cell}/{pin} has no net but {count.total} access points")
        if count.total >= min_points:
            raise ReadError(f"{cell}/{pin} in {orientation} reached the limit of {min_points} "
                            f"access points, so pin_access may have stopped early")
        note = NO_ACCESS_NOTE if pin in unconnected else ""
        rows.append(Row(cell, pin, orientation, count, note))
    return rows


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("database")
    parser.add_argument("cell")
    parser.add_argument("orientation")
    parser.add_argument("table")
    parser.add_argument("--min-points", type=int, required=True)
    parser.add_argument("--unconnected", nargs="*", default=[])
    args = parser.parse_args(argv)
    try:
        rows = read_rows(args.database, args.cell, args.orientation, set(args.unconnected),
                         args.min_points)
    except (ReadError, ValueError) as error:
        print(f"read_access: {error}", file=sys.stderr)
        return 1
    write_table(args.table, rows, SCRIPT, args.database)
    for row in rows:
        count = row.count
        print(f"read_access: {row.cell}/{row.pin} {row.orientation}: li1 {count.li1}, "
              f"met1 {count.met1}, off-grid {count.off} {row.note}".rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

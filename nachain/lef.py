"""LEF abstract of a drawn standard cell.

The cell's GDS is read with klayout.db and its pins are found from the labels:
li1 labels name the signal pins, met1 labels the rails, and the nwell and pwell
labels the body pins. A pin's port is the whole merged drawing polygon under its
pin shape; the rest of li1 and met1 is written as obstruction. Each signal pin
carries the gate and diffusion area of its net for the flow's antenna repair.
All geometry stays in integer database units, so a layout whose unit is not the
rule table's 1 nm is refused.
"""

import argparse
import sys

import klayout.db as db

from nachain.rules import DEFAULT_TABLE, RuleError, load_rules

SITE = "unithd"
OUTPUT_NAMES = {"X", "Q", "Y"}
DIRECTIONS = {"INPUT", "OUTPUT", "INOUT"}
RAILS = {"VGND": "GROUND", "VPWR": "POWER"}
BODIES = {"VNB": "GROUND", "VPB": "POWER"}


class LefError(ValueError):
    """The cell cannot be written as a LEF abstract."""


def _layer_index(layout, rules, name):
    return layout.find_layer(*rules.layer(name))


def _region(layout, cell, rules, name):
    index = _layer_index(layout, rules, name)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _labels(layout, cell, rules, name):
    index = _layer_index(layout, rules, name)
    if index is None:
        return []
    return list(db.Texts(cell.begin_shapes_rec(index)).each())


def _point(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


def _box(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-"
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f})")


def _boundary(layout, cell, rules):
    """Return the areaid_sc box after checking it against the template."""
    dbu = layout.dbu
    shapes = list(_region(layout, cell, rules, "areaid_sc").each())
    if len(shapes) != 1:
        raise LefError(f"{cell.name}: areaid_sc must hold exactly one rectangle, "
                       f"found {len(shapes)} shapes")
    if not shapes[0].is_box():
        raise LefError(f"{cell.name}: the areaid_sc shape at {_box(shapes[0].bbox(), dbu)} "
                       f"is not a rectangle")

    box = shapes[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{cell.name}: the areaid_sc box starts at {_point(box.p1, dbu)}, "
                       f"not at the origin")
    if box.width() % rules.site_width != 0:
        raise LefError(f"{cell.name}: cell width {box.width() * dbu:.3f} is not a whole "
                       f"number of {rules.site_width * dbu:.3f} sites")
    if box.height() != rules.row_height:
        raise LefError(f"{cell.name}: cell height {box.height() * dbu:.3f} is not the row "
                       f"height {rules.row_height * dbu:.3f}")
    return box


def _pin_shapes(layout, cell, rules, pin_layer, label_layer):
    """Match each merged pin shape to the one name labelled on it."""
    dbu = layout.dbu
    pins = list(_region(layout, cell, rules, pin_layer).merged().each())
    names = [set() for _ in pins]

    for text in _labels(layout, cell, rules, label_layer):
        point = db.Point(text.x, text.y)
        under = [index for index, pin in enumerate(pins) if pin.inside(point)]
        if not under:
            raise LefError(f"{cell.name}: label {text.string!r} at {_point(point, dbu)} "
                           f"has no {pin_layer} shape under it")
        for index in under:
            names[index].add(text.string)

    matched = []
    for pin, found in zip(pins, names):
        where = _box(pin.bbox(), dbu)
        if not found:
            raise LefError(f"{cell.name}: {pin_layer} shape at {where} has no label")
        if len(found) > 1:
            raise LefError(f"{cell.name}: {pin_layer} shape at {where} carries different "
                           f"labels: {', '.join(sorted(found))}")
        matched.append((found.pop(), pin))
    return matched


def _connect(layout, cell, pins, drawing, layer):
    """Give each pin name its connected drawing polygon; return ports and the rest."""
    dbu = layout.dbu
    polygons = list(drawing.each())
    owners = {}

    for name, pin in pins:
        pin_region = db.Region(pin)
        where = _box(pin.bbox(), dbu)
        if not (pin_region - drawing).is_empty():
            raise LefError(f"{cell.name}: pin shape of {name} at {where} is not covered "
                           f"by {layer} drawing")
        for index, polygon in enumerate(polygons):
            if db.Region(polygon).interacting(pin_region).is_empty():
                continue
            owner = owners.setdefault(index, name)
            if owner != name:
                raise LefError(f"{cell.name}: labels {owner} and {name} are on one connected "
                               f"{layer} shape at {_box(polygon.bbox(), dbu)}")

    ports = {}
    for index, name in sorted(owners.items()):
        ports.setdefault(name, []).append(polygons[index])
    for name, group in ports.items():
        if len(group) > 1:
            places = ", ".join(_box(polygon.bbox(), dbu) for polygon in group)
            raise LefError(f"{cell.name}: pin {name} is on {len(group)} disconnected "
                           f"{layer} shapes at {places}")

    rest = [polygon for index, polygon in enumerate(polygons) if index not in owners]
    return {name: group[0] for name, group in ports.items()}, rest


def _rectangles(cell, layer, polygons, dbu):
    """Cut polygons into rectangles, sorted by y then x."""
    boxes = []
    for polygon in polygons:
        if not polygon.is_rectilinear():
            raise LefError(f"{cell.name}: {layer} shape at {_box(polygon.bbox(), dbu)} "
                           f"is not rectilinear")
        for part in polygon.decompose_convex(db.Polygon.PO_horizontal):
            boxes.append(part.bbox())
    boxes.sort(key=lambda box: (box.bottom, box.left, box.top, box.right))
    return boxes


def _rect_lines(boxes, dbu, indent):
    return [f"{indent}RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} "
            f"{box.right * dbu:.3f} {box.top * dbu:.3f} ;" for box in boxes]


def _connection_layers(layout, cell, rules):
    """The merged layers that carry a net from a li1 port to its devices."""
    layers = {name: _region(layout, cell, rules, name).merged()
              for name in ("li1", "met1", "poly", "diff", "licon", "mcon")}
    layers["source_drain"] = layers["diff"] - layers["poly"]
    return layers


def _antenna_areas(layers, port):
    """Gate and diffusion area on the net of one li1 port, in square database units.

    The net is followed from the port through licon to poly and to source or
    drain diffusion, and through mcon and met1 to other li1, until it stops
    growing. Gate area is its poly over diffusion; diffusion area is the
    diffusion outside every gate that its contacts land on.
    """
    li1, licon, mcon = layers["li1"], layers["licon"], layers["mcon"]
    net_li1 = li1.interacting(db.Region(port))
    while True:
        cuts = licon.interacting(net_li1)
        net_poly = layers["poly"].interacting(cuts)
        net_source_drain = layers["source_drain"].interacting(cuts)
        net_met1 = layers["met1"].interacting(mcon.interacting(net_li1))
        grown = (net_li1
                 + li1.interacting(licon.interacting(net_poly + net_source_drain))
                 + li1.interacting(mcon.interacting(net_met1))).merged()
        if (grown ^ net_li1).is_empty():
            break
        net_li1 = grown
    return (net_poly & layers["diff"]).area(), net_source_drain.area()


def _pin_block(name, direction, use, layer, boxes, dbu, abutment=False, antenna=(0, 0)):
    lines = [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
    if abutment:
        lines.append("    SHAPE ABUTMENT ;")
    gate_area, diffusion_area = antenna
    if gate_area:
        lines.append(f"    ANTENNAGATEAREA {gate_area * dbu * dbu:.6f} ;")
    if diffusion_area:
        lines.append(f"    ANTENNADIFFAREA {diffusion_area * dbu * dbu:.6f} ;")
    lines += ["    PORT", f"      LAYER {layer} ;"]
    lines += _rect_lines(boxes, dbu, "        ")
    lines += ["    END", f"  END {name}"]
    return lines


def _require(cell, found, names, layer):
    for name in sorted(names):
        if name not in found:
            raise LefError(f"{cell.name}: no {name} label on {layer}")


def lef_text(layout, cell, rules, directions=None):
    """Return the LEF abstract of a cell in a klayout.db layout."""
    dbu = layout.dbu
    if dbu != rules.dbu:
        raise LefError(f"{cell.name}: the layout's database unit is {dbu:g} um, "
                       f"not the rule table's {rules.dbu:g} um")
    boundary = _boundary(layout, cell, rules)
    blocks = {}

    # Signal pins
    connection = _connection_layers(layout, cell, rules)
    li1 = connection["li1"]
    li1_pins = _pin_shapes(layout, cell, rules, "li1_pin", "li1_label")
    reserved = sorted({name for name, _ in li1_pins} & (set(RAILS) | set(BODIES)))
    if reserved:
        raise LefError(f"{cell.name}: li1 labels use supply names: {', '.join(reserved)}")
    signals, li1_rest = _connect(layout, cell, li1_pins, li1, "li1")

    directions = dict(directions or {})
    for name, direction in directions.items():
        if name not in signals:
            raise LefError(f"{cell.name}: direction given for {name}, which is not a signal pin")
        if direction not in DIRECTIONS:
            raise LefError(f"{cell.name}: pin {name} has unknown direction {direction!r}")
    for name, polygon in signals.items():
        default = "OUTPUT" if name in OUTPUT_NAMES else "INPUT"
        boxes = _rectangles(cell, "li1", [polygon], dbu)
        antenna = _antenna_areas(connection, polygon)
        blocks[name] = _pin_block(name, directions.get(name, default), "SIGNAL", "li1",
                                  boxes, dbu, antenna=antenna)

    # Rails
    met1 = connection["met1"]
    met1_pins = _pin_shapes(layout, cell, rules, "met1_pin", "met1_label")
    strange = sorted({name for name, _ in met1_pins} - set(RAILS))
    if strange:
        raise LefError(f"{cell.name}: met1 labels other than VPWR and VGND: "
                       f"{', '.join(strange)}")
    rails, met1_rest = _connect(layout, cell, met1_pins, met1, "met1")
    _require(cell, rails, RAILS, "met1")
    for name, use in RAILS.items():
        boxes = _rectangles(cell, "met1", [rails[name]], dbu)
        blocks[name] = _pin_block(name, "INOUT", use, "met1", boxes, dbu, abutment=True)

    # Body pins
    nwell = _region(layout, cell, rules, "nwell").merged()
    for pin_layer, label_layer, expected in (("nwell_pin", "nwell_label", "VPB"),
                                             ("pwell_pin", "pwell_label", "VNB")):
        body_pins = _pin_shapes(layout, cell, rules, pin_layer, label_layer)
        for name, pin in body_pins:
            if name != expected:
                raise LefError(f"{cell.name}: label {name!r} on {label_layer} should be "
                               f"{expected}")
            if name == "VPB" and not (db.Region(pin) - nwell).is_empty():
                raise LefError(f"{cell.name}: VPB pin shape at {_box(pin.bbox(), dbu)} "
                               f"is not covered by nwell")
            if name == "VNB" and not (db.Region(pin) & nwell).is_empty():
                raise LefError(f"{cell.name}: VNB pin shape at {_box(pin.bbox(), dbu)} "
                               f"overlaps nwell")
        _require(cell, {name for name, _ in body_pins}, [expected], label_layer)

    pwell = db.Region(boundary) - nwell
    blocks["VPB"] = _pin_block("VPB", "INOUT", "POWER", "nwell",
                               _rectangles(cell, "nwell", list(nwell.each()), dbu), dbu)
    blocks["VNB"] = _pin_block("VNB", "INOUT", "GROUND", "pwell",
                               _rectangles(cell, "pwell", list(pwell.each()), dbu), dbu)

    # Header
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {boundary.width() * dbu:.3f} BY {boundary.height() * dbu:.3f} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]

    # Pins
    for name in sorted(blocks):
        lines += blocks[name]

    # Obstructions
    obstruction = []
    for layer, polygons in (("li1", li1_rest), ("met1", met1_rest)):
        boxes = _rectangles(cell, layer, polygons, dbu)
        if boxes:
            obstruction.append(f"    LAYER {layer} ;")
            obstruction += _rect_lines(boxes, dbu, "      ")
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]

    lines += [f"END {cell.name}", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write_lef(gds_path, cell_name, rules, out_path=None, directions=None):
    """Read a GDS, return the LEF of one cell and write it when out_path is given."""
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LefError(f"{gds_path}: cannot read the GDS ({error})") from None

    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds_path}: no cell named {cell_name!r}")

    header = f"# Generated by nachain/lef.py from {gds_path}; do not edit.\n"
    text = header + lef_text(layout, cell, rules, directions)
    if out_path is not None:
        try:
            with open(out_path, "w") as stream:
                stream.write(text)
        except OSError as error:
            raise LefError(f"{out_path}: cannot write the LEF ({error.strerror})") from None
    return text


def _direction(value):
    name, separator, direction = value.partition("=")
    if not separator or not name:
        raise argparse.ArgumentTypeError(f"expected PIN=DIRECTION, not {value!r}")
    return name, direction.upper()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nachain.lef",
                                     description="Write the LEF abstract of a drawn cell.")
    parser.add_argument("gds", help="GDS file holding the cell")
    parser.add_argument("cell", help="cell name")
    parser.add_argument("-o", "--output", help="LEF file to write; standard output if omitted")
    parser.add_argument("--rules", default=str(DEFAULT_TABLE), help="rule table")
    parser.add_argument("--direction", action="append", type=_direction, default=[],
                        metavar="PIN=DIRECTION",
                        help="set a signal pin's direction (INPUT, OUTPUT or INOUT)")
    args = parser.parse_args(argv)

    try:
        rules = load_rules(args.rules)
        text = write_lef(args.gds, args.cell, rules, args.output, dict(args.direction))
    except (LefError, RuleError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.output is None:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""klayout.db writer for nachain cells.

A CellWriter takes shapes in integer database units of 1 nm and draws them
on the layers of the rule table. finish() adds what every cell of the
template carries: rails, wells, implants, hvtp, npc, the standard-cell
marker and the body pins. draw() turns a routed placement into a finished
CellWriter.
"""

from pathlib import Path

import klayout.db as db

from nachain.tracks import format_um


class DrawError(ValueError):
    """A shape that the writer refuses to draw."""


def _corners(shape):
    return (f"from ({format_um(shape.left)}, {format_um(shape.bottom)}) "
            f"to ({format_um(shape.right)}, {format_um(shape.top)})")


def _share_edge(first, second):
    """True when two boxes overlap or share an edge of some length, not just a corner."""
    overlap_x = min(first.right, second.right) - max(first.left, second.left)
    overlap_y = min(first.top, second.top) - max(first.bottom, second.bottom)
    return overlap_x >= 0 and overlap_y >= 0 and (overlap_x > 0 or overlap_y > 0)


class CellWriter:
    def __init__(self, rules, name, sites):
        if isinstance(sites, bool) or not isinstance(sites, int) or sites <= 0:
            raise DrawError(f"{name}: width must be a whole number of sites, not {sites}")
        self.rules = rules
        self.name = name
        self.sites = sites
        self.width = sites * rules.site_width
        self.height = rules.row_height
        self.layout = db.Layout()
        self.layout.dbu = rules.dbu
        self.cell = self.layout.create_cell(name)
        self._layers = {}
        self.pins = {}
        self.finished = False

    # Units and layers

    def units(self, value):
        """A coordinate as whole database units on the manufacturing grid."""
        if isinstance(value, float) and value.is_integer():
            value = int(value)
        if isinstance(value, bool) or not isinstance(value, int):
            raise DrawError(f"{self.name}: coordinate {value!r} is not a whole number of "
                            f"database units")
        if not self.rules.on_grid(value):
            raise DrawError(f"{self.name}: coordinate {format_um(value)} is off the "
                            f"{format_um(self.rules.grid)} um grid")
        return value

    def layer_index(self, name):
        if name not in self._layers:
            number, datatype = self.rules.layer(name)
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    # Plain shapes

    def checked_box(self, layer, x0, y0, x1, y1):
        """A box in database units, refused when empty; db.Box orders the corners."""
        shape = db.Box(*map(self.units, (x0, y0, x1, y1)))
        if shape.width() == 0 or shape.height() == 0:
            raise DrawError(f"{self.name}: empty {layer} box {_corners(shape)}")
        return shape

    def box(self, layer, x0, y0, x1, y1):
        shape = self.checked_box(layer, x0, y0, x1, y1)
        self.cell.shapes(self.layer_index(layer)).insert(shape)
        return shape

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer_index(layer)).insert(
            db.Text(text, db.Trans(self.units(x), self.units(y))))

    def li1(self, x0, y0, x1, y1):
        return self.box("li1", x0, y0, x1, y1)

    def met1(self, x0, y0, x1, y1):
        return self.box("met1", x0, y0, x1, y1)

    def poly(self, x0, y0, x1, y1):
        return self.box("poly", x0, y0, x1, y1)

    # Devices

    def diffusion(self, x0, y0, x1, y1):
        return self.box("diff", x0, y0, x1, y1)

    def gate(self, x, y0, y1):
        x = self.units(x)
        half = self.rules.gate_length / 2
        return self.poly(x - half, y0, x + half, y1)

    # Contacts

    def _spread(self, spread):
        if spread not in ("h", "v"):
            raise DrawError(f"{self.name}: enclosure direction must be 'h' or 'v', not {spread!r}")
        return spread

    def _enclosed(self, layer, x, y, size, spread, short, long):
        half = size / 2
        if spread == "h":
            return self.box(layer, x - half - long, y - half - short, x + half + long, y + half + short)
        return self.box(layer, x - half - short, y - half - long, x + half + short, y + half + long)

    def licon(self, x, y):
        x, y = self.units(x), self.units(y)
        half = self.rules["licon.1"] / 2
        return self.box("licon", x - half, y - half, x + half, y + half)

    def diff_contact(self, x, y, spread="v"):
        """A diffusion contact centred at x, y with its li1, widened along spread."""
        x, y, spread = self.units(x), self.units(y), self._spread(spread)
        self.licon(x, y)
        self._enclosed("li1", x, y, self.rules["licon.1"], spread, 0, self.rules["li.5"])

    def gate_contact(self, x, pad_x=None, spread="h"):
        """A poly contact in the gate-contact channel on the gate at x.

        The pad may sit off the gate axis at pad_x, as long as it still covers
        the gate, so that its li1 lands on a track.
        """
        r = self.rules
        x = self.units(x)
        pad_x = x if pad_x is None else self.units(pad_x)
        spread = self._spread(spread)
        if 2 * abs(pad_x - x) > r.poly_pad_short - r.gate_length:
            raise DrawError(f"{self.name}: gate pad at {format_um(pad_x)} does not cover the gate "
                            f"at {format_um(x)}")
        y = r.gate_contact_centre
        self.licon(pad_x, y)
        self._enclosed("poly", pad_x, y, r["licon.1"], "v", r["licon.8"], r["licon.8a"])
        self._enclosed("li1", pad_x, y, r["licon.1"], spread, 0, r["li.5"])

    def mcon(self, x, y, spread="v"):
        """An mcon centred at x, y with its met1, widened along spread."""
        r = self.rules
        x, y, spread = self.units(x), self.units(y), self._spread(spread)
        half = r["ct.1_a"] / 2
        self.box("mcon", x - half, y - half, x + half, y + half)
        self._enclosed("met1", x, y, r["ct.1_a"], spread, r["met1.4"], r["m1.5"])

    def polygons(self, layer, region):
        """Insert each polygon of a region, refusing any corner off the grid."""
        for polygon in region.each():
            for point in polygon.each_point_hull():
                self.units(point.x)
                self.units(point.y)
            self.cell.shapes(self.layer_index(layer)).insert(polygon)

    # Pins

    def pin(self, name, x0, y0, x1, y1, label_x, label_y):
        """A signal pin on li1: pin shape, label, and the li1 under both."""
        if name in self.pins:
            raise DrawError(f"{self.name}: pin {name} drawn twice")
        shape = self.checked_box("li1_pin", x0, y0, x1, y1)
        label = db.Point(self.units(label_x), self.units(label_y))
        if not shape.contains(label):
            raise DrawError(f"{self.name}: label of pin {name} lies outside its pin shape")
        self._pin_shape(name, shape)
        self.label("li1_label", name, label.x, label.y)

    def pin_extension(self, name, x0, y0, x1, y1):
        """More li1 pin shape for a pin already drawn.

        It must touch the rest of the pin, or the LEF writer finds it unlabelled.
        """
        if name not in self.pins:
            raise DrawError(f"{self.name}: pin {name} extended before it is drawn")
        shape = self.checked_box("li1_pin", x0, y0, x1, y1)
        if not any(_share_edge(shape, db.Box(*part)) for part in self.pins[name]):
            raise DrawError(f"{self.name}: extension of pin {name} {_corners(shape)} "
                            f"does not touch the pin")
        self._pin_shape(name, shape)

    def pin_polygon(self, name, polygon, label_x, label_y):
        """A signal pin over li1 already drawn: pin shape and label on one polygon."""
        if name in self.pins:
            raise DrawError(f"{self.name}: pin {name} drawn twice")
        label = db.Point(self.units(label_x), self.units(label_y))
        if not polygon.inside(label):
            raise DrawError(f"{self.name}: label of pin {name} lies outside its pin shape")
        self.cell.shapes(self.layer_index("li1_pin")).insert(polygon)
        self.label("li1_label", name, label.x, label.y)
        self.pins[name] = [(part.bbox().left, part.bbox().bottom, part.bbox().right, part.bbox().top)
                           for part in polygon.decompose_trapezoids()]

    def _pin_shape(self, name, shape):
        for layer in ("li1", "li1_pin"):
            self.cell.shapes(self.layer_index(layer)).insert(shape)
        self.pins.setdefault(name, []).append((shape.left, shape.bottom, shape.right, shape.top))

    # Template

    def finish(self, poly_contacts=()):
        """Draw rails, wells, implants, npc, markers and body pins.

        poly_contacts are the licon boxes on poly, which the npc band covers
        besides the template's gate-contact channel.
        """
        if self.finished:
            raise DrawError(f"{self.name}: finish() called twice")
        r = self.rules
        w = self.width
        h = self.height
        half_rail = r.rail_width / 2

        # Supply rails on met1, li1 under them, mcons on the site pitch
        li_half = r["li.1"] / 2
        for net, y in (("VGND", 0), ("VPWR", h)):
            self.met1(0, y - half_rail, w, y + half_rail)
            self.box("met1_pin", 0, y - half_rail, w, y + half_rail)
            self.label("met1_label", net, r.track_x(0), y)
            self.li1(0, y - li_half, w, y + li_half)
            for index in range(self.sites):
                x = r.track_x(index)
                half = r["ct.1_a"] / 2
                self.box("mcon", x - half, y - half, x + half, y + half)

        # N-well with its body pin
        overhang = r.nwell_overhang
        self.box("nwell", -overhang, r.nwell_bottom, w + overhang, r.nwell_top)
        pin_half = r["li.1"] / 2
        x = r.track_x(0)
        self.box("nwell_pin", x - pin_half, h - pin_half, x + pin_half, h + pin_half)
        self.label("nwell_label", "VPB", x, h)

        # P-well body pin
        self.box("pwell_pin", x - pin_half, -pin_half, x + pin_half, pin_half)
        self.label("pwell_label", "VNB", x, 0)

        # Implants, each reaching the neighbouring row's edge so that rows merge
        self.box("nsdm", 0, -overhang, w, r.ndiff_top + r["nsd.5a"])
        self.box("psdm", 0, r.pdiff_bottom - r["psd.5a"], w, r.nwell_top)
        self.box("hvtp", 0, r.pdiff_bottom - r["hvtp.3"], w, h)

        # Nitride cut, one band over every poly contact. Boxes around each
        # contact leave gaps and necks below npc.2 and npc.1 between contacts
        # at different heights and against a neighbour's band, so the band
        # runs the full width, as the kit's does.
        bottom = min([r.gate_contact_bottom] + [box[1] for box in poly_contacts])
        top = max([r.gate_contact_top] + [box[3] for box in poly_contacts])
        self.box("npc", 0, bottom - r["licon.15"], w, top + r["licon.15"])

        # Markers
        self.box("areaid_sc", 0, 0, w, h)
        self.box("boundary", 0, 0, w, h)
        self.finished = True

    def write(self, path):
        if not self.finished:
            raise DrawError(f"{self.name}: write() before finish()")
        path = Path(path)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"

        # No time stamps, so that the same cell gives the same bytes
        options.gds2_write_timestamps = False
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            self.layout.write(str(path), options)
        except (OSError, RuntimeError) as error:
            raise DrawError(f"{path}: cannot write the GDS ({error})") from None
        return path


# Routed cells

CLOSED_LAYERS = ("poly", "li1", "met1")
DRAWN_LAYERS = ("poly", "licon", "li1", "mcon", "met1")


def _net_shapes(routed):
    """Drawn shapes of every net, by layer."""
    grid = routed.grid
    shapes = {}
    for net, used in routed.nets.items():
        for index in used:
            element = grid.elements[index]
            if element.kind in ("fixed", "dropped"):
                continue
            for layer, box in element.shapes:
                shapes.setdefault(net, {}).setdefault(layer, []).append(box)

    # A via's li1 at each access point. OpenROAD refuses a point whose via
    # li1 leaves a notch against the pin's own li1, so the pin covers it; the
    # router kept other nets' li1 clear of it.
    half = grid.rules["ct.1_a"] // 2
    for net, reservation in routed.reservations.items():
        for x, y in (*reservation.points, *reservation.grown):
            shapes.setdefault(net, {}).setdefault("li1", []).append(
                (x - half, y - half, x + half, y + half))
    return shapes


def gap_fill(region, spacing):
    """Shapes that close every gap of one net narrower than the spacing.

    A gap of exactly the spacing is legal and stays open, because closing it
    can leave a neck narrower than the layer's width.
    """
    half = (spacing - 1) // 2
    return region.sized(half, half, 2).sized(-half, -half, 2) - region


def draw(rules, name, placement, routed):
    """Draw a routed placement with the template around it."""
    grid = routed.grid
    cell = CellWriter(rules, name, grid.sites)

    # Devices
    for _, (left, bottom, right, top) in grid.diffusion:
        cell.diffusion(left, bottom, right, top)

    # Nets, with their gaps filled; poly fill keeps poly.4 from diffusion
    diffusion = db.Region([db.Box(*rect) for _, rect in grid.diffusion]).merged()
    near_diffusion = diffusion.sized(rules["poly.4"])
    regions = {}
    for net, layers in sorted(_net_shapes(routed).items()):
        for layer in DRAWN_LAYERS:
            boxes = layers.get(layer, [])
            if not boxes:
                continue
            region = db.Region([db.Box(*box) for box in boxes]).merged()
            if layer in CLOSED_LAYERS:
                fill = gap_fill(region, grid.spacing[layer])
                if layer == "poly":
                    fill -= near_diffusion
                region = (region + fill).merged()
            regions[(net, layer)] = region
            cell.polygons(layer, region)

    # Pins on the li1 polygon that holds each reservation
    for net, reservation in sorted(routed.reservations.items()):
        (x, y), _ = reservation.points
        li1 = regions[(net, "li1")]
        polygon = next((polygon for polygon in li1.each() if polygon.inside(db.Point(x, y))), None)
        if polygon is None:
            raise DrawError(f"{name}: pin {net} has no li1 at its access point "
                            f"({format_um(x)}, {format_um(y)})")
        cell.pin_polygon(net, polygon, x, y)

    # Poly contacts, for the npc around them
    licon = db.Region()
    poly = db.Region()
    for (_, layer), region in regions.items():
        if layer == "licon":
            licon += region
        elif layer == "poly":
            poly += region
    contacts = [(box.left, box.bottom, box.right, box.top)
                for box in (polygon.bbox() for polygon in (licon & poly).each())]
    cell.finish(poly_contacts=contacts)
    return cell

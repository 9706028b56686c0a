"""Grid router inside a cell, on poly, li1 and met1 with licon and mcon.

The grid's columns are the placer's, half a contacted gate pitch apart, and
its rows are the platform's horizontal tracks, with the gate-contact channel
in place of the track it covers. Gate contacts sit at the heights that the
rules give beside each column's devices (nachain/contacts.py), with their li1
stretched to a row. That grid is finer than the wire pitch, so
every node, wire and via carries the shapes that would be drawn for it, and
two elements conflict when their shapes break a spacing rule. Using an
element blocks its conflict set for other nets.

Nets are routed by A* with negotiated congestion (PathFinder) for a fixed
number of iterations. A first routing shows where each net runs; then each
signal pin reserves two track points in different rows, joined by li1 on one
column, with the li1 and met1 clearance that a via dropped there needs, and
every net is routed again around the reservations. A routing that leaves any
conflict fails and names the nets involved.
"""

import heapq
import itertools
import pickle
from dataclasses import dataclass, field

from .contacts import column_heights, heights_at, p_level
from .place import SUPPLIES, columns_of

RAIL_NETS = {"VGND": "bottom", "VPWR": "top"}
BODY_NETS = ("VNB", "VPB")

ITERATIONS = 40
RESERVE_ROUNDS = 4
PRESENT_START = 0.5
PRESENT_GROWTH = 1.6
HISTORY_STEP = 400

# Cost per nm of wire and per via; met1 is dear because each met1 shape is
# an obstruction to the block router.
WIRE_COST = {"li1": 1, "poly": 2, "met1": 12}
VIA_COST = {"licon": 400, "mcon": 4000}
NODE_COST = 10

# Reservation cost, in nm of distance, of each element taken from another net
TAKEN_COST = 300

# Same-layer spacing rule of each drawn layer
SPACING = {"li1": "li.3", "met1": "m1.2", "poly": "poly.2", "licon": "licon.2", "mcon": "ct.2"}

# Owner of a clearance that no net may use
EVERY_NET = "*"


class RouteError(ValueError):
    """The cell cannot be routed, or a pin cannot reserve its access points."""

    def __init__(self, message, nets=()):
        super().__init__(message)
        self.nets = tuple(nets)


@dataclass(eq=False)
class Element:
    """A node, wire or via of the grid with the shapes drawn for it."""

    index: int
    kind: str
    layer: str
    name: tuple
    shapes: tuple
    x: int = 0
    y: int = 0
    ends: tuple = ()
    cost: int = 0
    owner: str = None
    length: int = 0


@dataclass
class Reservation:
    """Two access points of one pin, the li1 that joins them, and the points growth added."""

    net: str
    points: tuple
    elements: tuple
    columns: tuple
    grown: list = field(default_factory=list)


@dataclass
class Routed:
    """The elements each net uses, and its pins' reservations."""

    grid: object
    nets: dict
    reservations: dict
    iterations: int
    wirelength: dict = field(default_factory=dict)


def _distance_squared(a, b):
    dx = max(0, a[0] - b[2], b[0] - a[2])
    dy = max(0, a[1] - b[3], b[1] - a[3])
    return dx * dx + dy * dy


def _box(x, y, half_x, half_y):
    return (x - half_x, y - half_y, x + half_x, y + half_y)


def _span(a, b, half_along, half_across, horizontal):
    if horizontal:
        return (min(a[0], b[0]) - half_along, a[1] - half_across,
                max(a[0], b[0]) + half_along, a[1] + half_across)
    return (a[0] - half_across, min(a[1], b[1]) - half_along,
            a[0] + half_across, max(a[1], b[1]) + half_along)


class Grid:
    """Routing elements of one placed cell, their conflicts and what each net may use."""

    def __init__(self, rules, placement, sites, ports=()):
        self.rules = rules
        self.ports = tuple(ports)
        self.placement = placement
        self.sites = sites
        self.width = sites * rules.site_width
        self.columns = columns_of(rules)
        self.elements = []
        self.nodes = {}
        self.adjacent = {}
        self.diffusion = []
        self.diffusion_rows = []
        self.contacts = {}
        self.gates = {}
        self.rails = {net: [] for net in RAIL_NETS}
        self._levels()
        self._build()
        self._conflicts()

    # Levels and columns

    def _levels(self):
        """Horizontal li1 levels, the diffusion contact rows and the track rows.

        Each row's contacts sit as low in N (as high in P) as the licon
        enclosure allows, and further levels follow at the track pitch up to
        the li1 spacing from the gate-contact channel. A contact whose pad
        must turn across the row sits where that pad keeps the next level
        free, when the narrowest device allows it.
        """
        r = self.rules
        half_li = r["li.1"] // 2
        half_licon = r["licon.1"] // 2
        pad = half_licon + r["li.5"]
        pitch = r.track_pitch_y
        channel = r.gate_contact_centre
        self.channel = channel

        # Contacts with the pad along the row
        n_contact = r.ndiff_bottom + r["licon.5c"] + half_licon
        p_contact = r.pdiff_top - r["licon.5c"] - half_licon
        p_contact -= (p_contact - r.track_y(0)) % pitch
        rail_clear = half_li + r["li.3"]
        if n_contact - half_li < rail_clear or p_contact + half_li > r.row_height - rail_clear:
            raise RouteError("a diffusion contact's li1 comes within li.3 of a rail")
        if p_contact - half_licon - r["licon.5c"] < r.pdiff_top - r.min_device_width:
            raise RouteError("no track row holds a P contact in the narrowest device")

        # Levels up to the channel's li1 spacing
        channel_low = channel - half_li - r["li.3"] - half_li
        channel_high = channel + half_li + r["li.3"] + half_li
        levels = [channel]
        y = n_contact
        while y <= channel_low:
            levels.append(y)
            y += pitch
        y = p_contact
        while y >= channel_high:
            levels.append(y)
            y -= pitch
        self.levels = sorted(levels)
        self.contact_y = {"n": n_contact, "p": p_contact}

        # Contacts with the pad across the row
        n_across = r.ndiff_bottom + r.min_device_width - r["licon.5c"] - half_licon
        p_across = max(p_contact, p_contact - pitch + half_li + r["li.3"] + pad)
        if p_across + half_licon + r["licon.5c"] > r.pdiff_top or \
                p_across + pad > r.row_height - rail_clear:
            p_across = p_contact
        if n_across - pad < rail_clear:
            raise RouteError("an N contact's pad across the row comes within li.3 of VGND")
        self.across_y = {"n": n_across, "p": p_across}

        # Track rows, where access points may lie
        self.track_rows = [r.track_y(index) for index in range(r.row_height // pitch + 1)]

        # Columns whose li1 keeps the side keep-out
        clearance = r.keepout_li1 + half_li
        self.last_column = self.columns.last_column(r, self.sites, clearance)
        self.column_x = [self.columns.x(k) for k in range(self.last_column + 1)]

        # Access columns: a li1 track inside the column's li1. OpenROAD takes
        # the x of a li1 pin's on-grid points from the li1 tracks only, which
        # lie on the site pitch wherever the cell is placed.
        self.access_x = {}
        for k, x in enumerate(self.column_x):
            index = -(-(x - half_li + 1 - r.track_x0) // r.track_pitch_x)
            track = r.track_x(index)
            if index >= 0 and track < x + half_li:
                self.access_x[k] = track

    # Elements

    def _add(self, kind, layer, name, shapes, x=0, y=0, ends=(), cost=0, owner=None, length=0):
        element = Element(len(self.elements), kind, layer, name, tuple(shapes), x, y,
                          tuple(ends), cost, owner, length)
        self.elements.append(element)
        if kind == "node":
            self.nodes[name] = element
            self.adjacent[element.index] = []
        for end, other in itertools.permutations(ends, 2):
            self.adjacent[end].append((element.index, other))
        return element

    def _inside(self, layer, box):
        keepout = {"li1": self.rules.keepout_li1, "met1": self.rules.keepout_met1,
                   "poly": self.rules.keepout_poly}[layer]
        return box[0] >= keepout and box[2] <= self.width - keepout

    def _build(self):
        r = self.rules
        half_li = r["li.1"] // 2
        half_licon = r["licon.1"] // 2
        half_mcon = r["ct.1_a"] // 2
        half_gate = r.gate_length // 2
        half_met1 = r["m1.1"] // 2
        pad_across = half_mcon + r["met1.4"]
        pad_along = half_mcon + r["m1.5"]
        li_pad = half_licon + r["li.5"]
        columns = range(len(self.column_x))

        # Devices: diffusion, gates and the contacts that the nets need
        contact_nets = self._contact_nets()
        for placed in self.placement.devices:
            device = placed.device
            if placed.row == "n":
                bottom, top = r.ndiff_bottom, r.ndiff_bottom + device.w
            else:
                bottom, top = r.pdiff_top - device.w, r.pdiff_top
            left = self.columns.x(placed.left) - self.columns.overhang
            right = self.columns.x(placed.right) + self.columns.overhang
            self.diffusion.append((device.name, (left, bottom, right, top)))
            self.diffusion_rows.append((placed.row, (left, bottom, right, top)))
            x = self.columns.x(placed.gate)
            gate = (x - half_gate, bottom - r["poly.8"], x + half_gate, top + r["poly.8"])
            if placed.gate > self.last_column:
                raise RouteError(f"{device.name} lies past the cell's last column")
            node = self._add("node", "poly", ("gate", device.name), [("poly", gate)], x,
                             (bottom + top) // 2, owner=device.gate, cost=NODE_COST)
            self.gates[device.name] = (node, placed, bottom, top)

        # Contacts, with the pad along the row unless a neighbour's pad is in the way
        self.column_levels = {k: set(self.levels) for k in columns}
        for (row, k), (net, spread) in self._contact_spreads(contact_nets).items():
            if k >= len(self.column_x):
                raise RouteError(f"no room for the {net} contact in row {row} column {k}")
            x = self.column_x[k]
            y = self.contact_y[row] if spread == "h" else self.across_y[row]
            pad = _box(x, y, li_pad, half_li) if spread == "h" else _box(x, y, half_li, li_pad)
            shapes = [("li1", _box(x, y, half_li, half_li)),
                      ("licon", _box(x, y, half_licon, half_licon)), ("li1", pad)]
            if not self._inside("li1", pad):
                raise RouteError(f"no room for the {net} contact in row {row} column {k}")
            self._add("node", "li1", ("li1", k, y), shapes, x, y, owner=net, cost=NODE_COST)
            self.contacts[(row, k)] = (net, (x, y))
            self.column_levels[k].add(y)

        # li1 nodes
        for k in columns:
            x = self.column_x[k]
            for y in sorted(self.column_levels[k]):
                box = _box(x, y, half_li, half_li)
                if ("li1", k, y) not in self.nodes and self._inside("li1", box):
                    self._add("node", "li1", ("li1", k, y), [("li1", box)], x, y, cost=NODE_COST)

        # met1 nodes at the least width, clear of the rails. An mcon's pad
        # belongs to the via, so wires without vias pack at the met1 pitch.
        half_rail = r.rail_width // 2
        for k in columns:
            x = self.column_x[k]
            for y in self.levels:
                box = _box(x, y, half_met1, half_met1)
                clear = (box[1] - half_rail >= r["m1.2"]
                         and r.row_height - half_rail - box[3] >= r["m1.2"])
                if self._inside("met1", box) and clear:
                    self._add("node", "met1", ("met1", k, y), [("met1", box)], x, y,
                              cost=NODE_COST)

        # Poly nodes: the channel in every column, and the contact heights
        # that the rules give beside the devices of each column
        shift = (r.poly_pad_short - r.gate_length) // 2
        self.offsets = (0, -shift, shift)
        p_gate = p_level(r)
        self.contact_heights = {}
        self.poly_levels = {}
        for k in columns:
            x = self.column_x[k]
            legal = {offset: heights_at(r, x + offset, self.diffusion_rows)
                     for offset in self.offsets}
            self.contact_heights[k] = legal
            heights = {self.channel}
            for offset, bounds in legal.items():
                heights.update(column_heights(r, bounds, self.channel, p_gate))
            self.poly_levels[k] = sorted(heights)
            for y in self.poly_levels[k]:
                box = _box(x, y, half_gate, half_gate)
                if self._inside("poly", box):
                    self._add("node", "poly", ("poly", k, y), [("poly", box)], x, y,
                              cost=NODE_COST)

        # Rails
        for net, side in RAIL_NETS.items():
            y = 0 if side == "bottom" else r.row_height
            for k in columns:
                node = self._add("node", "li1", ("rail", net, k), [], self.column_x[k], y,
                                 owner=net)
                self.rails[net].append(node)
            self._add("fixed", "met1", ("rail met1", net),
                      [("met1", (0, y - half_rail, self.width, y + half_rail))], owner=net)
            self._add("fixed", "li1", ("rail li1", net),
                      [("li1", (0, y - half_li, self.width, y + half_li))], owner=net)

        # Wires on each layer
        wire_width = {"li1": (half_li, half_li), "met1": (half_met1, half_met1),
                      "poly": (half_gate, half_gate)}
        for layer in ("li1", "met1", "poly"):
            along, across = wire_width[layer]
            for k in columns:
                if layer == "poly":
                    levels = self.poly_levels[k]
                elif layer == "li1":
                    levels = sorted(self.column_levels[k])
                else:
                    levels = self.levels
                for index, y in enumerate(levels):
                    a = self.nodes.get((layer, k, y))
                    if a is None:
                        continue
                    neighbours = [((layer, k + 1, y), True)]
                    if index + 1 < len(levels):
                        neighbours.append(((layer, k, levels[index + 1]), False))
                    self._wires(layer, a, neighbours, along, across)

        # Rail wires from the contact rows
        for net, side in RAIL_NETS.items():
            for rail in self.rails[net]:
                k = rail.name[2]
                levels = sorted(self.column_levels[k])
                a = self.nodes.get(("li1", k, levels[0] if side == "bottom" else levels[-1]))
                if a is None:
                    continue
                box = _span((a.x, a.y), (rail.x, rail.y), 0, half_li, False)
                length = abs(a.y - rail.y)
                self._add("wire", "li1", ("wire", a.name, rail.name), [("li1", box)],
                          ends=(a.index, rail.index), cost=WIRE_COST["li1"] * length,
                          length=length)

        # Gate extensions to the nearest poly node between the rows
        for name, (gate, placed, bottom, top) in self.gates.items():
            heights = [y for y in self.poly_levels.get(placed.gate, ())
                       if ("poly", placed.gate, y) in self.nodes]
            if not heights:
                continue
            if placed.row == "n":
                y = heights[0]
                box = (gate.x - half_gate, top, gate.x + half_gate, y + half_gate)
            else:
                y = heights[-1]
                box = (gate.x - half_gate, y - half_gate, gate.x + half_gate, bottom)
            node = self.nodes[("poly", placed.gate, y)]
            length = box[3] - box[1]
            self._add("wire", "poly", ("wire", gate.name, node.name), [("poly", box)],
                      ends=(gate.index, node.index), cost=WIRE_COST["poly"] * length,
                      length=length)

        # Vias: a poly contact at each legal height, its li1 stretched to a
        # level above or below; mcon at every li1 and met1 node pair
        for k in columns:
            x = self.column_x[k]
            for y in self.poly_levels[k]:
                poly = self.nodes.get(("poly", k, y))
                if poly is not None:
                    self._poly_contacts(k, x, y, poly)
            for y in self.levels:
                li1 = self.nodes.get(("li1", k, y))
                met1 = self.nodes.get(("met1", k, y))
                if li1 is None or met1 is None:
                    continue
                cut = ("mcon", _box(x, y, half_mcon, half_mcon))
                for spread, pad in (("h", _box(x, y, pad_along, pad_across)),
                                    ("v", _box(x, y, pad_across, pad_along))):
                    if self._inside("met1", pad):
                        self._add("via", "mcon", ("mcon", k, y, spread), [cut, ("met1", pad)],
                                  x, y, ends=(li1.index, met1.index), cost=VIA_COST["mcon"])

        # Poly that would come too near diffusion is not offered
        self._drop_near_diffusion()

    def _poly_contacts(self, k, x, y, poly):
        """licon vias on the poly node at column k and height y.

        The pad may sit off the column by as much as still covers a gate
        there, its li1 spreads along or across the channel, and that li1 is
        stretched on the column to the nearest li1 level above or below
        within one track pitch.
        """
        r = self.rules
        half_li = r["li.1"] // 2
        half_licon = r["licon.1"] // 2
        li_pad = half_licon + r["li.5"]
        levels = sorted(self.column_levels[k])
        if y in levels:
            targets = [y]
        else:
            below = [level for level in levels if y - r.track_pitch_y <= level < y]
            above = [level for level in levels if y < level <= y + r.track_pitch_y]
            targets = below[-1:] + above[:1]
        for offset in self.offsets:
            bounds = self.contact_heights[k][offset]
            if not bounds.low <= y <= bounds.high:
                continue
            centre = x + offset
            pad = _box(centre, y, half_licon + r["licon.8"], half_licon + r["licon.8a"])
            licon = _box(centre, y, half_licon, half_licon)
            if not self._inside("poly", pad):
                continue
            for level in targets:
                li1 = self.nodes.get(("li1", k, level))
                if li1 is None:
                    continue
                stretch = [("li1", (x - half_li, min(y, level) - half_li,
                                    x + half_li, max(y, level) + half_li))]
                for spread, li1_box in (("h", _box(centre, y, li_pad, half_li)),
                                        ("v", _box(centre, y, half_li, li_pad))):
                    if not self._inside("li1", li1_box):
                        continue
                    shapes = [("poly", pad), ("licon", licon), ("li1", li1_box), *stretch]
                    self._add("via", "licon", ("licon", k, spread, offset, y, level), shapes,
                              x, y, ends=(poly.index, li1.index), cost=VIA_COST["licon"])

    def _wires(self, layer, a, neighbours, along, across):
        for name, horizontal in neighbours:
            b = self.nodes.get(name)
            if b is None:
                continue
            box = _span((a.x, a.y), (b.x, b.y), along, across, horizontal)
            if not self._inside(layer, box):
                continue
            length = abs(a.x - b.x) + abs(a.y - b.y)
            self._add("wire", layer, ("wire", a.name, b.name), [(layer, box)],
                      ends=(a.index, b.index), cost=WIRE_COST[layer] * length, length=length)

    def _contact_spreads(self, contact_nets):
        """Each contact's net and pad direction, left to right in each row.

        A pad spreads along the row and leaves the next level free, unless
        the previous contact of another net within reach already spread along
        it, when it turns across.
        """
        r = self.rules
        reach = r["licon.1"] + 2 * r["li.5"] + r["li.3"]
        spreads = {}
        for row in ("n", "p"):
            previous = None
            for k in sorted(k for contact_row, k in contact_nets if contact_row == row):
                net = contact_nets[(row, k)]
                spread = "h"
                if previous is not None:
                    other, other_net, other_spread = previous
                    near = self.columns.x(k) - self.columns.x(other) < reach
                    if near and other_net != net and other_spread == "h":
                        spread = "v"
                spreads[(row, k)] = (net, spread)
                previous = (k, net, spread)
        return spreads

    def _contact_nets(self):
        """Diffusion columns that need a contact, with their nets.

        A column needs one when its net is a supply or a port, or appears
        anywhere else in the cell: at another column or as a gate.
        """
        columns = self.placement.contact_columns()
        places = {}
        for (row, k), net in columns.items():
            places.setdefault(net, set()).add((row, k))
        gates = {placed.device.gate for placed in self.placement.devices}
        ports = set(self.ports)
        needed = {}
        for (row, k), net in columns.items():
            if net in SUPPLIES or net in ports or net in gates or len(places[net]) > 1:
                needed[(row, k)] = net
        return needed

    def _drop_near_diffusion(self):
        """Drop poly that comes within poly.4 of diffusion.

        A gate's extension leaves its own diffusion edge, so it is held only
        to diffusion that reaches past that edge, such as a wider neighbour's.
        """
        spacing = self.rules["poly.4"]
        for element in self.elements:
            if element.layer == "poly" and element.kind in ("node", "wire") and element.owner is None:
                rects = [rect for _, rect in self.diffusion]
                if element.kind == "wire" and element.name[1][0] == "gate":
                    _, placed, bottom, top = self.gates[element.name[1][1]]
                    if placed.row == "n":
                        rects = [rect for rect in rects if rect[3] > top]
                    else:
                        rects = [rect for rect in rects if rect[1] < bottom]
                near = any(_distance_squared(box, rect) < spacing * spacing
                           for layer, box in element.shapes if layer == "poly"
                           for rect in rects)
                if near:
                    element.kind = "dropped"
        for index, links in self.adjacent.items():
            self.adjacent[index] = [(via, other) for via, other in links
                                    if self.elements[via].kind != "dropped"
                                    and self.elements[other].kind != "dropped"]

    # Conflicts

    def _conflicts(self):
        """Pairs of elements whose shapes break a spacing rule, by bucket of nearby shapes."""
        r = self.rules
        self.spacing = {layer: r[rule] for layer, rule in SPACING.items()}
        self.reach = max(self.spacing.values())
        self.bucket = 2 * self.reach
        self.buckets = {}
        for element in self.elements:
            if element.kind != "dropped":
                for layer, box in element.shapes:
                    self._file(element.index, layer, box)

        # Each pair of shapes is measured once. A shape is filed under every
        # bucket within reach of it, so the buckets of a shape's own cells
        # hold every shape near it.
        self.conflicts = [set() for _ in self.elements]
        bucket = self.bucket
        for element in self.elements:
            if element.kind == "dropped":
                continue
            a = element.index
            for layer, box in element.shapes:
                limit = self.spacing.get(layer)
                if limit is None:
                    continue
                near = set()
                for bx in range(box[0] // bucket, box[2] // bucket + 1):
                    for by in range(box[1] // bucket, box[3] // bucket + 1):
                        near.update(self.buckets.get((layer, bx, by), ()))
                for b, other_box in near:
                    if (b, other_box) > (a, box) and b != a and \
                            _distance_squared(box, other_box) < limit * limit:
                        self.conflicts[a].add(b)
                        self.conflicts[b].add(a)

        # Nets that fixed and owned elements shut out of each element
        self.blocked = [set() for _ in self.elements]
        for element in self.elements:
            if element.owner is not None:
                self.block(element)

    def _keys(self, layer, box):
        reach, bucket = self.reach, self.bucket
        for bx in range((box[0] - reach) // bucket, (box[2] + reach) // bucket + 1):
            for by in range((box[1] - reach) // bucket, (box[3] + reach) // bucket + 1):
                yield (layer, bx, by)

    def _file(self, index, layer, box):
        for key in self._keys(layer, box):
            self.buckets.setdefault(key, []).append((index, box))

    def near(self, layer, box):
        """Elements with a shape on layer closer to box than the layer's spacing."""
        limit = self.spacing[layer] ** 2
        found = set()
        for key in self._keys(layer, box):
            for index, shape in self.buckets.get(key, ()):
                if index not in found and _distance_squared(box, shape) < limit:
                    found.add(index)
        return found

    def block(self, element):
        for other in self.conflicts[element.index] | {element.index}:
            self.blocked[other].add(element.owner)

    def usable(self, index, net):
        element = self.elements[index]
        if element.kind in ("dropped", "fixed"):
            return False
        return self.blocked[index] <= {net}

    def add_fixed(self, layer, name, box, owner):
        """A shape that blocks other nets, such as a pin's access clearance."""
        element = self._add("fixed", layer, name, [(layer, box)], owner=owner)
        self.blocked.append(set())
        found = self.near(layer, box)
        self.conflicts.append(found)
        for other in found:
            self.conflicts[other].add(element.index)
        self._file(element.index, layer, box)
        self.block(element)
        return element


# Pin reservations

def _terminal_points(grid, net):
    points = [position for (_, _), (owner, position) in grid.contacts.items() if owner == net]
    points += [(node.x, grid.channel) for node, placed, _, _ in grid.gates.values()
               if placed.device.gate == net]
    return points


def _wire_between(grid, a, b):
    """The wire joining two nodes, or None."""
    return next((link for link, other in grid.adjacent[a.index]
                 if other == b.index and grid.elements[link].kind == "wire"), None)


def _candidates(grid, net):
    """Two neighbouring li1 nodes of an access column, with the track rows their li1 covers."""
    half_li = grid.rules["li.1"] // 2
    found = []
    for k, x_track in grid.access_x.items():
        levels = sorted(grid.column_levels[k])
        for low, high in zip(levels, levels[1:]):
            a = grid.nodes.get(("li1", k, low))
            b = grid.nodes.get(("li1", k, high))
            if a is None or b is None:
                continue
            wire = _wire_between(grid, a, b)
            if wire is None:
                continue
            elements = (a.index, wire, b.index)
            if not all(grid.usable(index, net) for index in elements):
                continue
            rows = [y for y in grid.track_rows if low - half_li <= y <= high + half_li]
            if len(rows) >= 2:
                found.append((((x_track, rows[0]), (x_track, rows[1])), elements, ((k, x_track),)))
    return found


def _route_points(grid, route):
    """Access points on a route's li1, each with the elements that hold it and its column."""
    half_li = grid.rules["li.1"] // 2
    elements = grid.elements
    points = []
    for index in sorted(route):
        element = elements[index]
        if element.layer != "li1" or element.kind not in ("node", "wire"):
            continue
        if element.kind == "node":
            if element.name[0] != "li1":
                continue
            k = element.name[1]
            rows = [y for y in grid.track_rows if element.y - half_li <= y <= element.y + half_li]
            anchor = (index,)
        else:
            a, b = (elements[end] for end in element.ends)
            if a.x != b.x or a.name[0] != "li1" or b.name[0] != "li1":
                continue
            k = a.name[1]
            low, high = sorted((a.y, b.y))
            rows = [y for y in grid.track_rows if low + half_li < y < high - half_li]
            anchor = (a.index, index, b.index)
        if k in grid.access_x:
            points.extend(((grid.access_x[k], y), anchor, k) for y in rows)
    return points


def _li1_path(grid, route, start, end):
    """Nodes and wires of the route's li1 from one node to another, or None."""
    elements = grid.elements
    links = {}
    for index in route:
        element = elements[index]
        if element.kind == "wire" and element.layer == "li1":
            a, b = element.ends
            if elements[a].name[0] == "li1" and elements[b].name[0] == "li1":
                links.setdefault(a, []).append((index, b))
                links.setdefault(b, []).append((index, a))
    parent = {start: None}
    queue = [start]
    for node in queue:
        if node == end:
            path = [node]
            while parent[node] is not None:
                wire, node = parent[node]
                path += [wire, node]
            return path
        for wire, other in links.get(node, ()):
            if other not in parent:
                parent[other] = (wire, node)
                queue.append(other)
    return None


def _route_candidates(grid, net, route):
    """Two access points in different rows on the net's own li1, with the li1 that joins them."""
    found = []
    points = _route_points(grid, route)
    for (first, first_anchor, first_k), (second, second_anchor, second_k) in \
            itertools.combinations(points, 2):
        if first[1] == second[1]:
            continue
        path = _li1_path(grid, route, first_anchor[0], second_anchor[0])
        if path is None:
            continue
        elements = tuple(sorted(set(path) | set(first_anchor) | set(second_anchor)))
        if not all(grid.usable(index, net) for index in elements):
            continue
        columns = tuple(sorted({(first_k, first[0]), (second_k, second[0])}))
        found.append((tuple(sorted((first, second), key=lambda point: point[1])), elements,
                      columns))
    return found


def _gate_pads(grid, net):
    """licon vias within a column of another net's gate, which that gate may need."""
    columns = {placed.gate for _, placed, _, _ in grid.gates.values()
               if placed.device.gate != net}
    near = {k + offset for k in columns for offset in (-1, 0, 1)}
    return {element.index for element in grid.elements
            if element.kind == "via" and element.layer == "licon" and element.name[1] in near}


def _clearances(grid, points):
    """The li1 of a via at each point, and the met1 pad's zone."""
    r = grid.rules
    half_mcon = r["ct.1_a"] // 2
    pad_x = half_mcon + r["m1.5"]
    pad_y = half_mcon + r["met1.4"]
    return [("li1", _box(x, y, half_mcon, half_mcon)) for x, y in points] + \
           [("met1", _box(x, y, pad_x, pad_y)) for x, y in points]


def _shut(grid, net, elements, clearances):
    """Elements that a reservation would take from other nets, or None when it cannot be had.

    It cannot be had when a clearance reaches a shape that another net
    already owns, or any met1 that is already fixed.
    """
    shut = set()
    for index in elements:
        shut |= grid.conflicts[index]
    for layer, box in clearances:
        for index in grid.near(layer, box):
            owner = grid.elements[index].owner
            if owner is not None and (layer == "met1" or owner != net):
                return None
            shut.add(index)
    return shut


def reserve_pins(grid, pins, probe, tried=None):
    """Reserve two access points for each pin, the pin with fewest choices first.

    probe holds the elements each net used in a routing without reservations.
    A candidate costs its distance from its own net's probe route, plus a
    fixed cost for each of its elements that route did not use and for each
    element it would take from another net's probe route or gate pads.
    Candidates in tried, by net, are passed over.
    """
    tried = tried or {}
    options = {}
    for net in pins:
        mine = set(probe.get(net, ()))
        own = [(grid.elements[index].x, grid.elements[index].y)
               for index in mine if grid.elements[index].kind == "node"]
        own = own or _terminal_points(grid, net)
        if not own:
            raise RouteError(f"pin {net} connects to no transistor", [net])
        others = set().union(*(used for other, used in probe.items() if other != net))
        pads = _gate_pads(grid, net)
        mine_met1 = {index for index in mine if grid.elements[index].layer in ("met1", "mcon")}
        ranked = []
        candidates = _route_candidates(grid, net, mine) + _candidates(grid, net)
        for points, elements, columns in candidates:
            if points in tried.get(net, ()):
                continue
            shut = _shut(grid, net, elements, _clearances(grid, points))
            if shut is None:
                continue
            distance = sum(min(abs(x - ox) + abs(y - oy) for ox, oy in own) for x, y in points)
            new = sum(1 for index in elements if index not in mine)
            taken = len(shut & others) + len(shut & pads) + len(shut & mine_met1)
            score = distance + TAKEN_COST * (taken + new)
            ranked.append((score, points, elements, columns))
        ranked.sort(key=lambda item: (item[0], item[1], item[2]))
        options[net] = ranked

    reservations = {}
    for net in sorted(pins, key=lambda net: (len(options[net]), net)):
        for _, points, elements, columns in options[net]:
            if not all(grid.usable(index, net) for index in elements):
                continue
            clearances = _clearances(grid, points)
            if _shut(grid, net, elements, clearances) is None:
                continue
            for index in elements:
                grid.elements[index].owner = net
                grid.block(grid.elements[index])
            for layer, box in clearances:
                owner = net if layer == "li1" else EVERY_NET
                grid.add_fixed(layer, ("access", net), box, owner)
            reservations[net] = Reservation(net, points, elements, columns)
            break
        else:
            raise RouteError(f"pin {net} cannot reserve two access points in two track rows",
                             [net])
    return reservations


def _free(grid, users, index, net):
    """True when net may add the element without touching another net's shapes."""
    if not grid.usable(index, net):
        return False
    return all(users.get(other, set()) <= {net} for other in grid.conflicts[index] | {index})


def _point_clear(grid, users, net, point):
    """True when a via at the point keeps li1 spacing to other nets and met1 spacing to all.

    Other access points' clearances do not count, because OpenROAD drops one
    via at a time.
    """
    for layer, box in _clearances(grid, [point]):
        for index in grid.near(layer, box):
            element = grid.elements[index]
            if element.name[0] == "access":
                continue
            if layer == "met1" and (element.owner is not None or users.get(index)):
                return False
            if layer == "li1" and ({element.owner} | users.get(index, set())) - {net, None}:
                return False
    return True


def _taken(grid, reservation):
    """Elements that a reservation shuts to other nets."""
    taken = set(reservation.elements)
    for index in reservation.elements:
        taken |= grid.conflicts[index]
    for layer, box in _clearances(grid, reservation.points):
        taken |= grid.near(layer, box)
    return taken


def grow_pins(grid, result, reservations):
    """Grow each pin on li1 along its access columns over free space.

    Growth starts from the highest and the lowest li1 node the reservation
    holds on the column. Each node and wire added must be free of every other
    net's shapes, and growth in one direction stops at the first track row
    where a via would not keep its clearance. The new access points are kept
    in the reservation.
    """
    half_li = grid.rules["li.1"] // 2
    users = {}
    for owner, used in result.items():
        for index in used:
            users.setdefault(index, set()).add(owner)
    for net, reservation in sorted(reservations.items()):
        covered = {y for _, y in reservation.points}
        for k, x_track in reservation.columns:
            held = sorted((grid.elements[index] for index in reservation.elements
                           if grid.elements[index].name[:2] == ("li1", k)),
                          key=lambda element: element.y)
            if not held:
                continue
            levels = sorted(grid.column_levels[k])
            for step in (1, -1):
                node = held[-1] if step == 1 else held[0]
                while True:
                    index = levels.index(node.y) + step
                    if not 0 <= index < len(levels):
                        break
                    following = grid.nodes.get(("li1", k, levels[index]))
                    wire = None if following is None else _wire_between(grid, node, following)
                    if wire is None or not all(_free(grid, users, item, net)
                                               for item in (wire, following.index)):
                        break
                    low, high = sorted((node.y, following.y))
                    rows = [y for y in grid.track_rows
                            if low - half_li <= y <= high + half_li and y not in covered]
                    if not all(_point_clear(grid, users, net, (x_track, y)) for y in rows):
                        break
                    result[net].update((wire, following.index))
                    for item in (wire, following.index):
                        users.setdefault(item, set()).add(net)
                    covered.update(rows)
                    reservation.grown.extend((x_track, y) for y in rows)
                    node = following


# PathFinder

class Router:
    def __init__(self, grid, iterations=ITERATIONS):
        self.grid = grid
        self.iterations = iterations
        count = len(grid.elements)
        self.history = [0] * count
        self.pressure = [dict() for _ in range(count)]
        self.present = PRESENT_START
        self.routes = {}
        self.unit = min(WIRE_COST.values())
        self._cuts = {}

    def occupancy(self, index, net):
        users = self.pressure[index]
        return len(users) - (1 if net in users else 0)

    def _use(self, net, elements, sign):
        conflicts = self.grid.conflicts
        for index in elements:
            others = conflicts[index]
            for other in itertools.chain(others, () if index in others else (index,)):
                users = self.pressure[other]
                users[net] = users.get(net, 0) + sign
                if users[net] == 0:
                    del users[net]

    def cut_neighbours(self, index):
        """Vias whose cut lies within the cut spacing of this via's cut."""
        found = self._cuts.get(index)
        if found is None:
            grid = self.grid
            found = set()
            for layer, box in grid.elements[index].shapes:
                if layer in ("licon", "mcon"):
                    found |= {other for other in grid.near(layer, box)
                              if other != index and grid.elements[other].kind == "via"}
            self._cuts[index] = found
        return found

    def search(self, net, tree, targets, shut=frozenset()):
        """Cheapest path from any tree node to any target node (A*), avoiding shut links.

        Grid.usable() and an element's cost are written out here, because
        this loop takes most of a cell's routing time.
        """
        grid = self.grid
        elements = grid.elements
        adjacent = grid.adjacent
        blocked = grid.blocked
        history = self.history
        pressure = self.pressure
        present = self.present
        unit = self.unit
        alone = {net}
        goal = [(elements[index].x, elements[index].y) for index in targets]

        estimates = {}

        def estimate(index):
            found = estimates.get(index)
            if found is None:
                element = elements[index]
                found = unit * min(abs(element.x - x) + abs(element.y - y) for x, y in goal)
                estimates[index] = found
            return found

        def usable(index):
            kind = elements[index].kind
            return kind != "dropped" and kind != "fixed" and blocked[index] <= alone

        def cost(index):
            users = pressure[index]
            occupancy = len(users) - (1 if net in users else 0)
            return (elements[index].cost + history[index]) * (1 + present * occupancy)

        counter = itertools.count()
        frontier = [(estimate(index), next(counter), index) for index in tree]
        heapq.heapify(frontier)
        best = {index: 0 for index in tree}
        parent = {}
        while frontier:
            _, _, node = heapq.heappop(frontier)
            if node in targets:
                path = []
                while node in parent:
                    link, previous = parent[node]
                    path += [node, link]
                    node = previous
                return path
            base = best[node]
            for link, other in adjacent[node]:
                if link in shut or not usable(link) or not usable(other):
                    continue
                step = base + cost(link) + cost(other)
                if step < best.get(other, float("inf")):
                    best[other] = step
                    parent[other] = (link, node)
                    heapq.heappush(frontier, (step + estimate(other), next(counter), other))
        return None

    def route_net(self, net, terminals, fixed):
        """The net's elements, or None. Its own vias keep the cut spacing from each other."""
        elements = self.grid.elements
        tree = set(terminals[0])
        used = set(fixed)
        shut = set()
        for index in used:
            if elements[index].kind == "via":
                shut |= self.cut_neighbours(index)
        remaining = [set(group) for group in terminals[1:]]
        while remaining:
            targets = set().union(*remaining)
            path = self.search(net, tree, targets, shut)
            if path is None:
                return None
            used.update(path)
            for index in path:
                if elements[index].kind == "via":
                    shut |= self.cut_neighbours(index)
            tree.update(index for index in path if self.grid.elements[index].kind == "node")
            reached = next(group for group in remaining if group & tree)
            remaining.remove(reached)
            tree |= reached
        return used

    def conflicted(self):
        nets = set()
        for net, used in self.routes.items():
            for index in used:
                if self.occupancy(index, net):
                    nets.add(net)
                    nets.update(user for user in self.pressure[index] if user != net)
        return nets

    def run(self, nets):
        """Route every net; return the iteration count or raise with the nets left."""
        for iteration in range(1, self.iterations + 1):
            for net in sorted(nets):
                terminals, fixed = nets[net]
                if net in self.routes:
                    self._use(net, self.routes.pop(net), -1)
                used = self.route_net(net, terminals, fixed)
                if used is None:
                    raise RouteError(f"net {net} has no path to all its terminals", [net])
                self.routes[net] = used
                self._use(net, used, +1)
            clashes = self.conflicted()
            if not clashes:
                return iteration
            for net, used in self.routes.items():
                for index in used:
                    if self.occupancy(index, net):
                        self.history[index] += HISTORY_STEP
            self.present *= PRESENT_GROWTH
        raise RouteError(f"nets still in conflict after {self.iterations} iterations: "
                         f"{', '.join(sorted(clashes))}", sorted(clashes))


def net_terminals(grid, pins, reservations):
    """Terminal groups and fixed elements of every net with more than one terminal."""
    terminals = {}
    fixed = {}
    for (row, k), (net, (_, y)) in grid.contacts.items():
        node = grid.nodes[("li1", k, y)]
        terminals.setdefault(net, []).append({node.index})
        fixed.setdefault(net, set()).add(node.index)
    for node, placed, _, _ in grid.gates.values():
        net = placed.device.gate
        terminals.setdefault(net, []).append({node.index})
        fixed.setdefault(net, set()).add(node.index)
    for net, reservation in reservations.items():
        terminals.setdefault(net, []).append({index for index in reservation.elements
                                              if grid.elements[index].kind == "node"})
        fixed.setdefault(net, set()).update(reservation.elements)
    for net, rails in grid.rails.items():
        if net in terminals:
            terminals[net].insert(0, {rail.index for rail in rails})

    routed = {}
    for net, groups in terminals.items():
        if len(groups) > 1:
            routed[net] = (groups, fixed[net])
    return routed, fixed


def route(rules, placement, sites, ports, iterations=ITERATIONS, rounds=RESERVE_ROUNDS):
    """Reserve pin access and route a placed cell; raise RouteError when it cannot.

    A first routing without reservations shows where each net runs. Pins then
    reserve their access points and every net is routed again. When that
    fails, the pins among the nets left in conflict give up their points and
    take the next best, for a fixed number of rounds.
    """
    pins = [port for port in ports if port not in SUPPLIES and port not in BODY_NETS]

    # Every routing starts on a fresh grid. Its conflict sets take most of
    # the time to build, so the grid is built once and copied.
    blank = pickle.dumps(Grid(rules, placement, sites, ports), pickle.HIGHEST_PROTOCOL)
    grid = pickle.loads(blank)
    nets, _ = net_terminals(grid, pins, {})
    probe = Router(grid, iterations)
    probe.run(nets)

    tried = {}
    error = None
    for _ in range(rounds):
        grid = pickle.loads(blank)
        reservations = reserve_pins(grid, pins, probe.routes, tried)
        nets, fixed = net_terminals(grid, pins, reservations)
        router = Router(grid, iterations)
        try:
            done = router.run(nets)
            break
        except RouteError as failure:
            error = failure

        # Pins in conflict move on; for another net, the pins whose
        # reservations block its first route; else every pin
        moved = [net for net in error.nets if net in reservations]
        if not moved:
            wanted = set().union(*(probe.routes.get(net, set()) for net in error.nets))
            moved = [net for net, reservation in reservations.items()
                     if wanted & _taken(grid, reservation)]
        for net in moved or list(reservations):
            tried.setdefault(net, set()).add(reservations[net].points)
    else:
        raise RouteError(f"{error} (after {rounds} rounds of pin reservations)", error.nets)

    result = {net: set(indices) for net, indices in fixed.items()}
    for net, used in router.routes.items():
        result[net] = set(used)
    grow_pins(grid, result, reservations)
    lengths = {}
    for net, used in result.items():
        for index in used:
            element = grid.elements[index]
            if element.kind == "wire":
                lengths[element.layer] = lengths.get(element.layer, 0) + element.length
    return Routed(grid, result, reservations, done, lengths)

"""Simulated-annealing placement of subchains in the two diffusion rows.

The placeable objects are the subchains of each cluster's chaining. Each row
keeps one left-to-right sequence of its objects, which is the paper's
sequence pair restricted to two fixed rows. The moves are swap, translate,
mirror and reorder a chain (Section 3.4), and the cost is w1 times the cell
area plus w2 times each signal net's rectilinear minimum spanning tree, taken
after uniform routing-space expansion in x (Section 3.5, Equations 2 and 3),
plus w3 times the nets that crowd each column cut. The cell that is routed
takes the columns its demand needs instead, and quarter steps of the uniform
expansion only when it does not route (settle and widen).

Objects sit on the router's column grid, whose step is half the contacted
gate pitch. A gate and its diffusion columns alternate, a width change between
neighbouring gates costs one more column, and a diffusion break costs the
columns that diffusion spacing needs. Every limit is a count and every trial
has its own seed, so a cell's placement does not depend on the machine.
"""

import math
import random
from dataclasses import dataclass, replace
from fractions import Fraction

from .chain import ChainError, bipartition, check_devices, clusters, euler_chaining, reorder
from .contacts import heights_beside, p_level, split_heights

ROWS = ("n", "p")
SUPPLIES = ("VGND", "VPWR")

TRIALS = 20
W1 = Fraction(1)
W2 = Fraction(1)
W3 = Fraction(1)
BETA = Fraction(2)

# Horizontal tracks that nets may take across a column cut before the
# anneal's cut term counts them
CUT_TRACKS = 4

# Columns in each window of the demand count
WINDOW = 4
MOVES_PER_OBJECT = 40
LEAST_MOVES = 200
WALK_MOVES = 100
INITIAL_ACCEPTANCE = 0.9
STALL_TEMPERATURES = 6
MAX_TEMPERATURES = 150

MOVES = ("swap", "translate", "mirror", "reorder")
METHODS = ("whole", "groups")


class PlaceError(ValueError):
    """A netlist, parameter or placement that the placer cannot use."""


# Column grid

@dataclass(frozen=True)
class Columns:
    """The router's column grid and the column counts the placer packs with.

    Column 0 is the leftmost diffusion contact the side keep-out allows, and
    every column is half a contacted gate pitch from the next.
    """

    origin: int
    pitch: int
    overhang: int
    break_gap: int
    step_gap: int

    def x(self, column):
        return self.origin + column * self.pitch

    def sites(self, rules, last_column):
        """Whole sites for diffusion up to last_column, with the side keep-out."""
        right = self.x(last_column) + self.overhang + rules.keepout_diff
        return -(-right // rules.site_width)

    def last_column(self, rules, sites, clearance):
        """The rightmost column whose centre keeps clearance from the right side."""
        return (sites * rules.site_width - clearance - self.origin) // self.pitch


def columns_of(rules):
    """Derive the column grid from the rule table."""
    pitch = rules.contacted_gate_pitch // 2
    if 2 * pitch != rules.contacted_gate_pitch:
        raise PlaceError("the contacted gate pitch is not a whole number of grid steps")

    # Diffusion past a contact column
    overhang = rules["licon.1"] // 2 + rules["licon.5a"]
    origin = rules.keepout_diff + overhang

    # Breaks and width changes
    break_gap = -(-(2 * overhang + rules["difftap.3"]) // pitch)
    half_gate = rules.gate_length // 2
    step = pitch + overhang + rules["poly.4"] + half_gate
    step_gap = -(-step // pitch)
    if pitch + overhang - half_gate < rules["poly.7"]:
        raise PlaceError("a width step one column from the wider gate breaks poly.7")
    return Columns(origin, pitch, overhang, break_gap, max(2, step_gap))


# Placed cell

@dataclass(frozen=True)
class PlacedDevice:
    """One transistor on the grid: its row, gate column and diffusion columns."""

    device: object
    row: str
    gate: int
    left: int
    right: int
    left_net: str
    right_net: str


@dataclass(frozen=True)
class Budget:
    """Columns of the longer row: gates and contacts, breaks, separation and expansion."""

    gates: int = 0
    breaks: int = 0
    separation: int = 0
    expansion: int = 0

    def __str__(self):
        return (f"{self.gates} gate, {self.breaks} break, {self.separation} separation and "
                f"{self.expansion} expansion columns")


@dataclass(frozen=True)
class Placement:
    """A trial's devices as routed, with the packed devices they were expanded from.

    widening counts the quarter steps of the paper's expansion added past
    the demand, and method says whether the trial was annealed whole or in
    groups.
    """

    devices: tuple
    sites: int
    cost: Fraction
    wirelength: int
    seed: int
    beta: Fraction
    last_column: int
    packed: tuple = ()
    budget: Budget = Budget()
    widening: int = 0
    method: str = "whole"

    def contact_columns(self):
        """Each (row, column) of diffusion with the net it holds."""
        columns = {}
        for placed in self.devices:
            for column, net in ((placed.left, placed.left_net), (placed.right, placed.right_net)):
                held = columns.setdefault((placed.row, column), net)
                if held != net:
                    raise PlaceError(f"row {placed.row} column {column} holds both {held} and {net}")
        return columns


# Packing

def _oriented(subchain, mirrored):
    if not mirrored:
        return tuple((step.device, step.left, step.right) for step in subchain)
    return tuple((step.device, step.right, step.left) for step in reversed(subchain))


def pack_row(objects, columns):
    """Pack oriented objects left to right, sharing diffusion where end nets meet.

    Returns (device, gate, left, right, left net, right net) for each
    transistor, in columns.
    """
    placed = []
    contact = None
    previous = None
    for steps in objects:
        shares = previous is not None and steps[0][1] == previous[2]
        if previous is None:
            contact = 0
        elif not shares:
            contact = contact + columns.break_gap

        for index, (device, left, right) in enumerate(steps):
            if previous is not None and (index > 0 or shares):
                before = previous[0].w
                gate_before = placed[-1][1]
                if device.w > before:
                    contact = gate_before + columns.step_gap - 1
                    gate = contact + 1
                elif device.w < before:
                    contact = gate_before + 1
                    gate = gate_before + columns.step_gap
                else:
                    contact = gate_before + 1
                    gate = contact + 1
                placed[-1][3] = contact
            else:
                gate = contact + 1
            placed.append([device, gate, contact, gate + 1, left, right])
            contact = gate + 1
            previous = (device, left, right)
    return [tuple(item) for item in placed]


def stretcher(shift, last):
    """The column map of uniform expansion (Equation 3), rounded half up to the grid.

    Every column moves right by shift times its share of the last column.
    """
    if last == 0:
        return lambda column: column
    shift = Fraction(shift)
    numerator = 2 * shift.numerator
    offset = shift.denominator * last
    divisor = 2 * offset

    def moved(column):
        return column + (numerator * column + offset) // divisor
    return moved


def _expand(rows, shift, last):
    """Move every column right in proportion to its x.

    Our rows are often a single chain, so moving whole objects would add room
    only at the right end. Each gate and contact column moves instead, which
    stretches shared diffusion and never breaks it.
    """
    moved = stretcher(shift, last)
    return {row: [(device, moved(gate), moved(left), moved(right), left_net, right_net)
                  for device, gate, left, right, left_net, right_net in placed]
            for row, placed in rows.items()}


# Cost

def rmst_length(points):
    """Rectilinear minimum spanning tree length of a set of points (Prim)."""
    points = sorted(set(points))
    if len(points) < 2:
        return 0
    inside = [points[0]]
    distance = {point: abs(point[0] - points[0][0]) + abs(point[1] - points[0][1])
                for point in points[1:]}
    total = 0
    while distance:
        nearest = min(distance, key=lambda point: (distance[point], point))
        total += distance.pop(nearest)
        for point in distance:
            step = abs(point[0] - nearest[0]) + abs(point[1] - nearest[1])
            if step < distance[point]:
                distance[point] = step
    return total


def terminal_rows(rules):
    """The y of gate and diffusion terminals in the wire-length estimate."""
    return {
        "gate": rules.gate_contact_centre,
        "n": rules.ndiff_bottom + rules.min_device_width // 2,
        "p": rules.pdiff_top - rules.min_device_width // 2,
    }


def net_terminals(devices, columns, rows):
    """Terminal points of every signal net, from placed devices as tuples."""
    terminals = {}
    for row, placed in devices.items():
        for device, gate, left, right, left_net, right_net in placed:
            terminals.setdefault(device.gate, set()).add((columns.x(gate), rows["gate"]))
            for column, net in ((left, left_net), (right, right_net)):
                terminals.setdefault(net, set()).add((columns.x(column), rows[row]))
    for supply in SUPPLIES:
        terminals.pop(supply, None)
    return terminals


class Splits:
    """Whether an N and a P gate of different nets may share a column.

    They may when the widest devices beside them leave room for an N contact
    low and a P contact high with poly.2 between the pads (Cell template).
    """

    def __init__(self, rules):
        self.rules = rules
        self.level = p_level(rules)
        self.known = {}

    def fit(self, n_width, p_width):
        key = (n_width, p_width)
        if key not in self.known:
            self.known[key] = split_heights(
                self.rules, heights_beside(self.rules, n_width, None),
                heights_beside(self.rules, None, p_width), self.level) is not None
        return self.known[key]


def widest(placed, first, last=None):
    """The widest device of a row whose diffusion covers a column from first to last."""
    last = first if last is None else last
    return max((item[0].w for item in placed if item[2] <= last and item[3] >= first),
               default=None)


def gate_clashes(rows, splits):
    """N and P gates of different nets in the same or neighbouring columns without room.

    Both would need the space between the rows at that place, where their
    pads cannot keep poly.2 apart.
    """
    return sum(1 for _ in clashes(rows, splits))


def clashes(rows, splits):
    """Each clashing pair as (N device, its gate column, P device, its gate column)."""
    n_row, p_row = rows.get("n", ()), rows.get("p", ())
    for n_device, n_gate, *_ in n_row:
        for p_device, p_gate, *_ in p_row:
            if abs(n_gate - p_gate) > 1 or n_device.gate == p_device.gate:
                continue
            n_width = widest(n_row, n_gate - 1, n_gate + 1)
            p_width = widest(p_row, p_gate - 1, p_gate + 1)
            if not splits.fit(n_width, p_width):
                yield n_device, n_gate, p_device, p_gate


def _first_clash(rows, splits):
    """The leftmost clash as (row to move, its gate column, columns to add), or None."""
    found = None
    for _, n_gate, _, p_gate in clashes(rows, splits):
        left = min(n_gate, p_gate)
        if found is not None and left >= found[0]:
            continue
        row, gate = ("n", n_gate) if n_gate > p_gate else ("p", p_gate)
        found = (left, row, gate, left + 2 - gate)
    return None if found is None else found[1:]


def separate_gates(rows, splits):
    """Insert columns until no N and P gates of different nets clash.

    The leftmost clash is mended first by moving the right-hand gate, and
    everything to its right in its row, to two columns past the other gate.
    The gate's own left contact stays, so its diffusion grows and no chain
    is broken. Columns only move right, so the clash-free part on the left
    grows with every step.
    """
    rows = {row: [list(item) for item in placed] for row, placed in rows.items()}
    while True:
        clash = _first_clash(rows, splits)
        if clash is None:
            return {row: [tuple(item) for item in placed] for row, placed in rows.items()}
        row, gate, added = clash
        for item in rows[row]:
            for position in (1, 2, 3):
                if item[position] >= gate:
                    item[position] += added


def expansion(terminals, rules, beta):
    """Added width in nm from Equation 2, with the row height fixed."""
    heights = sum(max(y for _, y in points) - min(y for _, y in points)
                  for points in terminals.values())
    return beta * rules.contacted_gate_pitch * Fraction(heights, rules.row_height)


def last_of(rows):
    return max((item[3] for placed in rows.values() for item in placed), default=0)


def cut_excess(rows, tracks=CUT_TRACKS):
    """Nets across each cut between neighbouring columns, past the tracks, summed over cuts.

    A net crosses the cuts between its leftmost and rightmost terminal
    columns (gates and diffusion contacts).
    """
    spans = {}
    for placed in rows.values():
        for device, gate, left, right, left_net, right_net in placed:
            for net, column in ((device.gate, gate), (left_net, left), (right_net, right)):
                if net not in SUPPLIES:
                    low, high = spans.get(net, (column, column))
                    spans[net] = (min(low, column), max(high, column))
    if not spans:
        return 0
    steps = [0] * (max(high for _, high in spans.values()) + 1)
    for low, high in spans.values():
        steps[low] += 1
        steps[high] -= 1
    excess = 0
    crossing = 0
    for step in steps:
        crossing += step
        excess += max(0, crossing - tracks)
    return excess


def finish(rules, columns, rows_y, packed, beta, splits, w1=W1, w2=W2, w3=W3):
    """Separate clashing gates and take the anneal's cost of packed rows.

    The cost is taken after the paper's uniform expansion (Equations 2 and
    3). Returns the separated rows, unexpanded, and the cost and wirelength.
    columns, rows_y and splits are derived once per anneal rather than at
    every move.
    """
    separated = separate_gates(packed, splits)
    terminals = net_terminals(separated, columns, rows_y)
    extra = expansion(terminals, rules, beta)
    expanded = _expand(separated, extra / columns.pitch, last_of(separated))

    terminals = net_terminals(expanded, columns, rows_y)
    wirelength = sum(rmst_length(points) for points in terminals.values())
    sites = columns.sites(rules, last_of(expanded))
    area = Fraction(sites * rules.site_width * rules.row_height, 10 ** 6)
    cost = w1 * area + w2 * Fraction(wirelength, 1000) + w3 * cut_excess(separated)
    return separated, cost, wirelength


# Expansion by demand

def places(rows, splits, column):
    """Room between the rows at one column: 1 beside a full-width device of each kind, else 2."""
    return 2 if splits.fit(widest(rows["n"], column), widest(rows["p"], column)) else 1


def crossings(rows):
    """The column where each net with terminals in both rows crosses between them.

    A net whose N and P gates share a column crosses at its gate contact and
    is not counted. Otherwise it crosses midway between its nearest N and P
    terminals.
    """
    terminals = {row: {} for row in ROWS}
    gates = {row: {} for row in ROWS}
    for row in ROWS:
        for device, gate, left, right, left_net, right_net in rows[row]:
            gates[row].setdefault(device.gate, set()).add(gate)
            for net, column in ((device.gate, gate), (left_net, left), (right_net, right)):
                terminals[row].setdefault(net, set()).add(column)
    found = {}
    for net in sorted(set(terminals["n"]) & set(terminals["p"]) - set(SUPPLIES)):
        if gates["n"].get(net, set()) & gates["p"].get(net, set()):
            continue
        pairs = sorted((abs(n - p), n + p) for n in terminals["n"][net]
                       for p in terminals["p"][net])
        found[net] = pairs[0][1] // 2
    return found


def window_demand(rows, splits, window=WINDOW):
    """Demand and room of each window of columns, as (first column, demand, room, least places).

    Demand is the gate contacts (one for each gate net in a column) and the
    row-to-row crossings in the window. Room is half the places of its
    columns, because a contact or a strap takes two columns of li1.
    """
    last = last_of(rows)
    contacts = {}
    for placed in rows.values():
        for device, gate, *_ in placed:
            contacts.setdefault(gate, set()).add(device.gate)
    crossed = {}
    for column in crossings(rows).values():
        crossed[column] = crossed.get(column, 0) + 1
    found = []
    for first in range(0, last + 1, window):
        span = range(first, min(first + window, last + 1))
        demand = sum(len(contacts.get(column, ())) + crossed.get(column, 0) for column in span)
        counts = [places(rows, splits, column) for column in span]
        found.append((first, demand, Fraction(sum(counts), 2), min(counts)))
    return found


def demand_columns(rows, splits, window=WINDOW):
    """Columns to insert, as {column before which they go: count}.

    A window whose demand exceeds its room takes the fewest columns that
    cover the excess at its least places per column, in its middle.
    """
    added = {}
    for first, demand, room, least in window_demand(rows, splits, window):
        if demand > room:
            added[first + window // 2] = math.ceil((demand - room) / Fraction(least, 2))
    return added


def insert_columns(rows, added):
    """Move every column right by the columns inserted at or before it."""
    positions = sorted(added)

    def moved(column):
        return column + sum(added[position] for position in positions if position <= column)
    return {row: [(device, moved(gate), moved(left), moved(right), left_net, right_net)
                  for device, gate, left, right, left_net, right_net in placed]
            for row, placed in rows.items()}


def budget(rows, columns, separated, expanded):
    """The column budget of the longer row before and after separation and expansion."""
    row = max(ROWS, key=lambda name: (max((item[3] for item in rows[name]), default=0), name))
    placed = sorted(rows[row], key=lambda item: item[2])
    breaks = sum(columns.break_gap for first, second in zip(placed, placed[1:])
                 if second[2] > first[3])
    packed = last_of(rows)
    return Budget(packed - breaks + 1, breaks, last_of(separated) - packed,
                  last_of(expanded) - last_of(separated))


def settle(rules, rows, separated, seed, beta, cost, wirelength, method, widening=0):
    """Expand separated rows by demand, plus widening quarter steps of the paper's figure."""
    columns = columns_of(rules)
    splits = Splits(rules)
    expanded = insert_columns(separated, demand_columns(separated, splits))
    if widening:
        terminals = net_terminals(separated, columns, terminal_rows(rules))
        extra = expansion(terminals, rules, beta) * Fraction(widening, 4)
        expanded = _expand(expanded, extra / columns.pitch, last_of(expanded))
    last = last_of(expanded)
    devices = []
    packed = []
    for row in ROWS:
        for layout, into in ((expanded, devices), (separated, packed)):
            for device, gate, left, right, left_net, right_net in layout[row]:
                into.append(PlacedDevice(device, row, gate, left, right, left_net, right_net))
    placement = Placement(tuple(devices), columns.sites(rules, last), cost, wirelength, seed,
                          beta, last, tuple(packed), budget(rows, columns, separated, expanded),
                          widening, method)
    placement.contact_columns()
    return placement


def widen(rules, placement, widening):
    """The same trial expanded by widening quarter steps of the paper's figure."""
    rows = {row: [] for row in ROWS}
    for item in placement.packed:
        rows[item.row].append((item.device, item.gate, item.left, item.right,
                               item.left_net, item.right_net))
    widened = settle(rules, rows, rows, placement.seed, placement.beta, placement.cost,
                     placement.wirelength, placement.method, widening)
    return replace(widened, budget=replace(
        placement.budget, expansion=widened.last_column - last_of(rows)))


# Groups

def signal_nets(device):
    return {net for net in (device.drain, device.gate, device.source) if net not in SUPPLIES}


def arrange(devices, limit, rng):
    """Groups of at most limit transistors, left to right, by recursive min-cut bisection.

    Each cut between neighbouring groups is a bisection of least cut, so few
    nets cross it. Of two halves, the one that shares more nets with the
    groups already on its left goes first.
    """
    groups = []

    def split(part, left_nets):
        if len(part) <= limit:
            groups.append(part)
            return
        first, second = bipartition(part, rng=rng, nets_of=signal_nets)
        shared = [len(set().union(*map(signal_nets, half)) & left_nets)
                  for half in (first, second)]
        if shared[1] > shared[0]:
            first, second = second, first
        split(first, left_nets)
        split(second, left_nets | set().union(*map(signal_nets, first)))

    split(tuple(devices), set())
    return groups


def _mirrored(objects):
    return [tuple((device, right, left) for device, left, right in reversed(steps))
            for steps in reversed(objects)]


def _shared_ends(before, after):
    """Rows whose last object so far ends on the net where the next group's first begins."""
    return sum(1 for row in ROWS if before[row] and after[row]
               and before[row][-1][-1][2] == after[row][0][0][1])


def place_groups(rules, devices, limit, beta=BETA, seed=1, w1=W1, w2=W2, w3=W3, **options):
    """One trial placed group by group and put side by side, then expanded as a whole.

    Each group is annealed on its own without expansion. A group is mirrored
    when that lets more of its row ends share diffusion with the group on
    its left, and the rows are then packed as one, so a break falls only
    where the nets at the ends differ.
    """
    columns = columns_of(rules)
    rng = random.Random(seed)
    objects = {row: [] for row in ROWS}
    for group in arrange(devices, limit, rng):
        placer = Placer(rules, group, beta=0, w1=w1, w2=w2, w3=w3, seed=seed, **options)
        state = placer.best_state()
        annealed = {row: state.objects(row) for row in ROWS}
        flipped = {row: _mirrored(annealed[row]) for row in ROWS}
        if _shared_ends(objects, flipped) > _shared_ends(objects, annealed):
            annealed = flipped
        for row in ROWS:
            objects[row].extend(annealed[row])
    packed = {row: pack_row(objects[row], columns) for row in ROWS}
    splits = Splits(rules)
    beta = _fraction("beta", beta, allow_zero=True)
    separated, cost, wirelength = finish(rules, columns, terminal_rows(rules), packed, beta,
                                         splits, w1, w2, w3)
    return settle(rules, packed, separated, seed, beta, cost, wirelength, "groups")


# Annealing state

class State:
    """Chainings of every cluster and the object sequence of each row."""

    def __init__(self, chainings, polarity, rows):
        self.chainings = chainings
        self.polarity = polarity
        self.rows = rows

    def copy(self):
        return State(list(self.chainings), self.polarity,
                     {row: list(objects) for row, objects in self.rows.items()})

    def objects(self, row):
        return [_oriented(self.chainings[cluster].subchains[index], mirrored)
                for cluster, index, mirrored in self.rows[row]]

    def count(self):
        return sum(len(objects) for objects in self.rows.values())


class Placer:
    """Anneal one trial of a cell's placement."""

    def __init__(self, rules, devices, beta=BETA, w1=W1, w2=W2, w3=W3, seed=1,
                 moves_per_object=MOVES_PER_OBJECT, stall=STALL_TEMPERATURES,
                 max_temperatures=MAX_TEMPERATURES):
        self.rules = rules
        self.columns = columns_of(rules)
        self.rows_y = terminal_rows(rules)
        self.splits = Splits(rules)
        self.devices = tuple(devices)
        self.beta = _fraction("beta", beta, allow_zero=True)
        self.w1 = _fraction("w1", w1, allow_zero=True)
        self.w2 = _fraction("w2", w2, allow_zero=True)
        self.w3 = _fraction("w3", w3, allow_zero=True)
        self.seed = seed
        self.moves_per_object = _count("moves per object", moves_per_object)
        self.stall = _count("stall temperatures", stall)
        self.max_temperatures = _count("temperature limit", max_temperatures)
        self.rng = random.Random(seed)

    def initial(self):
        groups = clusters(self.devices)
        chainings = [euler_chaining(group.devices, self.rng) for group in groups]
        rows = {row: [] for row in ROWS}
        for cluster, (group, chaining) in enumerate(zip(groups, chainings)):
            for index in range(len(chaining.subchains)):
                rows[group.polarity].append((cluster, index, False))
        for objects in rows.values():
            self.rng.shuffle(objects)
        return State(chainings, [group.polarity for group in groups], rows)

    # Evaluation

    def packed(self, state):
        return {row: pack_row(state.objects(row), self.columns) for row in ROWS}

    def layout(self, state):
        """Separated rows, unexpanded, with the anneal's cost and wirelength."""
        return finish(self.rules, self.columns, self.rows_y, self.packed(state), self.beta,
                      self.splits, self.w1, self.w2, self.w3)

    def cost(self, state):
        return self.layout(state)[1]

    # Moves

    def move(self, state):
        """A random legal move, as a new state."""
        state = state.copy()
        kind = self.rng.choice(MOVES)
        crowded = [row for row in ROWS if len(state.rows[row]) > 1]
        if kind in ("swap", "translate") and not crowded:
            kind = self.rng.choice(("mirror", "reorder"))
        if kind == "swap":
            objects = state.rows[self.rng.choice(crowded)]
            a, b = self.rng.sample(range(len(objects)), 2)
            objects[a], objects[b] = objects[b], objects[a]
        elif kind == "translate":
            objects = state.rows[self.rng.choice(crowded)]
            item = objects.pop(self.rng.randrange(len(objects)))
            objects.insert(self.rng.randrange(len(objects) + 1), item)
        elif kind == "mirror":
            row = self.rng.choice([row for row in ROWS if state.rows[row]])
            objects = state.rows[row]
            index = self.rng.randrange(len(objects))
            cluster, subchain, mirrored = objects[index]
            objects[index] = (cluster, subchain, not mirrored)
        else:
            cluster = self.rng.randrange(len(state.chainings))
            state.chainings[cluster] = reorder(state.chainings[cluster], self.rng)
            row = state.polarity[cluster]
            state.rows[row] = [(c, i, False if c == cluster else m)
                               for c, i, m in state.rows[row]]
        return state

    # Schedule

    def initial_temperature(self, state):
        """From the mean uphill step of a random walk, for the set initial acceptance."""
        cost = self.cost(state)
        uphill = []
        for _ in range(WALK_MOVES):
            state = self.move(state)
            after = self.cost(state)
            if after > cost:
                uphill.append(after - cost)
            cost = after
        if not uphill:
            return 1.0
        return float(sum(uphill) / len(uphill)) / -math.log(INITIAL_ACCEPTANCE)

    def anneal(self):
        return self.result(self.best_state())

    def best_state(self):
        state = self.initial()
        temperature = self.initial_temperature(state.copy())
        cost = self.cost(state)
        best, best_cost = state, cost
        moves = max(LEAST_MOVES, self.moves_per_object * state.count())
        still = 0
        for _ in range(self.max_temperatures):
            accepted = 0
            improved = False
            for _ in range(moves):
                candidate = self.move(state)
                after = self.cost(candidate)
                delta = float(after - cost)
                if delta <= 0 or self.rng.random() < math.exp(-delta / temperature):
                    state, cost = candidate, after
                    accepted += 1
                    if cost < best_cost:
                        best, best_cost = state, cost
                        improved = True
            still = 0 if improved else still + 1
            if still >= self.stall:
                break
            temperature *= _cooling(accepted / moves)
        return best

    def result(self, state):
        separated, cost, wirelength = self.layout(state)
        return settle(self.rules, self.packed(state), separated, self.seed, self.beta, cost,
                      wirelength, "whole")


def _cooling(acceptance):
    """Adaptive cooling: fast while nearly every move is taken, slow in the useful range."""
    if acceptance > 0.96:
        return 0.5
    if acceptance > 0.8:
        return 0.9
    if acceptance > 0.15:
        return 0.95
    return 0.8


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise PlaceError(f"{name} must be a whole number of at least 1, not {value!r}")
    return value


def _fraction(name, value, allow_zero=False):
    if isinstance(value, bool) or not isinstance(value, (int, Fraction)):
        raise PlaceError(f"{name} must be an integer or a Fraction, not {value!r}")
    value = Fraction(value)
    if value < 0 or (value == 0 and not allow_zero):
        raise PlaceError(f"{name} must be {'at least' if allow_zero else 'above'} 0, not {value}")
    return value


def check_placement(placement, devices, columns, splits):
    """Raise PlaceError unless every device is placed once, in its row, without overlap."""
    names = sorted(placed.device.name for placed in placement.devices)
    expected = sorted(device.name for device in devices)
    if names != expected:
        raise PlaceError(f"placement holds {names}, the cell has {expected}")
    for placed in placement.devices:
        if placed.row != placed.device.polarity:
            raise PlaceError(f"{placed.device.name} is a {placed.device.polarity} device "
                             f"in row {placed.row}")
        if not placed.left < placed.gate < placed.right or placed.left < 0:
            raise PlaceError(f"{placed.device.name} has gate column {placed.gate} outside "
                             f"its diffusion {placed.left} to {placed.right}")
        if sorted((placed.left_net, placed.right_net)) != sorted((placed.device.source,
                                                                  placed.device.drain)):
            raise PlaceError(f"{placed.device.name} sits between {placed.left_net} and "
                             f"{placed.right_net}")
    for row in ROWS:
        spans = sorted((placed.left, placed.right, placed.device.name)
                       for placed in placement.devices if placed.row == row)
        for (_, right, name), (left, _, other) in zip(spans, spans[1:]):
            if left < right:
                raise PlaceError(f"{name} and {other} overlap in row {row}")
            if left > right and left - right < columns.break_gap:
                raise PlaceError(f"{name} and {other} are {left - right} columns apart in row "
                                 f"{row}, a break needs {columns.break_gap}")

        # Gates on one diffusion of different widths need the step gap
        placed = {item.device.name: item for item in placement.devices if item.row == row}
        for (_, right, name), (left, _, other) in zip(spans, spans[1:]):
            first, second = placed[name], placed[other]
            if left == right and first.device.w != second.device.w:
                if second.gate - first.gate < columns.step_gap:
                    raise PlaceError(f"{name} and {other} differ in width and their gates are "
                                     f"{second.gate - first.gate} columns apart in row {row}, "
                                     f"a width step needs {columns.step_gap}")

    # N and P gates of different nets apart or with room for both contacts
    rows = {row: [(placed.device, placed.gate, placed.left, placed.right)
                  for placed in placement.devices if placed.row == row] for row in ROWS}
    clash = next(clashes(rows, splits), None)
    if clash is not None:
        n_device, n_gate, p_device, p_gate = clash
        raise PlaceError(f"the gates of {n_device.name} and {p_device.name} clash in columns "
                         f"{n_gate} and {p_gate}")
    placement.contact_columns()


OPTIONS = ("w1", "w2", "w3", "moves_per_object", "stall", "max_temperatures")


def _trial(job):
    rules, devices, beta, group, seed, options = job
    if group is None:
        return Placer(rules, devices, beta=beta, seed=seed, **options).anneal()
    return place_groups(rules, devices, group, beta=beta, seed=seed, **options)


def _checked_devices(devices, options):
    """The devices as a tuple, refused with the reason where the placer cannot take them."""
    unknown = sorted(set(options) - set(OPTIONS))
    if unknown:
        raise PlaceError(f"unknown placer option {unknown[0]!r}; the options are "
                         f"{', '.join(OPTIONS)}, and trials use seeds 1 to trials")
    try:
        devices = tuple(devices)
        for polarity in ROWS:
            same = [device for device in devices if device.polarity == polarity]
            if same:
                check_devices(same)
    except ChainError as error:
        raise PlaceError(str(error)) from None
    if not devices:
        raise PlaceError("no transistors to place")
    return devices


def place_trial(rules, devices, method, seed, beta=BETA, group=None, **options):
    """One trial, annealed whole or placed in groups of at most group transistors, checked."""
    if method not in METHODS:
        raise PlaceError(f"a trial is placed {' or '.join(METHODS)}, not {method!r}")
    if (method == "groups") != (group is not None):
        raise PlaceError("a trial placed in groups needs a group size, and only such a trial")
    devices = _checked_devices(devices, options)
    _count("seed", seed)
    if group is not None:
        _count("group size", group)
    placement = _trial((rules, devices, beta, group, seed, options))
    check_placement(placement, devices, columns_of(rules), Splits(rules))
    return placement


def place(rules, devices, trials=TRIALS, beta=BETA, group=None, whole=None, pool=None,
          **options):
    """Anneal trials; return them smallest area first.

    Trials with seeds 1 to whole (default trials) are annealed whole, and
    with group, a cell of more transistors than that is also placed in
    groups of at most that many (place_groups) with seeds 1 to trials. pool,
    a multiprocessing pool, runs the trials side by side; the result does
    not depend on it.
    """
    devices = _checked_devices(devices, options)
    _count("trials", trials)
    whole = trials if whole is None else _count("whole-cell trials", whole)
    if group is not None:
        _count("group size", group)

    jobs = [(rules, devices, beta, None, seed, options) for seed in range(1, whole + 1)]
    if group is not None and len(devices) > group:
        jobs += [(rules, devices, beta, group, seed, options) for seed in range(1, trials + 1)]
    results = pool.map(_trial, jobs, chunksize=1) if pool is not None else list(map(_trial, jobs))
    columns = columns_of(rules)
    splits = Splits(rules)
    for placement in results:
        check_placement(placement, devices, columns, splits)
    return sorted(results, key=lambda placement: (placement.sites, placement.cost,
                                                  placement.method, placement.seed))

"""Diffusion graphs, clusters and chainings, the first step of the placer.

Each polarity's transistors are the edges of a diffusion graph whose vertices
are the source and drain nets. Clusters are the graph's connected components,
kept within a width ratio and split by Fiduccia-Mattheyses bipartitioning while
they are too large. A chaining is an Euler trail on the graph augmented with a
super-vertex, so it has the least number of diffusion breaks, and the reorder
move replaces a random piece of it with another trail between the same ends.
"""

import argparse
import random
import sys
from collections import Counter
from dataclasses import dataclass
from fractions import Fraction
from itertools import permutations
from numbers import Rational

from .netlist import MODELS, NetlistError, read_cdl

CLUSTER_LIMIT = 20
BALANCE = Fraction(1, 5)
WIDTH_RATIO = 2
FM_PASSES = 16
FM_STARTS = 4
BRUTE_FORCE_LIMIT = 8

# Super-vertex of the augmented graph, never equal to a net name
SUPER = None


class ChainError(ValueError):
    """A cluster or a chaining that cannot be built, with the reason."""


@dataclass(frozen=True)
class Cluster:
    polarity: str
    devices: tuple

    def __len__(self):
        return len(self.devices)


@dataclass(frozen=True)
class Step:
    """One transistor of a chaining, with the net on each side."""

    device: object
    left: str
    right: str

    @property
    def flipped(self):
        """True when the drain is on the left."""
        return self.left != self.device.source


@dataclass(frozen=True)
class Chaining:
    """Subchains in order. Between two subchains is one diffusion break."""

    subchains: tuple

    @property
    def breaks(self):
        return len(self.subchains) - 1

    @property
    def steps(self):
        return tuple(step for subchain in self.subchains for step in subchain)

    def circuit(self):
        """The closed trail from the super-vertex, as (from, to, device) edges."""
        edges = []
        for subchain in self.subchains:
            edges.append((SUPER, subchain[0].left, None))
            edges.extend((step.left, step.right, step.device) for step in subchain)
            edges.append((subchain[-1].right, SUPER, None))
        return edges


# Input checks

def _check_device(device):
    where = f"{getattr(device, 'name', device)!r} (line {getattr(device, 'line', '?')})"
    if not isinstance(getattr(device, "name", None), str) or not device.name:
        raise ChainError(f"transistor {where} has no name")
    for terminal in ("drain", "gate", "source"):
        net = getattr(device, terminal, None)
        if not isinstance(net, str) or not net.strip():
            raise ChainError(f"transistor {where} has no {terminal} net")
    if getattr(device, "model", None) not in MODELS:
        raise ChainError(f"transistor {where} has model {getattr(device, 'model', None)!r}, "
                         f"allowed are {', '.join(MODELS)}")
    if getattr(device, "m", None) != 1:
        raise ChainError(f"transistor {where} has m={getattr(device, 'm', None)}; "
                         f"write each finger as a device of its own")


def _check_names(devices):
    names = set()
    for device in devices:
        _check_device(device)
        if device.name in names:
            raise ChainError(f"transistor {device.name} is given twice")
        names.add(device.name)


def _sequence(devices):
    if isinstance(devices, (str, bytes)):
        raise ChainError(f"expected transistors, found text {devices!r}")
    try:
        return tuple(devices)
    except TypeError:
        raise ChainError(f"expected transistors, found {devices!r}") from None


def check_devices(devices):
    """Return the devices as a tuple of one polarity, or raise ChainError."""
    devices = _sequence(devices)
    if not devices:
        raise ChainError("empty cluster: no transistors to chain")
    _check_names(devices)

    polarities = sorted({device.polarity for device in devices})
    if len(polarities) > 1:
        raise ChainError(f"a cluster holds one polarity, these transistors are "
                         f"{' and '.join(polarities)}")
    return devices


def _positive_count(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ChainError(f"{name} must be a whole number of at least 1, not {value!r}")
    return value


def _exact(name, value):
    """A parameter as an exact fraction. Floats are read as written, 1.1 as 11/10."""
    if isinstance(value, bool):
        raise ChainError(f"{name} must be a number, not {value!r}")
    if isinstance(value, float):
        return Fraction(repr(value))
    if isinstance(value, Rational):
        return Fraction(value)
    raise ChainError(f"{name} must be a number, not {value!r}")


def _balance(value):
    balance = _exact("balance", value)
    if not 0 <= balance < 1:
        raise ChainError(f"balance must be at least 0 and below 1, not {balance}")
    return balance


def transistors(count):
    """A count of transistors in words, such as "1 transistor" or "8 transistors"."""
    return f"{count} transistor" + ("" if count == 1 else "s")


# Diffusion graph

def diffusion_nets(device):
    return (device.source, device.drain)


def degrees(devices):
    """Degree of each source or drain net. A device from a net to itself counts twice."""
    degree = Counter()
    for device in devices:
        degree[device.source] += 1
        degree[device.drain] += 1
    return degree


def components(devices):
    """Devices grouped by shared diffusion, each group in input order."""
    parent = {}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in devices:
        for net in diffusion_nets(device):
            parent.setdefault(net, net)
        a, b = root(device.source), root(device.drain)
        if a != b:
            parent[b] = a

    groups = {}
    for device in devices:
        groups.setdefault(root(device.source), []).append(device)
    return [tuple(group) for group in groups.values()]


@dataclass(frozen=True)
class DiffusionGraph:
    """One polarity's transistors as edges between their source and drain nets."""

    polarity: str
    edges: tuple

    @property
    def nets(self):
        return tuple(sorted(degrees(self.edges)))


def diffusion_graphs(devices):
    """The N and P diffusion graphs of a cell's transistors, keyed "n" and "p".

    Power nets are vertices like any other. A polarity with no transistors
    has no graph.
    """
    devices = _sequence(devices)
    _check_names(devices)
    graphs = {}
    for polarity in ("n", "p"):
        edges = tuple(device for device in devices if device.polarity == polarity)
        if edges:
            graphs[polarity] = DiffusionGraph(polarity, edges)
    return graphs


def least_breaks(devices):
    """The least number of breaks, from the odd-degree nets of each component."""
    devices = check_devices(devices)
    trails = 0
    for group in components(devices):
        odd = sum(1 for count in degrees(group).values() if count % 2)
        trails += max(1, odd // 2)
    return trails - 1


# Clusters

def cut_size(parts):
    """Number of diffusion nets with transistors in more than one part."""
    owners = {}
    for index, part in enumerate(parts):
        for device in part:
            for net in diffusion_nets(device):
                owners.setdefault(net, set()).add(index)
    return sum(1 for sides in owners.values() if len(sides) > 1)


def balance_bounds(count, balance):
    """Least and greatest size of one side of a bipartition of count transistors.

    Each side holds half the transistors within the balance, widened to the
    nearest split when the balance leaves no whole number (three transistors
    at 20% would allow 1.2 to 1.8).
    """
    balance = _exact("balance", balance)
    low = -((-count * (1 - balance)) // 2)
    high = (count * (1 + balance)) // 2
    return int(min(low, count // 2)), int(max(high, count - count // 2))


def bipartition(devices, balance=BALANCE, rng=None, passes=FM_PASSES, starts=FM_STARTS,
                nets_of=None):
    """Split devices in two by Fiduccia-Mattheyses, keeping the balance.

    Each start grows one side breadth-first over shared nets from a random
    transistor, which FM then improves. The split of least cut over all
    starts is kept, the first on a tie. The nets are the diffusion nets of
    one polarity, unless nets_of gives each transistor's nets, when the
    transistors may be of both polarities.
    """
    devices = _checked(devices, nets_of)
    balance = _balance(balance)
    _positive_count("passes", passes)
    _positive_count("starts", starts)
    if len(devices) < 2:
        raise ChainError(f"cannot split {len(devices)} transistor in two")
    rng = rng or random.Random(1)

    nets, members = _hypergraph(devices, nets_of)
    best = None
    for _ in range(starts):
        side, cut = refine(devices, _grown_start(nets, members, rng), balance, passes, nets_of)
        if best is None or cut < best[1]:
            best = (side, cut)

    side = best[0]
    return (tuple(d for d, s in zip(devices, side) if s == 0),
            tuple(d for d, s in zip(devices, side) if s == 1))


def _checked(devices, nets_of):
    if nets_of is None:
        return check_devices(devices)
    devices = _sequence(devices)
    _check_names(devices)
    return devices


def _hypergraph(devices, nets_of=None):
    nets = [set((nets_of or diffusion_nets)(device)) for device in devices]
    members = {}
    for index, pair in enumerate(nets):
        for net in pair:
            members.setdefault(net, []).append(index)
    return nets, members


def _grown_start(nets, members, rng):
    """Side 1 grown breadth-first to half the transistors, from random seeds."""
    count = len(nets)
    side = [0] * count
    unvisited = list(range(count))
    rng.shuffle(unvisited)
    queue = []
    taken = 0
    while taken < count // 2:
        if not queue:
            seed = next(index for index in unvisited if side[index] == 0)
            side[seed] = 1
            taken += 1
            queue.append(seed)
            continue
        index = queue.pop(0)
        neighbours = sorted({other for net in nets[index] for other in members[net]})
        rng.shuffle(neighbours)
        for other in neighbours:
            if side[other] == 0 and taken < count // 2:
                side[other] = 1
                taken += 1
                queue.append(other)
    return side


def refine(devices, side, balance=BALANCE, passes=FM_PASSES, nets_of=None):
    """FM passes from a start, given as 0 or 1 for each device. Returns (side, cut).

    Each pass moves every transistor once, the one of highest gain first,
    and keeps the best prefix of its moves that meets the balance. A move
    may pass the balance by one transistor, because under a tight balance
    no single move would be legal and FM could never leave its start.
    Passes stop when one gives no gain, or after the given count. Gains are
    recomputed at each move, because our clusters hold tens of transistors.
    """
    devices = _checked(devices, nets_of)
    balance = _balance(balance)
    _positive_count("passes", passes)
    side = list(side)
    count = len(devices)
    if len(side) != count or any(value not in (0, 1) for value in side):
        raise ChainError(f"a start gives 0 or 1 for each of the {count} transistors, not {side}")
    low, high = balance_bounds(count, balance)
    if not low <= side.count(0) <= high:
        raise ChainError(f"the start puts {side.count(0)} of {count} transistors on one side, "
                         f"outside the balance of {low} to {high}")
    nets, members = _hypergraph(devices, nets_of)

    def cut():
        return sum(1 for cells in members.values() if len({side[i] for i in cells}) > 1)

    def gain(index):
        here, there = side[index], 1 - side[index]
        total = 0
        for net in nets[index]:
            cells = members[net]
            if sum(1 for i in cells if side[i] == here) == 1:
                total += 1
            if not any(side[i] == there for i in cells):
                total -= 1
        return total

    best = cut()
    for _ in range(passes):
        sizes = [side.count(0), side.count(1)]
        locked = [False] * count
        moves = []
        best_in_pass, best_length = best, 0

        for _ in range(count):
            chosen, chosen_gain = None, None
            for index in range(count):
                if locked[index]:
                    continue
                here = side[index]
                if sizes[here] - 1 < low - 1 or sizes[1 - here] + 1 > high + 1:
                    continue

                # Ties go to the move from the larger side
                value = (gain(index), sizes[here])
                if chosen is None or value > chosen_gain:
                    chosen, chosen_gain = index, value
            if chosen is None:
                break

            sizes[side[chosen]] -= 1
            side[chosen] = 1 - side[chosen]
            sizes[side[chosen]] += 1
            locked[chosen] = True
            moves.append(chosen)
            current = cut()
            if current < best_in_pass and low <= sizes[0] <= high:
                best_in_pass, best_length = current, len(moves)

        # Undo the moves after the best prefix
        for index in moves[best_length:]:
            side[index] = 1 - side[index]
        if best_in_pass >= best:
            break
        best = best_in_pass
    return tuple(side), best


def _width_bands(group, ratio):
    """Split a group so that no band's widest transistor passes ratio times its narrowest."""
    bands = []
    for device in sorted(group, key=lambda device: device.w):
        if bands and device.w <= ratio * bands[-1][0].w:
            bands[-1].append(device)
        else:
            bands.append([device])
    position = {device.name: index for index, device in enumerate(group)}
    return [tuple(sorted(band, key=lambda device: position[device.name])) for band in bands]


def clusters(devices, limit=CLUSTER_LIMIT, balance=BALANCE, width_ratio=WIDTH_RATIO, seed=1):
    """Clusters of a cell's transistors, N clusters first, each in netlist order.

    Connected components are first split into bands of width within
    width_ratio (narrowest first), then split by bipartitioning while larger
    than limit. Every part is split again into its connected components,
    so a cluster always shares diffusion throughout.
    """
    devices = _sequence(devices)
    if not devices:
        raise ChainError("no transistors to cluster")
    _check_names(devices)
    _positive_count("cluster limit", limit)
    ratio = _exact("width ratio", width_ratio)
    if ratio < 1:
        raise ChainError(f"width ratio must be at least 1, not {ratio}")
    balance = _balance(balance)
    rng = random.Random(seed)

    position = {device.name: index for index, device in enumerate(devices)}

    result = []
    for polarity, graph in diffusion_graphs(devices).items():
        pending = []
        for group in components(graph.edges):
            for band in _width_bands(group, ratio):
                pending.extend(components(band))

        done = []
        while pending:
            group = pending.pop(0)
            if len(group) <= limit:
                done.append(group)
                continue
            for part in bipartition(group, balance, rng):
                pending.extend(components(part))

        done.sort(key=lambda group: position[group[0].name])
        result.extend(Cluster(polarity, group) for group in done)
    return result


# Euler trails

def euler_trail(edges, start, rng=None):
    """An Euler trail over edges (a, b, key) from start, as (from, to, key).

    Hierholzer's algorithm, as in Figure 7 of the placement paper. With an
    rng the next edge at each vertex is chosen at random, so repeated calls
    give different trails between the same ends.
    """
    incident = {}
    for index, (a, b, _) in enumerate(edges):
        incident.setdefault(a, []).append(index)
        incident.setdefault(b, []).append(index)
    if rng is not None:
        for indices in incident.values():
            rng.shuffle(indices)
    else:
        for indices in incident.values():
            indices.reverse()

    used = [False] * len(edges)
    stack = [(start, None)]
    trail = []
    while stack:
        vertex, arrived_by = stack[-1]
        indices = incident.get(vertex, [])
        while indices and used[indices[-1]]:
            indices.pop()
        if indices:
            index = indices.pop()
            used[index] = True
            a, b, _ = edges[index]
            stack.append((b if a == vertex else a, index))
        else:
            stack.pop()
            if arrived_by is not None:
                trail.append((arrived_by, vertex))
    trail.reverse()

    if len(trail) != len(edges):
        raise ChainError(f"no Euler trail from {start!r}: {len(edges) - len(trail)} "
                         f"of {len(edges)} edges are not reached")
    result = []
    vertex = start
    for index, arrived in trail:
        result.append((vertex, arrived, edges[index][2]))
        vertex = arrived
    return result


def _from_circuit(circuit):
    """Split a closed trail through the super-vertex into subchains."""
    subchains = []
    current = None
    for start, end, device in circuit:
        if device is None:
            if start is SUPER:
                current = []
            else:
                subchains.append(tuple(current))
                current = None
            continue
        current.append(Step(device, start, end))
    return Chaining(tuple(subchains))


def euler_chaining(devices, rng=None):
    """A chaining with the least number of breaks.

    Super-edges join the super-vertex to every odd-degree net. A component
    with no odd net gets two super-edges to one of its nets (chosen by rng,
    else the first in name order), because the paper's augmented graph
    would otherwise leave it unreached.
    """
    devices = check_devices(devices)
    edges = [(device.source, device.drain, device) for device in devices]

    for group in components(devices):
        degree = degrees(group)
        odd = sorted(net for net, count in degree.items() if count % 2)
        if odd:
            edges.extend((SUPER, net, None) for net in odd)
        else:
            nets = sorted(degree)
            attach = rng.choice(nets) if rng is not None else nets[0]
            edges.extend([(SUPER, attach, None), (SUPER, attach, None)])

    chaining = _from_circuit(euler_trail(edges, SUPER, rng))
    check_chaining(chaining, devices)
    return chaining


def check_chaining(chaining, devices):
    """Raise ChainError unless chaining holds each device once, with shared nets inside subchains."""
    devices = check_devices(devices)
    names = Counter(step.device.name for step in chaining.steps)
    expected = Counter(device.name for device in devices)
    if names != expected:
        missing = sorted((expected - names).elements())
        extra = sorted((names - expected).elements())
        raise ChainError(f"chaining does not hold each transistor once "
                         f"(missing {missing}, extra {extra})")

    for number, subchain in enumerate(chaining.subchains, start=1):
        if not subchain:
            raise ChainError(f"subchain {number} is empty")
        for step in subchain:
            if sorted((step.left, step.right)) != sorted(diffusion_nets(step.device)):
                raise ChainError(f"{step.device.name} is placed between {step.left} and "
                                 f"{step.right}, its nets are {step.device.source} and "
                                 f"{step.device.drain}")
        for before, after in zip(subchain, subchain[1:]):
            if before.right != after.left:
                raise ChainError(f"subchain {number} has {before.device.name} ending on "
                                 f"{before.right} beside {after.device.name} starting on "
                                 f"{after.left}")

    for before, after in zip(chaining.subchains, chaining.subchains[1:]):
        if before[-1].right == after[0].left:
            raise ChainError(f"break between {before[-1].device.name} and "
                             f"{after[0].device.name}, which share {after[0].left}")


def reorder(chaining, rng, span=None):
    """Replace a random subtrail with another Euler trail between its ends.

    This is Basaran's move. The subtrail is taken from the closed trail
    through the super-vertex, so the number of breaks stays as it was. span
    bounds the subtrail's length in edges, super-edges included. A closed
    subchain (both ends on one net) that the move touches is also rotated to
    start at a random one of its nets, because its two super-edges fix its
    ends and the move alone would never change them.
    """
    circuit = chaining.circuit()
    longest = len(circuit) if span is None else min(_positive_count("span", span), len(circuit))
    if longest < 2:
        return chaining

    length = rng.randint(2, longest)
    first = rng.randint(0, len(circuit) - length)
    piece = circuit[first:first + length]
    replaced = euler_trail(piece, piece[0][0], rng)
    if replaced[-1][1] != piece[-1][1]:
        raise ChainError("reorder: the new subtrail ends on another net")

    result = _from_circuit(circuit[:first] + replaced + circuit[first + length:])

    touched = {device.name for _, _, device in piece if device is not None}
    subchains = []
    for subchain in result.subchains:
        closed = subchain[0].left == subchain[-1].right
        if closed and touched & {step.device.name for step in subchain}:
            turn = rng.randrange(len(subchain))
            subchain = subchain[turn:] + subchain[:turn]
        subchains.append(subchain)
    return Chaining(tuple(subchains))


# Brute-force reference

def brute_force_breaks(devices, limit=BRUTE_FORCE_LIMIT):
    """The least number of breaks over every order of the devices.

    For each order the best orientations are found exactly by keeping, for
    each net the chain can end on so far, the fewest breaks that reach it.
    An order and its reverse have the same count, so only one is tried.
    """
    devices = check_devices(devices)
    _positive_count("brute-force limit", limit)
    if len(devices) > limit:
        raise ChainError(f"brute force is limited to {limit} transistors, "
                         f"this cluster has {len(devices)}")

    nets = [diffusion_nets(device) for device in devices]
    count = len(devices)
    best = count - 1
    for order in permutations(range(count)):
        if order[0] > order[-1]:
            continue

        first = nets[order[0]]
        ends = {first[0]: 0, first[1]: 0}
        for index in order[1:]:
            a, b = nets[index]
            reached = {}
            for left, right in ((a, b), (b, a)):
                cost = min(breaks + (end != left) for end, breaks in ends.items())
                if cost < reached.get(right, count):
                    reached[right] = cost
            ends = reached

        best = min(best, min(ends.values()))
        if best == 0:
            break
    return best


# Case set and agreement

@dataclass(frozen=True)
class Case:
    name: str
    devices: tuple


def read_cases(paths, rules=None):
    """One case per polarity of each subckt in the CDL files, in file order."""
    cases = []
    for path in paths:
        for cell in read_cdl(path, rules).values():
            if cell.instances:
                raise ChainError(f"{path}:{cell.line}: {cell.name} has subckt instances; "
                                 f"a case holds transistors only")
            if not cell.devices:
                raise ChainError(f"{path}:{cell.line}: {cell.name} has no transistors")
            for polarity, graph in diffusion_graphs(cell.devices).items():
                cases.append(Case(f"{cell.name}:{polarity}", graph.edges))
    if not cases:
        raise ChainError("no cases read")
    return cases


def agreement(cases, limit=BRUTE_FORCE_LIMIT):
    """Cases where the Euler chaining's breaks equal the brute-force count, and the misses.

    Each miss is (case, Euler breaks, brute-force breaks).
    """
    agreed = 0
    misses = []
    for case in cases:
        euler = euler_chaining(case.devices).breaks
        reference = brute_force_breaks(case.devices, limit)
        if euler == reference:
            agreed += 1
        else:
            misses.append((case, euler, reference))
    return agreed, misses


def report(cases, agreed, misses):
    """The agreement figure and every miss, as printed lines."""
    total = len(cases)
    share = Fraction(100 * agreed, total)
    lines = [f"chain agreement: {agreed} of {total} cases ({float(share):.1f}%) have the "
             f"Euler chaining's break count equal to the brute-force count"]
    for case, euler, reference in misses:
        lines.append(f"miss: {case.name} ({transistors(len(case.devices))}): "
                     f"Euler {euler} breaks, brute force {reference}")
    if not misses:
        lines.append("misses: none")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m nachain.chain",
        description="Compare the Euler chaining's break count with the brute-force "
                    "reference on every case of the CDL files. Misses are printed "
                    "and do not change the exit status.")
    parser.add_argument("cases", nargs="+", help="CDL files, one case per polarity of each subckt")
    arguments = parser.parse_args(argv)

    try:
        cases = read_cases(arguments.cases)
        agreed, misses = agreement(cases)
    except (ChainError, NetlistError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 2

    for line in report(cases, agreed, misses):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

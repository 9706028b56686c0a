import itertools
from fractions import Fraction
from pathlib import Path

import pytest

from nachain.generate import build, read_record
from nachain.netlist import Device, read_cell
from nachain.place import Placement, PlacedDevice
from nachain.route import (SPACING, Grid, RouteError, Router, _distance_squared,
                           _point_clear, _route_candidates, net_terminals, reserve_pins,
                           route)
from nachain.rules import load_rules

ROOT = Path(__file__).resolve().parents[1]
NAME = "nachain_maj3m_1"
INVERTER_PORTS = ("A", "Y", "VGND", "VPWR", "VNB", "VPB")


@pytest.fixture(scope="module")
def rules():
    return load_rules()


def inverter(sites=3):
    """An inverter on columns 0 to 2 of both rows, VGND and VPWR on the left."""
    n = Device("MN", "sky130_fd_pr__nfet_01v8", "Y", "A", "VGND", "VNB", 420, 150, 1, 0)
    p = Device("MP", "sky130_fd_pr__pfet_01v8_hvt", "Y", "A", "VPWR", "VPB", 420, 150, 1, 0)
    devices = (PlacedDevice(n, "n", 1, 0, 2, "VGND", "Y"), PlacedDevice(p, "p", 1, 0, 2, "VPWR", "Y"))
    return Placement(devices, sites, Fraction(0), 0, 1, Fraction(2), 2)


def inverter_grid(rules, sites=3):
    return Grid(rules, inverter(sites), sites, INVERTER_PORTS)


def element(grid, name):
    return next(item for item in grid.elements if item.name == name)


def shapes_on(item, layer):
    return [box for shape_layer, box in item.shapes if shape_layer == layer]


def own(grid, net, name):
    item = grid.nodes[name]
    item.owner = net
    grid.block(item)
    return item.index


# Spacing between shapes

def test_distance_squared_corner_to_corner():
    # Corners 30 nm apart in x and 40 nm in y are 50 nm apart
    assert _distance_squared((0, 0, 10, 10), (40, 50, 60, 60)) == 50 ** 2
    assert _distance_squared((40, 50, 60, 60), (0, 0, 10, 10)) == 50 ** 2
    assert _distance_squared((0, 0, 10, 10), (25, 5, 30, 8)) == 15 ** 2
    assert _distance_squared((0, 0, 10, 10), (10, 10, 20, 20)) == 0
    assert _distance_squared((0, 0, 10, 10), (5, 5, 6, 6)) == 0


def test_conflicts_follow_the_spacing_rules(rules):
    grid = inverter_grid(rules)

    # Every pair by brute force
    expected = [set() for _ in grid.elements]
    drawn = [(item.index, layer, box) for item in grid.elements if item.kind != "dropped"
             for layer, box in item.shapes if layer in SPACING]
    for (a, layer_a, box_a), (b, layer_b, box_b) in itertools.combinations(drawn, 2):
        if a != b and layer_a == layer_b and \
                _distance_squared(box_a, box_b) < rules[SPACING[layer_a]] ** 2:
            expected[a].add(b)
            expected[b].add(a)
    assert grid.conflicts == expected

    # Pairs exactly at the spacing rule do not conflict
    pairs = [
        ("li1", grid.nodes[("li1", 3, 380)], grid.nodes[("li1", 3, 720)]),
        ("met1", element(grid, ("mcon", 0, 1160, "h")), element(grid, ("mcon", 0, 1530, "h"))),
        ("poly", element(grid, ("wire", ("gate", "MN"), ("poly", 1, 930))),
         element(grid, ("licon", 3, "v", 0, 1160, 1160))),
    ]
    for layer, a, b in pairs:
        (box_a,), boxes_b = shapes_on(a, layer), shapes_on(b, layer)
        assert min(_distance_squared(box_a, box) for box in boxes_b) == rules[SPACING[layer]] ** 2
        assert b.index not in grid.conflicts[a.index]


@pytest.mark.parametrize("layer, name", [
    ("li1", ("li1", 3, 1530)),
    ("met1", ("met1", 3, 1530)),
    ("poly", ("poly", 3, 1160)),
])
def test_near_at_the_spacing_limit(rules, layer, name):
    grid = inverter_grid(rules)
    target = grid.nodes[name]
    (box,) = shapes_on(target, layer)
    spacing = rules[SPACING[layer]]

    def box_right_of(gap):
        return (box[2] + gap, box[1], box[2] + gap + 100, box[3])

    def box_above(gap):
        return (box[0], box[3] + gap, box[2], box[3] + gap + 100)

    assert target.index not in grid.near(layer, box_right_of(spacing))
    assert target.index in grid.near(layer, box_right_of(spacing - 5))
    assert target.index not in grid.near(layer, box_above(spacing))
    assert target.index in grid.near(layer, box_above(spacing - 5))


def test_owned_element_refuses_other_nets(rules):
    grid = inverter_grid(rules)
    owned = grid.nodes[("li1", 3, 1530)]
    beside = grid.nodes[("li1", 4, 1530)]
    above = grid.nodes[("li1", 3, 1870)]
    assert beside.index in grid.conflicts[owned.index]
    assert above.index not in grid.conflicts[owned.index]
    for item in (owned, beside, above):
        assert grid.usable(item.index, "B")

    own(grid, "A", owned.name)
    assert grid.usable(owned.index, "A")
    assert not grid.usable(owned.index, "B")
    assert grid.usable(beside.index, "A")
    assert not grid.usable(beside.index, "B")
    assert grid.usable(above.index, "B")


# Negotiated congestion

def test_negotiation_resolves_a_crossing(rules):
    grid = inverter_grid(rules, sites=6)

    # P runs along one level and Q up one column across it
    ends = {"P": [("li1", 5, 1530), ("li1", 9, 1530)], "Q": [("li1", 7, 720), ("li1", 7, 2210)]}
    nets = {}
    for net, names in ends.items():
        indices = [own(grid, net, name) for name in names]
        nets[net] = ([{index} for index in indices], set(indices))

    router = Router(grid)
    assert router.run(nets) > 1
    shut = set()
    for index in router.routes["P"]:
        shut |= grid.conflicts[index] | {index}
    assert not shut & router.routes["Q"]


# Cut spacing within a net

def test_cut_neighbours_follow_the_cut_spacing(rules):
    grid = inverter_grid(rules, sites=6)
    router = Router(grid)

    def cut(item):
        (box,) = [box for layer, box in item.shapes if layer in ("licon", "mcon")]
        return box

    # Every pair of vias by brute force
    vias = [item for item in grid.elements if item.kind == "via"]
    for item in vias:
        spacing = rules[SPACING[item.layer]]
        expected = {other.index for other in vias if other is not item and other.layer == item.layer
                    and _distance_squared(cut(item), cut(other)) < spacing ** 2}
        assert router.cut_neighbours(item.index) == expected, item.name

    # licon cuts 160 nm apart are neighbours, 190 nm apart are not (licon.2 is 170 nm)
    near = (element(grid, ("licon", 3, "h", -60, 1160, 1160)),
            element(grid, ("licon", 4, "v", 60, 1160, 1160)))
    far = (element(grid, ("licon", 3, "h", 60, 1160, 1160)),
           element(grid, ("licon", 5, "h", 0, 1160, 1160)))
    assert _distance_squared(cut(near[0]), cut(near[1])) == 160 ** 2
    assert _distance_squared(cut(far[0]), cut(far[1])) == 190 ** 2
    assert near[1].index in router.cut_neighbours(near[0].index)
    assert near[0].index in router.cut_neighbours(near[1].index)
    assert far[1].index not in router.cut_neighbours(far[0].index)
    assert far[0].index not in router.cut_neighbours(far[1].index)

    # mcon cuts, where the two pads of one cut are neighbours
    mcon = element(grid, ("mcon", 4, 1530, "h"))
    names = {grid.elements[index].name for index in router.cut_neighbours(mcon.index)}
    assert {("mcon", 4, 1530, "v"), ("mcon", 5, 1530, "h"), ("mcon", 3, 1870, "v")} <= names
    assert not names & {("mcon", 4, 1530, "h"), ("mcon", 6, 1530, "h"), ("mcon", 4, 2210, "h")}


def test_search_avoids_shut_links(rules):
    grid = inverter_grid(rules, sites=6)
    router = Router(grid)
    start, end = grid.nodes[("li1", 5, 1530)].index, grid.nodes[("li1", 6, 1530)].index
    (direct,) = [link for link, other in grid.adjacent[start] if other == end]

    assert router.search("Z", {start}, {end}) == [end, direct]
    around = router.search("Z", {start}, {end}, {direct})
    assert around and around[0] == end and direct not in around

    # With every link from the start shut there is no path
    shut = {link for link, _ in grid.adjacent[start]}
    assert router.search("Z", {start}, {end}, shut) is None


def test_route_net_keeps_its_cuts_apart(rules):
    # li1 and met1 terminals at columns 5 and 4, one row apart. One mcon
    # joins the layers. A second at the other column would be the cheapest
    # way on, but its cut lies about 175 nm from the first, within ct.2, so
    # the net runs met1 instead.
    grid = inverter_grid(rules, sites=6)
    router = Router(grid)
    names = [("li1", 5, 1530), ("met1", 5, 1530), ("li1", 4, 1870), ("met1", 4, 1870)]
    terminals = [{grid.nodes[name].index} for name in names]
    used = router.route_net("Z", terminals, set().union(*terminals))

    vias = [index for index in used if grid.elements[index].kind == "via"]
    for index in vias:
        assert not router.cut_neighbours(index) & used, grid.elements[index].name
    assert len(vias) == 1


# Pin reservations

def test_reservation_takes_the_cheaper_candidate(rules):
    # A candidate costs its distance from the net's probe route, so the
    # access column nearest that route wins whichever side it is on
    chosen = []
    for column in (4, 11):
        grid = inverter_grid(rules, sites=6)
        probe = {"Z": {grid.nodes[("li1", column, 1530)].index}}
        reservation = reserve_pins(grid, ["Z"], probe)["Z"]
        assert {x for x, _ in reservation.points} == {grid.access_x[column]}
        chosen.append(reservation.points)
    assert chosen[0] != chosen[1]


def test_route_candidates_follow_the_net_li1(rules):
    grid = inverter_grid(rules, sites=6)
    k = min(column for column in grid.access_x if column > 2)
    x = grid.access_x[k]
    nodes = [grid.nodes[("li1", k, y)].index for y in (1530, 1870, 2210)]
    wires = [link for a, b in zip(nodes, nodes[1:]) for link, other in grid.adjacent[a]
             if other == b and grid.elements[link].kind == "wire"]
    route = set(nodes) | set(wires)

    # Three rows on one column give three pairs, each joined by the li1 between
    found = {points: (elements, columns) for points, elements, columns
             in _route_candidates(grid, "Z", route)}
    assert set(found) == {((x, 1530), (x, 1870)), ((x, 1530), (x, 2210)),
                          ((x, 1870), (x, 2210))}
    assert set(found[((x, 1530), (x, 2210))][0]) == route
    assert found[((x, 1530), (x, 2210))][1] == ((k, x),)

    # Without the lower wire the node at 1.53 um joins nothing
    route.discard(wires[0])
    assert {points for points, _, _ in _route_candidates(grid, "Z", route)} == {
        ((x, 1870), (x, 2210))}

    # Two points in one row never make a pair
    m = min(column for column in grid.access_x if column > k)
    along = [grid.nodes[("li1", column, 1870)].index for column in range(k, m + 1)]
    down = grid.nodes[("li1", m, 1530)].index
    route = set(along) | {down} | {link for a, b in zip(along + [down], along[1:] + [down])
                                   for link, other in grid.adjacent[a]
                                   if other == b and grid.elements[link].kind == "wire"}
    assert {points for points, _, _ in _route_candidates(grid, "Z", route)} == {
        ((grid.access_x[m], 1530), (x, 1870)),
        ((grid.access_x[m], 1530), (grid.access_x[m], 1870))}


def test_pin_without_a_free_column_cannot_reserve(rules):
    grid = inverter_grid(rules)
    for item in grid.elements:
        if item.kind == "node" and item.layer == "li1" and item.owner is None:
            item.owner = "Q"
            grid.block(item)
    with pytest.raises(RouteError, match="pin A cannot reserve") as caught:
        reserve_pins(grid, ["A"], {"A": set()})
    assert caught.value.nets == ("A",)


def test_port_without_a_device_is_refused(rules):
    with pytest.raises(RouteError, match="pin Z connects to no transistor") as caught:
        route(rules, inverter(sites=4), 4, INVERTER_PORTS + ("Z",))
    assert "Z" in caught.value.nets


@pytest.mark.parametrize("layer, own_net_clear", [("met1", False), ("li1", True)],
                         ids=["met1", "li1"])
def test_access_point_keeps_the_via_clearance(rules, layer, own_net_clear):
    # A via's met1 pad keeps m1.2 to any met1, its li1 keeps li.3 to other nets
    half_mcon = rules["ct.1_a"] // 2
    half_x = half_mcon + (rules["m1.5"] if layer == "met1" else 0)
    half_y = half_mcon + (rules["met1.4"] if layer == "met1" else 0)
    reach = half_x + rules[SPACING[layer]]

    def clear(owner, gap):
        grid = inverter_grid(rules)

        # Free access column right of the inverter
        x, y = grid.access_x[max(grid.access_x)], 1530
        right = x - reach + gap
        box = (right - 100, y - half_y, right, y + half_y)
        grid.add_fixed(layer, ("shape", owner), box, owner)
        return _point_clear(grid, {}, "A", (x, y))

    # A shape exactly at the spacing, then one grid step closer
    assert clear("Q", 0)
    assert not clear("Q", rules.grid)
    assert clear("A", rules.grid) == own_net_clear


# Diffusion contact pads

# A pad reaches licon.1 + 2 li.5 + li.3 = 0.17 + 0.16 + 0.17 = 0.5 um, more
# than two columns (0.42 um) and less than three (0.63 um)
@pytest.mark.parametrize("nets, expected", [
    ({("n", 0): "P", ("n", 2): "Q"}, ["h", "v"]),
    ({("n", 0): "P", ("n", 2): "P"}, ["h", "h"]),
    ({("n", 0): "P", ("n", 3): "Q"}, ["h", "h"]),
    ({("p", 0): "P", ("p", 2): "Q", ("p", 4): "R"}, ["h", "v", "h"]),
], ids=["other net two columns", "same net", "other net three columns", "after a turn"])
def test_contact_spreads(rules, nets, expected):
    grid = inverter_grid(rules)
    spreads = grid._contact_spreads(nets)
    assert {place: net for place, (net, _) in spreads.items()} == nets
    assert [spreads[place][1] for place in sorted(nets)] == expected


# Rails

def test_met1_nodes_keep_clear_of_the_rails(rules):
    grid = inverter_grid(rules)
    half_rail = rules.rail_width // 2
    half_met1 = rules["m1.1"] // 2

    def gaps(y):
        return (y - half_met1 - half_rail, rules.row_height - half_rail - (y + half_met1))

    nodes = [item for name, item in grid.nodes.items() if name[0] == "met1"]
    assert nodes
    for item in nodes:
        (box,) = shapes_on(item, "met1")
        assert box[1] - half_rail >= rules["m1.2"], item.name
        assert rules.row_height - half_rail - box[3] >= rules["m1.2"], item.name

    # A level missing from every column is one that comes within m1.2 of a rail
    columns = range(len(grid.column_x))
    refused = [y for y in grid.levels if all(("met1", k, y) not in grid.nodes for k in columns)]
    assert refused
    for y in refused:
        assert min(gaps(y)) < rules["m1.2"], y


def test_rail_wires_run_from_the_contact_rows_to_the_rails(rules):
    grid = inverter_grid(rules)
    half_li = rules["li.1"] // 2
    wires = [item for item in grid.elements if item.kind == "wire" and item.name[2][0] == "rail"]
    assert len(wires) == 2 * len(grid.column_x)

    for item in wires:
        contact, rail = (grid.elements[index] for index in item.ends)
        _, _, k = rail.name
        levels = sorted(grid.column_levels[k])
        assert contact.name == ("li1", k, levels[0] if rail.y == 0 else levels[-1]), item.name
        assert rail.x == contact.x == grid.column_x[k]

        # A vertical li1 box of the li1 width on the column
        (box,) = shapes_on(item, "li1")
        assert box == (contact.x - half_li, min(contact.y, rail.y),
                       contact.x + half_li, max(contact.y, rail.y)), item.name
        assert box[2] - box[0] == rules["li.1"]
        assert box[3] - box[1] == item.length == abs(contact.y - rail.y) > 0


# Whole cells

@pytest.fixture(scope="module")
def maj3m(rules):
    # The recorded trial built without the replay's comparison with its
    # record, so that a fault of the router fails these tests, not their setup
    subckt = read_cell(ROOT / "cells" / NAME / f"{NAME}.cdl", NAME)
    record = read_record(ROOT / "cells" / NAME / "trial.toml", NAME)
    return subckt, build(rules, subckt, record.trial)


def test_unroutable_cell_names_its_nets(rules, maj3m):
    subckt, generated = maj3m
    placement = generated.placement

    # Iterations enough for the probe routing but not for the routing
    # around the reservations, so that the one round of reservations fails
    grid = Grid(rules, placement, placement.sites, subckt.ports)
    probe = Router(grid).run(net_terminals(grid, ["A", "B", "C", "X"], {})[0])
    assert generated.routed.iterations > probe
    with pytest.raises(RouteError, match="after 1 rounds of pin reservations") as caught:
        route(rules, placement, placement.sites, subckt.ports, iterations=probe, rounds=1)
    error = caught.value
    nets = {net for device in subckt.devices for net in (device.drain, device.gate, device.source)}
    assert error.nets and set(error.nets) <= nets
    for net in error.nets:
        assert net in str(error)


def test_maj3m_1_routes(rules, maj3m):
    subckt, generated = maj3m
    routed = generated.routed
    grid = routed.grid
    pins = {"A", "B", "C", "X"}

    # Reservations on li1 vertical tracks in two track rows
    assert set(routed.reservations) == pins
    rows = {rules.track_y(index) for index in range(rules.row_height // rules.track_pitch_y + 1)}
    for net, reservation in routed.reservations.items():
        (x0, y0), (x1, y1) = reservation.points
        assert x0 == x1 and (x0 - rules.track_x0) % rules.track_pitch_x == 0, net
        assert y0 != y1 and {y0, y1} <= rows, net
        for x, y in reservation.grown:
            assert x == x0 and y in rows and y not in (y0, y1), net

    # No element near another net's
    for (net_a, used_a), (net_b, used_b) in itertools.combinations(routed.nets.items(), 2):
        shut = set()
        for index in used_a:
            shut |= grid.conflicts[index] | {index}
        assert not shut & used_b, (net_a, net_b)

    # Each net's elements join its terminals
    nets, _ = net_terminals(grid, sorted(pins), routed.reservations)
    for net, (groups, _) in nets.items():
        used = routed.nets[net]
        reached = set(groups[0])
        frontier = list(reached)
        while frontier:
            for link, other in grid.adjacent[frontier.pop()]:
                if link in used and other in used and other not in reached:
                    reached.add(other)
                    frontier.append(other)
        assert all(group & reached for group in groups), net

    assert set(generated.cell.pins) == pins


# Gate contacts from the rules

def wide_inverter(n_width, p_width, sites=3):
    n = Device("MN", "sky130_fd_pr__nfet_01v8", "Y", "A", "VGND", "VNB", n_width, 150, 1, 0)
    p = Device("MP", "sky130_fd_pr__pfet_01v8_hvt", "Y", "A", "VPWR", "VPB", p_width, 150, 1, 0)
    devices = (PlacedDevice(n, "n", 1, 0, 2, "VGND", "Y"), PlacedDevice(p, "p", 1, 0, 2, "VPWR", "Y"))
    return Placement(devices, sites, Fraction(0), 0, 1, Fraction(2), 2)


@pytest.mark.parametrize("widths, heights", [
    ((420, 420), [930, 1160, 1530]),
    ((650, 420), [1160, 1530, 1700]),
    ((650, 1000), [1160]),
    ((420, 1000), [930, 1160]),
], ids=["narrow", "wide nfet", "full width", "wide pfet"])
def test_contact_heights_follow_the_devices(rules, widths, heights):
    grid = Grid(rules, wide_inverter(*widths), 3, INVERTER_PORTS)
    assert grid.poly_levels[1] == heights

    # Every contact offered lies at a height legal for its own offset; beside
    # full-width devices the offsets of column 4 differ (0.93 to 1.745,
    # 0.93 to 1.29 and 1.09 to 1.215 um)
    for item in grid.elements:
        if item.kind == "via" and item.layer == "licon":
            _, column, _, offset, y, level = item.name
            bounds = grid.contact_heights[column][offset]
            assert bounds.low <= y <= bounds.high, item.name
            assert len(shapes_on(item, "licon")) == 1
            li1 = shapes_on(item, "li1")
            assert any(box[1] <= level <= box[3] for box in li1), item.name


def test_split_column_contacts_each_gate_on_its_side(rules):
    # The N gate of A and the P gate of B share column 1
    n = Device("MN", "sky130_fd_pr__nfet_01v8", "Y", "A", "VGND", "VNB", 420, 150, 1, 0)
    p = Device("MP", "sky130_fd_pr__pfet_01v8_hvt", "Y", "B", "VPWR", "VPB", 420, 150, 1, 0)
    devices = (PlacedDevice(n, "n", 1, 0, 2, "VGND", "Y"), PlacedDevice(p, "p", 1, 0, 2, "VPWR", "Y"))
    placement = Placement(devices, 5, Fraction(0), 0, 1, Fraction(2), 2)
    ports = ("A", "B", "Y", "VGND", "VPWR", "VNB", "VPB")
    routed = route(rules, placement, 5, ports)

    heights = {}
    for net in ("A", "B"):
        heights[net] = sorted(routed.grid.elements[index].y for index in routed.nets[net]
                              if routed.grid.elements[index].layer == "licon")
    assert heights["A"] and heights["B"]
    assert max(heights["A"]) < min(heights["B"])

    # Their poly keeps poly.2 apart
    poly = {net: [box for index in routed.nets[net] for layer, box in routed.grid.elements[index].shapes
                  if layer == "poly"] for net in ("A", "B")}
    gap = min(_distance_squared(a, b) for a in poly["A"] for b in poly["B"])
    assert gap >= rules["poly.2"] ** 2

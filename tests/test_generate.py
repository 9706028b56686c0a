from fractions import Fraction
from functools import partial
from pathlib import Path

import klayout.db as db
import pytest

from nachain import generate as generate_module
from nachain.generate import GenerateError, gap_fill, generate
from nachain.netlist import read_cell
from nachain.place import Placement
from nachain.route import RouteError, route
from nachain.rules import load_rules

ROOT = Path(__file__).resolve().parents[1]
NAME = "nachain_maj3m_1"
CDL = ROOT / "cells" / NAME / f"{NAME}.cdl"
LAYERS = ("poly", "licon", "li1", "mcon", "met1")


@pytest.fixture(scope="module")
def rules():
    return load_rules()


@pytest.fixture(scope="module")
def generated(rules):
    return generate(rules, read_cell(CDL, NAME), trials=4)


def drawn(cell, layer):
    return db.Region(cell.cell.begin_shapes_rec(cell.layer_index(layer))).merged()


def test_drawn_shapes_cover_the_routing(generated):
    cell = generated.cell
    grid = generated.routed.grid
    for net, used in sorted(generated.routed.nets.items()):
        for layer in LAYERS:
            boxes = [db.Box(*box) for index in used if grid.elements[index].kind != "fixed"
                     for shape_layer, box in grid.elements[index].shapes if shape_layer == layer]
            assert (db.Region(boxes) - drawn(cell, layer)).is_empty(), (net, layer)

    # Each pin holds its first access point
    for net, reservation in generated.routed.reservations.items():
        (x, y), _ = reservation.points
        assert any(x0 <= x <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in cell.pins[net]), net

    report = generated.report()
    assert report.startswith(f"{NAME}: {cell.sites} sites")
    assert f"columns: {generated.placement.budget};" in report
    assert f"met1 inside {generated.met1_area() / 10 ** 6:.3f} um2" in report


def test_same_cell_from_any_number_of_jobs(rules, generated):
    pooled = generate(rules, read_cell(CDL, NAME), trials=4, jobs=3)
    assert (pooled.placement, pooled.attempts) == (generated.placement, generated.attempts)
    for layer in LAYERS:
        assert (drawn(pooled.cell, layer) ^ drawn(generated.cell, layer)).is_empty(), layer


def test_met1_area_leaves_out_the_rails(generated):
    # Only the routing's met1 counts, not the two rails across the cell
    cell = generated.cell
    met1 = drawn(cell, "met1")
    rails = 2 * cell.width * cell.rules.rail_width
    assert generated.met1_area() == met1.area() - rails


def test_access_points_are_covered_by_li1(rules, generated):
    # A square of the mcon size, 170 nm, around every access point
    li1 = drawn(generated.cell, "li1")
    half = rules["ct.1_a"] // 2
    for net, reservation in generated.routed.reservations.items():
        for x, y in (*reservation.points, *reservation.grown):
            square = db.Region(db.Box(x - half, y - half, x + half, y + half))
            assert (square - li1).is_empty(), (net, x, y)


@pytest.mark.parametrize("spacing", [140, 170])
def test_gap_fill_closes_gaps_below_the_spacing(spacing):
    def boxes(gap):
        return db.Region([db.Box(0, 0, 100, 300), db.Box(100 + gap, 0, 200 + gap, 300)])

    # A gap 5 nm narrower than the spacing is filled whole
    gap = db.Region(db.Box(100, 0, 95 + spacing, 300))
    assert (gap_fill(boxes(spacing - 5), spacing) ^ gap).is_empty()

    # A gap of exactly the spacing stays open
    assert gap_fill(boxes(spacing), spacing).is_empty()


def test_failed_routing_is_not_drawn(rules, tmp_path, monkeypatch):
    # One iteration is too few to route this cell
    errors = []
    drawings = []
    draw = generate_module.draw

    def failing_route(*args, **kwargs):
        try:
            return partial(route, iterations=1)(*args, **kwargs)
        except RouteError as error:
            errors.append(error)
            raise

    def recorded_draw(*args):
        drawings.append(args)
        return draw(*args)

    monkeypatch.setattr(generate_module, "route", failing_route)
    monkeypatch.setattr(generate_module, "draw", recorded_draw)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(GenerateError, match="no trial routed") as caught:
        generate(rules, read_cell(CDL, NAME), trials=1, widenings=0)

    assert len(errors) == 1 and errors[0].nets
    for net in errors[0].nets:
        assert net in str(caught.value)
    assert drawings == []
    assert list(tmp_path.iterdir()) == []


def test_most_accessible_of_the_smallest_is_drawn(rules, monkeypatch):
    # Four trials: seed 1 fails, seeds 2 and 3 route in 5 sites, seed 4 takes 6
    trials = [Placement((), sites, Fraction(cost), 0, seed, Fraction(2), 0)
              for seed, sites, cost in ((1, 5, 1), (2, 5, 2), (3, 5, 3), (4, 6, 0))]
    monkeypatch.setattr(generate_module, "place", lambda *args, **options: trials)
    monkeypatch.setattr(generate_module, "_drawn", lambda rules, subckt, placement, *rest: placement)
    subckt = read_cell(CDL, NAME)

    for access, chosen in (({2: (2, 5), 3: (3, 6)}, 3), ({2: (3, 6), 3: (2, 5)}, 2),
                           ({2: (2, 5), 3: (2, 5)}, 2), ({2: (2, 7), 3: (3, 4)}, 3)):
        tried = []

        def outcome(job, access=access, tried=tried):
            seed = job[1].seed
            tried.append(seed)
            return ("no path", None) if seed == 1 else (None, access.get(seed, (9, 9)))

        monkeypatch.setattr(generate_module, "_route_trial", outcome)
        assert generate(rules, subckt, widenings=0).seed == chosen
        assert tried == [1, 2, 3]

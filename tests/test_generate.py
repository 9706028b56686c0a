from functools import partial
from pathlib import Path

import klayout.db as db
import pytest

from nachain import generate as generate_module
from nachain.generate import GenerateError, gap_fill, generate
from nachain.netlist import read_cell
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
    return generate(rules, read_cell(CDL, NAME), trials=2)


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

    assert generated.report().startswith(f"{NAME}: {cell.sites} sites")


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

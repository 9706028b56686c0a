from functools import partial
from pathlib import Path

import klayout.db as db
import pytest

from nachain import generate as generate_module
from nachain.generate import GenerateError, generate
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

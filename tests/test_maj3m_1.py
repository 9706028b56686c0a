import klayout.db as db
import pytest

from nachain.draw import draw
from nachain.lef import lef_text
from nachain.tracks import format_um


@pytest.fixture(scope="module")
def drawn(maj3m_1_replayed):
    rules, subckt, generated = maj3m_1_replayed
    return rules, subckt, generated.cell, generated


def region(cell, layer):
    return db.Region(cell.cell.begin_shapes_rec(cell.layer_index(layer))).merged()


def clear_points(rules, cell, name):
    """Track points of a pin whose mcon, with its li1 and met1 pads, clears the other shapes.

    This is the template's rule read on the drawn cell. It is a quick guard
    for the layout script; OpenROAD's own count is in the pin-access report.
    """
    li1 = region(cell, "li1")
    met1 = region(cell, "met1")
    pin = li1.interacting(db.Region([db.Box(*box) for box in cell.pins[name]]))
    others = li1 - pin

    cut = rules["ct.1_a"]
    narrow = cut + 2 * rules["met1.4"]
    wide = cut + 2 * rules["m1.5"]
    columns = sorted({rules.track_x(i) for i in range(cell.sites)}
                     | {rules.track_y(i) for i in range(2 * cell.sites)})
    rows = [rules.track_y(j) for j in range(8)]

    found = []
    for x in columns:
        for y in rows:
            if not any(polygon.inside(db.Point(x, y)) for polygon in pin.each()):
                continue
            via_li1 = db.Region(db.Box(x - cut // 2, y - cut // 2, x + cut // 2, y + cut // 2))
            if not via_li1.sized(rules["li.3"] - 1).interacting(others).is_empty():
                continue
            pads = [db.Box(x - wide // 2, y - narrow // 2, x + wide // 2, y + narrow // 2),
                    db.Box(x - narrow // 2, y - wide // 2, x + narrow // 2, y + wide // 2)]
            if all(not db.Region(pad).sized(rules["m1.2"] - 1).interacting(met1).is_empty()
                   for pad in pads):
                continue
            found.append((x, y))
    return found


def test_pins_reach_two_track_rows(drawn):
    rules, subckt, cell, _ = drawn
    signal_ports = {port for port in subckt.ports if not port.startswith("V")}
    assert set(cell.pins) == signal_ports

    for name in sorted(cell.pins):
        rows = {y for _, y in clear_points(rules, cell, name)}
        assert len(rows) >= 2, f"pin {name} has clear track points in rows {sorted(rows)}"


def test_met1_beside_a_pin_kills_its_points(drawn):
    rules, subckt, _, generated = drawn
    cell = draw(rules, subckt.name, generated.placement, generated.routed)
    x, y = clear_points(rules, cell, "C")[0]

    # A met1 wire one router column (0.21 um) to the right, as in design review P2
    cell.met1(x + 95, y - 500, x + 325, y + 500)
    assert (x, y) not in clear_points(rules, cell, "C")


def test_lef_pins_match_ports(drawn):
    rules, subckt, cell, _ = drawn
    text = lef_text(cell.layout, cell.cell, rules)
    pins = {line.split()[1] for line in text.splitlines() if line.strip().startswith("PIN ")}
    assert pins == set(subckt.ports)
    assert f"SIZE {format_um(cell.width)} BY {format_um(rules.row_height)} ;" in text

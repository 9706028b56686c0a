import re

import klayout.db as db
import pytest

from nachain.draw import CellWriter, DrawError
from nachain.rules import RuleError, load_rules

RULES = load_rules()
GRID = RULES.grid
PAD_LIMIT = (RULES.poly_pad_short - RULES.gate_length) // 2


def new_writer(sites=2):
    return CellWriter(RULES, "test_cell", sites)


def boxes(writer, layer):
    index = writer.layer_index(layer)
    return [shape.box for shape in writer.cell.shapes(index).each()]


def labels(writer, layer):
    index = writer.layer_index(layer)
    return [(shape.text.string, shape.text.x, shape.text.y)
            for shape in writer.cell.shapes(index).each()]


# Cell width

@pytest.mark.parametrize("sites", [0, -1, 1.5, True, "2"])
def test_sites_must_be_a_positive_whole_number(sites):
    with pytest.raises(DrawError, match="whole number of sites"):
        CellWriter(RULES, "test_cell", sites)


@pytest.mark.parametrize("sites", [1, 8])
def test_width_is_sites_times_site_width(sites):
    assert new_writer(sites).width == sites * RULES.site_width


# Coordinates

SQUARE = (0, 0, 920, 920)


@pytest.mark.parametrize("corner", range(4), ids=["x0", "y0", "x1", "y1"])
@pytest.mark.parametrize("value, message", [
    pytest.param(0.5, "whole number of database units", id="half"),
    pytest.param(85.5, "whole number of database units", id="half_odd"),
    pytest.param("a", "whole number of database units", id="text"),
    pytest.param(None, "whole number of database units", id="none"),
    pytest.param(True, "whole number of database units", id="true"),
    pytest.param(False, "whole number of database units", id="false"),
    pytest.param(461, "coordinate 0.461 is off the 0.005 um grid", id="off_grid"),
])
def test_bad_coordinate_is_refused(value, message, corner):
    corners = list(SQUARE)
    corners[corner] = value
    with pytest.raises(DrawError, match=re.escape(message)):
        new_writer().li1(*corners)


@pytest.mark.parametrize("corner", range(4), ids=["x0", "y0", "x1", "y1"])
@pytest.mark.parametrize("value", [85.0, 460])
def test_whole_coordinate_is_accepted(value, corner):
    corners = list(SQUARE)
    corners[corner] = value
    writer = new_writer()
    writer.li1(*corners)
    corners[corner] = int(value)
    assert boxes(writer, "li1") == [db.Box(*corners)]


# Boxes

@pytest.mark.parametrize("corners", [(460, 0, 0, 170), (0, 170, 460, 0), (460, 170, 0, 0)],
                         ids=["x", "y", "both"])
def test_box_sorts_corners(corners):
    writer = new_writer()
    assert writer.li1(*corners) == db.Box(0, 0, 460, 170)
    assert boxes(writer, "li1") == [db.Box(0, 0, 460, 170)]


@pytest.mark.parametrize("corners, message", [
    pytest.param((100, 170, 100, 0), "empty li1 box from (0.100, 0.000) to (0.100, 0.170)", id="x"),
    pytest.param((460, 100, 0, 100), "empty li1 box from (0.000, 0.100) to (0.460, 0.100)", id="y"),
])
def test_empty_box_is_refused(corners, message):
    writer = new_writer()
    with pytest.raises(DrawError, match=re.escape(message)):
        writer.li1(*corners)
    assert boxes(writer, "li1") == []


@pytest.mark.parametrize("call", [
    lambda writer: writer.gate("a", 235, 885),
    lambda writer: writer.licon(None, 1160),
    lambda writer: writer.mcon(460, 0.5),
    lambda writer: writer.gate_contact(460, pad_x=0.5),
    lambda writer: writer.diff_contact(460.5, 500),
], ids=["gate", "licon", "mcon", "gate_pad", "diff_contact"])
def test_garbled_centre_is_refused(call):
    writer = new_writer()
    with pytest.raises(DrawError, match="whole number of database units"):
        call(writer)
    assert all(boxes(writer, layer) == [] for layer in ("poly", "licon", "li1", "mcon", "met1"))


def test_unknown_layer_is_refused():
    with pytest.raises(RuleError, match="no layer named 'nodiff'"):
        new_writer().box("nodiff", 0, 0, 460, 170)


# Devices and contacts

@pytest.mark.parametrize("y0, y1", [(235, 885), (885, 235)])
def test_gate(y0, y1):
    writer = new_writer()
    writer.gate(460, y0, y1)
    assert boxes(writer, "poly") == [db.Box(385, 235, 535, 885)]


def test_gate_contact_shapes():
    writer = new_writer()
    writer.gate_contact(460)

    # licon 0.17, poly 0.27 by 0.33, li1 0.33 by 0.17, all centred at 0.46, 1.16
    assert boxes(writer, "licon") == [db.Box(375, 1075, 545, 1245)]
    assert boxes(writer, "poly") == [db.Box(325, 995, 595, 1325)]
    assert boxes(writer, "li1") == [db.Box(295, 1075, 625, 1245)]


def test_gate_pad_limit():
    assert PAD_LIMIT == 60


@pytest.mark.parametrize("offset", [-PAD_LIMIT, PAD_LIMIT])
def test_gate_pad_covering_gate(offset):
    writer = new_writer()
    writer.gate_contact(460, pad_x=460 + offset)
    assert boxes(writer, "licon") == [db.Box(375 + offset, 1075, 545 + offset, 1245)]


@pytest.mark.parametrize("offset", [-PAD_LIMIT - GRID, PAD_LIMIT + GRID])
def test_gate_pad_must_cover_gate(offset):
    writer = new_writer()
    with pytest.raises(DrawError, match="does not cover the gate"):
        writer.gate_contact(460, pad_x=460 + offset)
    assert boxes(writer, "licon") == []


@pytest.mark.parametrize("method, spread, layer, expected", [
    ("mcon", "h", "met1", db.Box(315, 1045, 605, 1275)),
    ("mcon", "v", "met1", db.Box(345, 1015, 575, 1305)),
    ("diff_contact", "h", "li1", db.Box(295, 1075, 625, 1245)),
    ("diff_contact", "v", "li1", db.Box(375, 995, 545, 1325)),
])
def test_contact_enclosure(method, spread, layer, expected):
    writer = new_writer()
    getattr(writer, method)(460, 1160, spread)
    assert boxes(writer, layer) == [expected]


@pytest.mark.parametrize("method, where", [
    ("diff_contact", (460, 1160)),
    ("mcon", (460, 1160)),
    ("gate_contact", (460, None)),
])
@pytest.mark.parametrize("spread", ["x", "H", None])
def test_enclosure_direction_must_be_h_or_v(method, where, spread):
    writer = new_writer()
    with pytest.raises(DrawError, match="enclosure direction must be 'h' or 'v'"):
        getattr(writer, method)(*where, spread)
    assert all(boxes(writer, layer) == [] for layer in ("poly", "licon", "li1", "mcon", "met1"))


# Pins

PIN = (100, 200, 400, 600)
PIN_REVERSED = (400, 600, 100, 200)


@pytest.mark.parametrize("corners", [PIN, PIN_REVERSED], ids=["ordered", "reversed"])
def test_pin_shapes(corners):
    writer = new_writer()
    writer.pin("A", *corners, 250, 400)
    assert boxes(writer, "li1") == [db.Box(*PIN)]
    assert boxes(writer, "li1_pin") == [db.Box(*PIN)]
    assert labels(writer, "li1_label") == [("A", 250, 400)]


@pytest.mark.parametrize("corners", [PIN, PIN_REVERSED], ids=["ordered", "reversed"])
@pytest.mark.parametrize("label_x, label_y", [
    pytest.param(100, 400, id="left_edge"),
    pytest.param(400, 400, id="right_edge"),
    pytest.param(250, 200, id="bottom_edge"),
    pytest.param(250, 600, id="top_edge"),
])
def test_pin_label_on_edge(corners, label_x, label_y):
    writer = new_writer()
    writer.pin("A", *corners, label_x, label_y)
    assert labels(writer, "li1_label") == [("A", label_x, label_y)]


@pytest.mark.parametrize("corners", [PIN, PIN_REVERSED], ids=["ordered", "reversed"])
@pytest.mark.parametrize("label_x, label_y", [
    pytest.param(95, 400, id="left"),
    pytest.param(405, 400, id="right"),
    pytest.param(250, 195, id="below"),
    pytest.param(250, 605, id="above"),
])
def test_pin_label_outside(corners, label_x, label_y):
    writer = new_writer()
    with pytest.raises(DrawError, match="label of pin A lies outside its pin shape"):
        writer.pin("A", *corners, label_x, label_y)
    assert labels(writer, "li1_label") == []
    assert boxes(writer, "li1") == boxes(writer, "li1_pin") == []
    assert writer.pins == {}


def test_pin_drawn_twice_is_refused():
    writer = new_writer()
    writer.pin("A", *PIN, 250, 400)
    with pytest.raises(DrawError, match="pin A drawn twice"):
        writer.pin("A", 500, 200, 700, 600, 600, 400)


def test_pin_extension():
    writer = new_writer()
    with pytest.raises(DrawError, match="pin A extended before it is drawn"):
        writer.pin_extension("A", 400, 300, 600, 400)
    assert boxes(writer, "li1_pin") == []

    writer.pin("A", *PIN, 250, 400)
    writer.pin_extension("A", 400, 300, 600, 400)
    assert boxes(writer, "li1_pin") == [db.Box(*PIN), db.Box(400, 300, 600, 400)]
    assert writer.pins["A"] == [PIN, (400, 300, 600, 400)]


# The pin spans 100 to 400 in x and 200 to 600 in y
@pytest.mark.parametrize("extension, touches", [
    pytest.param((400, 300, 600, 400), True, id="right_edge"),
    pytest.param((0, 300, 100, 400), True, id="left_edge"),
    pytest.param((200, 600, 300, 800), True, id="top_edge"),
    pytest.param((200, 0, 300, 200), True, id="bottom_edge"),
    pytest.param((300, 500, 700, 900), True, id="overlap"),
    pytest.param((600, 400, 400, 300), True, id="right_edge_reversed"),
    pytest.param((400, 600, 600, 800), False, id="top_right_corner"),
    pytest.param((0, 0, 100, 200), False, id="bottom_left_corner"),
    pytest.param((405, 300, 600, 400), False, id="apart_right"),
    pytest.param((0, 300, 95, 400), False, id="apart_left"),
    pytest.param((200, 605, 300, 800), False, id="apart_above"),
    pytest.param((200, 0, 300, 195), False, id="apart_below"),
])
def test_pin_extension_must_touch(extension, touches):
    writer = new_writer()
    writer.pin("A", *PIN, 250, 400)
    if touches:
        writer.pin_extension("A", *extension)
        assert len(writer.pins["A"]) == 2
    else:
        with pytest.raises(DrawError, match="extension of pin A .* does not touch the pin"):
            writer.pin_extension("A", *extension)
        assert boxes(writer, "li1_pin") == [db.Box(*PIN)]
        assert len(writer.pins["A"]) == 1


# Template and output

def test_finish_draws_template():
    writer = new_writer()
    writer.finish()
    assert boxes(writer, "areaid_sc") == [db.Box(0, 0, 920, 2720)]
    assert boxes(writer, "nwell") == [db.Box(-190, 1305, 1110, 2910)]
    assert db.Box(0, -240, 920, 240) in boxes(writer, "met1")
    assert db.Box(0, 2480, 920, 2960) in boxes(writer, "met1")
    # npc 0.1 around the gate-contact row
    assert boxes(writer, "npc") == [db.Box(0, 975, 920, 1345)]
    with pytest.raises(DrawError, match="twice"):
        writer.finish()


def test_npc_band_covers_every_poly_contact():
    # Contacts at 0.93 and 1.70 um widen the band to 0.1 um past each, and
    # one inside the template's channel leaves it as it is
    low = (300, 845, 470, 1015)
    high = (600, 1615, 770, 1785)
    for contacts, band in (([low, high], (0, 745, 920, 1885)), ([high, low], (0, 745, 920, 1885)),
                           ([(300, 1075, 470, 1245)], (0, 975, 920, 1345))):
        writer = new_writer()
        writer.finish(poly_contacts=contacts)
        assert boxes(writer, "npc") == [db.Box(*band)]


def test_finish_draws_implants():
    writer = new_writer()
    writer.finish()

    # nsdm 0.125 above the N row top at 0.885, psdm 0.125 below the P row bottom at 1.485
    assert boxes(writer, "nsdm") == [db.Box(0, -190, 920, 1010)]
    assert boxes(writer, "psdm") == [db.Box(0, 1360, 920, 2910)]

    # hvtp 0.18 below the P row bottom
    assert boxes(writer, "hvtp") == [db.Box(0, 1305, 920, 2720)]


def test_write_before_finish_is_refused(tmp_path):
    with pytest.raises(DrawError, match="write\\(\\) before finish\\(\\)"):
        new_writer().write(tmp_path / "test_cell.gds")
    assert list(tmp_path.iterdir()) == []


def test_write(tmp_path):
    writer = new_writer()
    writer.finish()
    path = writer.write(tmp_path / "gds" / "test_cell.gds")
    assert path == tmp_path / "gds" / "test_cell.gds"

    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("test_cell")
    number, datatype = RULES.layer("areaid_sc")
    index = layout.find_layer(number, datatype)
    assert [shape.box for shape in cell.shapes(index).each()] == [db.Box(0, 0, 920, 2720)]


@pytest.mark.parametrize("where", [
    pytest.param("/proc/test_cell.gds", id="proc_file"),
    pytest.param("/proc/nachain/test_cell.gds", id="proc_directory"),
    pytest.param("{tmp}/plain/test_cell.gds", id="file_as_directory"),
    pytest.param("{tmp}", id="directory"),
])
def test_write_to_unwritable_path_is_refused(tmp_path, where):
    (tmp_path / "plain").write_text("")
    path = where.format(tmp=tmp_path)
    writer = new_writer()
    writer.finish()
    with pytest.raises(DrawError, match=re.escape(f"{path}: cannot write the GDS")):
        writer.write(path)

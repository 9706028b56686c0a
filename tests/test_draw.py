import klayout.db as db
import pytest

from nachain.draw import CellWriter, DrawError
from nachain.rules import load_rules

RULES = load_rules()


def boxes(writer, layer):
    index = writer.layer_index(layer)
    return [shape.box for shape in writer.cell.shapes(index).each()]


def test_gate_contact_shapes():
    writer = CellWriter(RULES, "test_cell", 2)
    writer.gate_contact(0.46)

    # licon 0.17, poly 0.27 by 0.33, li1 0.33 by 0.17, all centred at 0.46, 1.16
    assert boxes(writer, "licon") == [db.Box(375, 1075, 545, 1245)]
    assert boxes(writer, "poly") == [db.Box(325, 995, 595, 1325)]
    assert boxes(writer, "li1") == [db.Box(295, 1075, 625, 1245)]


def test_gate_pad_must_cover_gate():
    writer = CellWriter(RULES, "test_cell", 2)
    writer.gate_contact(0.46, pad_x=0.52)
    with pytest.raises(DrawError, match="does not cover"):
        writer.gate_contact(0.46, pad_x=0.525)


def test_mcon_enclosure():
    writer = CellWriter(RULES, "test_cell", 2)
    writer.mcon(0.46, 1.19, "h")
    assert boxes(writer, "met1") == [db.Box(315, 1075, 605, 1305)]


def test_bad_input_fails():
    with pytest.raises(DrawError, match="whole number of sites"):
        CellWriter(RULES, "test_cell", 1.5)
    writer = CellWriter(RULES, "test_cell", 2)
    with pytest.raises(DrawError, match="off the"):
        writer.li1(0.0, 0.0, 0.1702, 0.17)
    with pytest.raises(DrawError, match="empty"):
        writer.li1(0.1, 0.0, 0.1, 0.17)
    with pytest.raises(DrawError, match="before finish"):
        writer.write("/dev/null")
    writer.pin("A", 0.1, 0.1, 0.3, 0.3, 0.2, 0.2)
    with pytest.raises(DrawError, match="twice"):
        writer.pin("A", 0.5, 0.1, 0.7, 0.3, 0.6, 0.2)
    with pytest.raises(DrawError, match="outside"):
        writer.pin("B", 0.5, 0.1, 0.7, 0.3, 0.8, 0.2)


def test_finish_draws_template():
    writer = CellWriter(RULES, "test_cell", 2)
    writer.finish()
    assert boxes(writer, "areaid_sc") == [db.Box(0, 0, 920, 2720)]
    assert boxes(writer, "nwell") == [db.Box(-190, 1305, 1110, 2910)]
    assert db.Box(0, -240, 920, 240) in boxes(writer, "met1")
    assert db.Box(0, 2480, 920, 2960) in boxes(writer, "met1")
    # npc 0.1 around the gate-contact row
    assert boxes(writer, "npc") == [db.Box(0, 975, 920, 1345)]
    with pytest.raises(DrawError, match="twice"):
        writer.finish()

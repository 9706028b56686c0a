import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from nachain.decks import (KLAYOUT_DECK, MAGIC_DECK, DeckError, compare, deck_paths,
                           read_decks, read_klayout, read_magic)
from nachain.rules import Rule

CASES = Path(__file__).resolve().parent / "cases" / "decks"


def test_klayout_values():
    deck = read_klayout(CASES / "klayout_values.drc")
    assert deck.lengths == {
        "li.1": {170},
        "li.3": {170},
        "licon.2": {170},
        "m1.4": {30},
        "m1.4a": {1},
        "nsdm.1": {290, 380},
    }
    assert deck.areas == {"li.6": {56100}, "m1.6": {83000}}

    # Outputs without a value are named only, and a commented output is no rule
    assert {"licon.1", "m1.4a_a", "m1.x"} <= deck.names
    assert "m1.2" not in deck.names
    assert deck.stated("licon.1") == set()


def test_magic_values():
    deck = read_magic(CASES / "magic_values.tech")
    assert deck.lengths == {
        "li.1": {170},
        "li.7": {290},
        "li.3": {170},
        "licon.9 + psdm.5a": {235},
        "poly.4": {75},
        "licon.8": {50},
        "poly.8": {110, 130},
        "diff/tap.4": {290},
        "diff/tap.2": {360},
        "met1.3b": {280},
        "hvntm.1": {700},
    }
    assert deck.areas == {"li.6": {56100}}

    # Rules that state no distance are named only
    assert {"licon.16", "capm.7", "x.3a"} <= deck.names
    assert all(not deck.stated(name) for name in ("licon.16", "capm.7", "x.3a"))


def test_magic_scale():
    # Rules in lambda of 10 nm are multiplied by 10, areas by 100; cif rules stay in nm.
    deck = read_magic(CASES / "magic_scale.tech")
    assert deck.lengths == {"li.1": {170}, "hvntm.1": {700}}
    assert deck.areas == {"li.6": {56100}}


BAD_KLAYOUT = [
    ("klayout_empty.drc", ": the klayout deck states no rule value"),
    ("klayout_no_value.drc", ": the klayout deck states no rule value"),
    ("klayout_garbled_value.drc", ":4: cannot read the value '0,17um'"),
    ("klayout_garbled_call.drc", ":3: cannot read the .output() call"),
    ("klayout_fraction.drc", ":3: the value '0.0005um' is not a whole number of nm"),
    ("klayout_area_fraction.drc", ":3: the value '0.0000005um²' is not a whole number of nm^2"),
]


@pytest.mark.parametrize("case, words", BAD_KLAYOUT, ids=[case for case, _ in BAD_KLAYOUT])
def test_bad_klayout(case, words):
    with pytest.raises(DeckError, match=re.escape(str(CASES / case)) + re.escape(words)):
        read_klayout(CASES / case)


BAD_MAGIC = [
    ("magic_no_drc.tech", ": no drc section"),
    ("magic_empty.tech", ": the magic deck states no rule value"),
    ("magic_no_value.tech", ": the magic deck states no rule value"),
    ("magic_garbled_value.tech", ":10: spacing rule li.3 has no integer value"),
    ("magic_short_rule.tech", ":10: spacing rule li.3 has no integer value at argument 3"),
    ("magic_scalefactor_three.tech", ":8: cannot read the drc scalefactor"),
    ("magic_scalefactor_zero.tech", ":8: cannot read the drc scalefactor"),
    ("magic_scalefactor_second_zero.tech", ":8: cannot read the drc scalefactor"),
    ("magic_unknown_rule.tech", ":10: unknown drc rule 'spacng'"),
    ("magic_fraction.tech", ":10: width value 281 is not a whole number of nm"),
    ("magic_no_end.tech", ":7: section drc has no end"),
    ("magic_no_cifoutput.tech", ": no cifoutput section"),
]


@pytest.mark.parametrize("case, words", BAD_MAGIC, ids=[case for case, _ in BAD_MAGIC])
def test_bad_magic(case, words):
    with pytest.raises(DeckError, match=re.escape(str(CASES / case)) + re.escape(words)):
        read_magic(CASES / case)


@pytest.mark.parametrize("read", [read_klayout, read_magic])
def test_missing_deck(tmp_path, read):
    path = tmp_path / "nokit.deck"
    with pytest.raises(DeckError, match=re.escape(str(path)) + ": cannot read the deck"):
        read(path)


@pytest.mark.parametrize("read", [read_klayout, read_magic], ids=["klayout", "magic"])
def test_undecodable_deck(tmp_path, read):
    # A decode error has no strerror, so the reason is the error's own text.
    path = tmp_path / "latin1.deck"
    path.write_bytes(b"drc\n\xff\n")
    with pytest.raises(DeckError) as error:
        read(path)
    assert str(error.value) == (f"{path}: cannot read the deck ('utf-8' codec can't decode "
                                f"byte 0xff in position 4: invalid start byte)")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeckError, match="PDK_ROOT is not set"):
        read_decks()
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(DeckError, match="PDK_ROOT is not set"):
        read_decks()


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert deck_paths() == {"klayout": tmp_path / "nokit" / KLAYOUT_DECK,
                            "magic": tmp_path / "nokit" / MAGIC_DECK}
    with pytest.raises(DeckError, match=re.escape(str(tmp_path / "nokit" / KLAYOUT_DECK))):
        read_decks()


def table(*rules):
    return SimpleNamespace(rules={rule.name: rule for rule in rules})


def hand_decks():
    return {"klayout": read_klayout(CASES / "klayout_values.drc"),
            "magic": read_magic(CASES / "magic_values.tech")}


@pytest.mark.parametrize("nsdm_spacing, poly_extension", [(290, 110), (380, 130)])
def test_compare_agrees(nsdm_spacing, poly_extension):
    # Any value a deck states under the name is accepted, the smaller or the larger.
    rules = table(
        Rule("li.3", "spacing", "li1", 170, deck="klayout"),
        Rule("nsdm.1", "spacing", "nsdm", nsdm_spacing, deck="klayout"),
        Rule("li.6", "area", "li1", 56100, deck="magic"),
        Rule("poly.8", "extension", "poly", poly_extension, deck="magic"),
        Rule("model.width", "width", "gate", 420, own="no deck states it"),
        Rule("licon.16", "width", "licon", 170, own="the deck names it without a value"),
    )
    assert compare(rules, hand_decks()) == []


def test_compare_problems_sorted():
    rules = table(
        Rule("x.3a", "width", "met1", 140, deck="magic"),
        Rule("poly.8", "extension", "poly", 120, deck="magic"),
        Rule("nsd.1", "width", "nsdm", 380, deck="klayout"),
        Rule("li.6", "area", "li1", 56200, deck="magic"),
        Rule("li.3", "spacing", "li1", 175, deck="klayout"),
        Rule("li.1", "width", "li1", 170, own="a reason"),
        Rule("li.7", "area", "li1", 290, deck="magic"),
    )
    assert compare(rules, hand_decks()) == [
        "li.1: the table gives 0.17 um as its own value, but the klayout deck states 0.17 um, "
        "so it should cite that deck",
        "li.1: the table gives 0.17 um as its own value, but the magic deck states 0.17 um, "
        "so it should cite that deck",
        "li.3: the table gives 0.175 um from the klayout deck, but the klayout deck states 0.17 um",
        "li.6: the table gives 0.0562 um^2 from the magic deck, but the magic deck states "
        "0.0561 um^2",
        "li.7: the table gives 0.00029 um^2 from the magic deck, but the magic deck states 0.29 um",
        "nsd.1: the table gives 0.38 um from the klayout deck, but the klayout deck has no rule nsd.1",
        "poly.8: the table gives 0.12 um from the magic deck, but the magic deck states "
        "0.11 um, 0.13 um",
        "x.3a: the table gives 0.14 um from the magic deck, but the magic deck names x.3a only "
        "without a value",
    ]


def test_compare_deck_not_read():
    rules = table(Rule("li.3", "spacing", "li1", 170, deck="magic"))
    with pytest.raises(DeckError, match="rule li.3 cites the magic deck, which was not read"):
        compare(rules, {"klayout": read_klayout(CASES / "klayout_values.drc")})

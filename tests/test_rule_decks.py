import re

import pytest

from nachain.decks import compare, read_decks
from nachain.rules import DEFAULT_TABLE, load_rules


@pytest.fixture(scope="module")
def decks():
    # Reads $PDK_ROOT, so an unset PDK_ROOT or a missing deck fails every test here.
    return read_decks()


def rule_line(name):
    return re.search(rf'^"{re.escape(name)}" = .*\n', DEFAULT_TABLE.read_text(), re.MULTILINE).group(0)


def variant(tmp_path, name, old, new, keep=False):
    """Load the default table with text replaced in one rule's line, or in a copy of it."""
    text = DEFAULT_TABLE.read_text()
    line = rule_line(name)
    assert text.count(line) == 1 and line.count(old) == 1
    changed = line.replace(old, new)
    path = tmp_path / "sky130A.toml"
    path.write_text(text.replace(line, line + changed if keep else changed))
    return load_rules(path)


def test_table_matches_decks(decks):
    assert compare(load_rules(), decks) == []


@pytest.mark.parametrize("name, old, new, table, stated", [
    ("li.3", "value = 0.17,", "value = 0.10,", "0.1 um from the klayout deck", "0.17 um"),
    ("li.3", "value = 0.17,", "value = 0.165,", "0.165 um from the klayout deck", "0.17 um"),
    ("licon.9 + psdm.5a", "value = 0.235,", "value = 0.24,", "0.24 um from the magic deck",
     "0.235 um"),
    ("li.6", "value = 0.0561,", "value = 0.0562,", "0.0562 um^2 from the magic deck",
     "0.0561 um^2"),
], ids=["li.3-0.10", "li.3-0.165", "licon.9-0.24", "li.6-0.0562"])
def test_wrong_value(tmp_path, decks, name, old, new, table, stated):
    problems = compare(variant(tmp_path, name, old, new), decks)
    assert len(problems) == 1
    assert problems[0].startswith(f"{name}: ")
    assert table in problems[0]
    assert problems[0].endswith(f"deck states {stated}")


def test_name_no_deck_has(tmp_path, decks):
    # The loader requires nsdm.2, so the misnamed rule is added beside it.
    rules = variant(tmp_path, "nsdm.2", '"nsdm.2"', '"nsd.1"', keep=True)
    assert compare(rules, decks) == [
        "nsd.1: the table gives 0.38 um from the klayout deck, but the klayout deck has no rule nsd.1"]


@pytest.mark.parametrize("name, old, new, words", [
    ("npc.1", 'deck = "klayout"', 'deck = "magic"', "the magic deck has no rule npc.1"),
    ("licon.1", 'deck = "magic"', 'deck = "klayout"',
     "the klayout deck names licon.1 only without a value"),
], ids=["npc.1-magic", "licon.1-klayout"])
def test_wrong_deck(tmp_path, decks, name, old, new, words):
    problems = compare(variant(tmp_path, name, old, new), decks)
    assert len(problems) == 1
    assert problems[0].startswith(f"{name}: ")
    assert problems[0].endswith(words)


@pytest.mark.parametrize("name, old, decks_stating", [
    ("npc.1", 'deck = "klayout"', ["klayout"]),
    ("li.6", 'deck = "magic"', ["klayout", "magic"]),
], ids=["npc.1", "li.6"])
def test_own_rule_a_deck_states(tmp_path, decks, name, old, decks_stating):
    rules = variant(tmp_path, name, old, 'own = "a value of our own"')
    problems = compare(rules, decks)
    assert len(problems) == len(decks_stating)
    for problem, deck in zip(problems, decks_stating):
        assert problem.startswith(f"{name}: ")
        assert "as its own value" in problem
        assert f"the {deck} deck states" in problem
        assert problem.endswith("so it should cite that deck")


# Listed miss: the deck states licon.11 for several device kinds (40, 50, 55 and
# 75 nm), and compare accepts any of them, so the SRAM core value passes.
@pytest.mark.xfail(strict=True, reason="compare accepts any value the deck states under a name")
def test_value_of_another_context(tmp_path, decks):
    problems = compare(variant(tmp_path, "licon.11", "value = 0.05,", "value = 0.04,"), decks)
    assert len(problems) == 1

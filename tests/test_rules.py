import re

import pytest

from nachain.rules import DEFAULT_TABLE, RuleError, load_rules


def variant(tmp_path, old, new):
    """Write the default table with one piece of text replaced."""
    text = DEFAULT_TABLE.read_text()
    assert text.count(old) == 1
    path = tmp_path / "sky130A.toml"
    path.write_text(text.replace(old, new))
    return path


def rule_line(name):
    return re.search(rf'^"{re.escape(name)}" = .*\n', DEFAULT_TABLE.read_text(), re.MULTILINE).group(0)


def test_table_loads():
    rules = load_rules()
    assert rules.grid == 0.005
    assert rules.layer("poly") == (66, 20)


def test_gate_pitches():
    rules = load_rules()
    assert (rules["poly.1a"], rules["licon.11"], rules["licon.1"], rules["poly.2"]) == (0.15, 0.05, 0.17, 0.21)

    # poly.1a + 2 x licon.11 + licon.1
    assert rules.contacted_gate_pitch == pytest.approx(0.15 + 2 * 0.05 + 0.17)
    assert rules.contacted_gate_pitch == pytest.approx(0.42)

    # poly.1a + poly.2
    assert rules.uncontacted_gate_pitch == pytest.approx(0.15 + 0.21)
    assert rules.uncontacted_gate_pitch == pytest.approx(0.36)


@pytest.mark.parametrize("name, default, past, limit, words, absent", [
    ("ndiff_top", "0.885", "0.89", "0.885", ("licon.14", "N row"), "difftap.9"),
    ("nwell_bottom", "1.305", "1.31", "1.305", ("difftap.8",), "difftap.9"),
    ("nwell_bottom", "1.305", "1.22", "1.225", ("difftap.9",), "difftap.8"),
    ("gate_contact_top", "1.245", "1.30", "1.295", ("licon.14", "P row"), "difftap"),
    ("min_device_width", "0.42", "0.415", "0.42", ("min_device_width", "difftap.2"), "licon"),
])
def test_template_edges(tmp_path, name, default, past, limit, words, absent):
    with pytest.raises(RuleError) as error:
        load_rules(variant(tmp_path, f"\n{name} = {default}\n", f"\n{name} = {past}\n"))
    message = str(error.value)
    for word in words:
        assert word in message

    # One problem only
    assert message.count(";") == 0
    assert absent not in message

    load_rules(variant(tmp_path, f"\n{name} = {default}\n", f"\n{name} = {limit}\n"))


@pytest.mark.parametrize("old, new, words", [
    ("grid = 0.005", "grid = = 0.005", "not a readable TOML table"),
    ("hvtp = [78, 44]\n", "", "missing layers: hvtp"),
    (rule_line("licon.14"), "", "missing rules: licon.14"),
    ("value = 0.17, exact = true }\n\"licon.2\"", "value = \"0.17\", exact = true }\n\"licon.2\"",
     "rule licon.1 is not a number"),
    ("value = 0.21 }", "value = -0.21 }", "rule poly.2 must be a positive number"),
])
def test_bad_table(tmp_path, old, new, words):
    with pytest.raises(RuleError, match=re.escape(words)):
        load_rules(variant(tmp_path, old, new))


def test_missing_table(tmp_path):
    with pytest.raises(RuleError, match="cannot read the rule table"):
        load_rules(tmp_path / "nokit.toml")

import re

import pytest

from nachain.rules import DEFAULT_TABLE, RuleError, load_rules

TEXT = DEFAULT_TABLE.read_text()


def rule_line(name):
    return re.search(rf'^"{re.escape(name)}" = .*\n', TEXT, re.MULTILINE).group(0)


def rule(name, value):
    """Replace the value of one rule."""
    line = rule_line(name)
    return line, re.sub(r"value = [0-9.]+", f"value = {value}", line)


def edge(name, value):
    """Replace one template value."""
    line = re.search(rf"^{name} = .*\n", TEXT, re.MULTILINE).group(0)
    return line, f"{name} = {value}\n"


def variant(tmp_path, *replacements):
    """Write the default table with pieces of text replaced."""
    text = TEXT
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "sky130A.toml"
    path.write_text(text)
    return path


def refused(path):
    with pytest.raises(RuleError) as error:
        load_rules(path)
    message = str(error.value)
    assert message.startswith(f"{path}: ")
    return message


def test_table_loads_in_whole_nm():
    rules = load_rules()
    assert rules.grid == 5
    assert rules.dbu == 0.001
    assert rules.layer("poly") == (66, 20)
    assert (rules["poly.4"], rules["li.6"], rules["met1.6"]) == (75, 56100, 83000)
    assert (rules.row_height, rules.gate_contact_centre) == (2720, 1160)
    values = [r.value for r in rules.rules.values()]
    values += list(rules.template.values()) + list(rules.derived.values())
    assert all(type(value) is int for value in values)


def test_sources():
    rules = load_rules()
    assert rules.rule("li.3").deck == "klayout"
    assert rules.rule("licon.9 + psdm.5a").deck == "magic"
    for name in ("model.width", "hvtp.3", "licon.15"):
        assert rules.rule(name).own and not rules.rule(name).deck
    with pytest.raises(RuleError, match="no rule named 'nsd.1'"):
        rules["nsd.1"]


def test_gate_pitches():
    rules = load_rules()
    assert (rules["poly.1a"], rules["licon.11"], rules["licon.1"], rules["poly.2"]) == (150, 50, 170, 210)

    # poly.1a + 2 x licon.11 + licon.1, and poly.1a + poly.2
    assert rules.contacted_gate_pitch == 150 + 2 * 50 + 170 == 420
    assert rules.uncontacted_gate_pitch == 150 + 210 == 360


@pytest.mark.parametrize("spacing, keepout", [("0.27", 135), ("0.275", 140), ("0.28", 140)])
def test_keepout_rounds_up(tmp_path, spacing, keepout):
    rules = load_rules(variant(tmp_path, rule("difftap.3", spacing)))
    assert rules.keepout_diff == keepout


# Each template check with the table just inside its rule and just past it.
# Inside loads; past fails with the listed words.
CHECKS = [
    ("model floor", [], [edge("min_device_width", "0.415")],
     "min_device_width 0.415 is below 0.420"),
    ("diff/tap.2 above the model floor",
     [rule("diff/tap.2", "0.43"), edge("min_device_width", "0.43")],
     [rule("diff/tap.2", "0.43")], "min_device_width 0.420 is below 0.430"),
    ("N row width", [edge("ndiff_top", "0.655")], [edge("ndiff_top", "0.65")],
     "the N row is narrower"),
    ("P row width", [edge("pdiff_top", "1.905")], [edge("pdiff_top", "1.9")],
     "the P row is narrower"),
    ("diff/tap.9", [edge("nwell_bottom", "1.225")], [edge("nwell_bottom", "1.22")],
     "(diff/tap.9)"),
    ("diff/tap.8 bottom", [], [edge("nwell_bottom", "1.31")],
     "P row at the bottom by 0.175"),
    ("diff/tap.8 top", [edge("nwell_top", "2.665")], [edge("nwell_top", "2.66")],
     "P row at the top by 0.175"),
    ("nwell.1", [rule("nwell.1", "1.605")], [rule("nwell.1", "1.61")],
     "nwell narrower than nwell.1"),
    ("channel height", [], [rule("licon.1", "0.175")],
     "lower than one contact (licon.1)"),
    ("licon.14 N row", [], [edge("ndiff_top", "0.89")],
     "to the N row at 0.890 (licon.14)"),
    ("licon.14 P row",
     [edge("ndiff_top", "0.835"), rule("licon.14", "0.24")],
     [edge("ndiff_top", "0.83"), rule("licon.14", "0.245")],
     "to the P row at 1.485 (licon.14)"),
    ("poly contact to P diffusion",
     [edge("gate_contact_bottom", "1.08"), edge("gate_contact_top", "1.25")],
     [edge("gate_contact_bottom", "1.085"), edge("gate_contact_top", "1.255")],
     "(licon.9 + psdm.5a)"),
    ("gate pad beside the P row",
     [edge("ndiff_top", "0.83"), rule("poly.4", "0.16")],
     [edge("ndiff_top", "0.83"), rule("poly.4", "0.165")],
     "closer than poly.4 to the P row"),
    ("gate pad beside the N row", [rule("poly.4", "0.11")], [rule("poly.4", "0.115")],
     "closer than poly.4 to the N row"),
    ("gate length short", [], [edge("gate_length", "0.145")], "gate_length differs"),
    ("gate length long", [], [edge("gate_length", "0.155")], "gate_length differs"),
    ("poly.7", [rule("poly.7", "0.26")], [rule("poly.7", "0.265")], "(poly.7)"),
    ("li1 track pitch", [], [edge("track_pitch_y", "0.335")], "li1 track pitch"),
    ("met1 track pitch", [rule("m1.2", "0.2")], [rule("m1.2", "0.205")], "met1 track pitch"),
    ("vertical track pitch",
     [edge("site_width", "0.34"), edge("track_pitch_x", "0.34")],
     [edge("site_width", "0.335"), edge("track_pitch_x", "0.335")],
     "vertical track pitch below"),
    ("tracks off the site pitch, wide", [], [edge("track_pitch_x", "0.465")], "site pitch"),
    ("tracks off the site pitch, narrow", [], [edge("track_pitch_x", "0.455")], "site pitch"),
    ("rail width", [edge("rail_width", "0.14")], [edge("rail_width", "0.135")],
     "rail narrower than m1.1"),
    ("poly keep-out at the bottom", [], [edge("ndiff_bottom", "0.23")], "bottom keep-out"),
    ("poly keep-out at the top", [], [edge("pdiff_top", "2.49")], "top keep-out"),
]


@pytest.mark.parametrize("inside, past, words", [check[1:] for check in CHECKS],
                         ids=[check[0] for check in CHECKS])
def test_template_check(tmp_path, inside, past, words):
    load_rules(variant(tmp_path, *inside))
    message = refused(variant(tmp_path, *past))
    assert words in message


def test_gate_contact_against_p_diffusion(tmp_path):
    # Magic's full rules find 37 errors in a cell drawn with this edge
    message = refused(variant(tmp_path, edge("gate_contact_top", "1.295")))
    assert "(licon.9 + psdm.5a)" in message
    assert "(licon.14)" not in message


@pytest.mark.parametrize("replacements, words", [
    ([edge("ndiff_bottom", "0.237")], "ndiff_bottom = 0.237 is off the 0.005 um grid"),
    ([edge("ndiff_bottom", "0.2355")], "template value ndiff_bottom = 0.2355 is not a whole number of nm"),
    ([rule("poly.4", "0.077")], "rule poly.4 = 0.077 is off the 0.005 um grid"),
    ([rule("li.6", "0.0561234")], "rule li.6 = 0.0561234 is not a whole number of nm"),
    ([rule("li.3", "0.17000000000000000000000000001")],
     "rule li.3 = 0.17000000000000000000000000001 is not a whole number of nm"),
    ([("grid = 0.005", "grid = 0.0055")], "grid = 0.0055 is not a whole number of nm"),
    ([edge("gate_contact_top", "1.25")], "gate-contact channel from 1.075 to 1.250 has its centre off"),
])
def test_off_grid(tmp_path, replacements, words):
    assert words in refused(variant(tmp_path, *replacements))


LICON_4 = rule_line("licon.4")
HVTP_3 = rule_line("hvtp.3")


@pytest.mark.parametrize("old, new, words", [
    ("grid = 0.005", "grid = = 0.005", "not a readable TOML table"),
    ("grid = 0.005", "grid = 0.005\nrows = 2", "unknown key 'rows'"),
    ("grid = 0.005\n", "", "grid is not a number: None"),
    ("grid = 0.005", "grid = true", "grid is not a number: True"),
    ("[layers]\n", "[stack]\n", "unknown key 'stack'"),
    ("hvtp = [78, 44]\n", "", "missing layers: hvtp"),
    ("hvtp = [78, 44]\n", "hvtp = [78, 44]\nmet2 = [69, 20]\n", "unknown layer 'met2' in [layers]"),
    ("hvtp = [78, 44]", "hvtp = [78]", "layer hvtp must be [layer, datatype]"),
    ("hvtp = [78, 44]", "hvtp = [78, 65536]", "layer hvtp must be [layer, datatype]"),
    (rule_line("licon.14"), "", "missing rules: licon.14"),
    (LICON_4, LICON_4.replace('deck = "klayout"', 'deck = "klayout", exact = true'),
     "rule licon.4 has unknown key 'exact'"),
    (LICON_4, LICON_4.replace('to = "npc"', 'of = "npc"'),
     "rule licon.4 has unknown key 'of' for a spacing rule"),
    (LICON_4, LICON_4.replace('to = "npc"', 'to = "nodiff"'),
     "rule licon.4 key 'to' names unknown layer 'nodiff'"),
    (LICON_4, LICON_4.replace('layer = "licon"', 'layer = "nodiff"'),
     "rule licon.4 key 'layer' names unknown layer 'nodiff'"),
    (LICON_4, LICON_4.replace('layer = "licon", ', ''), "rule licon.4 names no layer"),
    (LICON_4, LICON_4.replace('layer = "licon"', 'layer = ["licon"]'),
     "rule licon.4 key 'layer' names unknown layer ['licon']"),
    (LICON_4, LICON_4.replace('kind = "spacing"', 'kind = ["spacing"]'),
     "rule licon.4 has unknown kind ['spacing']"),
    (LICON_4, LICON_4.replace('deck = "klayout"', 'deck = ["klayout"]'),
     "rule licon.4 names unknown deck ['klayout']"),
    (LICON_4, LICON_4.replace('kind = "spacing"', 'kind = "notch"'),
     "rule licon.4 has unknown kind 'notch'"),
    (HVTP_3, HVTP_3.replace('of = "pfet", ', ''), "enclosure rule hvtp.3 names no 'of' layer"),
    (rule_line("poly.7"), rule_line("poly.7").replace('past = "poly", ', ''),
     "extension rule poly.7 names no 'past' layer"),
    (LICON_4, LICON_4.replace('deck = "klayout"', 'deck = "nodeck"'),
     "rule licon.4 names unknown deck 'nodeck'"),
    (LICON_4, LICON_4.replace('deck = "klayout"', 'deck = "klayout", own = "ours"'),
     "rule licon.4 needs either 'deck' or 'own'"),
    (LICON_4, LICON_4.replace('deck = "klayout", ', ''), "rule licon.4 needs either 'deck' or 'own'"),
    (HVTP_3, re.sub(r'own = ".*"', 'own = " "', HVTP_3), "rule hvtp.3 key 'own' must be a non-empty string"),
    (LICON_4, LICON_4.replace('about = "diffusion contact to npc"', "about = 3"),
     "rule licon.4 key 'about' must be a non-empty string"),
    (LICON_4, '"licon.4" = 0.09\n', "rule licon.4 must be a table"),
    (LICON_4, LICON_4.replace("value = 0.09", 'value = "0.09"'), "rule licon.4 is not a number"),
    (LICON_4, LICON_4.replace("value = 0.09, ", ""), "rule licon.4 is not a number: None"),
    (LICON_4, LICON_4.replace("value = 0.09", "value = -0.09"), "rule licon.4 must be a positive number"),
    (LICON_4, LICON_4.replace("value = 0.09", "value = 0"), "rule licon.4 must be a positive number"),
    (LICON_4, LICON_4.replace("value = 0.09", "value = nan"), "rule licon.4 must be a positive number"),
    ("[rules]\n", "[other_rules]\n", "unknown key 'other_rules'"),
    ("row_height = 2.72\n", "", "missing template values: row_height"),
    ("row_height = 2.72\n", "row_height = 2.72\nrow_width = 3\n", "unknown template value 'row_width'"),
    ("row_height = 2.72\n", "row_height = true\n", "template value row_height is not a number"),
])
def test_bad_table(tmp_path, old, new, words):
    assert words in refused(variant(tmp_path, (old, new)))


def test_missing_sections(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("grid = 0.005\n")
    assert "no [layers] table" in refused(path)


@pytest.mark.parametrize("content, words", [
    (None, "cannot read the rule table"),
    (b"grid = 0.005\n\xff\xfe\n", "cannot read the rule table"),
])
def test_unreadable_table(tmp_path, content, words):
    path = tmp_path / "nokit.toml"
    if content is not None:
        path.write_bytes(content)
    assert words in refused(path)

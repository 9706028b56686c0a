"""Rule table and cell template.

tech/sky130A.toml holds every layer and rule value the writer uses, in
micrometres. Loading it converts each value once to integer database units of
1 nm (nm^2 for areas), derives the template pitches, and checks the template's
rows, wells, gate-contact channel, tracks and rails against the rules in
_check. A rule value that keeps the template consistent still loads;
tests/test_rule_decks.py compares every value with the deck that states it.
"""

import tomllib
from dataclasses import dataclass, field
from decimal import Decimal
from fractions import Fraction
from pathlib import Path

from nachain.tracks import NM_PER_UM, format_um

DEFAULT_TABLE = Path(__file__).resolve().parent.parent / "tech" / "sky130A.toml"

DATABASE_UNIT_UM = 0.001

TOP_KEYS = {"grid", "layers", "rules", "template"}

# Keys of a rule besides kind, layer, value, about, deck and own
RULE_KINDS = {
    "width": (),
    "size": (),
    "area": (),
    "spacing": ("to",),
    "enclosure": ("of",),
    "extension": ("past",),
}
REQUIRED_OTHER = {"enclosure": "of", "extension": "past"}
COMMON_KEYS = {"kind", "layer", "value", "about", "deck", "own"}
DECKS = {"klayout", "magic"}

# Layers a rule may name that the writer derives rather than draws
DERIVED_LAYERS = {"ndiff", "pdiff", "gate", "pfet"}

REQUIRED_LAYERS = (
    "nwell", "nwell_label", "nwell_pin", "pwell_label", "pwell_pin", "diff",
    "poly", "licon", "npc", "li1", "li1_label", "li1_pin", "mcon", "met1",
    "met1_label", "met1_pin", "nsdm", "psdm", "hvtp", "areaid_sc", "boundary",
)

REQUIRED_RULES = (
    "nwell.1", "difftap.1_a", "diff/tap.2", "difftap.3", "diff/tap.8", "diff/tap.9",
    "model.width", "poly.1a", "poly.2", "poly.4", "poly.7", "poly.8",
    "licon.1", "licon.2", "licon.4", "licon.5a", "licon.5c", "licon.8",
    "licon.8a", "licon.9 + psdm.5a", "licon.11", "licon.14", "licon.15",
    "li.1", "li.3", "li.5", "li.6", "ct.1_a", "ct.2",
    "m1.1", "m1.2", "met1.4", "m1.5", "met1.6",
    "nsdm.2", "psdm.2", "nsd.5a", "psd.5a", "hvtp.1", "hvtp.3", "npc.1", "npc.2",
)

REQUIRED_TEMPLATE = (
    "row_height", "site_width", "rail_width", "nwell_bottom", "nwell_top",
    "nwell_overhang", "ndiff_bottom", "ndiff_top", "pdiff_bottom", "pdiff_top",
    "gate_contact_bottom", "gate_contact_top", "track_x0", "track_y0",
    "track_pitch_x", "track_pitch_y", "gate_length", "min_device_width",
)


class RuleError(ValueError):
    """The rule table is unreadable, incomplete or breaks a rule."""


@dataclass(frozen=True)
class Rule:
    name: str
    kind: str
    layer: str
    value: int
    other: str = ""
    about: str = ""
    deck: str = ""
    own: str = ""


@dataclass
class Rules:
    """Loaded rule table with the derived template, all in integer nm."""

    path: Path
    grid: int
    layers: dict
    rules: dict
    template: dict
    derived: dict = field(default_factory=dict)
    dbu: float = DATABASE_UNIT_UM

    def __getitem__(self, name):
        return self.rule(name).value

    def rule(self, name):
        if name not in self.rules:
            raise RuleError(f"{self.path}: no rule named {name!r}")
        return self.rules[name]

    def layer(self, name):
        if name not in self.layers:
            raise RuleError(f"{self.path}: no layer named {name!r}")
        return self.layers[name]

    def __getattr__(self, name):
        for table in ("derived", "template"):
            values = self.__dict__.get(table, {})
            if name in values:
                return values[name]
        raise AttributeError(name)

    def on_grid(self, value):
        return isinstance(value, int) and value % self.grid == 0

    def track_x(self, index):
        return self.track_x0 + index * self.track_pitch_x

    def track_y(self, index):
        return self.track_y0 + index * self.track_pitch_y


def _units(path, where, value, scale=NM_PER_UM):
    """Convert a positive table number to whole database units, exactly."""
    if isinstance(value, bool) or not isinstance(value, (int, Decimal)):
        raise RuleError(f"{path}: {where} is not a number: {value!r}")
    value = Decimal(value)
    if not value.is_finite() or value <= 0:
        raise RuleError(f"{path}: {where} must be a positive number, not {value}")

    # Fraction, not Decimal arithmetic, which rounds past 28 digits
    units = Fraction(value) * scale
    if units.denominator != 1:
        raise RuleError(f"{path}: {where} = {value} is not a whole number of nm")
    return int(units)


def _on_grid(path, grid, where, value):
    if value % grid:
        raise RuleError(f"{path}: {where} = {format_um(value)} is off the "
                        f"{format_um(grid)} um grid")
    return value


def _read_table(path):
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise RuleError(f"{path}: cannot read the rule table ({reason})") from None
    try:
        table = tomllib.loads(text, parse_float=Decimal)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: not a readable TOML table ({error})") from None
    unknown = sorted(set(table) - TOP_KEYS)
    if unknown:
        raise RuleError(f"{path}: unknown key {unknown[0]!r}")
    return table


def _section(path, table, name):
    section = table.get(name)
    if not isinstance(section, dict):
        raise RuleError(f"{path}: no [{name}] table")
    return section


def _parse_layers(path, table):
    parsed = {}
    for name, value in _section(path, table, "layers").items():
        if name not in REQUIRED_LAYERS:
            raise RuleError(f"{path}: unknown layer {name!r} in [layers]")
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(v, int) and not isinstance(v, bool) and 0 <= v < 65536
                           for v in value)):
            raise RuleError(f"{path}: layer {name} must be [layer, datatype], not {value!r}")
        parsed[name] = (value[0], value[1])
    missing = [name for name in REQUIRED_LAYERS if name not in parsed]
    if missing:
        raise RuleError(f"{path}: missing layers: {', '.join(missing)}")
    return parsed


def _text(path, where, value):
    if not isinstance(value, str) or not value.strip():
        raise RuleError(f"{path}: {where} must be a non-empty string, not {value!r}")
    return value


def _parse_rule(path, grid, layers, name, entry):
    if not isinstance(entry, dict):
        raise RuleError(f"{path}: rule {name} must be a table")

    kind = entry.get("kind")
    if not isinstance(kind, str) or kind not in RULE_KINDS:
        raise RuleError(f"{path}: rule {name} has unknown kind {kind!r}")
    allowed = COMMON_KEYS | set(RULE_KINDS[kind])
    unknown = sorted(set(entry) - allowed)
    if unknown:
        raise RuleError(f"{path}: rule {name} has unknown key {unknown[0]!r} for a {kind} rule")
    needed = REQUIRED_OTHER.get(kind)
    if needed and needed not in entry:
        raise RuleError(f"{path}: {kind} rule {name} names no {needed!r} layer")

    # Layers
    if "layer" not in entry:
        raise RuleError(f"{path}: rule {name} names no layer")
    known = set(layers) | DERIVED_LAYERS
    for key in ("layer",) + RULE_KINDS[kind]:
        if key in entry and (not isinstance(entry[key], str) or entry[key] not in known):
            raise RuleError(f"{path}: rule {name} key {key!r} names unknown layer {entry[key]!r}")

    # Source
    if ("deck" in entry) == ("own" in entry):
        raise RuleError(f"{path}: rule {name} needs either 'deck' or 'own', not both or neither")
    deck = entry.get("deck", "")
    if "deck" in entry and (not isinstance(deck, str) or deck not in DECKS):
        raise RuleError(f"{path}: rule {name} names unknown deck {deck!r}")
    own = _text(path, f"rule {name} key 'own'", entry["own"]) if "own" in entry else ""
    about = _text(path, f"rule {name} key 'about'", entry["about"]) if "about" in entry else ""

    # Value
    where = f"rule {name}"
    if kind == "area":
        value = _units(path, where, entry.get("value"), NM_PER_UM * NM_PER_UM)
    else:
        value = _on_grid(path, grid, where, _units(path, where, entry.get("value")))

    other = "".join(entry.get(key, "") for key in RULE_KINDS[kind])
    return Rule(name, kind, entry["layer"], value, other, about, deck, own)


def _parse_rules(path, grid, table, layers):
    parsed = {name: _parse_rule(path, grid, layers, name, entry)
              for name, entry in _section(path, table, "rules").items()}
    missing = [name for name in REQUIRED_RULES if name not in parsed]
    if missing:
        raise RuleError(f"{path}: missing rules: {', '.join(missing)}")
    return parsed


def _parse_template(path, grid, table):
    entries = _section(path, table, "template")
    unknown = sorted(set(entries) - set(REQUIRED_TEMPLATE))
    if unknown:
        raise RuleError(f"{path}: unknown template value {unknown[0]!r}")
    missing = [name for name in REQUIRED_TEMPLATE if name not in entries]
    if missing:
        raise RuleError(f"{path}: missing template values: {', '.join(missing)}")
    return {name: _on_grid(path, grid, name, _units(path, f"template value {name}", entries[name]))
            for name in REQUIRED_TEMPLATE}


def _half_up(rules, value):
    """Half a spacing, rounded up to the grid so that keep-outs never shrink."""
    grid = rules.grid
    return -(-value // (2 * grid)) * grid


def _derive(rules):
    r = rules
    t = r.template
    d = {}

    # Gate pitches
    d["contacted_gate_pitch"] = r["poly.1a"] + 2 * r["licon.11"] + r["licon.1"]
    d["uncontacted_gate_pitch"] = r["poly.1a"] + r["poly.2"]
    d["end_extension"] = r["licon.11"] + r["licon.1"] + r["licon.5a"]
    d["diffusion_break_pitch"] = r["poly.1a"] + 2 * d["end_extension"] + r["difftap.3"]

    # Poly contact pad and its li1
    d["poly_pad_short"] = r["licon.1"] + 2 * r["licon.8"]
    d["poly_pad_long"] = r["licon.1"] + 2 * r["licon.8a"]
    d["li1_pad_long"] = r["licon.1"] + 2 * r["li.5"]

    # Gate-contact channel centre
    twice = t["gate_contact_bottom"] + t["gate_contact_top"]
    if twice % (2 * r.grid):
        raise RuleError(f"{r.path}: the gate-contact channel from "
                        f"{format_um(t['gate_contact_bottom'])} to "
                        f"{format_um(t['gate_contact_top'])} has its centre off the "
                        f"{format_um(r.grid)} um grid")
    d["gate_contact_centre"] = twice // 2

    # Side keep-outs, half the same-layer spacing
    d["keepout_diff"] = _half_up(r, r["difftap.3"])
    d["keepout_poly"] = _half_up(r, r["poly.2"])
    d["keepout_li1"] = _half_up(r, r["li.3"])
    d["keepout_met1"] = _half_up(r, r["m1.2"])
    return d


def _check(rules):
    """Raise RuleError for a template edge or a derived pitch that breaks a rule."""
    r = rules
    t = r.template
    d = r.derived
    problems = []

    def need(ok, message):
        if not ok:
            problems.append(message)

    # Device widths (R10)
    floor = max(r["diff/tap.2"], r["model.width"])
    need(t["min_device_width"] >= floor,
         f"min_device_width {format_um(t['min_device_width'])} is below {format_um(floor)} "
         f"(diff/tap.2 and model.width)")
    need(t["ndiff_top"] - t["ndiff_bottom"] >= t["min_device_width"],
         "the N row is narrower than min_device_width")
    need(t["pdiff_top"] - t["pdiff_bottom"] >= t["min_device_width"],
         "the P row is narrower than min_device_width")

    # Well edges (R1)
    need(t["nwell_bottom"] - t["ndiff_top"] >= r["diff/tap.9"],
         f"N diffusion at {format_um(t['ndiff_top'])} is closer than "
         f"{format_um(r['diff/tap.9'])} to the nwell at {format_um(t['nwell_bottom'])} "
         f"(diff/tap.9)")
    need(t["pdiff_bottom"] - t["nwell_bottom"] >= r["diff/tap.8"],
         f"nwell encloses the P row at the bottom by "
         f"{format_um(t['pdiff_bottom'] - t['nwell_bottom'])}, "
         f"less than {format_um(r['diff/tap.8'])} (diff/tap.8)")
    need(t["nwell_top"] - t["pdiff_top"] >= r["diff/tap.8"],
         f"nwell encloses the P row at the top by {format_um(t['nwell_top'] - t['pdiff_top'])}, "
         f"less than {format_um(r['diff/tap.8'])} (diff/tap.8)")
    need(t["nwell_top"] - t["nwell_bottom"] >= r["nwell.1"], "nwell narrower than nwell.1")

    # Gate contacts between the rows (R1)
    need(t["gate_contact_top"] - t["gate_contact_bottom"] >= r["licon.1"],
         "the gate-contact channel is lower than one contact (licon.1)")
    def contact_gap(gap, contact, row, rule, row_name):
        need(gap >= r[rule],
             f"gate contacts at {format_um(contact)} are closer than {format_um(r[rule])} "
             f"to the {row_name} row at {format_um(row)} ({rule})")

    n_gap = t["gate_contact_bottom"] - t["ndiff_top"]
    p_gap = t["pdiff_bottom"] - t["gate_contact_top"]
    contact_gap(n_gap, t["gate_contact_bottom"], t["ndiff_top"], "licon.14", "N")
    contact_gap(p_gap, t["gate_contact_top"], t["pdiff_bottom"], "licon.14", "P")
    contact_gap(p_gap, t["gate_contact_top"], t["pdiff_bottom"], "licon.9 + psdm.5a", "P")

    # Gate pads beside the rows, in doubled units so that halves stay whole
    pad_top_twice = 2 * d["gate_contact_centre"] + d["poly_pad_long"]
    pad_bottom_twice = 2 * d["gate_contact_centre"] - d["poly_pad_long"]
    need(pad_top_twice + 2 * r["poly.4"] <= 2 * t["pdiff_bottom"],
         "a gate pad in the channel comes closer than poly.4 to the P row")
    need(pad_bottom_twice - 2 * r["poly.4"] >= 2 * t["ndiff_top"],
         "a gate pad in the channel comes closer than poly.4 to the N row")

    # Gate length
    need(t["gate_length"] == r["poly.1a"], "gate_length differs from poly.1a")

    # Diffusion beyond an end gate
    need(d["end_extension"] >= r["poly.7"],
         f"a contacted end of diffusion extends {format_um(d['end_extension'])} past the gate, "
         f"less than {format_um(r['poly.7'])} (poly.7)")

    # Tracks
    need(t["track_pitch_y"] >= r["li.1"] + r["li.3"], "li1 track pitch below li.1 + li.3")
    need(t["track_pitch_y"] >= r["m1.1"] + r["m1.2"], "met1 track pitch below m1.1 + m1.2")
    need(t["track_pitch_x"] >= r["li.1"] + r["li.3"], "vertical track pitch below li.1 + li.3")
    need(t["track_pitch_x"] == t["site_width"], "vertical tracks are not on the site pitch")

    # Rails and the rows beside them
    need(t["rail_width"] >= r["m1.1"], "rail narrower than m1.1")
    need(t["ndiff_bottom"] - r["poly.8"] >= d["keepout_poly"],
         "poly end caps below the N row cross the cell's bottom keep-out")
    need(t["row_height"] - t["pdiff_top"] - r["poly.8"] >= d["keepout_poly"],
         "poly end caps above the P row cross the cell's top keep-out")

    if problems:
        raise RuleError(f"{r.path}: " + "; ".join(problems))


def load_rules(path=DEFAULT_TABLE):
    """Load and check a rule table. Raises RuleError on any fault."""
    path = Path(path)
    table = _read_table(path)
    grid = _units(path, "grid", table.get("grid"))
    layers = _parse_layers(path, table)
    rules = _parse_rules(path, grid, table, layers)
    template = _parse_template(path, grid, table)
    loaded = Rules(path=path, grid=grid, layers=layers, rules=rules, template=template)
    loaded.derived = _derive(loaded)
    _check(loaded)
    return loaded

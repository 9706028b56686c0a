"""Rule table and cell template.

The table in tech/sky130A.toml holds every layer and rule value the writer
uses. Loading it derives the template pitches and checks the template edges
against the rules, so a wrong edit fails before any layout is drawn.
"""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

DEFAULT_TABLE = Path(__file__).resolve().parent.parent / "tech" / "sky130A.toml"

RULE_KINDS = {"width", "spacing", "enclosure", "extension", "area"}

REQUIRED_LAYERS = (
    "nwell", "nwell_label", "nwell_pin", "pwell_label", "pwell_pin", "diff",
    "poly", "licon", "npc", "li1", "li1_label", "li1_pin", "mcon", "met1",
    "met1_label", "met1_pin", "nsdm", "psdm", "hvtp", "areaid_sc", "boundary",
)

REQUIRED_RULES = (
    "nwell.1", "difftap.1", "difftap.2", "difftap.3", "difftap.8", "difftap.9",
    "poly.1a", "poly.2", "poly.4", "poly.7", "poly.8",
    "licon.1", "licon.2", "licon.4", "licon.5a", "licon.5c", "licon.8",
    "licon.8a", "licon.11", "licon.14", "licon.15",
    "li.1", "li.3", "li.5", "li.6", "ct.1", "ct.2",
    "m1.1", "m1.2", "m1.4", "m1.5", "m1.6",
    "nsd.1", "psd.1", "nsd.5a", "psd.5a", "hvtp.1", "hvtp.3", "npc.1",
)

REQUIRED_TEMPLATE = (
    "row_height", "site_width", "rail_width", "nwell_bottom", "nwell_top",
    "nwell_overhang", "ndiff_bottom", "ndiff_top", "pdiff_bottom", "pdiff_top",
    "gate_contact_bottom", "gate_contact_top", "track_x0", "track_y0",
    "track_pitch_x", "track_pitch_y", "gate_length", "min_device_width",
)

# The kit's nfet_01v8 has no model below this width (design review R10).
MODEL_WIDTH_FLOOR = 0.42


class RuleError(ValueError):
    """The rule table is unreadable, incomplete or breaks a rule."""


@dataclass(frozen=True)
class Rule:
    name: str
    kind: str
    layer: str
    value: float
    other: str = ""
    about: str = ""


@dataclass
class Rules:
    """Loaded rule table with the derived template."""

    path: Path
    grid: float
    layers: dict
    rules: dict
    template: dict
    derived: dict = field(default_factory=dict)

    def __getitem__(self, name):
        return self.rules[name].value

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

    def snap(self, value):
        """Round a coordinate to the manufacturing grid."""
        return round(round(value / self.grid) * self.grid, 6)

    def on_grid(self, value):
        return abs(value / self.grid - round(value / self.grid)) < 1e-6

    def track_x(self, index):
        return self.snap(self.track_x0 + index * self.track_pitch_x)

    def track_y(self, index):
        return self.snap(self.track_y0 + index * self.track_pitch_y)


def _number(path, where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RuleError(f"{path}: {where} is not a number: {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise RuleError(f"{path}: {where} must be a positive number, not {value!r}")
    return float(value)


def _read_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RuleError(f"{path}: cannot read the rule table ({error.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: not a readable TOML table ({error})") from None


def _parse_layers(path, table):
    layers = table.get("layers")
    if not isinstance(layers, dict):
        raise RuleError(f"{path}: no [layers] table")
    parsed = {}
    for name, value in layers.items():
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(v, int) and not isinstance(v, bool) and 0 <= v < 65536
                           for v in value)):
            raise RuleError(f"{path}: layer {name} must be [layer, datatype], not {value!r}")
        parsed[name] = (value[0], value[1])
    missing = [name for name in REQUIRED_LAYERS if name not in parsed]
    if missing:
        raise RuleError(f"{path}: missing layers: {', '.join(missing)}")
    return parsed


def _parse_rules(path, table, layers):
    entries = table.get("rules")
    if not isinstance(entries, dict):
        raise RuleError(f"{path}: no [rules] table")
    parsed = {}
    for name, entry in entries.items():
        if not isinstance(entry, dict):
            raise RuleError(f"{path}: rule {name} must be a table")
        kind = entry.get("kind")
        if kind not in RULE_KINDS:
            raise RuleError(f"{path}: rule {name} has unknown kind {kind!r}")
        layer = entry.get("layer")
        if not isinstance(layer, str) or not layer:
            raise RuleError(f"{path}: rule {name} names no layer")
        value = _number(path, f"rule {name}", entry.get("value"))
        other = entry.get("to") or entry.get("of") or entry.get("past") or ""
        parsed[name] = Rule(name, kind, layer, value, other, entry.get("about", ""))
    missing = [name for name in REQUIRED_RULES if name not in parsed]
    if missing:
        raise RuleError(f"{path}: missing rules: {', '.join(missing)}")
    return parsed


def _parse_template(path, table):
    entries = table.get("template")
    if not isinstance(entries, dict):
        raise RuleError(f"{path}: no [template] table")
    missing = [name for name in REQUIRED_TEMPLATE if name not in entries]
    if missing:
        raise RuleError(f"{path}: missing template values: {', '.join(missing)}")
    return {name: _number(path, f"template value {name}", entries[name])
            for name in REQUIRED_TEMPLATE}


def _derive(rules):
    r = rules
    t = r.template
    d = {}

    # Gate pitches
    d["contacted_gate_pitch"] = r["poly.1a"] + 2 * r["licon.11"] + r["licon.1"]
    d["uncontacted_gate_pitch"] = r["poly.1a"] + r["poly.2"]
    d["end_extension"] = r["licon.11"] + r["licon.1"] + r["licon.5a"]
    d["diffusion_break_pitch"] = (r["poly.1a"] + 2 * d["end_extension"] + r["difftap.3"])

    # Routing tracks
    d["li1_track_pitch"] = t["track_pitch_y"]
    d["met1_track_pitch"] = t["track_pitch_y"]

    # Poly contact pad and its li1
    d["poly_pad_short"] = r["licon.1"] + 2 * r["licon.8"]
    d["poly_pad_long"] = r["licon.1"] + 2 * r["licon.8a"]
    d["li1_pad_long"] = r["licon.1"] + 2 * r["li.5"]

    # Side keep-outs, half the same-layer spacing
    d["keepout_diff"] = r["difftap.3"] / 2
    d["keepout_poly"] = r["poly.2"] / 2
    d["keepout_li1"] = r["li.3"] / 2
    d["keepout_met1"] = r["m1.2"] / 2

    for name, value in d.items():
        d[name] = r.snap(value)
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

    eps = 1e-9

    # Grid
    for name, value in list(t.items()) + list(d.items()):
        need(r.on_grid(value), f"{name} = {value} is off the {r.grid} um grid")

    # Rows inside the cell and in order
    need(0 < t["ndiff_bottom"] < t["ndiff_top"] < t["gate_contact_bottom"]
         < t["gate_contact_top"] < t["pdiff_bottom"] < t["pdiff_top"] < t["row_height"],
         "template rows are not in order from VGND to VPWR")

    # Device widths (R10)
    floor = max(r["difftap.2"], MODEL_WIDTH_FLOOR)
    need(t["min_device_width"] + eps >= floor,
         f"min_device_width {t['min_device_width']} is below {floor} (difftap.2 and the model floor)")
    need(t["ndiff_top"] - t["ndiff_bottom"] + eps >= t["min_device_width"],
         "the N row is narrower than the least device width")
    need(t["pdiff_top"] - t["pdiff_bottom"] + eps >= t["min_device_width"],
         "the P row is narrower than the least device width")

    # Well edges (R1)
    need(t["nwell_bottom"] - t["ndiff_top"] + eps >= r["difftap.9"],
         f"N diffusion at {t['ndiff_top']} is closer than {r['difftap.9']} to the nwell at "
         f"{t['nwell_bottom']} (difftap.9)")
    need(t["pdiff_bottom"] - t["nwell_bottom"] + eps >= r["difftap.8"],
         f"nwell encloses P diffusion by {t['pdiff_bottom'] - t['nwell_bottom']:.3f}, "
         f"less than {r['difftap.8']} (difftap.8)")
    need(t["nwell_top"] - t["pdiff_top"] + eps >= r["difftap.8"],
         "nwell does not enclose the P row at the top by difftap.8")
    need(t["nwell_top"] - t["nwell_bottom"] + eps >= r["nwell.1"], "nwell narrower than nwell.1")

    # Gate contacts between the rows (R1)
    need(t["gate_contact_top"] - t["gate_contact_bottom"] + eps >= r["licon.1"],
         "the gate-contact channel is lower than one contact (licon.1)")
    need(t["gate_contact_bottom"] - t["ndiff_top"] + eps >= r["licon.14"],
         f"gate contacts at {t['gate_contact_bottom']} are closer than {r['licon.14']} to the "
         f"N row at {t['ndiff_top']} (licon.14)")
    need(t["pdiff_bottom"] - t["gate_contact_top"] + eps >= r["licon.14"],
         f"gate contacts at {t['gate_contact_top']} are closer than {r['licon.14']} to the "
         f"P row at {t['pdiff_bottom']} (licon.14)")
    need(d["poly_pad_long"] / 2 - r["licon.1"] / 2 + t["gate_contact_top"]
         + r["poly.4"] <= t["pdiff_bottom"] + eps,
         "a gate pad in the channel comes closer than poly.4 to the P row")

    # Gate length
    need(abs(t["gate_length"] - r["poly.1a"]) < eps, "gate_length differs from poly.1a")

    # Diffusion beyond an end gate (poly.7)
    need(d["end_extension"] + eps >= r["poly.7"],
         f"a contacted end of diffusion extends {d['end_extension']} past the gate, "
         f"less than {r['poly.7']} (poly.7)")

    # Tracks
    need(t["track_pitch_y"] + eps >= r["li.1"] + r["li.3"], "li1 track pitch below li.1 + li.3")
    need(t["track_pitch_y"] + eps >= r["m1.1"] + r["m1.2"], "met1 track pitch below m1.1 + m1.2")
    need(t["track_pitch_x"] + eps >= r["li.1"] + r["li.3"], "vertical track pitch below li.1 + li.3")
    need(abs(t["track_pitch_x"] - t["site_width"]) < eps, "vertical tracks are not on the site pitch")

    # Rails and the rows beside them
    need(t["rail_width"] + eps >= r["m1.1"], "rail narrower than m1.1")
    need(t["ndiff_bottom"] - r["poly.8"] + eps >= d["keepout_poly"],
         "poly end caps below the N row cross the cell's bottom keep-out")
    need(t["row_height"] - t["pdiff_top"] - r["poly.8"] + eps >= d["keepout_poly"],
         "poly end caps above the P row cross the cell's top keep-out")

    if problems:
        raise RuleError(f"{r.path}: " + "; ".join(problems))


def load_rules(path=DEFAULT_TABLE):
    """Load and check a rule table. Raises RuleError on any fault."""
    path = Path(path)
    table = _read_table(path)
    grid = _number(path, "grid", table.get("grid"))
    layers = _parse_layers(path, table)
    rules = _parse_rules(path, table, layers)
    template = _parse_template(path, table)
    loaded = Rules(path=path, grid=grid, layers=layers, rules=rules, template=template)
    loaded.derived = _derive(loaded)
    _check(loaded)
    return loaded

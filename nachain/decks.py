"""Rule values stated by the kit's two DRC decks, and their comparison with the table.

We read the KLayout deck's .output() descriptions and the rules of the Magic
tech file's drc section into maps from rule name to the values each states,
in integer nm (nm^2 for areas). compare() then checks every rule of the table
against the deck it cites. A deck that cannot be read, states no rule or has
a rule line we cannot parse raises DeckError with its path and line.
"""

import os
import re
from dataclasses import dataclass
from decimal import Decimal
from fractions import Fraction
from pathlib import Path

from nachain.tracks import NM_PER_UM

KLAYOUT_DECK = Path("sky130A/libs.tech/klayout/drc/sky130A_mr.drc")
MAGIC_DECK = Path("sky130A/libs.tech/magic/sky130A.tech")


# A KLayout rule reads .output("NAME", "NAME : description : VALUEum") in either quote style.
_OUTPUT_CALL = ".output("
_OUTPUT = re.compile(r"""\.output\(\s*(["'])(.*?)\1\s*,\s*(["'])(.*?)\3\s*\)""")

# ASCII digits only. Python's \d, int() and Decimal also accept digits of other scripts.
_KLAYOUT_VALUE = re.compile(r"([0-9]+(?:\.[0-9]+)?)\s*(um²|um\^2|um2|um)")
_INTEGER = re.compile(r"[0-9]+")

# Index of the value among a Magic rule's arguments, and the kind of value.
# Cif rules are written in the cifoutput units and are not scaled by the drc
# scalefactor. Angles gives degrees and rect_only a shape, so neither states a value.
MAGIC_RULES = {
    "width": (1, "length"),
    "spacing": (2, "length"),
    "widespacing": (3, "length"),
    "surround": (2, "length"),
    "overhang": (2, "length"),
    "extend": (2, "length"),
    "edge": (2, "length"),
    "edge4way": (2, "length"),
    "maxwidth": (1, "length"),
    "rectangle": (1, "length"),
    "area": (1, "area"),
    "cifwidth": (1, "cif"),
    "cifspacing": (2, "cif"),
    "cifmaxwidth": (1, "cif"),
    "cifarea": (1, "cif area"),
    "angles": (None, None),
    "rect_only": (None, None),
}
# Keywords of the drc section that carry no message
MAGIC_OTHER = {"style", "scalefactor", "variants", "variant", "cifstyle",
               "exact_overlap", "no_overlap", "stepsize"}
# A maximum width of 0 flags any shape of the layer, so it states no value.
MAGIC_PRESENCE = {"maxwidth", "cifmaxwidth"}

# Length of a cifoutput unit in nm, by the unit word of its scalefactor line
CIF_UNITS = {"nanometers": Fraction(1), "angstroms": Fraction(1, 10), "": Fraction(10)}

# A message may lack its closing quote, as two rect_only rules of the kit's file do.
_MAGIC_TOKEN = re.compile(r'"[^"]*"?|\S+')
_MAGIC_NAME = re.compile(r"\(([^()]*)\)\s*$")


class DeckError(ValueError):
    """A deck is missing, unreadable, empty or has a rule line we cannot parse."""


@dataclass(frozen=True)
class Deck:
    """Rule values one deck states: lengths in nm, areas in nm^2."""

    name: str
    path: Path
    lengths: dict
    areas: dict
    names: frozenset

    def stated(self, name, area=False):
        return (self.areas if area else self.lengths).get(name, frozenset())


class _Collector:
    def __init__(self, name, path):
        self.name = name
        self.path = path
        self.lengths = {}
        self.areas = {}
        self.names = set()

    def add(self, rule, value=None, area=False):
        self.names.add(rule)
        if value is not None:
            (self.areas if area else self.lengths).setdefault(rule, set()).add(value)

    def deck(self):
        if not self.lengths and not self.areas:
            raise DeckError(f"{self.path}: the {self.name} deck states no rule value")
        return Deck(self.name, self.path,
                    {rule: frozenset(values) for rule, values in self.lengths.items()},
                    {rule: frozenset(values) for rule, values in self.areas.items()},
                    frozenset(self.names))


def _read(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise DeckError(f"{path}: cannot read the deck ({reason})") from None


def _whole(path, number, value, what, area):
    if value.denominator != 1:
        unit = "nm^2" if area else "nm"
        raise DeckError(f"{path}:{number}: {what} is not a whole number of {unit}")
    return int(value)


def read_klayout(path):
    """Read the values of every .output() of a KLayout deck."""
    path = Path(path)
    found = _Collector("klayout", path)
    for number, line in enumerate(_read(path).splitlines(), 1):
        if line.lstrip().startswith("#") or _OUTPUT_CALL not in line:
            continue
        calls = list(_OUTPUT.finditer(line))
        if len(calls) != line.count(_OUTPUT_CALL):
            raise DeckError(f"{path}:{number}: cannot read the .output() call")
        for call in calls:
            name, description = call.group(2).strip(), call.group(4)
            found.add(name, *_klayout_value(path, number, description))
    return found.deck()


def _klayout_value(path, number, description):
    """Return (value, is_area) from "NAME : text : VALUE", or () for a description without one."""
    if description.count(":") < 2:
        return ()
    field = description.rsplit(":", 1)[1].strip()
    match = _KLAYOUT_VALUE.fullmatch(field)
    if not match:
        # A last field that starts like a number but is not one is a typo, not prose.
        if field and field[0] in "0123456789.-+":
            raise DeckError(f"{path}:{number}: cannot read the value {field!r}")
        return ()
    area = match.group(2) != "um"
    scale = NM_PER_UM * NM_PER_UM if area else NM_PER_UM
    value = Fraction(Decimal(match.group(1))) * scale
    return _whole(path, number, value, f"the value {field!r}", area), area


def _logical_lines(path, text):
    """Yield (first line number, text) with continuations joined and comments dropped."""
    pending, start = [], 0
    for number, line in enumerate(text.splitlines(), 1):
        if not pending:
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            start = number
        stripped = line.rstrip()
        if stripped.endswith("\\"):
            pending.append(stripped[:-1])
            continue
        pending.append(stripped)
        yield start, " ".join(pending).strip()
        pending = []
    if pending:
        raise DeckError(f"{path}:{start}: the file ends inside a continued line")


def _sections(path, text):
    """Return {section name: (first line number, [(number, line), ...])}, first of each."""
    sections = {}
    current = None
    for number, line in _logical_lines(path, text):
        if current is None:
            current = (line.split()[0], number, [])
        elif line == "end":
            sections.setdefault(current[0], current[1:])
            current = None
        else:
            current[2].append((number, line))
    if current is not None:
        raise DeckError(f"{path}:{current[1]}: section {current[0]} has no end")
    return sections


def _cif_unit(path, sections):
    """Length of one magic internal unit (lambda) in nm, from the first cifoutput style."""
    if "cifoutput" not in sections:
        raise DeckError(f"{path}: no cifoutput section, so the unit of the drc rules is unknown")
    for number, line in sections["cifoutput"][1]:
        words = line.split()
        if words[0] != "scalefactor":
            continue
        unit = words[-1] if words[-1] in CIF_UNITS else ""
        numbers = words[1:-1] if unit else words[1:]
        if not numbers or not all(_INTEGER.fullmatch(word) for word in numbers) or int(numbers[0]) == 0:
            raise DeckError(f"{path}:{number}: cannot read the cifoutput scalefactor")
        return int(numbers[0]) * CIF_UNITS[unit], CIF_UNITS[unit]
    raise DeckError(f"{path}: the cifoutput section has no scalefactor")


def read_magic(path):
    """Read the values of every rule in the drc section of a Magic tech file."""
    path = Path(path)
    sections = _sections(path, _read(path))
    if "drc" not in sections:
        raise DeckError(f"{path}: no drc section")
    lambda_nm, cif_nm = _cif_unit(path, sections)

    # Rule values are in lambda * D / N for "scalefactor N [D]", as in Magic's drcScaleDown.
    unit = {"length": lambda_nm, "cif": cif_nm}
    found = _Collector("magic", path)
    for number, line in sections["drc"][1]:
        words = _MAGIC_TOKEN.findall(line)
        keyword, arguments = words[0], words[1:]

        if keyword == "scalefactor":
            if not 1 <= len(arguments) <= 2 or not all(_INTEGER.fullmatch(a) and int(a) > 0
                                                       for a in arguments):
                raise DeckError(f"{path}:{number}: cannot read the drc scalefactor")
            unit["length"] = lambda_nm * (int(arguments[1]) if len(arguments) == 2 else 1) \
                / int(arguments[0])
            continue
        if keyword in MAGIC_OTHER:
            continue
        if keyword not in MAGIC_RULES:
            raise DeckError(f"{path}:{number}: unknown drc rule {keyword!r}")

        # Rule name from the message
        message = arguments[-1].strip('"') if arguments else ""
        name = _MAGIC_NAME.search(message)
        if not name:
            continue
        name = name.group(1).strip()

        # Value
        index, kind = MAGIC_RULES[keyword]
        if kind is None:
            found.add(name)
            continue
        value = arguments[index] if index < len(arguments) - 1 else ""
        if not _INTEGER.fullmatch(value):
            raise DeckError(f"{path}:{number}: {keyword} rule {name} has no integer "
                            f"value at argument {index + 1}")
        value = int(value)
        if keyword in MAGIC_PRESENCE and value == 0:
            found.add(name)
            continue
        area = kind.endswith("area")
        scale = unit["cif" if kind.startswith("cif") else "length"] ** (2 if area else 1)
        found.add(name, _whole(path, number, value * scale, f"{keyword} value {value}", area), area)
    return found.deck()


def deck_paths(pdk_root=None):
    """Paths of the KLayout and Magic decks under pdk_root or $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT", "") if pdk_root is None else str(pdk_root)
    if not root.strip():
        raise DeckError("PDK_ROOT is not set. It must name the directory that holds sky130A.")
    root = Path(root)
    return {"klayout": root / KLAYOUT_DECK, "magic": root / MAGIC_DECK}


def read_decks(pdk_root=None):
    paths = deck_paths(pdk_root)
    return {"klayout": read_klayout(paths["klayout"]), "magic": read_magic(paths["magic"])}


def _show(values, area):
    unit = "um^2" if area else "um"
    scale = NM_PER_UM * NM_PER_UM if area else NM_PER_UM
    return ", ".join(f"{Decimal(value) / scale:f} {unit}" for value in sorted(values))


def _states(deck, name):
    """What a deck says under one name, in words."""
    if name not in deck.names:
        return f"the {deck.name} deck has no rule {name}"
    values = [_show(deck.stated(name, area), area) for area in (False, True)
              if deck.stated(name, area)]
    if not values:
        return f"the {deck.name} deck names {name} only without a value"
    return f"the {deck.name} deck states " + ", ".join(values)


def compare(rules, decks):
    """Return sorted problems of the rule table against the decks, one line each.

    A rule citing a deck must carry one of the values that deck states under
    the rule's name, and a rule with its own value must not have a name
    under which a deck states a value of the same kind.
    """
    problems = []
    for rule in rules.rules.values():
        area = rule.kind == "area"
        value = _show([rule.value], area)

        # Rule citing a deck
        if rule.deck:
            if rule.deck not in decks:
                raise DeckError(f"rule {rule.name} cites the {rule.deck} deck, which was not read")
            deck = decks[rule.deck]
            if rule.value not in deck.stated(rule.name, area):
                problems.append(f"{rule.name}: the table gives {value} from the {deck.name} deck, "
                                f"but {_states(deck, rule.name)}")
            continue

        # Rule with its own value
        for deck_name in sorted(decks):
            deck = decks[deck_name]
            if deck.stated(rule.name, area):
                problems.append(f"{rule.name}: the table gives {value} as its own value, "
                                f"but {_states(deck, rule.name)}, so it should cite that deck")
    return sorted(problems)

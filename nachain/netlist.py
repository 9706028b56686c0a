"""CDL reader for the hand-written cell netlists.

The reader accepts the small part of CDL that our cells use: subcircuits,
SKY130 MOSFET cards and subcircuit instances. It joins continuation lines,
then parses one card at a time and rejects anything else, so a netlist the
writer cannot build fails here with its file and line. Device W and L are
read exactly as whole nanometres and checked against the rule table.
"""

import re
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from .rules import load_rules
from .tracks import NM_PER_UM, format_um

MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}

DEVICE_KEYS = ("w", "l", "m")

# ASCII digits only. Python's \d and Fraction also accept digits of other scripts.
_LENGTH = re.compile(r"([0-9]+(?:\.[0-9]*)?|\.[0-9]+)([un]?)", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist is unreadable or uses something the reader does not support."""


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: int
    l: int
    m: int
    line: int

    @property
    def polarity(self):
        return MODELS[self.model]


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    subckt: str
    line: int


@dataclass
class Subckt:
    name: str
    ports: tuple
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    path: Path = None
    line: int = 0


def _nanometres(text):
    """Convert a length such as 0.42, 0.42u or 420n to whole nanometres, exactly."""
    match = _LENGTH.fullmatch(text)
    if not match:
        raise ValueError(f"not a length: {text!r}")

    # Fraction keeps every digit, where Decimal's 28-digit context would round
    # 0.42000000000000000000000000001 to a whole 420 nm.
    value = Fraction(match.group(1))
    if match.group(2).lower() != "n":
        value *= NM_PER_UM
    if value.denominator != 1:
        raise ValueError(f"{text!r} is not a whole number of nanometres")
    return int(value)


def _cards(path, text):
    """Yield (line, text) for each card, continuation lines joined."""
    card = None
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue

        if stripped.startswith("+"):
            if card is None:
                raise NetlistError(f"{path}:{number}: continuation line with no card before it")
            card = (card[0], card[1] + " " + stripped[1:])
            continue

        if card is not None:
            yield card
        card = (number, stripped)

    if card is not None:
        yield card


def _split(path, line, tokens):
    """Split a card's tokens into positional fields and key=value parameters."""
    fields = []
    parameters = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"{path}:{line}: garbled parameter {token!r}")
            if key.lower() in parameters:
                raise NetlistError(f"{path}:{line}: parameter {key} given twice")
            parameters[key.lower()] = value
        elif parameters:
            raise NetlistError(f"{path}:{line}: field {token!r} after the parameters")
        else:
            fields.append(token)
    return fields, parameters


def _device(path, line, tokens, rules):
    fields, parameters = _split(path, line, tokens)
    if len(fields) != 6:
        raise NetlistError(
            f"{path}:{line}: expected 'Mname drain gate source body model', "
            f"found {len(fields)} fields")
    name, drain, gate, source, body, model = fields

    if model.lower() not in MODELS:
        raise NetlistError(
            f"{path}:{line}: {name} uses model {model}, allowed are {', '.join(MODELS)}")

    for key in parameters:
        if key not in DEVICE_KEYS:
            raise NetlistError(f"{path}:{line}: {name} has unsupported parameter {key}")
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{path}:{line}: {name} has no {key.upper()}")

    try:
        w = _nanometres(parameters["w"])
        l = _nanometres(parameters["l"])
    except ValueError as error:
        raise NetlistError(f"{path}:{line}: {name}: {error}") from None

    floor = rules["model.width"]
    if w < floor:
        raise NetlistError(
            f"{path}:{line}: {name} has W={format_um(w)} um, "
            f"below the {format_um(floor)} um model floor")
    if l != rules.gate_length:
        raise NetlistError(
            f"{path}:{line}: {name} has L={format_um(l)} um, "
            f"only {format_um(rules.gate_length)} um is allowed")

    multiplier = parameters.get("m", "1")
    if not re.fullmatch(r"[0-9]+", multiplier) or int(multiplier) < 1:
        raise NetlistError(f"{path}:{line}: {name} has m={multiplier}, not a positive integer")

    return Device(name, model.lower(), drain, gate, source, body, w, l, int(multiplier), line)


def _instance(path, line, tokens):
    fields, parameters = _split(path, line, tokens)
    if len(fields) < 3:
        raise NetlistError(f"{path}:{line}: expected 'Xname net ... subckt', found {len(fields)} fields")
    if parameters:
        raise NetlistError(f"{path}:{line}: {fields[0]} has parameters, which are not supported")
    return Instance(fields[0], tuple(fields[1:-1]), fields[-1], line)


def _subckt(path, line, tokens):
    fields, parameters = _split(path, line, tokens[1:])
    if parameters:
        raise NetlistError(f"{path}:{line}: .SUBCKT parameters are not supported")
    if not fields:
        raise NetlistError(f"{path}:{line}: .SUBCKT has no name")
    name, ports = fields[0], fields[1:]

    seen = set()
    for port in ports:
        if port in seen:
            raise NetlistError(f"{path}:{line}: {name} lists port {port} twice")
        seen.add(port)

    return Subckt(name, tuple(ports), path=Path(path), line=line)


def read_cdl(path, rules=None):
    """Read every subcircuit in a CDL file, keyed by name in file order.

    W and L are checked against rules, the default rule table when None.
    """
    if rules is None:
        rules = load_rules()

    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise NetlistError(f"{path}:0: cannot read the netlist ({reason})") from None

    cells = {}
    current = None
    names = set()

    for line, card in _cards(path, text):
        tokens = card.split()
        keyword = tokens[0].upper()

        # Subcircuit start and end
        if keyword == ".SUBCKT":
            if current is not None:
                raise NetlistError(f"{path}:{line}: .SUBCKT inside {current.name}, which has no .ENDS")
            current = _subckt(path, line, tokens)
            if current.name in cells:
                raise NetlistError(f"{path}:{line}: subckt {current.name} is defined twice")
            names = set()
            continue

        if keyword == ".ENDS":
            if current is None:
                raise NetlistError(f"{path}:{line}: .ENDS with no open .SUBCKT")
            if len(tokens) > 2 or (len(tokens) == 2 and tokens[1] != current.name):
                raise NetlistError(f"{path}:{line}: '{card}' does not close {current.name}")
            cells[current.name] = current
            current = None
            continue

        if current is None:
            raise NetlistError(f"{path}:{line}: '{tokens[0]}' card outside .SUBCKT")

        # Devices and instances
        if keyword.startswith("M"):
            element = _device(path, line, tokens, rules)
            current.devices.append(element)
        elif keyword.startswith("X"):
            element = _instance(path, line, tokens)
            current.instances.append(element)
        else:
            raise NetlistError(f"{path}:{line}: unsupported card '{tokens[0]}'")

        if element.name in names:
            raise NetlistError(f"{path}:{line}: {element.name} is defined twice in {current.name}")
        names.add(element.name)

    if current is not None:
        raise NetlistError(f"{path}:{current.line}: .SUBCKT {current.name} has no .ENDS")
    return cells


def read_cell(path, name, rules=None):
    """Read one subcircuit from a CDL file."""
    cells = read_cdl(path, rules)
    if name not in cells:
        raise NetlistError(f"{path}:0: no subckt named {name}")
    return cells[name]

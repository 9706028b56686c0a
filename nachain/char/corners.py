"""Characterisation corners and their model header from the kit's combined models."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

COMBINED = Path("sky130A/libs.tech/combined")
LIBRARY = "sky130.lib.spice"


class CornerError(ValueError):
    """A corner or its models cannot be used."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# Named as the kit's Liberty files are
CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.8, 25),
    "ss_100C_1v60": Corner("ss_100C_1v60", "ss", 1.6, 100),
}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise CornerError(f"unknown corner {name!r}; the corners are "
                          f"{', '.join(CORNERS)}") from None


def header(selected, pdk_root=None):
    """SPICE lines that load the corner's models and set its temperature.

    The lines are the .param and .include cards of the process's section of
    the kit's sky130.lib.spice, with paths made absolute, as signoff's own
    decks load them.
    """
    root = os.environ.get("PDK_ROOT", "") if pdk_root is None else str(pdk_root)
    if not root:
        raise CornerError("PDK_ROOT is not set. It must name the directory that holds sky130A.")
    combined = Path(root).resolve() / COMBINED
    library = combined / LIBRARY
    try:
        text = library.read_text()
    except OSError as error:
        raise CornerError(f"{library}: cannot read the models "
                          f"({getattr(error, 'strerror', None) or error})") from None

    section = re.search(rf"^\.lib\s+{selected.process}\s*$(.*?)^\.endl\s+{selected.process}\s*$",
                        text, re.M | re.S)
    if section is None:
        raise CornerError(f"{library}: no section .lib {selected.process}")
    lines = []
    for line in section.group(1).splitlines():
        card = line.strip()
        if card.lower().startswith(".param"):
            lines.append(card)
        elif card.lower().startswith(".include"):
            path = combined / card.split(None, 1)[1].strip().strip("'\"")
            if not path.is_file():
                raise CornerError(f"{library}: .lib {selected.process} includes {path}, "
                                  f"which does not exist")
            lines.append(f'.include "{path}"')
    if not any(line.startswith(".include") for line in lines):
        raise CornerError(f"{library}: .lib {selected.process} includes no model file")
    lines.append(f".temp {selected.temp:g}")
    return "\n".join(lines) + "\n"

"""Index grids and areas read from the kit's own Liberty files."""

import os
import re
from pathlib import Path

from .corners import CornerError

LIBERTY = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
_FILES = {}


def kit_liberty(corner_name, pdk_root=None):
    root = os.environ.get("PDK_ROOT", "") if pdk_root is None else str(pdk_root)
    if not root:
        raise CornerError("PDK_ROOT is not set. It must name the directory that holds sky130A.")
    path = Path(root) / LIBERTY / f"sky130_fd_sc_hd__{corner_name}.lib"
    if path not in _FILES:
        try:
            _FILES[path] = path.read_text()
        except OSError as error:
            raise CornerError(f"{path}: cannot read the kit's Liberty "
                              f"({getattr(error, 'strerror', None) or error})") from None
    return path, _FILES[path]


def _cell_text(corner_name, cell, pdk_root):
    path, text = kit_liberty(corner_name, pdk_root)
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise CornerError(f"{path}: no cell {cell}")
    end = text.find("\n    cell (", start + 1)
    return path, text[start:end if end > 0 else len(text)]


def _numbers(text, where):
    try:
        return tuple(float(value) for value in text.split(","))
    except ValueError:
        raise CornerError(f"{where}: cannot read the index {text!r}") from None


def index_grid(corner_name, cell, pdk_root=None):
    """The slews and loads, in seconds and farads, of the cell's first delay table."""
    path, text = _cell_text(corner_name, cell, pdk_root)
    match = re.search(r'cell_rise \("[^"]+"\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);',
                      text)
    if match is None:
        raise CornerError(f"{path}: {cell} has no cell_rise table with two indices")
    slews = _numbers(match.group(1), f"{path}: {cell}")
    loads = _numbers(match.group(2), f"{path}: {cell}")
    return tuple(value * 1e-9 for value in slews), tuple(value * 1e-12 for value in loads)


def area(corner_name, cell, pdk_root=None):
    path, text = _cell_text(corner_name, cell, pdk_root)
    match = re.search(r"^\s*area : ([0-9.]+);", text, re.M)
    if match is None:
        raise CornerError(f"{path}: {cell} states no area")
    return float(match.group(1))


def constraint_grid(corner_name, cell, pdk_root=None):
    """The related pin's slews, in seconds, of the cell's first setup table."""
    path, text = _cell_text(corner_name, cell, pdk_root)
    match = re.search(r'rise_constraint \("vio_3_3_1"\) \{\s*index_1\("([^"]*)"\);', text)
    if match is None:
        raise CornerError(f"{path}: {cell} has no 3 by 3 constraint table")
    return tuple(value * 1e-9 for value in _numbers(match.group(1), f"{path}: {cell}"))

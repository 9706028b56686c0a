"""The rule table's model.width against the kit's combined models in ngspice."""

import os
import subprocess
from pathlib import Path

import pytest

from nachain.rules import load_rules
from nachain.tracks import format_um

RULES = load_rules()
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
NO_MODEL = "could not find a valid modelname"

DECK = """\
* {device} at W = {width} um
.lib "{library}" tt
XM1 d g 0 0 {device} W={width} L={length}
Vd d 0 1.8
Vg g 0 1.8
.control
op
print i(Vd)
.endc
.end
"""


def library():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert path.is_file(), f"{path} is missing"
    return path


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """One ngspice run per device at model.width and one grid step below, run side by side."""
    folder = tmp_path_factory.mktemp("model_width")
    widths = {"at": RULES["model.width"], "below": RULES["model.width"] - RULES.grid}
    processes = {}
    for device in DEVICES:
        for side, width in widths.items():
            deck = folder / f"{device}_{side}.sp"
            deck.write_text(DECK.format(device=device, width=format_um(width), length=format_um(RULES.gate_length),
                                        library=library()))
            processes[device, side] = subprocess.Popen(
                ["ngspice", "-b", str(deck)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    return {key: process.communicate(timeout=300)[0] for key, process in processes.items()}


@pytest.mark.parametrize("device", DEVICES)
def test_model_at_model_width(runs, device):
    log = runs[device, "at"]
    assert NO_MODEL not in log
    assert "i(vd) = " in log


@pytest.mark.parametrize("device", DEVICES)
def test_no_model_below_model_width(runs, device):
    log = runs[device, "below"]
    assert NO_MODEL in log
    assert "i(vd) = " not in log

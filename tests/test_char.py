"""The characteriser's search, setup rule, ngspice session and corner models."""

import math
import os
import re
import shlex
from pathlib import Path

import pytest

from nachain.char import first_step
from nachain.char.corners import CornerError, corner, header
from nachain.char.latch import PORTS, SetupSearch, setup_verdict
from nachain.char.ngspice import Session, SimulationError, failures, read_printed
from nachain.char.search import SearchError, bracket, secant

BOUNDARY = 1.2345e-9
TOLERANCE = 0.1e-12
CELL = "sky130_fd_sc_hd__dlxtp_1"
LABEL = f"{CELL} at tt_025C_1v80"
WHAT = "setup 1.2345e-10 s"


def straight(x):
    return (BOUNDARY - x) * 1e12


def curved(x):
    return math.expm1((BOUNDARY - x) / 0.5e-9)


def unmeasured_below(x):
    return None if x < BOUNDARY else (BOUNDARY - x) * 1e12


class Counted:
    """A function that counts its calls."""

    def __init__(self, function):
        self.function = function
        self.calls = 0

    def __call__(self, x):
        self.calls += 1
        return self.function(x)


@pytest.mark.parametrize("function", (straight, curved, unmeasured_below))
@pytest.mark.parametrize("start", (0.2e-9, 3e-9))
def test_secant_finds_a_known_boundary(function, start):
    counted = Counted(function)
    passing, failing, count = bracket(counted, start, 50e-12, 30)
    assert passing[0] > BOUNDARY > failing[0]

    x, count = secant(counted, passing, failing, TOLERANCE, 30, count)
    assert 0 <= x - BOUNDARY <= TOLERANCE
    assert count == counted.calls <= 30


def test_searches_stop_at_their_count():
    counted = Counted(lambda x: None)
    with pytest.raises(SearchError, match="no bracket after 5 runs"):
        bracket(counted, 0.0, 50e-12, 5)
    assert counted.calls == 5

    # Halving from 1 ns to 0.1 ps takes 14 runs
    counted = Counted(unmeasured_below)
    passing, failing = (2e-9, unmeasured_below(2e-9)), (1e-9, None)
    with pytest.raises(SearchError, match="after 8 runs"):
        secant(counted, passing, failing, TOLERANCE, 8, count=3)
    assert counted.calls == 5


def test_searches_refuse_wrong_ends_and_steps():
    with pytest.raises(SearchError, match="must lie above"):
        secant(straight, (1e-9, -1.0), (1e-9, 1.0), TOLERANCE, 30)
    with pytest.raises(SearchError, match="must lie above"):
        secant(straight, (1e-9, -1.0), (2e-9, 1.0), TOLERANCE, 30)
    with pytest.raises(SearchError, match="step must be positive"):
        bracket(straight, 1e-9, 0.0, 30)


def test_bracket_start_at_the_boundary_passes():
    # A value of exactly 0 passes, so the search steps down from the start
    step = 50e-12
    assert straight(BOUNDARY) == 0
    passing, failing, count = bracket(straight, BOUNDARY, step, 30)
    assert passing == (BOUNDARY, 0)
    assert failing[0] == BOUNDARY - step and failing[1] > 0
    assert count == 2

    # Just below the boundary the start fails and the search steps up
    start = BOUNDARY - TOLERANCE
    passing, failing, count = bracket(straight, start, step, 30)
    assert failing == (start, straight(start)) and failing[1] > 0
    assert passing[0] == start + step
    assert count == 2


def test_setup_rule():
    long_delay = 300e-12
    assert setup_verdict(1.11 * long_delay, True, long_delay) > 0
    assert setup_verdict(1.09 * long_delay, True, long_delay) <= 0
    assert setup_verdict(long_delay, True, long_delay) <= 0
    assert setup_verdict(1.09 * long_delay, False, long_delay) is None
    assert setup_verdict(None, True, long_delay) is None


# ngspice output by hand

def printed(*values):
    return ["qend                =  1.79e+00\n", "nachain_values\n", *values]


def test_printed_values_by_hand():
    where = f"{LABEL}: {WHAT}"
    values = read_printed(printed("dq = 2.9482990000e-10\n", "qend = 1.7999e+00\n"),
                          ["dq", "qend"], where)
    assert values == {"dq": 2.948299e-10, "qend": 1.7999}

    values = read_printed(printed("Warning from checkvalid: vector dq is not available\n",
                                  "qend = 1.7999e+00\n"), ["dq", "qend"], where, ("dq",))
    assert values == {"dq": None, "qend": 1.7999}

    lines = ["dq = 2.9e-10\n", "qend = 1.8\n"]
    for wrong, message in ((lines, "printed values are missing"),
                           (printed(*lines) + printed(), "printed values are missing"),
                           (printed(*lines, "dq = 3e-10\n"), "dq printed twice"),
                           (printed("dq = 2.9e-10\n"), "no value printed for qend")):
        with pytest.raises(SimulationError, match=message) as error:
            read_printed(wrong, ["dq", "qend"], where, ("dq",))
        assert where in str(error.value)


@pytest.mark.parametrize("text", ("1.2.3", "nan", "inf", "1e999", "2.9e-10V", "-"))
def test_garbled_number(text):
    where = f"{LABEL}: {WHAT}"
    with pytest.raises(SimulationError) as error:
        read_printed(printed(f"dq = {text}\n", "qend = 1.8\n"), ["dq", "qend"], where)
    assert where in str(error.value) and repr(text) in str(error.value)


MEASURE_FAILED = (
    "Error: measure  dq  trig(TARG) : out of interval\n",
    " meas tran dq trig v(d) val=0.9 rise=1 targ v(q) val=0.9 rise=1 failed!\n",
)
TIMESTEP = (
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: "
    "trouble with node \"q\"\n",
    "tran simulation(s) aborted\n",
)


def test_failure_lines_by_hand():
    ordinary = ["ngspice 12 -> meas tran dq trig v(d) val=0.9 rise=1\n",
                "qend                =  1.79e+00\n", "No. of Data Rows : 554\n"]
    assert failures(ordinary) == []
    assert failures(ordinary + list(TIMESTEP)) == [line.strip() for line in TIMESTEP]
    assert failures(MEASURE_FAILED) == [line.strip() for line in MEASURE_FAILED]
    assert failures(MEASURE_FAILED, ("dq",)) == []
    assert failures(MEASURE_FAILED, ("qend",)) == [line.strip() for line in MEASURE_FAILED]

    qend_failed = [line.replace("dq", "qend") for line in MEASURE_FAILED]
    assert failures(MEASURE_FAILED + tuple(qend_failed), ("dq",)) == [
        line.strip() for line in qend_failed]


# A stand-in ngspice

MEASURES = {
    "dq": "meas tran dq trig v(d) val=0.9 rise=1 targ v(q) val=0.9 rise=1",
    "qend": "meas tran qend find v(q) at=5e-09",
}
PRINTS = {"print dq": "dq = 2.9482990000e-10\n", "print qend": "qend = 1.8000000000e+00\n"}


def transient(folder, optional=("dq",)):
    with Session("* stand-in\n.end\n", folder / "run", LABEL) as session:
        return session.transient({"tsetup": 1.2345e-10}, 10e-12, 5e-9, MEASURES, WHAT, optional)


def test_stand_in_gives_values(tmp_path, stand_in_ngspice):
    stand_in_ngspice(PRINTS)
    assert transient(tmp_path) == {"dq": 2.948299e-10, "qend": 1.8}
    assert "nachain_values" in (tmp_path / "run" / "ngspice.log").read_text()


def test_ngspice_that_exits_at_once(tmp_path, stand_in_ngspice):
    stand_in_ngspice({}, "#!/bin/sh\nexit 0\n")
    with pytest.raises(SimulationError, match=re.escape(f"{LABEL}: ngspice ended")) as error:
        Session("* stand-in\n.end\n", tmp_path / "run", LABEL)
    assert "the deck" in str(error.value)


@pytest.mark.parametrize("replies", (
    {"tran": None},
    {"meas tran qend": "Error: measure  qend  : out of interval\n"},
    {"print dq": "dq = 1.2.3\n"},
    {"print qend": "qend = nan\n"},
    {"tran": "".join(TIMESTEP)},
    {"print qend": "Warning from checkvalid: vector qend is not available\n"},
), ids=("ends", "measure_failed", "garbled", "not_finite", "timestep", "no_value"))
def test_failed_runs_give_no_number(tmp_path, stand_in_ngspice, replies):
    stand_in_ngspice(PRINTS | replies)
    with pytest.raises(SimulationError) as error:
        transient(tmp_path)
    assert str(error.value).startswith(f"{LABEL}: ")
    assert WHAT in str(error.value)


def test_optional_measure_may_fail(tmp_path, stand_in_ngspice):
    dq_failed = "".join(MEASURE_FAILED)
    dq_missing = "Warning from checkvalid: vector dq is not available or has zero length.\n"
    stand_in_ngspice(PRINTS | {"meas tran dq": dq_failed, "print dq": dq_missing})
    assert transient(tmp_path) == {"dq": None, "qend": 1.8}

    # The same failure of a measure that is not optional
    with pytest.raises(SimulationError, match="dq"):
        transient(tmp_path, optional=())


def test_other_measure_fails_beside_an_optional_one(tmp_path, stand_in_ngspice):
    qend_failed = "Error: measure  qend  find : out of interval\n"
    stand_in_ngspice(PRINTS | {"meas tran dq": "".join(MEASURE_FAILED),
                               "meas tran qend": qend_failed})
    with pytest.raises(SimulationError, match="qend") as error:
        transient(tmp_path)
    assert str(error.value).startswith(f"{LABEL}: {WHAT}: ")


# Corners

def fake_kit(root, library):
    """A kit holding only the combined library and the files it names."""
    combined = root / "sky130A" / "libs.tech" / "combined"
    for name in ("continuous/models_fet.spice", "corners/tt.spice", "corners/ss.spice"):
        (combined / name).parent.mkdir(parents=True, exist_ok=True)
        (combined / name).write_text("* models\n")
    (combined / "sky130.lib.spice").write_text(library)
    return combined


LIBRARY = """* combined models
.lib ss
.param corner_factor=2
.include continuous/models_fet.spice
.include corners/ss.spice
.endl ss

.lib tt
.param MC_MM_SWITCH=0
.param corner_factor=1

* Include the model files
.include continuous/models_fet.spice
.include "corners/tt.spice"
.endl tt
"""


def test_header_from_a_fake_kit(tmp_path, monkeypatch):
    combined = fake_kit(tmp_path, LIBRARY)
    expected = (".param MC_MM_SWITCH=0\n"
                ".param corner_factor=1\n"
                f'.include "{combined}/continuous/models_fet.spice"\n'
                f'.include "{combined}/corners/tt.spice"\n'
                ".temp 25\n")
    assert header(corner("tt_025C_1v80"), tmp_path) == expected

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert header(corner("tt_025C_1v80")) == expected
    assert header(corner("ss_100C_1v60")).endswith('corners/ss.spice"\n.temp 100\n')


def test_header_paths_are_absolute_from_a_relative_kit(tmp_path, monkeypatch):
    fake_kit(tmp_path / "kit", LIBRARY)
    monkeypatch.chdir(tmp_path)
    included = [shlex.split(line)[1] for line in header(corner("tt_025C_1v80"), "kit").splitlines()
                if line.startswith(".include")]
    assert included and all(Path(path).is_absolute() for path in included)


def test_header_paths_with_a_space(tmp_path):
    fake_kit(tmp_path / "my kit", LIBRARY)
    included = [shlex.split(line)[1]
                for line in header(corner("tt_025C_1v80"), tmp_path / "my kit").splitlines()
                if line.startswith(".include")]
    assert included and all(Path(path).is_file() for path in included)


def test_corner_errors(tmp_path, monkeypatch):
    tt = corner("tt_025C_1v80")
    with pytest.raises(CornerError, match="unknown corner 'nokit_025C_1v80'"):
        corner("nokit_025C_1v80")

    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CornerError, match="PDK_ROOT is not set"):
        header(tt)
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(CornerError, match="PDK_ROOT is not set"):
        header(tt)
    with pytest.raises(CornerError, match="cannot read the models"):
        header(tt, tmp_path / "nokit")

    cases = (
        (LIBRARY.replace("tt", "nokit"), "no section .lib tt"),
        (LIBRARY.replace("corners/tt.spice", "corners/nokit.spice"), "nokit.spice, which does not exist"),
        (re.sub(r"^\.include.*\n", "", LIBRARY, flags=re.M), "includes no model file"),
    )
    for number, (library, message) in enumerate(cases):
        fake_kit(tmp_path / str(number), library)
        with pytest.raises(CornerError, match=message):
            header(tt, tmp_path / str(number))


# One real run

def kit_netlist(folder):
    """The kit's schematic netlist of the latch, copied with its ports checked."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    library = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    match = re.search(rf"^\.subckt {CELL} (.*?)\n.*?^\.ends\b.*?\n", library.read_text(),
                      re.M | re.S | re.I)
    assert match, f"{library} has no subcircuit {CELL}"
    assert tuple(match.group(1).split()) == PORTS
    netlist = folder / f"{CELL}.spice"
    netlist.write_text(match.group(0))
    return netlist


def test_setup_point_of_the_kit_latch(tmp_path):
    search = SetupSearch(corner("tt_025C_1v80"), kit_netlist(tmp_path), CELL, tmp_path / "run")
    try:
        point = search.point(0.5e-9, 0.5e-9)
    finally:
        search.close()
    assert -1e-9 < point.setup < 2e-9
    assert point.long_delay > 0
    assert point.transients <= 30
    assert (tmp_path / "run" / "ngspice.log").is_file()


def test_first_step_on_the_kit_latch(tmp_path, capsys):
    netlist = kit_netlist(tmp_path)
    arguments = ["--corner", "tt_025C_1v80", "--out-dir", str(tmp_path / "out")]
    assert first_step.main([str(netlist)] + arguments) == 0
    assert re.search(r"setup point: -?\d+\.\d ps", capsys.readouterr().out)

    assert first_step.main([str(tmp_path / "missing.spice")] + arguments) == 1
    assert "no such netlist" in capsys.readouterr().err
    assert first_step.main([str(netlist), "--corner", "nokit_025C_1v80"]) == 1
    assert "unknown corner" in capsys.readouterr().err

"""Strikes after writes at the Liberty's constraints, run by signoff at each corner.

A hardened latch is hard only when every storage node holds the value, and a
TMR latch that one write leaves with two latches right upsets at a plain
latch's charge. Each case writes or holds a value at a setup, hold or GATE
pulse width of the committed Liberty, 5% past it on the safe side, with Q
loaded as the characteriser loads it. Two nanoseconds after the last edge,
each node that a transmission gate writes is struck at the specification's
bound in the sense that would flip it, and the figure is the number of
strikes that leave Q wrong 2 ns later. All runs of one cell at one corner
share one ngspice session.
"""

import argparse
import json
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from ..char.corners import CornerError, corner as named_corner
from ..char.latch import LEAD, STORAGE, ramp
from ..char.latch import STEP as WRITE_STEP
from ..char.ngspice import Session, SimulationError
from ..char.read_liberty import LibertyError, read, table
from ..char.seq import FAST, SETTLE, WRITE
from . import BenchError, positive, require, settings
from .seu import (HARDENED_FIRST, PRINT_STEP, STEP, TAIL, WINDOW, _parameter, check_delivered,
                  header_file, netlist_file, right, struck_text)
from .seu import node as probe

# Share of a constraint added on its safe side
MARGIN = 0.05

# Points of the GATE and D sources; shorter waveforms are padded
GATE_POINTS = 7
D_POINTS = 3

LIBERTY = "lib/nachain__{corner}.lib"

# Struck nodes, those that the transmission gates write. A TMR latch copy is
# struck once, because a strike that flips its M node also flips its R node.
STRUCK = {"nachain_dicelat_1": ("X1", "X2", "X3", "X4"), "nachain_tmrlat_1": ("M1", "M2", "M3")}


@dataclass(frozen=True)
class Case:
    kind: str
    value: int
    gate_slew: float
    d_slew: float
    liberty: float
    edge: str = ""

    @property
    def applied(self):
        """The constraint 5% past the Liberty's value, on the side that passes."""
        return self.liberty + MARGIN * abs(self.liberty)

    @property
    def name(self):
        if self.kind == "pulse":
            return (f"GATE pulse writing {self.value} over {1 - self.value}, "
                    f"GATE slew {self.gate_slew * 1e9:g} ns")
        return (f"{self.kind} of D {'rising' if self.edge == 'rise' else 'falling'}, "
                f"GATE slew {self.gate_slew * 1e9:g} ns, D slew {self.d_slew * 1e9:g} ns")


@dataclass(frozen=True)
class Tables:
    gate_slews: tuple
    d_slews: tuple
    pulse: dict
    setup: dict
    hold: dict
    load: float


# Liberty

def _one(groups, what):
    if len(groups) != 1:
        raise BenchError(f"{what}: {len(groups)} groups where one is needed")
    return groups[0]


def _timing(pin, related, timing_type, where):
    return _one([timing for timing in pin.subgroups("timing")
                 if timing.attribute("related_pin") == related
                 and timing.attribute("timing_type") == timing_type],
                f"{where}, {timing_type} of {related}")


def liberty_tables(text, path, cell):
    """The cell's constraint tables and the characteriser's Q load, in seconds and farads.

    The load is the middle load of the D to Q table, as the characteriser
    loads Q in its constraint runs.
    """
    try:
        top = read(text, path)
        found = _one([group for group in top.subgroups("cell") if group.name == cell],
                     f"{path}, cell {cell}")
        pins = {pin.name: pin for pin in found.subgroups("pin")}
        if missing := [pin for pin in ("D", "GATE", "Q") if pin not in pins]:
            raise BenchError(f"{path}, cell {cell}: no pin {', '.join(missing)}")
        where = f"{path}, cell {cell}"

        # Q load
        d_to_q = _timing(pins["Q"], "D", "combinational", f"{where}, pin Q")
        loads = table(_one(d_to_q.subgroups("cell_rise"), f"{where}, D to Q cell_rise"))[1]
        if not loads:
            raise BenchError(f"{where}: the D to Q table has no loads")
        load = loads[len(loads) // 2] * 1e-12

        # Pulse width
        width = _timing(pins["GATE"], "GATE", "min_pulse_width", f"{where}, pin GATE")
        gate_slews, _, rows = table(_one(width.subgroups("rise_constraint"),
                                         f"{where}, min_pulse_width"))
        if len(rows) != 1 or len(rows[0]) != len(gate_slews):
            raise BenchError(f"{where}: min_pulse_width has {len(rows)} rows for "
                             f"{len(gate_slews)} slews")
        pulse = {i: value * 1e-9 for i, value in enumerate(rows[0])}

        # Setup and hold, index_1 GATE's slew and index_2 D's
        constraints = {}
        d_slews = None
        for timing_type in ("setup_falling", "hold_falling"):
            timing = _timing(pins["D"], "GATE", timing_type, f"{where}, pin D")
            values = {}
            for kind, edge in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
                index_1, index_2, rows = table(_one(timing.subgroups(kind),
                                                    f"{where}, {timing_type} {kind}"))
                if index_1 != gate_slews or index_2 is None:
                    raise BenchError(f"{where}: {timing_type} {kind} is not indexed by "
                                     f"min_pulse_width's GATE slews and D's slews")
                if d_slews is not None and index_2 != d_slews:
                    raise BenchError(f"{where}: {timing_type} {kind} has other D slews")
                d_slews = index_2
                if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
                    raise BenchError(f"{where}: {timing_type} {kind} is not "
                                     f"{len(index_1)} by {len(index_2)}")
                for i, row in enumerate(rows):
                    for j, value in enumerate(row):
                        values[(edge, i, j)] = value * 1e-9
            constraints[timing_type] = values
    except LibertyError as error:
        raise BenchError(str(error)) from None
    except ValueError as error:
        raise BenchError(f"{path}, cell {cell}: {error}") from None

    return Tables(tuple(slew * 1e-9 for slew in gate_slews), tuple(slew * 1e-9 for slew in d_slews),
                  pulse, constraints["setup_falling"], constraints["hold_falling"], load)


def cases(tables):
    """Every pulse width, setup and hold of the tables, in a fixed order."""
    found = [Case("pulse", value, slew, 0.0, tables.pulse[i])
             for i, slew in enumerate(tables.gate_slews) for value in (1, 0)]
    for kind, values in (("setup", tables.setup), ("hold", tables.hold)):
        for edge in ("rise", "fall"):
            for i, gate_slew in enumerate(tables.gate_slews):
                for j, d_slew in enumerate(tables.d_slews):
                    # Setup stores D's new value, and hold keeps its old one
                    value = int((edge == "rise") == (kind == "setup"))
                    found.append(Case(kind, value, gate_slew, d_slew, values[(edge, i, j)], edge))
    return found


# Waveforms

def waveforms(case):
    """GATE and D as (seconds, share of VDD) points, and the strike time in seconds."""
    gate_ramp, d_ramp = ramp(case.gate_slew), ramp(case.d_slew)
    if case.kind == "pulse":
        width = case.applied
        if width <= 2 * gate_ramp:
            raise BenchError(f"{case.name}: the width {width * 1e9:.4g} ns is no longer than "
                             f"its ramps")

        # The old value is written first with a long pulse, then D moves
        start = WRITE + 1.5e-9 + gate_ramp
        gate = [(0, 1), (WRITE, 1), (WRITE + FAST, 0), (start - gate_ramp, 0),
                (start + gate_ramp, 1), (start + width - gate_ramp, 1),
                (start + width + gate_ramp, 0)]
        move = WRITE + 0.5e-9
        d = [(0, 1 - case.value), (move, 1 - case.value), (move + FAST, case.value)]
        return gate, d, start + width + gate_ramp + SETTLE

    # GATE is high from the start, so the latch holds D's first level
    old = 0 if case.edge == "rise" else 1
    if case.kind == "hold":
        gate_fall = WRITE + gate_ramp + max(0.0, -case.applied) + d_ramp
        d_move = gate_fall + case.applied
    else:
        d_move = LEAD + d_ramp + gate_ramp + max(0.0, -case.applied)
        gate_fall = d_move + case.applied
    gate = [(0, 1), (gate_fall - gate_ramp, 1), (gate_fall + gate_ramp, 0)]
    d = [(0, old), (d_move - d_ramp, old), (d_move + d_ramp, 1 - old)]
    return gate, d, max(gate_fall + gate_ramp, d_move + d_ramp) + SETTLE


def padded(points, count, vdd):
    """A source's points in volts, its last level repeated a nanosecond apart up to count."""
    points = list(points)
    while len(points) < count:
        points.append((points[-1][0] + 1e-9, points[-1][1]))
    if len(points) > count:
        raise BenchError(f"{len(points)} points where the source has {count}")
    return [(time, share * vdd) for time, share in points]


def deck_text(cell, corner, vdd, header, netlist, nets, load):
    """A deck whose parameters set the waveforms, the load and the strike."""
    def source(name, node, prefix, count):
        points = " ".join(f"{{{prefix}t{k}}} {{{prefix}v{k}}}" for k in range(count))
        return f"v{name} {node} 0 pwl({points})"

    parameters = [f"{prefix}{kind}{k}=0" for prefix, count in (("g", GATE_POINTS),
                                                               ("d", D_POINTS))
                  for k in range(count) for kind in "tv"]
    for index, kinds in enumerate(nets.values()):
        parameters += [f"{_parameter(index, sense)}=0" for sense in kinds]
    return "\n".join([
        f"* strikes after constrained writes of {cell} at {corner}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param tstrike=1e-9 load={load!r}",
        *(f".param {parameter}" for parameter in parameters),
        "vvgnd vgnd 0 0",
        "vvnb vnb 0 0",
        f"vvpb vpb 0 {vdd!r}",
        f"vvpwr vpwr 0 {vdd!r}",
        source("gate", "gate", "g", GATE_POINTS),
        source("d", "d", "d", D_POINTS),
        "cload q 0 {load}",
        f"xdut d gate vgnd vnb vpb vpwr q {cell}",

        # The write runs at the characteriser's step. From the strike on, this
        # source's corners hold the step to the SEU bench's 2 ps at most.
        f"vgrid grid 0 pulse(0 1 {{tstrike}} {STEP!r} {STEP!r} 0 {2 * STEP!r})",
        "rgrid grid 0 1k",
        ".end",
    ]) + "\n"


# Verdicts

def intended(follows, value):
    """The level a storage node holds when the latch holds value."""
    return value if follows else 1 - value


def flipping_sense(level):
    """The diffusion whose strike moves a node away from level: n pulls a 1 down."""
    return "n" if level else "p"


@dataclass(frozen=True)
class Strike:
    case: str
    net: str
    sense: str
    charge_fc: float
    q_before: float
    q_after: float
    unwritten: tuple
    upset: bool


def judge(values, case, node, sense, storage, vdd, charge, where):
    """A Strike from one run's measures, after the check of the delivered charge."""
    check_delivered(values["delivered"], charge, where)
    unwritten = tuple(name for name, follows in storage.items()
                      if not right(values[f"{name.lower()}_before"],
                                   intended(follows, case.value), vdd))
    return Strike(case.name, node, sense, charge, values["q_before"], values["q_after"],
                  unwritten, not right(values["q_after"], case.value, vdd))


class Bench:
    """One latch at one corner in one ngspice session."""

    def __init__(self, netlist, corner, vdd, header, folder, load):
        self.netlist, self.corner, self.vdd = netlist, corner, vdd
        if netlist.name not in STRUCK:
            raise BenchError(f"{netlist.name} has no storage nodes known to the bench; it "
                             f"knows {', '.join(STRUCK)}")
        self.storage = STORAGE[netlist.name]
        self.nets = {}
        for name in STRUCK[netlist.name]:
            kinds = netlist.kinds.get(name.lower())
            if not kinds:
                raise BenchError(f"{netlist.name}: the storage node {name} has no diffusion")
            self.nets[name.lower()] = kinds
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        struck = self.folder / "struck.spice"
        struck.write_text(struck_text(netlist, self.nets))
        self.index = {net: index for index, net in enumerate(self.nets)}
        deck = deck_text(netlist.name, corner, vdd, Path(header).resolve(), struck.resolve(),
                         self.nets, load)
        try:
            self.session = Session(deck, self.folder, f"{netlist.name} at {corner}")
        except SimulationError as error:
            raise BenchError(str(error)) from None
        self.previous = None

    def close(self):
        self.session.close()

    def strike(self, case, node, sense, charge):
        where = f"{self.netlist.name} at {self.corner}, {case.name}, {node.upper()} " \
                f"({sense} diffusion), {charge:g} fC"
        gate, d, strike = waveforms(case)
        parameters = {}
        for prefix, points, count in (("g", gate, GATE_POINTS), ("d", d, D_POINTS)):
            for k, (moment, volts) in enumerate(padded(points, count, self.vdd)):
                parameters[f"{prefix}t{k}"] = moment
                parameters[f"{prefix}v{k}"] = volts
        parameter = _parameter(self.index[node], sense)
        if self.previous is not None and self.previous != parameter:
            parameters[self.previous] = 0
        parameters[parameter] = float(charge)
        parameters["tstrike"] = strike
        self.previous = parameter

        end = strike + WINDOW
        sense_source = f"v.xdut.v_strike_{self.index[node]}_{sense}"
        measures = {
            "q_before": f"meas tran q_before find v(q) at={strike - PRINT_STEP!r}",
            "q_after": f"meas tran q_after find v(q) at={end!r}",
            "delivered": f"meas tran delivered integ i({sense_source}) from=0 to={end!r}",
        }
        for name in self.storage:
            key = f"{name.lower()}_before"
            measures[key] = f"meas tran {key} find {probe(name.lower())} at={strike - PRINT_STEP!r}"
        try:
            values = self.session.transient(parameters, WRITE_STEP, end + TAIL, measures, where,
                                            maximum=WRITE_STEP)
            self.session.run(["destroy all"], where)
        except SimulationError as error:
            raise BenchError(str(error)) from None
        return judge(values, case, node, sense, self.storage, self.vdd, charge, where)


def run(netlist, corner, vdd, header, folder, tables, charge=HARDENED_FIRST):
    """Every case and storage node of one latch at one corner. Returns a dict."""
    started = time.monotonic()
    bench = Bench(netlist, corner, vdd, header, folder, tables.load)
    planned = cases(tables)
    strikes = []
    try:
        for case in planned:
            for name in STRUCK[netlist.name]:
                sense = flipping_sense(intended(bench.storage[name], case.value))
                if sense not in bench.nets[name.lower()]:
                    continue
                strikes.append(bench.strike(case, name.lower(), sense, charge))
    finally:
        bench.close()

    upsets = [strike for strike in strikes if strike.upset]
    partial = sorted({strike.case for strike in strikes if strike.unwritten})
    return {
        "cell": netlist.name,
        "corner": corner,
        "vdd": vdd,
        "charge_fc": charge,
        "load_pf": tables.load * 1e12,
        "margin": MARGIN,
        "cases": len(planned),
        "upsets": len(upsets),
        "partial_writes": len(partial),
        "strikes": [asdict(strike) for strike in strikes],
        "transients": bench.session.transients,
        "seconds": round(time.monotonic() - started, 1),
    }


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m nachain.bench.constraint_seu",
        description="Write a hardened latch at each constraint of its Liberty, strike each "
                    "storage node and count the strikes that upset Q.")
    parser.add_argument("--netlist", help="the cell's netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="models and temperature to include (default "
                        "$SIGNOFF_HEADER, or the kit's models of the named corner)")
    parser.add_argument("--corner", help="the corner's name (default $SIGNOFF_CORNER)")
    parser.add_argument("--vdd", help="supply in volts (default $SIGNOFF_VDD, or the named "
                        "corner's)")
    parser.add_argument("--out-dir", help="folder for the deck, logs and constraint_seu.json "
                        "(default $SIGNOFF_DIR)")
    parser.add_argument("--liberty", help=f"the Liberty file (default {LIBERTY})")
    arguments = parser.parse_args(argv)

    given = settings(arguments)
    cell, corner = "cell not read", given["corner"] or "no corner"

    try:
        require(given, ("netlist", "corner", "out_dir"))
        vdd = positive(given["vdd"], "VDD") if given["vdd"] else named_corner(corner).vdd
        netlist = netlist_file(given["netlist"])
        cell = netlist.name

        liberty = Path(arguments.liberty or LIBERTY.format(corner=corner))
        try:
            liberty_text = liberty.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise BenchError(f"cannot read the Liberty {liberty}: {error}") from None
        tables = liberty_tables(liberty_text, str(liberty), cell)

        folder = Path(given["out_dir"])
        folder.mkdir(parents=True, exist_ok=True)
        header = header_file(folder, given["header"], corner)

        result = run(netlist, corner, vdd, header, folder, tables)
    except (BenchError, CornerError, OSError) as error:
        print(f"constraint seu bench: {cell} at {corner}: {error}", file=sys.stderr)
        return 1

    (folder / "constraint_seu.json").write_text(json.dumps(result, indent=1) + "\n")

    # Figures
    print(f"upsets = {result['upsets']}")
    print(f"partial_writes = {result['partial_writes']}")
    print(f"transients = {result['transients']}")
    for strike in result["strikes"]:
        if strike["upset"]:
            print(f"# upset: {strike['case']}, {strike['net'].upper()} ({strike['sense']} "
                  f"diffusion), unwritten before the strike: "
                  f"{', '.join(strike['unwritten']) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

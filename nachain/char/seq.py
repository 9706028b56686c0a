"""Arcs and constraints of a positive latch: D GATE VGND VNB VPB VPWR Q, Q = D while GATE is high.

Each kind of run has its own deck and ngspice session: D to Q while GATE is
high, GATE rising to Q, setup and hold of D on the falling edge of GATE, the
least GATE high pulse, pin capacitance and leakage. Every transient starts
with GATE high or writes the old value first, so the latch starts from a
known state. Constraints are searched by bracket and secant (search.py), each
grid point bracketed from its neighbour's result. Where the latch's storage
nodes are given, a setup, hold or pulse-width run passes only when Q and
every storage node end at the right value.
"""

import time
from dataclasses import dataclass, field

from .comb import SETTLE_PER_PF, supply_energy, timing_measures
from .corners import header
from .latch import (BRACKET_STEP, LIMIT, PORTS, STEP, TAIL, TOLERANCE, SetupSearch, ramp,
                    storage_measures, written)
from .ngspice import VALUES, Session, read_printed
from .search import SearchError, bracket, secant

WRITE = 1e-9
SETTLE = 2e-9
GLITCH = 0.10
FAST = 20e-12
# Flat top of the shortest GATE pulse, so that its ramps never share a point
STEP_PULSE = 1e-12


@dataclass
class LatchResult:
    cell: str
    corner: object
    slews: tuple
    loads: tuple
    constraint_slews: tuple
    d_to_q: dict = field(default_factory=dict)
    gate_to_q: dict = field(default_factory=dict)
    setup: dict = field(default_factory=dict)
    hold: dict = field(default_factory=dict)
    pulse: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    transients: int = 0


def _supplies(vdd):
    return ["vvgnd vgnd 0 0", "vvnb vnb 0 0", f"vvpb vpb 0 {vdd!r}", f"vvpwr vpwr 0 {vdd!r}"]


def _deck(corner, netlist, cell, parameters, sources, title):
    lines = [f"* {title} of {cell} at {corner.name}", header(corner).rstrip("\n"),
             f'.include "{netlist}"',
             ".param " + " ".join(f"{name}={value!r}" for name, value in parameters.items())]
    lines += _supplies(corner.vdd) + sources
    lines += ["cload q 0 {load}", f"xdut {' '.join(port.lower() for port in PORTS)} {cell}",
              ".end"]
    return "\n".join(lines) + "\n"


def _levels(rising):
    return (0, 1) if rising else (1, 0)


def _timing(session, vdd, stop, parameters, trigger, trigger_edge, rising_out, what,
            charge_from):
    measures = timing_measures(vdd, trigger, trigger_edge, "q", _edge(rising_out), charge_from,
                               stop)
    return session.transient(parameters, STEP, stop + TAIL, measures, what)


def _edge(rising):
    return "rise" if rising else "fall"


def _energy(values, vdd, load, rising_out, leak, duration):
    return supply_energy(values["charge"], vdd, load, _edge(rising_out), leak, duration)


def d_to_q(corner, netlist, cell, slews, loads, leakage, folder):
    """D to Q while GATE is high, both edges, over slews and loads."""
    vdd = corner.vdd
    sources = [f"vgate gate 0 {vdd!r}",
               f"vd d 0 pwl(0 {{d0 * {vdd!r}}} {{td - sd / 1.2}} {{d0 * {vdd!r}}} "
               f"{{td + sd / 1.2}} {{d1 * {vdd!r}}})"]
    parameters = {"d0": 0, "d1": 1, "td": 1e-9, "sd": 1e-10, "load": 1e-15}
    tables = {}
    with Session(_deck(corner, netlist, cell, parameters, sources, "D to Q"), folder,
                 f"{cell} at {corner.name}, D to Q") as session:
        for rising in (True, False):
            d0, d1 = _levels(rising)
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    start = WRITE
                    td = start + ramp(slew)
                    stop = td + ramp(slew) + SETTLE + load * 1e12 * SETTLE_PER_PF
                    values = _timing(session, vdd, stop,
                                     {"d0": d0, "d1": d1, "td": td, "sd": slew, "load": load},
                                     "d", "rise" if rising else "fall", rising,
                                     f"D {'rising' if rising else 'falling'} at slew "
                                     f"{slew:.4g} s, load {load:.4g} F", start)
                    leak = leakage["D&GATE&Q" if rising else "!D&GATE&!Q"]
                    tables[("rise" if rising else "fall", i, j)] = (
                        values["delay"], values["transition"],
                        _energy(values, vdd, load, rising, leak, stop - start))
        return tables, session.transients


def gate_to_q(corner, netlist, cell, slews, loads, leakage, folder):
    """GATE rising to Q, with D already at the new value, both Q edges."""
    vdd = corner.vdd
    sources = [
        f"vgate gate 0 pwl(0 {vdd!r} {{tw}} {vdd!r} {{tw + {FAST!r}}} 0 "
        f"{{tg - sg / 1.2}} 0 {{tg + sg / 1.2}} {vdd!r})",
        f"vd d 0 pwl(0 {{d0 * {vdd!r}}} {{tw + 0.5e-9}} {{d0 * {vdd!r}}} "
        f"{{tw + 0.5e-9 + {FAST!r}}} {{d1 * {vdd!r}}})"]
    parameters = {"d0": 0, "d1": 1, "tw": 1e-9, "tg": 3e-9, "sg": 1e-10, "load": 1e-15}
    tables = {}
    with Session(_deck(corner, netlist, cell, parameters, sources, "GATE to Q"), folder,
                 f"{cell} at {corner.name}, GATE to Q") as session:
        for rising in (True, False):
            d0, d1 = _levels(rising)
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    tw = WRITE
                    tg = tw + 1.5e-9 + ramp(slew)
                    stop = tg + ramp(slew) + SETTLE + load * 1e12 * SETTLE_PER_PF
                    values = _timing(session, vdd, stop,
                                     {"d0": d0, "d1": d1, "tw": tw, "tg": tg, "sg": slew,
                                      "load": load},
                                     "gate", "rise", rising,
                                     f"GATE rising to Q {'rising' if rising else 'falling'} at "
                                     f"slew {slew:.4g} s, load {load:.4g} F", tg - ramp(slew))
                    leak = leakage["D&GATE&Q" if rising else "!D&GATE&!Q"]
                    tables[("rise" if rising else "fall", i, j)] = (
                        values["delay"], values["transition"],
                        _energy(values, vdd, load, rising, leak, stop - tg + ramp(slew)))
        return tables, session.transients


def setup_table(corner, netlist, cell, slews, load, folder, storage=None):
    """Setup of D rising and falling on GATE falling: {(edge, gate index, d index): s}."""
    found = {}
    transients = 0
    for rising in (True, False):
        search = SetupSearch(corner, netlist, cell, f"{folder}.{'rise' if rising else 'fall'}",
                             rising=rising, load=load, storage=storage)
        try:
            start = None
            for i, gate_slew in enumerate(slews):
                for j, d_slew in enumerate(slews):
                    try:
                        point = search.point(d_slew, gate_slew, start)
                    except SearchError as error:
                        raise SearchError(f"{search.session.label}, GATE slew {gate_slew:.4g} "
                                          f"s, D slew {d_slew:.4g} s: {error}") from None
                    found[("rise" if rising else "fall", i, j)] = point.setup
                    start = point.setup
            transients += search.session.transients
        finally:
            search.close()
    return found, transients


def hold_verdict(extreme, end, kept, vdd):
    """Q's glitch over the swing less 10%: at most 0 passes, None when the value is lost.

    A hold run has no D to Q delay, because Q keeps its value, so a point
    passes when Q ends at the kept value and its glitch stays below 10% of
    the swing (design review P4).
    """
    if abs(end - kept) > GLITCH * vdd:
        return None
    return abs(extreme - kept) / vdd - GLITCH


class HoldSearch:
    """Hold of D on GATE falling: D leaves the stored value hold seconds after GATE falls."""

    def __init__(self, corner, netlist, cell, folder, rising, load, storage=None):
        vdd = corner.vdd
        self.corner = corner
        self.rising = rising
        self.storage = storage
        sources = [f"vgate gate 0 pwl(0 {vdd!r} {{tg - sg / 1.2}} {vdd!r} {{tg + sg / 1.2}} 0)",
                   f"vd d 0 pwl(0 {{d0 * {vdd!r}}} {{td - sd / 1.2}} {{d0 * {vdd!r}}} "
                   f"{{td + sd / 1.2}} {{d1 * {vdd!r}}})"]
        d0, d1 = _levels(rising)
        parameters = {"d0": d0, "d1": d1, "td": 3e-9, "tg": 2e-9, "sd": 1e-10, "sg": 1e-10,
                      "load": load}
        self.session = Session(_deck(corner, netlist, cell, parameters, sources, "hold"), folder,
                               f"{cell} at {corner.name}, hold of D "
                               f"{'rising' if rising else 'falling'}")
        self.kept = d0

    def verdict(self, hold, d_slew, gate_slew):
        """Glitch over the swing less 10%, or None when Q or a storage node loses the value."""
        vdd = self.corner.vdd
        tg = WRITE + ramp(gate_slew) + max(0.0, -hold) + ramp(d_slew)
        td = tg + hold
        stop = max(tg + ramp(gate_slew), td + ramp(d_slew)) + SETTLE

        # With a negative hold D moves before GATE has fallen, and Q's glitch
        # can start as soon as D does
        begin = min(tg, td - ramp(d_slew))
        worst = "max" if self.kept == 0 else "min"
        measures = {"extreme": f"meas tran extreme {worst} v(q) from={begin!r} to={stop!r}",
                    "qend": f"meas tran qend find v(q) at={stop!r}"}
        measures |= storage_measures(self.storage, stop)
        values = self.session.transient({"tg": tg, "td": td, "sd": d_slew, "sg": gate_slew},
                                        STEP, stop + TAIL, measures, f"hold {hold:.4e} s")
        if not written(values, self.storage, self.kept, vdd):
            return None
        return hold_verdict(values["extreme"], values["qend"], self.kept * vdd, vdd)

    def close(self):
        self.session.close()


def hold_table(corner, netlist, cell, slews, load, folder, storage=None):
    found = {}
    transients = 0
    for rising in (True, False):
        search = HoldSearch(corner, netlist, cell, f"{folder}.{'rise' if rising else 'fall'}",
                            rising, load, storage)
        try:
            start = 0.0
            for i, gate_slew in enumerate(slews):
                for j, d_slew in enumerate(slews):
                    function = lambda hold, d=d_slew, g=gate_slew: search.verdict(hold, d, g)
                    try:
                        passing, failing, count = bracket(function, start, BRACKET_STEP, LIMIT)
                        hold, count = secant(function, passing, failing, TOLERANCE, LIMIT,
                                             count)
                    except SearchError as error:
                        raise SearchError(f"{search.session.label}, GATE slew {gate_slew:.4g} s, "
                                          f"D slew {d_slew:.4g} s: {error}") from None
                    found[("rise" if rising else "fall", i, j)] = hold
                    start = hold
            transients += search.session.transients
        finally:
            search.close()
    return found, transients


def pulse_table(corner, netlist, cell, slews, load, folder, storage=None):
    """Least GATE high pulse, 50% to 50%, that writes either value over Q and every storage node."""
    vdd = corner.vdd
    sources = [
        f"vgate gate 0 pwl(0 {vdd!r} {{tw}} {vdd!r} {{tw + {FAST!r}}} 0 "
        f"{{tr - sg / 1.2}} 0 {{tr + sg / 1.2}} {vdd!r} {{tr + width - sg / 1.2}} {vdd!r} "
        f"{{tr + width + sg / 1.2}} 0)",
        f"vd d 0 pwl(0 {{d0 * {vdd!r}}} {{tw + 0.5e-9}} {{d0 * {vdd!r}}} "
        f"{{tw + 0.5e-9 + {FAST!r}}} {{d1 * {vdd!r}}})"]
    parameters = {"d0": 0, "d1": 1, "tw": WRITE, "tr": 3e-9, "sg": 1e-10, "width": 1e-9,
                  "load": load}
    found = {}
    with Session(_deck(corner, netlist, cell, parameters, sources, "pulse"), folder,
                 f"{cell} at {corner.name}, GATE pulse") as session:
        for i, slew in enumerate(slews):
            widest = 0.0
            for rising in (True, False):
                d0, d1 = _levels(rising)
                tr = WRITE + 1.5e-9 + ramp(slew)

                floor = 2 * ramp(slew) + STEP_PULSE

                def verdict(width, d0=d0, d1=d1, tr=tr, slew=slew, floor=floor):
                    width = max(width, floor)
                    stop = tr + width + ramp(slew) + SETTLE
                    measures = {"qend": f"meas tran qend find v(q) at={stop!r}"}
                    measures |= storage_measures(storage, stop)
                    values = session.transient(
                        {"d0": d0, "d1": d1, "tr": tr, "sg": slew, "width": width},
                        STEP, stop + TAIL, measures, f"GATE pulse {width:.4e} s")
                    if abs(values["qend"] - d1 * vdd) > GLITCH * vdd:
                        return None
                    return -1.0 if written(values, storage, d1, vdd) else None

                # A pulse shorter than its own ramps never reaches the rail, so the
                # search starts at that floor, as the kit's own widths do
                if verdict(floor) is not None:
                    widest = max(widest, floor)
                    continue
                try:
                    passing, failing, count = bracket(verdict, 2 * floor, BRACKET_STEP, LIMIT)
                    width, count = secant(verdict, passing, failing, TOLERANCE, LIMIT, count)
                except SearchError as error:
                    raise SearchError(f"{session.label}, slew {slew:.4g} s: {error}") from None
                widest = max(widest, width)
            found[i] = widest
        return found, session.transients


def capacitance(corner, netlist, cell, slew, folder):
    """Charge over swing of D (GATE high) and GATE (D low), rising and falling."""
    vdd = corner.vdd
    sources = [f"vgate gate 0 pwl(0 {{g0 * {vdd!r}}} 1e-9 {{g0 * {vdd!r}}} "
               f"{{1e-9 + sg / 0.6}} {{g1 * {vdd!r}}})",
               f"vd d 0 pwl(0 {{d0 * {vdd!r}}} 1e-9 {{d0 * {vdd!r}}} "
               f"{{1e-9 + sd / 0.6}} {{d1 * {vdd!r}}})"]
    parameters = {"g0": 1, "g1": 1, "d0": 0, "d1": 1, "sg": slew, "sd": slew, "load": 1e-18}
    found = {}
    with Session(_deck(corner, netlist, cell, parameters, sources, "capacitance"), folder,
                 f"{cell} at {corner.name}, capacitance") as session:
        stop = 1e-9 + slew / 0.6 + SETTLE
        for pin in ("D", "GATE"):
            for rising in (True, False):
                start, end = _levels(rising)
                if pin == "D":
                    levels = {"g0": 1, "g1": 1, "d0": start, "d1": end}
                else:
                    levels = {"g0": start, "g1": end, "d0": 0, "d1": 0}
                values = session.transient(
                    levels, STEP, stop + TAIL,
                    {"charge": f"meas tran charge integ i(v{'d' if pin == 'D' else 'gate'}) "
                               f"from=0.9e-9 to={stop!r}"},
                    f"capacitance of {pin} {'rising' if rising else 'falling'}")
                found[(pin, "rise" if rising else "fall")] = abs(values["charge"]) / vdd
        return found, session.transients


def leakage(corner, netlist, cell, folder, storage=None):
    """Power from every source at the operating point of each D, GATE and Q state.

    With GATE high the state follows D. With GATE low the latch is bistable,
    and an operating point alone settled between the rails on dlxtp_1 and
    with the TMR latch's copies in contention, so each GATE-low state gets
    its own deck whose nodesets put the storage nodes at that state's levels.
    storage maps each storage node to True where it holds Q and False where
    it holds Q's complement; without it the GATE-low states are left out,
    as for a kit cell whose inner net names we do not know. Every state's Q
    must settle within 10% of its rail.
    """
    vdd = corner.vdd
    sources = ["vgate gate 0 {g * %r}" % vdd, "vd d 0 {d * %r}" % vdd]
    drawn = (f"-({vdd!r} * i(vvpwr) + {vdd!r} * i(vvpb) + v(d) * i(vd) + "
             f"v(gate) * i(vgate))")
    states = [(1, 1, 1), (0, 1, 0)]
    if storage:
        states += [(1, 0, 1), (0, 0, 0), (1, 0, 0), (0, 0, 1)]
    found = {}
    for d, gate, q in states:
        when = "&".join(("D" if d else "!D", "GATE" if gate else "!GATE", "Q" if q else "!Q"))
        lines = [_deck(corner, netlist, cell, {"g": gate, "d": d, "load": 1e-18}, sources,
                       "leakage").replace("\n.end\n", "\n")]
        if not gate:
            levels = " ".join(f"v(xdut.{node.lower()})={vdd * (held == bool(q))!r}"
                              for node, held in storage.items())
            lines.append(f".nodeset {levels}")
        deck = "".join(lines) + ".end\n"
        what = f"leakage in state {when}"
        with Session(deck, f"{folder}/{when.replace('&', '_').replace('!', 'not')}",
                     f"{cell} at {corner.name}, leakage") as session:
            printed = session.run(["op", f"let power = {drawn}", "let level = v(q)",
                                   f"echo {VALUES}", "print power", "print level"], what)
            values = read_printed(printed, ["power", "level"], f"{session.label}: {what}")
        if abs(values["level"] - q * vdd) > GLITCH * vdd:
            raise RuntimeError(f"{cell} at {corner.name}: {what}: Q settles at "
                               f"{values['level']:.3f} V")
        found[when] = values["power"]
    return found


def characterise(corner, netlist, cell, slews, loads, constraint_slews, folder, storage=None):
    """Every table of one latch at one corner, each reported on one line as it finishes."""
    result = LatchResult(cell, corner, tuple(slews), tuple(loads), tuple(constraint_slews))
    load = loads[len(loads) // 2]
    steps = (
        ("capacitance", lambda: capacitance(corner, netlist, cell, slews[len(slews) // 2],
                                            f"{folder}/capacitance")),
        ("d_to_q", lambda: d_to_q(corner, netlist, cell, slews, loads, result.leakage,
                                  f"{folder}/d_to_q")),
        ("gate_to_q", lambda: gate_to_q(corner, netlist, cell, slews, loads, result.leakage,
                                        f"{folder}/gate_to_q")),
        ("setup", lambda: setup_table(corner, netlist, cell, constraint_slews, load,
                                      f"{folder}/setup", storage)),
        ("hold", lambda: hold_table(corner, netlist, cell, constraint_slews, load,
                                    f"{folder}/hold", storage)),
        ("pulse", lambda: pulse_table(corner, netlist, cell, constraint_slews, load,
                                      f"{folder}/pulse", storage)),
    )
    result.leakage = leakage(corner, netlist, cell, f"{folder}/leakage", storage)
    for name, step in steps:
        start = time.perf_counter()
        table, used = step()
        setattr(result, name, table)
        result.transients += used
        print(f"{cell} at {corner.name}: {name} table, {used} transients in "
              f"{time.perf_counter() - start:.1f} s", flush=True)
    return result

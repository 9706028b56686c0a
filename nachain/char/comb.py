"""Combinational arcs, pin capacitance, leakage and energy of a cell.

Every arc is taken from an input to the output in every side state that makes
the output follow the input, on the index grid of the kit's counterpart, and
each table entry keeps the slowest side state's delay with its transition and
energy. Inputs are straight ramps whose 20% to 80% time is the index slew.
One ngspice session runs every point of a cell at one corner.
"""

import itertools
import time
from dataclasses import dataclass, field

from .corners import header
from .ngspice import VALUES, Session, read_printed

LEAD = 0.2e-9
STEP = 2e-12
SETTLE = 2e-9
# Settling time per pF of load, a generous bound on the output's RC
SETTLE_PER_PF = 40e-9
TAIL = 100e-12
NO_LOAD = 1e-18


class CharError(RuntimeError):
    """A cell whose arcs cannot be characterised as asked."""


@dataclass
class Arc:
    """One input's arc to the output: tables indexed [slew][load], in seconds and joules."""

    pin: str
    sense: str
    delay: dict = field(default_factory=dict)
    transition: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)
    side: dict = field(default_factory=dict)


@dataclass
class Characterised:
    cell: str
    output: str
    corner: object
    slews: tuple
    loads: tuple
    arcs: list
    capacitance: dict
    leakage: dict
    transients: int


def keep_slowest(arc, key, values, side):
    """Keep a side state's delay, transition and energy where its delay is the slowest yet."""
    if key not in arc.delay or values["delay"] > arc.delay[key]:
        arc.delay[key] = values["delay"]
        arc.transition[key] = values["transition"]
        arc.energy[key] = values["energy"]
        arc.side[key] = side


def sensitising(function, inputs, pin):
    """Side states in which the output follows or opposes pin, with the sense."""
    others = [name for name in inputs if name != pin]
    found = []
    for values in itertools.product((False, True), repeat=len(others)):
        side = dict(zip(others, values))
        low, high = function({**side, pin: False}), function({**side, pin: True})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    senses = {sense for _, sense in found}
    if not found:
        raise CharError(f"the output does not depend on {pin}")
    if len(senses) > 1:
        raise CharError(f"{pin} is not unate; its arcs need a when condition per side state")
    return [side for side, _ in found], senses.pop()


def deck(corner, netlist, cell, ports, inputs, output):
    """Deck with a parameter for each input's start and end level, the slew and the load."""
    vdd = corner.vdd
    lines = [f"* arcs of {cell} at {corner.name}", header(corner).rstrip("\n"),
             f'.include "{netlist}"',
             ".param slew=1e-10 load=1e-15"]
    lines += [f".param {pin.lower()}_from=0 {pin.lower()}_to=0" for pin in inputs]
    lines += ["vvgnd vgnd 0 0", "vvnb vnb 0 0", f"vvpb vpb 0 {vdd!r}", f"vvpwr vpwr 0 {vdd!r}"]
    for pin in inputs:
        name = pin.lower()
        lines.append(f"v{name} {name} 0 pwl(0 {{{name}_from * {vdd!r}}} {LEAD!r} "
                     f"{{{name}_from * {vdd!r}}} {{{LEAD!r} + slew / 0.6}} "
                     f"{{{name}_to * {vdd!r}}})")
    lines.append(f"cload {output.lower()} 0 {{load}}")
    lines.append(f"xdut {' '.join(port.lower() for port in ports)} {cell}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def stop_time(slew, load):
    return LEAD + slew / 0.6 + SETTLE + load * 1e12 * SETTLE_PER_PF


def characterise(corner, netlist, cell, ports, inputs, output, function, slews, loads, folder):
    """Arcs, capacitances and leakage of one cell at one corner."""
    vdd = corner.vdd
    with Session(deck(corner, netlist, cell, ports, inputs, output), folder,
                 f"{cell} at {corner.name}") as session:
        # Leakage is the power that every source delivers in each input state
        leakage = {}
        for values in itertools.product((False, True), repeat=len(inputs)):
            state = dict(zip(inputs, values))
            parameters = {f"{pin.lower()}_{end}": int(level)
                          for pin, level in state.items() for end in ("from", "to")}
            commands = [f"alterparam {name}={value}" for name, value in parameters.items()]
            what = f"leakage in state {condition(state)}"
            drawn = " + ".join([f"{vdd!r} * i(vvpwr)", f"{vdd!r} * i(vvpb)"] +
                               [f"v({pin.lower()}) * i(v{pin.lower()})" for pin in inputs])
            lines = session.run(commands + ["reset", "op", f"let supply = -({drawn})",
                                            f"echo {VALUES}", "print supply"], what)
            leakage[condition(state)] = read_printed(lines, ["supply"],
                                                     f"{session.label}: {what}")["supply"]

        arcs = []
        capacitance = {}
        out = output.lower()
        for pin in inputs:
            started, before = time.perf_counter(), session.transients
            sides, sense = sensitising(function, inputs, pin)
            arc = Arc(pin, sense)
            for edge in ("rise", "fall"):
                rising_out = (edge == "rise") == (sense == "positive_unate")
                out_edge = "rise" if rising_out else "fall"
                for side in sides:
                    for i, slew in enumerate(slews):
                        for j, load in enumerate(loads):
                            values = _arc_point(session, corner, inputs, pin, edge, out,
                                                out_edge, side, slew, load, leakage)
                            keep_slowest(arc, (out_edge, i, j), values, side)
                capacitance[(pin, edge)] = _pin_charge(session, corner, pin, edge, sides[0],
                                                       slews[len(slews) // 2]) / vdd
            arcs.append(arc)
            print(f"{cell} at {corner.name}: {pin} to {output} tables, "
                  f"{session.transients - before} transients in "
                  f"{time.perf_counter() - started:.1f} s", flush=True)
        return Characterised(cell, output, corner, tuple(slews), tuple(loads), arcs,
                             capacitance, leakage, session.transients)


def condition(state):
    """A Liberty when string, such as A&!B&C."""
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def _levels(pin, edge, side):
    parameters = {}
    for name, level in side.items():
        parameters[f"{name.lower()}_from"] = int(level)
        parameters[f"{name.lower()}_to"] = int(level)
    start, end = (0, 1) if edge == "rise" else (1, 0)
    parameters[f"{pin.lower()}_from"] = start
    parameters[f"{pin.lower()}_to"] = end
    return parameters


def timing_measures(vdd, trigger, trigger_edge, output, output_edge, charge_from, stop):
    """Measures of one output edge: delay at 50%, transition 20% to 80%, VPWR's charge."""
    low, half, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    first, second = (low, high) if output_edge == "rise" else (high, low)
    return {
        "delay": f"meas tran delay trig v({trigger}) val={half!r} {trigger_edge}=1 "
                 f"targ v({output}) val={half!r} {output_edge}=1",
        "transition": f"meas tran transition trig v({output}) val={first!r} {output_edge}=1 "
                      f"targ v({output}) val={second!r} {output_edge}=1",
        "charge": f"meas tran charge integ i(vvpwr) from={charge_from!r} to={stop!r}",
    }


def supply_energy(charge, vdd, load, output_edge, leak, duration):
    """Energy from VPWR, less leakage over the run and, on a rising output, the load's charge."""
    energy = -charge * vdd - leak * duration
    if output_edge == "rise":
        energy -= load * vdd * vdd
    return energy


def _arc_point(session, corner, inputs, pin, edge, out, out_edge, side, slew, load, leakage):
    vdd = corner.vdd
    stop = stop_time(slew, load)
    measures = timing_measures(vdd, pin.lower(), edge, out, out_edge, LEAD, stop)
    parameters = {"slew": slew, "load": load, **_levels(pin, edge, side)}
    values = session.transient(parameters, STEP, stop + TAIL, measures,
                               f"{pin} {edge} at slew {slew:.4g} s, load {load:.4g} F, "
                               f"side {condition(side) or 'none'}")
    end_state = {**side, pin: edge == "rise"}
    leak = leakage[condition({name: end_state[name] for name in inputs})]
    energy = supply_energy(values["charge"], vdd, load, out_edge, leak, stop - LEAD)
    return {"delay": values["delay"], "transition": values["transition"], "energy": energy}


def _pin_charge(session, corner, pin, edge, side, slew):
    stop = LEAD + slew / 0.6 + SETTLE
    measures = {"charge": f"meas tran charge integ i(v{pin.lower()}) from=0 to={stop!r}"}
    parameters = {"slew": slew, "load": NO_LOAD, **_levels(pin, edge, side)}
    values = session.transient(parameters, STEP, stop + TAIL, measures,
                               f"capacitance of {pin} {edge}")
    return abs(values["charge"])

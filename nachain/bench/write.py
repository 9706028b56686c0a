"""Latch write testbench, run by signoff once per corner.

The kit's sky130_fd_sc_hd__nor4_1 drives the latch's D pin, and an ideal
source drives GATE. One transient writes each value with a long pulse, moves D
to the opposite value and writes it with a 0.40 ns GATE pulse, the width
that sky130_fd_sc_hd__dlxtp_1 states at ss_100C_1v60. Our Liberty's
min_pulse_width at a 0.01 ns GATE slew is shorter. Two
nanoseconds after GATE falls we read the output and the storage nodes, and the
least margin past the 90% and 10% levels of VDD is the figure. ngspice runs
the transient in the shared session of nachain.char.ngspice.
"""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from ..char.ngspice import Session, SimulationError
from ..netlist import read_cell
from ..tracks import format_um
from . import VARIABLES, BenchError, positive, require, settings

# GATE pulse between the 50% points, the width that sky130_fd_sc_hd__dlxtp_1
# states at ss_100C_1v60 (0.398 ns)
PULSE_PS = 400

PORTS = ("D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q")

# Judged nodes
JUDGED = {
    "nachain_dicelat_1": {"follow": ("Q", "X1", "X3"), "complement": ("X2", "X4")},
    "nachain_tmrlat_1": {"follow": ("Q", "R1", "R2", "R3"), "complement": ("M1", "M2", "M3")},
}

HIGH_FRACTION = 0.9
LOW_FRACTION = 0.1

# Transient step in seconds, and the waveform's times in ps
STEP = 1e-12
RAMP_PS = 50
LONG_PULSE_PS = 2000
LEAD_PS = 500
SETTLE_PS = 3000
HOLD_PS = 2000

DRIVER = "sky130_fd_sc_hd__nor4_1"
DRIVER_PORTS = ("A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y")
KIT_NETLIST = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


@dataclass(frozen=True)
class Case:
    name: str
    key: str
    value: int


# Each case writes the opposite value first, so the short pulse must flip the latch
CASES = (Case("1 over 0", "one_over_zero", 1), Case("0 over 1", "zero_over_one", 0))


@dataclass(frozen=True)
class Verdict:
    least_margin_pct: float
    case: str
    node: str
    margins: dict


def measure_name(case, node):
    return f"{case.key}_{node.lower()}"


def judge(cell, vdd, measured):
    """Margins in percent of VDD past the 90% level for a 1 and the 10% level for a 0.

    measured maps measure_name(case, node) to volts. A margin is positive when
    the node is right.
    """
    if cell not in JUDGED:
        raise BenchError(f"unknown cell {cell}, the write bench judges {', '.join(JUDGED)}")
    follow, complement = JUDGED[cell]["follow"], JUDGED[cell]["complement"]

    margins = {}
    for case in CASES:
        for node in follow + complement:
            name = measure_name(case, node)
            if name not in measured:
                raise BenchError(f"no value for measure {name}")
            volts = measured[name]

            # Distance past the threshold
            if (node in follow) == bool(case.value):
                margin = volts - HIGH_FRACTION * vdd
            else:
                margin = LOW_FRACTION * vdd - volts
            margins[(case.name, node)] = 100 * margin / vdd

    (case_name, node), least = min(margins.items(), key=lambda item: item[1])
    return Verdict(least, case_name, node, margins)


def cdl_to_spice(path, name):
    """One subcircuit of a CDL file as SPICE for the kit's combined models.

    The kit models each MOSFET as a subcircuit, so every M card becomes an X
    instance with W and L in micrometres.
    """
    cell = read_cell(path, name)
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        multiplier = f" m={device.m}" if device.m != 1 else ""
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} "
                     f"{device.model} W={format_um(device.w)} L={format_um(device.l)}{multiplier}")
    for instance in cell.instances:
        lines.append(f"{instance.name} {' '.join(instance.nets)} {instance.subckt}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _subckt_cards(text):
    """{name: ports} of every .subckt card, continuation lines joined."""
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    found = {}
    for card in cards:
        words = card.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            found[words[1]] = tuple(words[2:])
    return found


def cell_under_test(netlist):
    """The name of the one subcircuit in the netlist that the bench judges."""
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the netlist {netlist}: {error}") from None

    subckts = _subckt_cards(text)
    known = [name for name in subckts if name.lower() in JUDGED]
    if not known:
        defined = ", ".join(subckts) or "no subckt"
        raise BenchError(f"unknown cell, the netlist {netlist} defines {defined} "
                         f"and the write bench judges {', '.join(JUDGED)}")
    if len(known) > 1:
        raise BenchError(f"the netlist {netlist} defines more than one judged cell: "
                         f"{', '.join(known)}")

    name = known[0]
    if tuple(port.upper() for port in subckts[name]) != PORTS:
        raise BenchError(f"{name} has the ports {' '.join(subckts[name])}, "
                         f"the bench needs {' '.join(PORTS)}")
    return name.lower()


def driver_subckt(pdk_root):
    """The nor4_1 subcircuit's text from the kit's SPICE netlist."""
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set, so the kit's netlist of the D driver "
                         "cannot be found")
    path = Path(pdk_root) / KIT_NETLIST
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the kit's netlist {path}: {error}") from None

    match = re.search(rf"(?ims)^\.subckt\s+{DRIVER}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise BenchError(f"the kit's netlist {path} has no subckt {DRIVER}")
    ports = tuple(port.upper() for port in _subckt_cards(match[0])[DRIVER])
    if ports != DRIVER_PORTS:
        raise BenchError(f"{DRIVER} in {path} has the ports {' '.join(ports)}, "
                         f"the bench needs {' '.join(DRIVER_PORTS)}")
    return match[0] + "\n"


def _gate_pulse(start, width, vdd):
    """Points of a GATE pulse with 50% points at start and start + width."""
    half = RAMP_PS / 2
    if width > RAMP_PS:
        return [(start - half, 0), (start + half, vdd),
                (start + width - half, vdd), (start + width + half, 0)]

    # A pulse no wider than a ramp is a runt that stops short of VDD.
    peak = vdd * (0.5 + width / (2 * RAMP_PS))
    return [(start - half, 0), (start + width / 2, peak), (start + width + half, 0)]


def waveforms(vdd, pulse_ps):
    """Points of the nor4_1 input A and of GATE, the measure times and the stop time, in ps.

    D is the complement of A. Each case holds D at the opposite value through
    a long pulse, moves it, waits until it has settled and then applies the
    short pulse.
    """
    half = RAMP_PS / 2
    a_points, gate_points, measures = [(0, vdd * CASES[0].value)], [(0, 0)], {}
    time = LEAD_PS
    for case in CASES:
        gate_points += _gate_pulse(time, LONG_PULSE_PS, vdd)
        time += LONG_PULSE_PS + LEAD_PS

        a_points += [(time - half, a_points[-1][1]),
                     (time + half, vdd * (1 - case.value))]
        time += SETTLE_PS

        gate_points += _gate_pulse(time, pulse_ps, vdd)
        measures[case.key] = time + pulse_ps + HOLD_PS
        time = measures[case.key] + LEAD_PS
    return a_points, gate_points, measures, time


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}p {volts:.6g}" for time, volts in points) + ")"


def deck_text(cell, corner, vdd, pulse_ps, header, netlist, driver):
    """The deck without analysis, the measure commands by name and the stop time in seconds."""
    a_points, gate_points, times, stop = waveforms(vdd, pulse_ps)
    follow, complement = JUDGED[cell]["follow"], JUDGED[cell]["complement"]

    lines = [
        f"* write bench of {cell} at {corner}, {pulse_ps:g} ps GATE pulse",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{driver}"',
        "",
        "vvgnd vgnd 0 0",
        "vvnb vnb 0 0",
        f"vvpb vpb 0 {vdd:g}",
        f"vvpwr vpwr 0 {vdd:g}",
        f"va a 0 {_pwl(a_points)}",
        f"vgate gate 0 {_pwl(gate_points)}",
        f"xdriver a vgnd vgnd vgnd vgnd vnb vpb vpwr d {DRIVER}",
        f"xdut d gate vgnd vnb vpb vpwr q {cell}",
        ".end",
    ]

    # Measures
    measures = {}
    for case in CASES:
        for node in follow + complement:
            probe = "v(q)" if node == "Q" else f"v(xdut.{node.lower()})"
            name = measure_name(case, node)
            measures[name] = f"meas tran {name} find {probe} at={times[case.key]:.6g}p"

    # Stop time in seconds, to six digits as the other times
    return "\n".join(lines) + "\n", measures, float(f"{stop:.6g}e-12")


def run(cell, netlist, header, corner, vdd, folder, pulse_ps=PULSE_PS, pdk_root=None):
    """Run the bench on the cell that the netlist defines. Returns its Verdict."""
    if not Path(header).is_file():
        raise BenchError(f"no header file {header}")

    # Kit driver
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    driver = folder / f"{DRIVER}.spice"
    driver.write_text(driver_subckt(pdk_root))

    # Deck and run
    text, measures, stop = deck_text(cell, corner, vdd, pulse_ps, Path(header).resolve(),
                                     Path(netlist).resolve(), driver)
    with Session(text, folder, "ngspice") as session:
        measured = session.transient({}, STEP, stop, measures, f"the {pulse_ps:g} ps write")
    return judge(cell, vdd, measured)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m nachain.bench.write",
        description="Write each value into a latch through a nor4_1 and a short "
                    "GATE pulse, and print the least margin in percent of VDD.")
    parser.add_argument("--netlist", help="the cell's netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header",
                        help="models and temperature to include (default $SIGNOFF_HEADER)")
    parser.add_argument("--corner", help="the corner's name (default $SIGNOFF_CORNER)")
    parser.add_argument("--vdd", help="supply in volts (default $SIGNOFF_VDD)")
    parser.add_argument("--out-dir", help="folder for the deck and logs (default $SIGNOFF_DIR)")
    parser.add_argument("--pulse-ps", default=str(PULSE_PS),
                        help=f"GATE pulse width between the 50%% points (default {PULSE_PS})")
    arguments = parser.parse_args(argv)

    given = settings(arguments)
    cell, corner = "cell not read", given["corner"] or "no corner"

    try:
        require(given, VARIABLES)
        vdd = positive(given["vdd"], "VDD")
        pulse_ps = positive(arguments.pulse_ps, "the pulse width")
        cell = cell_under_test(given["netlist"])
        verdict = run(cell, given["netlist"], given["header"], corner, vdd,
                      given["out_dir"], pulse_ps, os.environ.get("PDK_ROOT"))
    except (BenchError, SimulationError, OSError) as error:
        print(f"write bench: {cell} at {corner}: {error}", file=sys.stderr)
        return 1

    # Figures
    print(f"least_margin_pct = {verdict.least_margin_pct:.4f}")
    print(f"pulse_ps = {pulse_ps:g}")
    print(f"# worst node {verdict.node} in case {verdict.case}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

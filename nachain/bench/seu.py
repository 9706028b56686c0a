"""Single-event upset testbench of the latches, run by signoff at each corner.

Every inner net of the extracted netlist is struck in turn by a
double-exponential current, in the sense that its diffusion collects, while
GATE is low, with each stored value and each value of D. For each net we find
the least charge that leaves Q wrong 2 ns after the strike, by a few fixed
charges and then a bisection on a log scale, all in one ngspice session.
"""

import argparse
import json
import math
import re
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from ..char.corners import CornerError, corner as named_corner, header as corner_header
from ..char.ngspice import Session, SimulationError
from . import BenchError, positive, require, settings

# Strike current I(t) = Q / (tau_f - tau_r) (exp(-t / tau_f) - exp(-t / tau_r))
TAU_RISE = 5e-12
TAU_FALL = 50e-12

# Charges in fC
LEVELS = (1, 10, 100, 414, 1000)
HARDENED_FIRST = 414
FLOOR = 0.1
CEILING = 1000
RESOLUTION = 1.01

# Time steps, and the second simulation's charges against the figure
STEP = 2e-12
CHECK_STEP = 0.5e-12
PRINT_STEP = 1e-12
CHECK_ABOVE = 1.05
CHECK_BELOW = 0.95
CHARGE_TOLERANCE = 0.01

# Times of one strike run. The operating point is taken with GATE high, so
# that it holds the stored value, and GATE falls before D moves.
GATE_FALL = 50e-12
D_MOVE = 150e-12
EDGE = 20e-12
STRIKE = 400e-12
WINDOW = 2e-9
TAIL = 10e-12

HIGH_FRACTION = 0.9
LOW_FRACTION = 0.1

PORTS = ("d", "gate", "vgnd", "vnb", "vpb", "vpwr", "q")
SUPPLIES = ("vgnd", "vnb", "vpb", "vpwr")
INPUTS = ("d", "gate")


@dataclass(frozen=True)
class Cell:
    hardened: bool
    latches: tuple = ()


# Cells the bench knows, with the latch outputs that the one-latch figure reads
CELLS = {
    "nachain_dicelat_1": Cell(hardened=True),
    "nachain_tmrlat_1": Cell(hardened=True, latches=("r1", "r2", "r3")),
    "sky130_fd_sc_hd__dlxtp_1": Cell(hardened=False),
}

# The one-latch figure is taken at this corner only
ONE_LATCH_CORNER = "tt_025C_1v80"

SENSES = {"n": "n diffusion, toward VGND", "p": "p diffusion, from VPWR"}


@dataclass(frozen=True)
class Case:
    stored: int
    d: int

    @property
    def name(self):
        return f"stored {self.stored}, D {self.d}"


CASES = tuple(Case(stored, d) for stored in (0, 1) for d in (0, 1))


@dataclass(frozen=True)
class Candidate:
    net: str
    case: Case
    sense: str

    @property
    def name(self):
        return f"{self.net} ({self.case.name}, {SENSES[self.sense]})"

    def __str__(self):
        return self.name


@dataclass(frozen=True)
class Strike:
    upset: bool
    latch_flipped: bool
    peak: float
    excursion: float
    delivered: float


# Netlist

@dataclass(frozen=True)
class Netlist:
    name: str
    ports: tuple
    kinds: dict
    text: str


def _cards(text):
    """(line number, card) with continuation lines joined."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and cards:
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:])
        else:
            cards.append((number, line))
    return cards


def _kind(model):
    lowered = model.lower()
    if "nfet" in lowered:
        return "n"
    if "pfet" in lowered:
        return "p"
    return None


def read_netlist(text, where):
    """The one latch subcircuit of a netlist, with the diffusion kinds of its nets.

    A transistor is an M card or an X card of a kit FET model, and its drain
    and source nets carry its diffusion kind. Capacitors and resistors are
    parasitics. Any other card inside the subcircuit is an error.
    """
    found, inside = [], None
    for number, card in _cards(text):
        words = card.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise BenchError(f"{where}:{number}: a .subckt inside {inside['name']}")
            inside = {"name": words[1].lower(), "ports": tuple(w.lower() for w in words[2:]),
                      "kinds": {}, "start": number}
            continue
        if inside is None:
            continue
        if keyword == ".ends":
            found.append(inside)
            inside = None
            continue

        letter = keyword[0]
        if letter in "cr":
            continue
        if letter not in "mx" or len(words) < 6:
            raise BenchError(f"{where}:{number}: cannot read the card {card.strip()[:80]!r}")
        kind = _kind(words[5])
        if kind is None:
            raise BenchError(f"{where}:{number}: {words[0]} is a {words[5]}, not a kit "
                             f"nfet or pfet")
        for net in (words[1], words[3]):
            inside["kinds"].setdefault(net.lower(), set()).add(kind)

    if inside is not None:
        raise BenchError(f"{where}: .subckt {inside['name']} has no .ends")
    known = [subckt for subckt in found if subckt["name"] in CELLS]
    if len(known) != 1:
        names = ", ".join(subckt["name"] for subckt in found) or "no subcircuit"
        raise BenchError(f"{where}: defines {names}; the bench needs exactly one of "
                         f"{', '.join(CELLS)}")
    subckt = known[0]
    if subckt["ports"] != PORTS:
        raise BenchError(f"{where}: {subckt['name']} has the ports {' '.join(subckt['ports'])}, "
                         f"the bench needs {' '.join(PORTS)}")
    kinds = {net: "".join(sorted(kind)) for net, kind in subckt["kinds"].items()}
    return Netlist(subckt["name"], subckt["ports"], kinds, text)


def struck_nets(netlist):
    """Every net with diffusion but the supplies and the inputs, with its kinds."""
    nets = {net: kinds for net, kinds in netlist.kinds.items()
            if net not in SUPPLIES and net not in INPUTS}
    if "q" not in nets:
        raise BenchError(f"{netlist.name}: Q has no diffusion")
    return dict(sorted(nets.items()))


def candidates(nets):
    """Every net, case and sense, in a fixed order."""
    return [Candidate(net, case, sense)
            for net, kinds in nets.items() for case in CASES for sense in kinds]


# Search

def bracket(upsets, first, levels=LEVELS):
    """(lower, upper) around the least charge that upsets, or None when none does.

    The first charge is struck first. Where it upsets, the lower levels are
    struck in rising order and the bracket ends at the first that upsets;
    otherwise the higher levels are. The lower end is the level below, or the
    floor.
    """
    index = levels.index(first)
    if upsets(first):
        for below, level in zip((FLOOR,) + levels, levels[:index]):
            if upsets(level):
                return below, level
        return (levels[index - 1] if index else FLOOR), first
    for below, level in zip(levels[index:], levels[index + 1:]):
        if upsets(level):
            return below, level
    return None


def bisect(upsets, lower, upper, where):
    """The least charge that upsets, to RESOLUTION, between a holding lower and an upsetting upper.

    A lower end at the floor was never struck, so it is struck first.
    """
    if lower == FLOOR and upsets(FLOOR):
        raise BenchError(f"{where} upsets at the floor of {FLOOR} fC")
    while upper / lower > RESOLUTION:
        middle = math.sqrt(lower * upper)
        if upsets(middle):
            upper = middle
        else:
            lower = middle
    return upper


def least(upsets, options, first, where):
    """(charge, option) of the least upsetting charge over options, or (None, None).

    upsets(option, charge) says whether that strike upsets. Each option is
    bracketed, and only brackets that reach below the best found so far are
    bisected, lowest first.
    """
    brackets = []
    for order, option in enumerate(options):
        found = bracket(lambda charge: upsets(option, charge), first)
        if found is not None:
            brackets.append((found, order, option))

    best = None
    for (lower, upper), order, option in sorted(brackets, key=lambda item: (item[0], item[1])):
        if best is not None and lower >= best[0]:
            continue
        charge = bisect(lambda value: upsets(option, value), lower, upper, f"{where} {option}")
        if best is None or charge < best[0]:
            best = (charge, option)
    return best if best is not None else (None, None)


def least_below(upsets, options, known, where):
    """(charge, option) of the least charge at which an event happens over options.

    known(option, charge) gives an event already simulated at 414 and
    1,000 fC. The options with an event at 414 fC (or else at 1,000 fC) are
    struck at each lower level in turn while any of them keeps the event, and
    the last such group is bisected together.
    """
    members = [option for option in options if known(option, HARDENED_FIRST)]
    if members:
        upper, lower = HARDENED_FIRST, FLOOR
        for level in reversed(LEVELS[:LEVELS.index(HARDENED_FIRST)]):
            hit = [option for option in members if upsets(option, level)]
            if not hit:
                lower = level
                break
            members, upper = hit, level
    else:
        members = [option for option in options if known(option, CEILING)]
        if not members:
            return None, None
        upper, lower = CEILING, HARDENED_FIRST

    if lower == FLOOR:
        if hit := [option for option in members if upsets(option, FLOOR)]:
            raise BenchError(f"{where} {hit[0]}: the event happens at the floor of {FLOOR} fC")
    while upper / lower > RESOLUTION:
        middle = math.sqrt(lower * upper)
        if hit := [option for option in members if upsets(option, middle)]:
            members, upper = hit, middle
        else:
            lower = middle
    return upper, members[0]


# Simulation

def delivered_fraction(window, tau_rise=TAU_RISE, tau_fall=TAU_FALL):
    """Share of the nominal charge that the strike current delivers within window seconds."""
    return 1 - (tau_fall * math.exp(-window / tau_fall)
                - tau_rise * math.exp(-window / tau_rise)) / (tau_fall - tau_rise)


def _parameter(index, sense):
    return f"q_strike_{index}_{sense}"


def sources(nets):
    """Strike current sources and their sense sources, one for each net and kind.

    An n strike takes current out of the net into VGND and a p strike drives
    it into the net from VPWR, each through a 0 V source whose current is the
    strike current.
    """
    lines = []
    for index, (net, kinds) in enumerate(nets.items()):
        for sense in kinds:
            name = f"strike_{index}_{sense}"
            amplitude = f"{{{_parameter(index, sense)} * 1e-15 / {TAU_FALL - TAU_RISE!r}}}"
            shape = f"exp(0 {amplitude} {{tstrike}} {TAU_RISE!r} {{tstrike}} {TAU_FALL!r})"
            if sense == "n":
                lines += [f"i_{name} {net} node_{name} {shape}",
                          f"v_{name} node_{name} vgnd 0"]
            else:
                lines += [f"i_{name} node_{name} {net} {shape}",
                          f"v_{name} vpwr node_{name} 0"]
    return lines


def struck_text(netlist, nets):
    """The netlist with the strike sources added to the cell's subcircuit."""
    text = netlist.text
    start = re.search(rf"(?im)^\.subckt\s+{re.escape(netlist.name)}\s", text)
    end = re.compile(r"(?im)^\.ends\b[^\n]*$").search(text, start.end())
    added = "\n".join(["* strike sources of the SEU bench"] + sources(nets)) + "\n"
    return text[:end.start()] + added + text[end.start():]


def deck_text(cell, corner, vdd, header, netlist, nets):
    """A deck whose parameters choose the strike, the stored value and D."""
    parameters = [f"{_parameter(index, sense)}=0"
                  for index, (net, kinds) in enumerate(nets.items()) for sense in kinds]
    return "\n".join([
        f"* SEU bench of {cell} at {corner}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param tstrike={STRIKE!r} dstart=0 dend=0",
        *(f".param {parameter}" for parameter in parameters),
        "vvgnd vgnd 0 0",
        "vvnb vnb 0 0",
        f"vvpb vpb 0 {vdd!r}",
        f"vvpwr vpwr 0 {vdd!r}",
        f"vgate gate 0 pwl(0 {vdd!r} {GATE_FALL!r} {vdd!r} {GATE_FALL + EDGE!r} 0)",
        f"vd d 0 pwl(0 {{dstart}} {D_MOVE!r} {{dstart}} {D_MOVE + EDGE!r} {{dend}})",
        f"xdut {' '.join(PORTS)} {cell}",
        ".end",
    ]) + "\n"


def node(net):
    return f"v({net})" if net in PORTS else f"v(xdut.{net})"


def right(volts, value, vdd):
    return volts >= HIGH_FRACTION * vdd if value else volts <= LOW_FRACTION * vdd


class Bench:
    """One cell at one corner in one ngspice session, with every strike kept."""

    def __init__(self, netlist, corner, vdd, header, folder, only=None):
        self.netlist, self.corner, self.vdd = netlist, corner, vdd
        self.cell = CELLS[netlist.name]
        self.nets = struck_nets(netlist)
        if only:
            if unknown := sorted(set(only) - set(self.nets)):
                raise BenchError(f"{netlist.name} has no inner net {', '.join(unknown)}; "
                                 f"its inner nets are {', '.join(self.nets)}")
            self.nets = {net: kinds for net, kinds in self.nets.items() if net in only}
        self.index = {net: index for index, net in enumerate(self.nets)}
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        struck = self.folder / "struck.spice"
        struck.write_text(struck_text(netlist, self.nets))
        deck = deck_text(netlist.name, corner, vdd, Path(header).resolve(), struck.resolve(),
                         self.nets)
        self.session = Session(deck, self.folder, f"{netlist.name} at {corner}")
        self.strikes = {}
        self.previous = None

    def close(self):
        self.session.close()

    def strike(self, candidate, charge, step=STEP):
        """The strike's result, simulated once for each candidate, charge and step."""
        key = (candidate, charge, step)
        if key in self.strikes:
            return self.strikes[key]
        where = f"{self.netlist.name} at {self.corner}, {candidate.name}, {charge:.6g} fC"

        # Parameters
        parameter = _parameter(self.index[candidate.net], candidate.sense)
        parameters = {}
        if self.previous is not None and self.previous != parameter:
            parameters[self.previous] = 0
        parameters[parameter] = float(charge)
        parameters["dstart"] = candidate.case.stored * self.vdd
        parameters["dend"] = candidate.case.d * self.vdd
        self.previous = parameter

        # Measures
        end = STRIKE + WINDOW
        sense_source = f"v.xdut.v_strike_{self.index[candidate.net]}_{candidate.sense}"
        extreme = "min" if candidate.sense == "n" else "max"
        toward = "min" if candidate.case.stored else "max"
        measures = {
            "q_before": f"meas tran q_before find v(q) at={STRIKE - PRINT_STEP!r}",
            "q_after": f"meas tran q_after find v(q) at={end!r}",
            "peak": f"meas tran peak {extreme} {node(candidate.net)} from={STRIKE!r} to={end!r}",
            "excursion": f"meas tran excursion {toward} v(q) from={STRIKE!r} to={end!r}",
            "delivered": f"meas tran delivered integ i({sense_source}) from=0 to={end!r}",
        }
        for latch in self.cell.latches:
            measures[f"{latch}_before"] = (f"meas tran {latch}_before find {node(latch)} "
                                           f"at={STRIKE - PRINT_STEP!r}")
            measures[f"{latch}_after"] = f"meas tran {latch}_after find {node(latch)} at={end!r}"

        # ngspice keeps every plot, hundreds of them in a cell's run, so each is freed
        try:
            values = self.session.transient(parameters, PRINT_STEP, end + TAIL, measures, where,
                                            maximum=step)
            self.session.run(["destroy all"], where)
        except SimulationError as error:
            raise BenchError(str(error)) from None

        result = judge(values, candidate.case, self.vdd, self.cell.latches, charge, where)
        self.strikes[key] = result
        return result


def check_delivered(delivered, charge, where):
    """BenchError unless the strike delivered its charge in fC, within 1%, over the window."""
    nominal = charge * 1e-15 * delivered_fraction(WINDOW)
    if abs(delivered - nominal) > CHARGE_TOLERANCE * nominal:
        raise BenchError(f"{where}: the source delivered {delivered * 1e15:.6g} fC where "
                         f"{nominal * 1e15:.6g} fC is due")


def judge(values, case, vdd, latches, charge, where):
    """A Strike from one run's measures, after the checks of its setup and charge."""
    if not right(values["q_before"], case.stored, vdd):
        raise BenchError(f"{where}: Q is {values['q_before']:.4g} V before the strike, "
                         f"so the latch does not hold {case.stored}")
    for latch in latches:
        if not right(values[f"{latch}_before"], case.stored, vdd):
            raise BenchError(f"{where}: {latch.upper()} is {values[f'{latch}_before']:.4g} V "
                             f"before the strike")

    delivered = values["delivered"]
    check_delivered(delivered, charge, where)

    upset = not right(values["q_after"], case.stored, vdd)
    flipped = any(not right(values[f"{latch}_after"], case.stored, vdd) for latch in latches)
    excursion = (vdd - values["excursion"]) if case.stored else values["excursion"]
    return Strike(upset, flipped and not upset, values["peak"], excursion / vdd, delivered)


# Whole run

@dataclass
class NetResult:
    net: str
    kinds: str
    least_fc: float
    ceiling: bool
    case: str
    sense: str
    peak_n_414_v: float
    peak_p_414_v: float


def run(netlist, corner, vdd, header, folder, only=None):
    """Every strike of one cell at one corner, or of the nets in only. Returns a dict."""
    started = time.monotonic()
    bench = Bench(netlist, corner, vdd, header, folder, only)
    try:
        return _run(bench, started)
    finally:
        bench.close()


def _run(bench, started):
    cell, name = bench.cell, bench.netlist.name
    first = HARDENED_FIRST if cell.hardened else LEVELS[0]
    where = f"{name} at {bench.corner}"

    def upsets(candidate, charge):
        return bench.strike(candidate, charge).upset

    # Least charge of each net
    nets = []
    for net, kinds in bench.nets.items():
        options = candidates({net: kinds})
        charge, option = least(upsets, options, first, where)
        peaks = {sense: [bench.strikes[(option_, HARDENED_FIRST, STEP)].peak
                         for option_ in options if option_.sense == sense
                         and (option_, HARDENED_FIRST, STEP) in bench.strikes]
                 for sense in "np"}
        nets.append(NetResult(
            net=net, kinds=kinds, least_fc=CEILING if charge is None else charge,
            ceiling=charge is None, case=option.case.name if option else "",
            sense=option.sense if option else "",
            peak_n_414_v=min(peaks["n"]) if peaks["n"] else None,
            peak_p_414_v=max(peaks["p"]) if peaks["p"] else None))

    worst = worst_of(nets)

    # TMR one-latch figure
    one_latch = None
    if cell.latches and bench.corner == ONE_LATCH_CORNER:
        options = candidates(bench.nets)

        def flips(candidate, charge):
            return bench.strike(candidate, charge).latch_flipped

        def known(candidate, charge):
            strike = bench.strikes.get((candidate, charge, STEP))
            return strike is not None and strike.latch_flipped

        charge, option = least_below(flips, options, known, f"{where}, one latch")
        one_latch = {"least_fc": CEILING if charge is None else charge,
                     "ceiling": charge is None,
                     "net": option.net if option else "",
                     "case": option.case.name if option else "",
                     "sense": option.sense if option else ""}

    check = second_simulation(bench, worst)
    return {
        "cell": name,
        "corner": bench.corner,
        "vdd": bench.vdd,
        "step_ps": STEP * 1e12,
        "least_upset_fc": worst.least_fc,
        "ceiling": worst.ceiling,
        "net": "" if worst.ceiling else worst.net,
        "case": worst.case,
        "sense": worst.sense,
        "nets": [asdict(result) for result in nets],
        "one_latch": one_latch,
        "check": check,
        "strikes": [{"net": candidate.net, "case": candidate.case.name, "sense": candidate.sense,
                     "charge_fc": charge, "step_ps": step * 1e12} | asdict(strike)
                    for (candidate, charge, step), strike in bench.strikes.items()],
        "transients": bench.session.transients,
        "seconds": round(time.monotonic() - started, 1),
    }


def worst_of(results):
    """The net result with the least charge, the first in net order on a tie."""
    if not results:
        raise BenchError("no net was struck")
    return min(results, key=lambda result: result.least_fc)


def second_simulation(bench, worst):
    """The figure again at CHECK_STEP: upset at 1.05 times it and held at 0.95 times it.

    Where no net upsets, the 1,000 fC strike that brought Q nearest the other
    rail must hold at CHECK_STEP too. A strike on Q itself is left out of that
    choice, because it moves Q directly and always ranks first.
    """
    if worst.ceiling:
        struck = [(strike.excursion, index, key[0]) for index, (key, strike)
                  in enumerate(bench.strikes.items())
                  if key[1] == CEILING and key[2] == STEP and key[0].net != "q"]
        if not struck:
            raise BenchError(f"{bench.netlist.name} at {bench.corner}: no 1,000 fC strike "
                             f"to check at {CHECK_STEP * 1e12:g} ps")
        candidate = max(struck, key=lambda item: (item[0], -item[1]))[2]
        held = not bench.strike(candidate, CEILING, CHECK_STEP).upset
        if not held:
            raise BenchError(f"{bench.netlist.name} at {bench.corner}: {candidate.name} upsets "
                             f"at {CEILING} fC with a {CHECK_STEP * 1e12:g} ps step and holds "
                             f"with {STEP * 1e12:g} ps")
        return {"net": candidate.net, "case": candidate.case.name, "sense": candidate.sense,
                "charges_fc": [CEILING], "upset": [False]}

    candidate = Candidate(worst.net, next(case for case in CASES if case.name == worst.case),
                          worst.sense)
    above, below = worst.least_fc * CHECK_ABOVE, worst.least_fc * CHECK_BELOW
    upset_above = bench.strike(candidate, above, CHECK_STEP).upset
    upset_below = bench.strike(candidate, below, CHECK_STEP).upset
    if not upset_above or upset_below:
        raise BenchError(
            f"{bench.netlist.name} at {bench.corner}: {candidate.name} with a "
            f"{CHECK_STEP * 1e12:g} ps step {'upsets' if upset_above else 'holds'} at "
            f"{above:.4g} fC and {'upsets' if upset_below else 'holds'} at {below:.4g} fC, "
            f"against a figure of {worst.least_fc:.4g} fC")
    return {"net": candidate.net, "case": candidate.case.name, "sense": candidate.sense,
            "charges_fc": [above, below], "upset": [True, False]}


# Command

def netlist_file(path):
    """The Netlist of a file, or BenchError."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the netlist {path}: {error}") from None
    return read_netlist(text, str(path))


def header_file(folder, header, corner):
    """The given models header, or one written in folder from the named corner's models."""
    if not header:
        header = folder / "header.spice"
        header.write_text(corner_header(named_corner(corner)))
    elif not Path(header).is_file():
        raise BenchError(f"no header file {header}")
    return header


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m nachain.bench.seu",
        description="Strike every inner net of a latch and print the least charge that "
                    "upsets it.")
    parser.add_argument("--netlist", help="the cell's netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--header", help="models and temperature to include (default "
                        "$SIGNOFF_HEADER, or the kit's models of the named corner)")
    parser.add_argument("--corner", help="the corner's name (default $SIGNOFF_CORNER)")
    parser.add_argument("--vdd", help="supply in volts (default $SIGNOFF_VDD, or the named "
                        "corner's)")
    parser.add_argument("--out-dir", help="folder for the deck, logs and seu.json "
                        "(default $SIGNOFF_DIR)")
    parser.add_argument("--nets", nargs="+", metavar="NET",
                        help="strike these inner nets only (default every inner net)")
    arguments = parser.parse_args(argv)

    given = settings(arguments)
    cell, corner = "cell not read", given["corner"] or "no corner"

    try:
        require(given, ("netlist", "corner", "out_dir"))

        # Outside signoff the kit's corner gives the supply and the models
        vdd = positive(given["vdd"], "VDD") if given["vdd"] else named_corner(corner).vdd
        netlist = netlist_file(given["netlist"])
        cell = netlist.name

        folder = Path(given["out_dir"])
        folder.mkdir(parents=True, exist_ok=True)
        header = header_file(folder, given["header"], corner)

        only = [net.lower() for net in arguments.nets] if arguments.nets else None
        result = run(netlist, corner, vdd, header, folder, only)
    except (BenchError, CornerError, OSError) as error:
        print(f"seu bench: {cell} at {corner}: {error}", file=sys.stderr)
        return 1

    (folder / "seu.json").write_text(json.dumps(result, indent=1) + "\n")

    # Figures
    print(f"least_upset_fc = {result['least_upset_fc']:.6g}")
    if result["one_latch"] is not None:
        print(f"one_latch_fc = {result['one_latch']['least_fc']:.6g}")
    print(f"transients = {result['transients']}")
    if result["ceiling"]:
        print(f"# no net upsets up to the ceiling of {CEILING} fC")
    else:
        print(f"# set by {result['net']} ({result['case']}, {SENSES[result['sense']]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

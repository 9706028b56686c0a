"""Setup of a latch's D on the falling edge of GATE, searched by bracketed secant.

A setup point passes only when the latch stores the new value and D to Q is
within 10% of its delay with a long setup (design review S3). In a latch
with storage nodes, Q and every node must store it, because a voter hides one
copy that was not written. The search runs in one ngspice session: each run
sets the setup time, resets and simulates.
"""

from dataclasses import dataclass

from .corners import header
from .ngspice import Session
from .search import bracket, secant

PORTS = ("D", "GATE", "VGND", "VNB", "VPB", "VPWR", "Q")

# Storage nodes of our latches, True where the node holds Q
STORAGE = {
    "nachain_dicelat_1": {"X1": True, "X2": False, "X3": True, "X4": False},
    "nachain_tmrlat_1": {"M1": False, "M2": False, "M3": False, "R1": True, "R2": True,
                         "R3": True},
}

PUSH_OUT = 0.10
SETTLED = 0.10
TOLERANCE = 0.1e-12
LIMIT = 30
LEAD = 1e-9
LONG_SETUP = 5e-9
BRACKET_STEP = 50e-12
STEP = 10e-12

# Simulated past the time Q is read, which a find at the last point can miss
TAIL = 100e-12


def ramp(slew):
    """Half the 0% to 100% time of a straight ramp whose 20% to 80% time is slew."""
    return slew / 1.2


def storage_measures(storage, at):
    """Measures of each storage node's voltage at a time, named NODE_end."""
    return {f"{node.lower()}_end": f"meas tran {node.lower()}_end find v(xdut.{node.lower()}) "
                                   f"at={at!r}"
            for node in storage or {}}


def written(values, storage, value, vdd):
    """True when every storage node ends within 10% of VDD of its level for Q = value."""
    for node, follows in (storage or {}).items():
        level = vdd * (value if follows else 1 - value)
        if abs(values[f"{node.lower()}_end"] - level) > SETTLED * vdd:
            return False
    return True


def setup_deck(corner, netlist, cell, rising, load):
    """Deck with parameters tsetup, sd (D slew) and sg (GATE slew), in seconds."""
    vdd = corner.vdd
    old, new = (0, vdd) if rising else (vdd, 0)
    return "\n".join((
        f"* setup of {cell} at {corner.name}, D {'rising' if rising else 'falling'}",
        header(corner).rstrip("\n"),
        f'.include "{netlist}"',
        f".param tsetup={LONG_SETUP!r} sd=1e-10 sg=1e-10",
        f".param td={{sd / 1.2 + {LEAD!r}}}",
        ".param tg={td + tsetup}",
        "vvgnd vgnd 0 0",
        "vvnb vnb 0 0",
        f"vvpb vpb 0 {vdd!r}",
        f"vvpwr vpwr 0 {vdd!r}",
        f"vgate gate 0 pwl(0 {vdd!r} {{tg - sg / 1.2}} {vdd!r} {{tg + sg / 1.2}} 0)",
        f"vd d 0 pwl(0 {old!r} {{td - sd / 1.2}} {old!r} {{td + sd / 1.2}} {new!r})",
        f"cload q 0 {load!r}",
        f"xdut {' '.join(port.lower() for port in PORTS)} {cell}",
        ".end",
    )) + "\n"


def setup_verdict(delay, stored, long_delay):
    """The push-out past 10% of a setup run: at most 0 passes, None fails unmeasured.

    A run passes only when Q ends at the new value and D to Q is within 10%
    of its delay with a long setup (design review S3).
    """
    if delay is None or not stored:
        return None
    return (delay - long_delay) / long_delay - PUSH_OUT


@dataclass
class SetupPoint:
    setup: float
    long_delay: float
    transients: int


class SetupSearch:
    """Setup times of one latch, one corner and one D edge, over slews."""

    def __init__(self, corner, netlist, cell, folder, rising=True, load=5e-15, settle=3e-9,
                 storage=None):
        self.corner = corner
        self.rising = rising
        self.settle = settle
        self.storage = storage
        self.session = Session(setup_deck(corner, netlist, cell, rising, load), folder,
                               f"{cell} at {corner.name}")
        edge = "rise" if rising else "fall"
        half = corner.vdd / 2
        self.measures = {
            "dq": f"meas tran dq trig v(d) val={half!r} {edge}=1 targ v(q) val={half!r} {edge}=1",
            "qend": "meas tran qend find v(q) at=TSTOP",
        }

    def run(self, setup, d_slew, gate_slew):
        """(D to Q delay or None, True when Q and every storage node end at the new value)."""
        stop = LEAD + ramp(d_slew) + setup + ramp(gate_slew) + self.settle + ramp(d_slew)
        measures = dict(self.measures)
        measures["qend"] = measures["qend"].replace("TSTOP", repr(stop))
        measures |= storage_measures(self.storage, stop)
        values = self.session.transient({"tsetup": setup, "sd": d_slew, "sg": gate_slew}, STEP,
                                        stop + TAIL, measures, f"setup {setup:.4e} s",
                                        optional=("dq",))
        vdd = self.corner.vdd
        value = 1 if self.rising else 0
        stored = (abs(values["qend"] - value * vdd) <= SETTLED * vdd
                  and written(values, self.storage, value, vdd))
        return values["dq"], stored

    def point(self, d_slew, gate_slew, start=None):
        """The least passing setup, from a bracket around start."""
        before = self.session.transients
        long_delay, stored = self.run(LONG_SETUP, d_slew, gate_slew)
        if long_delay is None or not stored:
            raise RuntimeError(f"{self.session.label}: the latch does not store D with a "
                               f"setup of {LONG_SETUP} s")

        def pushed(setup):
            return setup_verdict(*self.run(setup, d_slew, gate_slew), long_delay)

        start = long_delay if start is None else start
        passing, failing, count = bracket(pushed, start, BRACKET_STEP, LIMIT)
        setup, count = secant(pushed, passing, failing, TOLERANCE, LIMIT, count)
        return SetupPoint(setup, long_delay, self.session.transients - before)

    def close(self):
        self.session.close()

"""One ngspice process in pipe mode, driven command by command from Python.

The models load once, when the deck is read, and every search point after that
is an alterparam, a reset and a transient. Each command batch ends with an
echo of a fresh marker, and the output up to that marker is the batch's.
Anything that looks like an ngspice error, a failed measure, a garbled number
or a process that ends is a SimulationError naming what was being run.
"""

import math
import os
import re
import selectors
import shutil
import subprocess
from pathlib import Path

SPICEINIT = "\n".join((
    "set num_threads=1",
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
)) + "\n"

VALUES = "nachain_values"

# A hang guard only. A batch past it is an error, never a result.
HANG_GUARD_SECONDS = 600

_NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")
_PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_FAILURE = re.compile(
    r"^\s*(error|fatal)\b|failed|timestep too small|doanalyses|simulation\(s\) aborted|"
    r"interrupted due to error|no such vector|is not available|singular matrix|"
    r"unable to open|could not find|unknown subckt|too (few|many) parameters|"
    r"undefined parameter|not converge",
    re.IGNORECASE)


class SimulationError(RuntimeError):
    """A run gave no trustworthy number."""


def number(text, where):
    """A finite number printed by ngspice, or SimulationError."""
    if not _NUMBER.fullmatch(text):
        raise SimulationError(f"{where}: cannot read the number {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise SimulationError(f"{where}: the number {text!r} is not finite")
    return value


def failures(lines, optional=()):
    """Output lines that report an error or a failed measure.

    A line about a measure named in optional is allowed, because that
    measure fails by design when its event does not happen.
    """
    found = []
    for line in lines:
        if not _FAILURE.search(line) or "->" in line:
            continue
        words = set(re.findall(r"\w+", line.lower()))
        if any(name.lower() in words for name in optional):
            continue
        found.append(line.strip())
    return found


class Session:
    """ngspice -p on one deck, in its own folder, with one thread."""

    def __init__(self, deck, folder, label):
        self.label = label
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.count = 0
        self.transients = 0
        program = shutil.which("ngspice")
        if program is None:
            raise SimulationError(f"{label}: ngspice is not on PATH")
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        (self.folder / "deck.sp").write_text(deck)
        environment = os.environ | {"SPICE_USERINIT_DIR": str(self.folder)}
        self.log = open(self.folder / "ngspice.log", "w")
        self.process = subprocess.Popen(
            [program, "-p", "deck.sp"], cwd=self.folder, env=environment, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1)
        self.descriptor = self.process.stdout.fileno()
        self.pending = b""
        self.selector = selectors.DefaultSelector()
        self.selector.register(self.descriptor, selectors.EVENT_READ)
        try:
            self.run([])
        except SimulationError:
            self.close()
            raise

    def run(self, commands, what="the deck", optional=()):
        """Send commands; return their output lines, or raise on any failure."""
        self.count += 1
        marker = f"nachain_batch_{self.count}_done"
        text = "".join(f"{command}\n" for command in commands) + f"echo {marker}\n"
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimulationError(f"{self.label}: ngspice ended before {what}; "
                                  f"see {self.log.name}") from None
        lines = []
        while True:
            line = self._line(what)
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line)
        self.log.flush()
        found = failures(lines, optional)
        if found:
            raise SimulationError(f"{self.label}: {what}: {found[0]}")
        return lines

    def _line(self, what):
        """The next output line, read from the pipe itself.

        Reading goes through os.read on the descriptor, because select on a
        buffered stream misses lines that the buffer already holds.
        """
        while b"\n" not in self.pending:
            if not self.selector.select(HANG_GUARD_SECONDS):
                self.close()
                raise SimulationError(f"{self.label}: ngspice gave no output for "
                                      f"{HANG_GUARD_SECONDS} s during {what}")
            chunk = os.read(self.descriptor, 65536)
            if not chunk:
                raise SimulationError(f"{self.label}: ngspice ended during {what}; "
                                      f"see {self.log.name}")
            self.pending += chunk
        line, self.pending = self.pending.split(b"\n", 1)
        return line.decode(errors="replace") + "\n"

    def transient(self, parameters, step, stop, measures, what, optional=(), maximum=None):
        """Set parameters, run one transient and return the named measures.

        A measure in optional that fails comes back as None. maximum is the
        largest time step, where one is given.
        """
        commands = [f"alterparam {name}={value!r}" for name, value in parameters.items()]
        limit = "" if maximum is None else f" 0 {maximum!r}"
        commands += ["reset", f"tran {step!r} {stop!r}{limit}"]
        commands += list(measures.values())
        commands += [f"echo {VALUES}"] + [f"print {name}" for name in measures]
        lines = self.run(commands, what, optional)
        self.transients += 1
        return read_printed(lines, list(measures), f"{self.label}: {what}", optional)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.process.wait(timeout=10)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.selector.close()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()


def read_printed(lines, names, where, optional=()):
    """Values of the `print NAME` lines after the values marker, each once, as floats.

    A measure prints its own result line too, so only the lines after the
    marker count.
    """
    starts = [index for index, line in enumerate(lines) if line.strip() == VALUES]
    if len(starts) != 1:
        raise SimulationError(f"{where}: the printed values are missing")
    found = {}
    for line in lines[starts[0] + 1:]:
        match = _PRINTED.match(line)
        if match and match.group(1).lower() in (name.lower() for name in names):
            key = next(name for name in names if name.lower() == match.group(1).lower())
            if key in found:
                raise SimulationError(f"{where}: {key} printed twice")
            found[key] = number(match.group(2), f"{where}: {key}")
    missing = [name for name in names if name not in found and name not in optional]
    if missing:
        raise SimulationError(f"{where}: no value printed for {', '.join(missing)}")
    return {name: found.get(name) for name in names}

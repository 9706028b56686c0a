"""Trials, records and the search of a generated cell.

A trial places a cell's transistors with one seed, whole or in groups,
widens the placement by its demand and some quarter steps of the paper's
figure, and routes it. The search tries every trial at every width in a
pool of workers and keeps the winner in a record, cells/NAME/trial.toml.
A build replays that record alone and fails where the replay does not give
the recorded sites and met1.
"""

import argparse
import datetime
import json
import multiprocessing
import os
import queue
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from .draw import DrawError, draw
from .netlist import NetlistError, read_cell
from .place import (BETA, METHODS, TRIALS, PlaceError, columns_of, place, place_trial,
                    widen)
from .rules import load_rules
from .route import RouteError, route
from .tracks import format_um

WIDENINGS = 4
STAGES = ("pathfinder",)
NM2_PER_UM2 = 10 ** 6
RECORD_NAME = "trial.toml"


class GenerateError(ValueError):
    """A cell that could not be generated, replayed or searched."""


# Trials

@dataclass(frozen=True)
class Trial:
    """How one candidate cell is placed, widened and routed."""

    method: str
    seed: int
    group: int = None
    beta: Fraction = BETA
    widening: int = 0
    stage: str = "pathfinder"

    def __str__(self):
        placed = "whole" if self.group is None else f"groups of {self.group}"
        steps = "quarter step" if self.widening == 1 else "quarter steps"
        return (f"{placed} trial seed {self.seed}, beta {self.beta}, {self.widening} "
                f"{steps} past the demand, {self.stage} stage")


def placed(rules, subckt, trial):
    """The trial's placement, widened."""
    placement = place_trial(rules, subckt.devices, trial.method, trial.seed, trial.beta,
                            trial.group)
    return widen(rules, placement, trial.widening) if trial.widening else placement


def routed(rules, subckt, placement, stage):
    """Route a placement by the given stage."""
    if stage not in STAGES:
        raise GenerateError(f"{subckt.name}: no router stage {stage!r}; the stages are "
                            f"{', '.join(STAGES)}")
    return route(rules, placement, placement.sites, subckt.ports)


@dataclass
class Generated:
    cell: object
    placement: object
    routed: object
    trial: Trial
    seconds: float = 0.0

    def met1_area(self):
        """met1 inside the cell, the rails excepted, in nm2."""
        cell = self.cell
        rules = cell.rules
        met1 = db.Region(cell.cell.begin_shapes_rec(cell.layer_index("met1")))
        half = rules.rail_width // 2
        rails = db.Region([db.Box(0, -half, cell.width, half),
                           db.Box(0, cell.height - half, cell.width, cell.height + half)])
        return (met1 - rails).area()

    def access(self):
        """The pins' access points: the fewest of any pin, then the sum."""
        counts = [len(reservation.points) + len(reservation.grown)
                  for reservation in self.routed.reservations.values()]
        return min(counts, default=0), sum(counts)

    def describe(self):
        """The cell as generated, the same in the search and in a replay."""
        rules = self.cell.rules
        area = self.cell.width * self.cell.height
        lengths = self.routed.wirelength
        words = ", ".join(f"{layer} {format_um(lengths.get(layer, 0))} um"
                          for layer in ("li1", "poly", "met1"))
        return (f"{self.cell.name}: {self.cell.sites} sites, {area / 10 ** 6:.3f} um2; "
                f"{self.trial}, {self.routed.iterations} iterations; "
                f"columns: {self.placement.budget}; wire {words}; "
                f"met1 inside {format_um2(self.met1_area())} um2; grid step "
                f"{format_um(columns_of(rules).pitch)} um")


def build(rules, subckt, trial, placement=None):
    """Route and draw one trial, placed here unless given; RouteError where it does not route."""
    start = time.time()
    if placement is None:
        placement = placed(rules, subckt, trial)
    result = routed(rules, subckt, placement, trial.stage)
    try:
        cell = draw(rules, subckt.name, placement, result)
    except DrawError as error:
        raise GenerateError(f"{subckt.name}: the {trial} routed but could not be drawn: "
                            f"{error}") from None
    return Generated(cell, placement, result, trial, time.time() - start)


def format_um2(nm2):
    """Whole nm2 as um2 with every digit, so that nothing is rounded."""
    whole, part = divmod(nm2, NM2_PER_UM2)
    return f"{whole}.{part:06d}"


# Records

@dataclass(frozen=True)
class Record:
    """A cell's recorded trial and what it gave when the search ran it."""

    cell: str
    trial: Trial
    sites: int
    met1: int
    line: str
    commit: str
    date: str


FIELDS = ("cell", "method", "group", "seed", "beta", "widening", "stage", "sites", "met1_um2",
          "commit", "date", "line")


def record_text(record):
    """The record file, field by field in a fixed order."""
    trial = record.trial
    values = {"cell": record.cell, "method": trial.method, "group": trial.group,
              "seed": trial.seed, "beta": str(trial.beta), "widening": trial.widening,
              "stage": trial.stage, "sites": record.sites, "met1_um2": format_um2(record.met1),
              "commit": record.commit, "date": record.date, "line": record.line}
    lines = [f"# Generated by make search (nachain/generate.py) for {record.cell}; "
             f"the build replays this trial."]
    for key in FIELDS:
        value = values[key]
        if value is None:
            continue
        if isinstance(value, str) and key != "met1_um2":
            value = json.dumps(value, ensure_ascii=False)
        lines.append(f"{key} = {value}")
    return "\n".join(lines) + "\n"


def write_record(path, record):
    """Write a record through a file beside it, read back before it replaces the old one."""
    path = Path(path)
    part = path.with_name(path.name + ".part")
    part.write_text(record_text(record))
    try:
        read_record(part, record.cell)
    except GenerateError:
        part.unlink()
        raise
    os.replace(part, path)


def _key_lines(text):
    lines = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.match(r"\s*([A-Za-z0-9_-]+)\s*=", line)
        if match:
            lines.setdefault(match.group(1), number)
    return lines


def read_record(path, cell=None):
    """A record file, refused with the file and line of what is missing or wrong."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise GenerateError(f"{path}: no recorded trial; run make search CELL="
                            f"{cell or path.parent.name} to find one") from None
    except (OSError, UnicodeDecodeError) as error:
        raise GenerateError(f"{path}: cannot read the record ({error})") from None
    try:
        data = tomllib.loads(text, parse_float=Decimal)
    except tomllib.TOMLDecodeError as error:
        match = re.search(r"\(at line (\d+), column \d+\)", str(error))
        line = match.group(1) if match else "1"
        message = re.sub(r"\s*\(at line \d+, column \d+\)", "", str(error))
        raise GenerateError(f"{path}:{line}: {message}") from None
    lines = _key_lines(text)
    end = len(text.splitlines())

    def fail(key, message):
        raise GenerateError(f"{path}:{lines.get(key, end)}: {message}")

    for key in data:
        if key not in FIELDS:
            fail(key, f"unknown field {key!r}; a record has {', '.join(FIELDS)}")
    for key in FIELDS:
        if key not in data and key != "group":
            fail(key, f"the record has no {key!r}")

    def whole(key, least):
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            fail(key, f"{key} must be a whole number of at least {least}, not {value!r}")
        return value

    def word(key, allowed=None):
        value = data[key]
        if not isinstance(value, str) or not value.strip():
            fail(key, f"{key} must be a string that is not empty, not {value!r}")
        if allowed is not None and value not in allowed:
            fail(key, f"{key} must be one of {', '.join(allowed)}, not {value!r}")
        return value

    name = word("cell")
    if cell is not None and name != cell:
        fail("cell", f"the record is of {name}, not of {cell}")
    method = word("method", METHODS)
    if method == "groups" and "group" not in data:
        fail("method", "a trial placed in groups needs a 'group' size")
    if method == "whole" and "group" in data:
        fail("group", "a trial placed whole has no group size")
    group = whole("group", 1) if "group" in data else None
    try:
        beta = Fraction(word("beta"))
    except (ValueError, ZeroDivisionError):
        fail("beta", f"beta must be a fraction such as \"2\" or \"3/2\", not {data['beta']!r}")
    if beta <= 0:
        fail("beta", f"beta must be above 0, not {beta}")
    trial = Trial(method, whole("seed", 1), group, beta, whole("widening", 0),
                  word("stage", STAGES))

    met1 = data["met1_um2"]
    if isinstance(met1, bool) or not isinstance(met1, (int, Decimal)):
        fail("met1_um2", f"met1_um2 must be a number of um2, not {met1!r}")
    try:
        nm2 = Decimal(met1) * NM2_PER_UM2
        exact = nm2 == nm2.to_integral_value() and nm2 >= 0
    except InvalidOperation:
        exact = False
    if not exact:
        fail("met1_um2", f"met1_um2 must be whole nm2 of at least 0, not {met1}")

    date = word("date")
    try:
        datetime.date.fromisoformat(date)
    except ValueError:
        fail("date", f"date must be a date such as 2026-12-20, not {date!r}")
    return Record(name, trial, whole("sites", 1), int(nm2), word("line"), word("commit"), date)


# Replay

def replay(rules, subckt, record, path):
    """Build the recorded trial; raise GenerateError naming the cell and trial where it differs."""
    trial = record.trial
    where = f"{subckt.name}: the recorded trial ({trial}) of {path}"
    start = time.time()
    placement = placed(rules, subckt, trial)
    if placement.sites != record.sites:
        raise GenerateError(f"{where} gives {placement.sites} sites where the record says "
                            f"{record.sites}; run make search CELL={subckt.name}")
    try:
        generated = build(rules, subckt, trial, placement)
    except RouteError as error:
        raise GenerateError(f"{where} does not route: {error}; run make search "
                            f"CELL={subckt.name}") from None
    generated.seconds = time.time() - start
    met1 = generated.met1_area()
    if met1 != record.met1:
        raise GenerateError(f"{where} gives {format_um2(met1)} um2 of met1 inside where the "
                            f"record says {format_um2(record.met1)}; run make search "
                            f"CELL={subckt.name}")
    return generated


# Search

@dataclass(frozen=True)
class Outcome:
    """What one candidate gave in the search; reason is None where it routed."""

    trial: Trial
    sites: int
    reason: str = None
    access: tuple = (0, 0)
    met1: int = 0
    line: str = ""
    seconds: float = 0.0


def _attempt(job):
    """Route and draw one candidate in a worker."""
    rules, subckt, trial, placement = job
    start = time.time()
    try:
        if placement is None:
            placement = placed(rules, subckt, trial)
        generated = build(rules, subckt, trial, placement)
    except (RouteError, GenerateError, PlaceError) as error:
        sites = placement.sites if placement is not None else 0
        return Outcome(trial, sites, str(error), seconds=time.time() - start)
    return Outcome(trial, placement.sites, None, generated.access(), generated.met1_area(),
                   generated.describe(), time.time() - start)


def candidates(rules, placements, group, beta, widenings):
    """Every placed trial at every width, smallest first, with its Trial."""
    found = []
    for placement in placements:
        trial = Trial(placement.method, placement.seed,
                      group if placement.method == "groups" else None, Fraction(beta))
        for widening in range(widenings + 1):
            widened = widen(rules, placement, widening) if widening else placement
            found.append((Trial(trial.method, trial.seed, trial.group, trial.beta, widening),
                          widened))
    return sorted(found, key=lambda item: (item[1].sites, item[0].widening, item[1].cost,
                                           item[0].method, item[0].seed))


def best_of(outcomes):
    """The routed outcome in the fewest sites, then with the most access, then the least met1.

    outcomes come in the search's order, and the first wins a tie, so the
    choice does not depend on which worker finished first.
    """
    routed_outcomes = [outcome for outcome in outcomes if outcome.reason is None]
    if not routed_outcomes:
        return None
    return min(routed_outcomes, key=lambda outcome: (outcome.sites, -outcome.access[0],
                                                     -outcome.access[1], outcome.met1))


def replays(record, outcome):
    """Why a replayed record differs from its file, or None where it replays."""
    if outcome.reason is not None:
        return f"it does not route ({outcome.reason})"
    if (outcome.sites, outcome.met1) != (record.sites, record.met1):
        return (f"it gives {outcome.sites} sites and {format_um2(outcome.met1)} um2 of met1 "
                f"where it says {record.sites} and {format_um2(record.met1)}")
    return None


def judge(record, replayed, best, target):
    """Whether the search's best replaces the record, as (replace, what to print).

    A record that no longer replays is always replaced. One that replays is
    replaced only by a narrower cell, or one as narrow with less met1 inside.
    """
    if record is None:
        if best is None:
            raise GenerateError("no candidate routed, so no record is written")
        return True, f"no record before; the search records {best.sites} sites"
    failed = replays(record, replayed)
    if failed is not None:
        if best is None:
            raise GenerateError(f"the record no longer replays: {failed}; no candidate routed, "
                                f"so the record is left as it was")
        lost = best.sites - record.sites
        sites = "site" if abs(lost) == 1 else "sites"
        return True, (f"the record no longer replays: {failed}; replaced by {best.sites} "
                      f"sites, {lost} {sites} lost against the record, target {target} sites")
    if best is not None and (best.sites, best.met1) < (record.sites, record.met1):
        return True, (f"replaced: {best.sites} sites and {format_um2(best.met1)} um2 of met1 "
                      f"inside against the record's {record.sites} and "
                      f"{format_um2(record.met1)}")
    return False, (f"the record stands: {record.sites} sites and {format_um2(record.met1)} um2 "
                   f"of met1 inside, no candidate narrower or as narrow with less met1")


def _commit(folder):
    """The checked-out commit, marked dirty where the tree has changes."""
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                               cwd=folder, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise GenerateError(f"{folder}: cannot name the commit for the record ({error})") \
            from None
    return found.stdout.strip()


def _run(pool, jobs, work, sites, out):
    """Attempt the work in order, leaving out candidates wider than the narrowest routed.

    work[0] may be the record's replay, which never narrows the search. Lines
    are printed as candidates finish. Every candidate no wider than the
    narrowest routed one is attempted whatever the finishing order, so the
    result depends on the seeds alone.
    """
    planned = len(work)
    results = [None] * planned
    finished = queue.Queue()
    narrowest = None
    started = 0
    running = 0
    done = 0

    def wanted(index):
        return narrowest is None or sites[index] is None or sites[index] <= narrowest

    while True:
        while started < planned and running < jobs:
            if not wanted(started):
                break
            index = started
            if pool is None:
                finished.put((index, _attempt(work[index])))
            else:
                def report(result, index=index):
                    finished.put((index, result))
                pool.apply_async(_attempt, (work[index],), callback=report,
                                 error_callback=report)
            started += 1
            running += 1
        if running == 0:
            break
        index, outcome = finished.get()
        running -= 1
        if isinstance(outcome, BaseException):
            raise GenerateError(f"candidate {index + 1} ({work[index][2]}) crashed: "
                                f"{outcome!r}") from outcome
        results[index] = outcome
        done += 1
        if outcome.reason is None and sites[index] is not None:
            narrowest = outcome.sites if narrowest is None else min(narrowest, outcome.sites)
        what = (f"routed, access points {outcome.access[0]} on the poorest pin and "
                f"{outcome.access[1]} in all, met1 inside {format_um2(outcome.met1)} um2"
                if outcome.reason is None else
                f"not routed: {outcome.reason}")
        label = "the record's " if sites[index] is None else ""
        out(f"[{done}/{planned}] {label}{outcome.trial}: {outcome.sites} sites, {what}, "
            f"{outcome.seconds:.1f} s")
    return results


def search(rules, subckt, record_path, trials=TRIALS, beta=BETA, widenings=WIDENINGS,
           group=None, whole=None, jobs=1, target=None, root=".", out=print):
    """Run every trial at every width and rewrite the record where the rule says so.

    Returns the record in force afterwards. The search prints a line for each
    candidate and one for its decision. The record names the commit checked
    out in root.
    """
    start = time.time()
    record_path = Path(record_path)
    record = read_record(record_path, subckt.name) if record_path.exists() else None
    commit = _commit(root)
    context = multiprocessing.get_context("fork")
    pool = context.Pool(jobs) if jobs > 1 else None
    try:
        placements = place(rules, subckt.devices, trials=trials, beta=beta, group=group,
                           whole=whole, pool=pool)
        found = candidates(rules, placements, group, beta, widenings)
        work = [(rules, subckt, trial, placement) for trial, placement in found]
        sites = [placement.sites for _, placement in found]
        if record is not None:
            work.insert(0, (rules, subckt, record.trial, None))
            sites.insert(0, None)
        outcomes = _run(pool, jobs, work, sites, out)
    finally:
        if pool is not None:
            pool.terminate()
            pool.join()

    replayed = outcomes[0] if record is not None else None
    tried = [outcome for outcome, width in zip(outcomes, sites)
             if width is not None and outcome is not None]
    best = best_of(tried)
    routed_count = sum(1 for outcome in tried if outcome.reason is None)
    narrowest = f"the narrowest routed {best.sites} sites" if best else "none routed"
    out(f"{subckt.name}: {routed_count} of {len(tried)} candidates attempted routed, "
        f"{len(found) - len(tried)} wider than the narrowest routed were left out; "
        f"{narrowest}, target {target} sites; {time.time() - start:.1f} s on {jobs} "
        f"{'core' if jobs == 1 else 'cores'}")
    replace, message = judge(record, replayed, best, target)
    out(f"{subckt.name}: {message}")
    if not replace:
        return record
    chosen = Record(subckt.name, best.trial, best.sites, best.met1, best.line, commit,
                    datetime.date.today().isoformat())
    write_record(record_path, chosen)
    out(f"{subckt.name}: wrote {record_path}: {best.line}")
    return chosen


# Command line

def jobs_available():
    """The processors this process may use."""
    return len(os.sched_getaffinity(0))


SEARCH_OPTIONS = ("trials", "beta", "widenings", "group", "whole", "jobs")


def cell_main(script, trials=TRIALS, beta=BETA, widenings=WIDENINGS, group=None, whole=None,
              target=None, argv=None):
    """Command line of a cell's layout script, cells/NAME/layout.py.

    By default the script replays the cell's record and writes its GDS. With
    --search it runs the whole search instead, with the script's defaults
    as the search's options, and rewrites the record where the rule says so.
    """
    folder = Path(script).resolve().parent
    name = folder.name
    root = folder.parents[1]
    try:
        folder = folder.relative_to(Path.cwd())
    except ValueError:
        pass
    parser = argparse.ArgumentParser(description=f"Generate {name} from its recorded trial, "
                                                 f"or search for a better one")
    parser.add_argument("-o", "--output", default=str(root / "build" / "gds" / f"{name}.gds"))
    parser.add_argument("--cdl", type=Path, default=folder / f"{name}.cdl")
    parser.add_argument("--record", type=Path, default=folder / RECORD_NAME)
    parser.add_argument("--search", action="store_true",
                        help="run every trial at every width and rewrite the record "
                             "where a better cell is found")
    parser.add_argument("--trials", type=int)
    parser.add_argument("--beta", type=Fraction)
    parser.add_argument("--widenings", type=int)
    parser.add_argument("--group", type=int)
    parser.add_argument("--whole", type=int, help="trials annealed whole (default: --trials)")
    parser.add_argument("--jobs", type=int,
                        help="candidates placed and routed side by side (default: the "
                             "processors this process may use)")
    args = parser.parse_args(argv)
    given = [option for option in SEARCH_OPTIONS if getattr(args, option) is not None]
    if given and not args.search:
        parser.error(f"--{given[0]} is an option of --search; a build replays the record")
    if args.jobs is not None and args.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {args.jobs}")

    def chosen(option, default):
        value = getattr(args, option)
        return default if value is None else value

    try:
        rules = load_rules()
        subckt = read_cell(args.cdl, name)
        if args.search:
            search(rules, subckt, args.record, trials=chosen("trials", trials),
                   beta=chosen("beta", beta), widenings=chosen("widenings", widenings),
                   group=chosen("group", group), whole=chosen("whole", whole),
                   jobs=chosen("jobs", jobs_available()), target=target, root=root)
            return
        record = read_record(args.record, name)
        generated = replay(rules, subckt, record, args.record)
    except (GenerateError, PlaceError, NetlistError) as error:
        sys.exit(f"error: {error}")
    print(f"{generated.describe()}; replayed from {args.record} in "
          f"{generated.seconds:.1f} s on one core")
    print(generated.cell.write(args.output))

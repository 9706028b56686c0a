"""Generate a cell's layout from its CDL with the placer and the router.

Trials are placed with seeds 1 to N, each annealed whole and, for a cell
larger than its group size, in groups as well. Every trial is expanded by
its demand and then by quarter steps of the paper's figure (generate), and
the smallest candidate that routes is drawn. When none routes, generation
fails with the reasons of the smallest.
"""

import argparse
import contextlib
import multiprocessing
import os
import sys
import time
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from .draw import CellWriter, DrawError
from .netlist import NetlistError, read_cell
from .place import BETA, TRIALS, PlaceError, columns_of, place, widen
from .rules import load_rules
from .route import RouteError, route
from .tracks import format_um

WIDENINGS = 4
CLOSED_LAYERS = ("poly", "li1", "met1")
DRAWN_LAYERS = ("poly", "licon", "li1", "mcon", "met1")


class GenerateError(ValueError):
    """No trial of a cell could be placed and routed."""


@dataclass
class Generated:
    cell: object
    placement: object
    routed: object
    trials: int
    attempts: int
    seconds: float
    jobs: int

    def met1_area(self):
        """met1 inside the cell, the rails excepted, in nm2."""
        cell = self.cell
        rules = cell.rules
        met1 = db.Region(cell.cell.begin_shapes_rec(cell.layer_index("met1")))
        half = rules.rail_width // 2
        rails = db.Region([db.Box(0, -half, cell.width, half),
                           db.Box(0, cell.height - half, cell.width, cell.height + half)])
        return (met1 - rails).area()

    def report(self):
        """One line for the build log."""
        rules = self.cell.rules
        area = self.cell.width * self.cell.height
        lengths = self.routed.wirelength
        words = ", ".join(f"{layer} {format_um(lengths.get(layer, 0))} um"
                          for layer in ("li1", "poly", "met1"))
        placement = self.placement
        cores = "one core" if self.jobs == 1 else f"{self.jobs} cores"
        return (f"{self.cell.name}: {self.cell.sites} sites, {area / 10 ** 6:.3f} um2; "
                f"routed {placement.method} trial seed {placement.seed} of {self.trials} "
                f"trials, beta {placement.beta}, {placement.widening} quarter steps past the "
                f"demand, after {self.attempts} routing attempts, "
                f"{self.routed.iterations} iterations; columns: {placement.budget}; "
                f"wire {words}; met1 inside {self.met1_area() / 10 ** 6:.3f} um2; "
                f"{self.seconds:.1f} s on {cores}; grid step "
                f"{format_um(columns_of(rules).pitch)} um")


def _net_shapes(routed):
    """Drawn shapes of every net, by layer."""
    grid = routed.grid
    shapes = {}
    for net, used in routed.nets.items():
        for index in used:
            element = grid.elements[index]
            if element.kind in ("fixed", "dropped"):
                continue
            for layer, box in element.shapes:
                shapes.setdefault(net, {}).setdefault(layer, []).append(box)

    # A via's li1 at each access point. OpenROAD refuses a point whose via
    # li1 leaves a notch against the pin's own li1, so the pin covers it; the
    # router kept other nets' li1 clear of it.
    half = grid.rules["ct.1_a"] // 2
    for net, reservation in routed.reservations.items():
        for x, y in (*reservation.points, *reservation.grown):
            shapes.setdefault(net, {}).setdefault("li1", []).append(
                (x - half, y - half, x + half, y + half))
    return shapes


def gap_fill(region, spacing):
    """Shapes that close every gap of one net narrower than the spacing.

    A gap of exactly the spacing is legal and stays open, because closing it
    can leave a neck narrower than the layer's width.
    """
    half = (spacing - 1) // 2
    return region.sized(half, half, 2).sized(-half, -half, 2) - region


def draw(rules, name, placement, routed):
    """Draw a routed placement with the template around it."""
    grid = routed.grid
    cell = CellWriter(rules, name, grid.sites)

    # Devices
    for _, (left, bottom, right, top) in grid.diffusion:
        cell.diffusion(left, bottom, right, top)

    # Nets, with their gaps filled; poly fill keeps poly.4 from diffusion
    diffusion = db.Region([db.Box(*rect) for _, rect in grid.diffusion]).merged()
    near_diffusion = diffusion.sized(rules["poly.4"])
    regions = {}
    for net, layers in sorted(_net_shapes(routed).items()):
        for layer in DRAWN_LAYERS:
            boxes = layers.get(layer, [])
            if not boxes:
                continue
            region = db.Region([db.Box(*box) for box in boxes]).merged()
            if layer in CLOSED_LAYERS:
                fill = gap_fill(region, grid.spacing[layer])
                if layer == "poly":
                    fill -= near_diffusion
                region = (region + fill).merged()
            regions[(net, layer)] = region
            cell.polygons(layer, region)

    # Pins on the li1 polygon that holds each reservation
    for net, reservation in sorted(routed.reservations.items()):
        (x, y), _ = reservation.points
        li1 = regions[(net, "li1")]
        polygon = next((polygon for polygon in li1.each() if polygon.inside(db.Point(x, y))), None)
        if polygon is None:
            raise GenerateError(f"{name}: pin {net} has no li1 at its access point "
                                f"({format_um(x)}, {format_um(y)})")
        cell.pin_polygon(net, polygon, x, y)

    # Poly contacts, for the npc around them
    licon = db.Region()
    poly = db.Region()
    for (_, layer), region in regions.items():
        if layer == "licon":
            licon += region
        elif layer == "poly":
            poly += region
    contacts = [(box.left, box.bottom, box.right, box.top)
                for box in (polygon.bbox() for polygon in (licon & poly).each())]
    cell.finish(poly_contacts=contacts)
    return cell


def _route_trial(job):
    """Route one candidate in a worker; return (reason it failed, None) or (None, access).

    access ranks a routed candidate by its pins' access points: the fewest
    of any pin, then the sum.
    """
    rules, placement, ports = job
    try:
        routed = route(rules, placement, placement.sites, ports)
    except RouteError as error:
        return str(error), None
    counts = [len(reservation.points) + len(reservation.grown)
              for reservation in routed.reservations.values()]
    return None, (min(counts, default=0), sum(counts))


def jobs_available():
    """The processors this process may use."""
    return len(os.sched_getaffinity(0))


def _key(placement):
    return (placement.sites, placement.widening, placement.cost, placement.method,
            placement.seed)


def generate(rules, subckt, trials=TRIALS, beta=BETA, widenings=WIDENINGS, jobs=1, **options):
    """Place, route and draw a cell; raise GenerateError naming what failed.

    Every trial is expanded by its demand and then by 1 to widenings quarter
    steps of the paper's figure. These candidates are routed smallest first,
    side by side in the pool. Of those that route in the fewest sites, the
    one whose pins have the most access points is drawn, the first in that
    order on a tie, so the result does not depend on the number of jobs.
    """
    start = time.time()
    context = multiprocessing.get_context("fork")
    with context.Pool(jobs) if jobs > 1 else contextlib.nullcontext() as pool:
        placements = place(rules, subckt.devices, trials=trials, beta=beta, pool=pool,
                           **options)
        candidates = sorted((widen(rules, placement, widening) if widening else placement
                             for placement in placements for widening in range(widenings + 1)),
                            key=_key)
        work = [(rules, candidate, subckt.ports) for candidate in candidates]
        outcomes = iter(pool.imap(_route_trial, work, chunksize=1) if pool else
                        map(_route_trial, work))
        reasons = []
        routed = []
        attempts = 0
        for candidate in candidates:
            if routed and candidate.sites > routed[0][1].sites:
                break
            reason, access = next(outcomes)
            attempts += 1
            if reason is None:
                routed.append((access, candidate))
            else:
                reasons.append(f"{candidate.method} seed {candidate.seed}, "
                               f"{candidate.sites} sites: {reason}")
        chosen = None
        if routed:
            best = max(access for access, _ in routed)
            chosen = next(candidate for access, candidate in routed if access == best)

    # The pool is closed here, so the winner is routed again on a free core
    if chosen is not None:
        return _drawn(rules, subckt, chosen, len(placements), attempts, start, jobs)
    raise GenerateError(f"{subckt.name}: no trial routed at up to {widenings} quarter steps "
                        f"of the paper's expansion past the demand; the smallest: "
                        + "; ".join(reasons[:3]))


def _drawn(rules, subckt, placement, trials, attempts, start, jobs):
    """Route the chosen candidate again, here, and draw it."""
    routed = route(rules, placement, placement.sites, subckt.ports)
    try:
        cell = draw(rules, subckt.name, placement, routed)
    except DrawError as error:
        raise GenerateError(f"{subckt.name}: seed {placement.seed} routed but could not be "
                            f"drawn: {error}") from None
    return Generated(cell, placement, routed, trials, attempts, time.time() - start, jobs)


def cell_main(script, trials=TRIALS, beta=BETA, widenings=WIDENINGS, group=None, whole=None,
              argv=None):
    """Command line of a cell's layout script, cells/NAME/layout.py.

    The cell is named by the script's folder and read from NAME.cdl beside
    it. The defaults are the cell's own; the options override them.
    """
    folder = Path(script).resolve().parent
    name = folder.name
    root = folder.parents[1]
    parser = argparse.ArgumentParser(description=f"Generate {name}")
    parser.add_argument("-o", "--output", default=str(root / "build" / "gds" / f"{name}.gds"))
    parser.add_argument("--trials", type=int, default=trials)
    parser.add_argument("--beta", type=Fraction, default=beta)
    parser.add_argument("--widenings", type=int, default=widenings)
    parser.add_argument("--group", type=int, default=group)
    parser.add_argument("--whole", type=int, default=whole,
                        help="trials annealed whole (default: --trials)")
    parser.add_argument("--jobs", type=int, default=jobs_available(),
                        help="trials placed and routed side by side (default: the processors "
                             "this process may use)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"--jobs must be at least 1, not {args.jobs}")
    try:
        subckt = read_cell(folder / f"{name}.cdl", name)
        generated = generate(load_rules(), subckt, trials=args.trials, beta=args.beta,
                             widenings=args.widenings, group=args.group, whole=args.whole,
                             jobs=args.jobs)
    except (GenerateError, PlaceError, NetlistError) as error:
        sys.exit(f"error: {error}")
    print(generated.report())
    print(generated.cell.write(args.output))

"""Generate a cell's layout from its CDL with the placer and the router.

Trials are placed with seeds 1 to N and routed in order of area; the first
that routes is drawn. When none routes, beta grows by one step and the trials
are placed again, at most twice, and then generation fails with the reasons
of the smallest trial.
"""

import argparse
import sys
import time
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from .draw import CellWriter, DrawError
from .netlist import NetlistError, read_cell
from .place import BETA, BETA_STEP, TRIALS, PlaceError, columns_of, place
from .rules import load_rules
from .route import RouteError, route
from .tracks import format_um

WIDENINGS = 2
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

    def report(self):
        """One line for the build log."""
        rules = self.cell.rules
        area = self.cell.width * self.cell.height
        lengths = self.routed.wirelength
        words = ", ".join(f"{layer} {format_um(lengths.get(layer, 0))} um"
                          for layer in ("li1", "poly", "met1"))
        return (f"{self.cell.name}: {self.cell.sites} sites, {area / 10 ** 6:.3f} um2; "
                f"routed trial seed {self.placement.seed} of {self.trials} at beta "
                f"{self.placement.beta} after {self.attempts} routing attempts, "
                f"{self.routed.iterations} iterations; wire {words}; "
                f"{self.seconds:.1f} s on one core; grid step "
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

    cell.finish()
    return cell


def generate(rules, subckt, trials=TRIALS, beta=BETA, beta_step=BETA_STEP,
             widenings=WIDENINGS, **options):
    """Place, route and draw a cell; raise GenerateError naming what failed."""
    start = time.process_time()
    attempts = 0
    reasons = []
    for widening in range(widenings + 1):
        placements = place(rules, subckt.devices, trials=trials,
                           beta=beta + widening * beta_step, **options)
        reasons = []
        for placement in placements:
            attempts += 1
            try:
                routed = route(rules, placement, placement.sites, subckt.ports)
            except RouteError as error:
                reasons.append(f"seed {placement.seed}, {placement.sites} sites: {error}")
                continue
            try:
                cell = draw(rules, subckt.name, placement, routed)
            except DrawError as error:
                raise GenerateError(f"{subckt.name}: seed {placement.seed} routed but could "
                                    f"not be drawn: {error}") from None
            return Generated(cell, placement, routed, trials, attempts,
                             time.process_time() - start)
    raise GenerateError(f"{subckt.name}: no trial routed after {widenings} widenings; "
                        f"at the last beta: " + "; ".join(reasons[:3]))


def cell_main(script, trials=TRIALS, beta=BETA, widenings=WIDENINGS, group=None, argv=None):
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
    args = parser.parse_args(argv)
    try:
        subckt = read_cell(folder / f"{name}.cdl", name)
        generated = generate(load_rules(), subckt, trials=args.trials, beta=args.beta,
                             widenings=args.widenings, group=args.group)
    except (GenerateError, PlaceError, NetlistError) as error:
        sys.exit(f"error: {error}")
    print(generated.report())
    print(generated.cell.write(args.output))

"""Routing tracks of the platform and the on-grid class of an access point.

OpenROAD's bindings do not tell which kind of access point pin_access found, so
we class each point from its coordinates. A point is on-grid when its y lies on
a horizontal track and its x on a li1 or met1 column. Points are classed in the
die's frame, where the tracks lie, and their rows are given in the cell's own
frame, so that an MX instance reads like the LEF. Every coordinate is an integer
in database units of 1 nm, so no comparison needs a tolerance.
"""

import math
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from fractions import Fraction

NM_PER_UM = 1000
ORIENTATIONS = ("R0", "MX")
COLUMN_LAYERS = ("li1", "met1")
OFF_GRID = "off"

MAKE_TRACKS_OPTIONS = ("-x_offset", "-x_pitch", "-y_offset", "-y_pitch")


class TrackError(ValueError):
    """A track description, placement or coordinate cannot be used."""


def parse_um(text, where="value"):
    """Return a length in micrometres as whole nanometres, exactly."""
    try:
        value = Decimal(text.strip())
    except InvalidOperation:
        raise TrackError(f"{where}: {text!r} is not a number") from None

    # Fraction, not Decimal arithmetic, which rounds past 28 digits
    if not value.is_finite() or (Fraction(value) * NM_PER_UM).denominator != 1:
        raise TrackError(f"{where}: {text!r} is not a whole number of nanometres")
    return int(Fraction(value) * NM_PER_UM)


def format_um(nm):
    """Write whole nanometres as micrometres with three decimals."""
    sign = "-" if nm < 0 else ""
    whole, part = divmod(abs(nm), NM_PER_UM)
    return f"{sign}{whole}.{part:03d}"


@dataclass(frozen=True)
class Pattern:
    """Tracks at origin + step * i for i from 0 to count - 1."""

    origin: int
    step: int
    count: int

    def __post_init__(self):
        for name in ("origin", "step", "count"):
            if not isinstance(getattr(self, name), int):
                raise TrackError(f"track {name} must be an integer, got {getattr(self, name)!r}")
        if self.step <= 0 or self.count <= 0:
            raise TrackError(f"track pattern needs a positive step and count: {self}")

    def holds(self, value):
        offset = value - self.origin
        return offset >= 0 and offset % self.step == 0 and offset // self.step < self.count


@dataclass(frozen=True)
class Grid:
    """Vertical tracks of each column layer, and the horizontal tracks."""

    columns: dict
    rows: tuple

    def __post_init__(self):
        missing = [layer for layer in COLUMN_LAYERS if not self.columns.get(layer)]
        if missing:
            raise TrackError(f"no vertical tracks on {', '.join(missing)}")
        if not self.rows:
            raise TrackError("no horizontal tracks")

    def on_row(self, y):
        return any(pattern.holds(y) for pattern in self.rows)

    def classify(self, x, y):
        """Return the column layer of an on-grid point, or OFF_GRID."""
        if not self.on_row(y):
            return OFF_GRID
        # A point on both a li1 and a met1 column counts once, on li1, the pin's layer
        for layer in COLUMN_LAYERS:
            if any(pattern.holds(x) for pattern in self.columns[layer]):
                return layer
        return OFF_GRID


@dataclass(frozen=True)
class Placement:
    """An instance by the lower-left corner of its outline, in R0 or MX."""

    x: int
    y: int
    orientation: str
    width: int
    height: int

    def __post_init__(self):
        if self.orientation not in ORIENTATIONS:
            raise TrackError(f"orientation {self.orientation!r} is not one of {', '.join(ORIENTATIONS)}")
        if self.width <= 0 or self.height <= 0:
            raise TrackError(f"instance outline {self.width} by {self.height} is empty")

    def to_cell(self, x, y):
        """Map a die point to the cell's own frame."""
        if self.orientation == "MX":
            return x - self.x, self.y + self.height - y
        return x - self.x, y - self.y

    def to_die(self, x, y):
        """Map a point of the cell's own frame to the die."""
        if self.orientation == "MX":
            return x + self.x, self.y + self.height - y
        return x + self.x, y + self.y


@dataclass(frozen=True)
class Count:
    """On-grid and off-grid access points of one pin in one orientation."""

    li1: int
    met1: int
    off: int
    rows: frozenset

    @property
    def on_grid(self):
        return self.li1 + self.met1

    @property
    def total(self):
        return self.li1 + self.met1 + self.off


def count_points(points, grid, placement):
    """Count die points of one pin and collect the cell-frame rows of the on-grid ones."""
    kinds = dict.fromkeys((*COLUMN_LAYERS, OFF_GRID), 0)
    rows = set()
    for x, y in points:
        kind = grid.classify(x, y)
        kinds[kind] += 1
        if kind != OFF_GRID:
            rows.add(placement.to_cell(x, y)[1])
    return Count(kinds["li1"], kinds["met1"], kinds[OFF_GRID], frozenset(rows))


def read_make_tracks(text, source="make_tracks.tcl"):
    """Read the platform's make_tracks lines into whole-nanometre offsets and pitches."""
    tracks = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = f"{source}:{number}"
        if words[0] != "make_tracks" or len(words) != 2 + 2 * len(MAKE_TRACKS_OPTIONS):
            raise TrackError(f"{where}: not a make_tracks line: {line.strip()!r}")
        layer = words[1]
        options = dict(zip(words[2::2], words[3::2]))
        if sorted(options) != sorted(MAKE_TRACKS_OPTIONS):
            raise TrackError(f"{where}: make_tracks needs {' '.join(MAKE_TRACKS_OPTIONS)}")
        if layer in tracks:
            raise TrackError(f"{where}: tracks for {layer} given twice")
        values = {name[1:]: parse_um(options[name], where) for name in MAKE_TRACKS_OPTIONS}
        if values["x_pitch"] <= 0 or values["y_pitch"] <= 0:
            raise TrackError(f"{where}: pitches must be positive")
        tracks[layer] = values
    missing = [layer for layer in COLUMN_LAYERS if layer not in tracks]
    if missing:
        raise TrackError(f"{source}: no tracks for {', '.join(missing)}")
    return tracks


def column_period(tracks):
    """Return the shortest x shift that moves every li1 and met1 column onto another."""
    return math.lcm(*(tracks[layer]["x_pitch"] for layer in COLUMN_LAYERS))

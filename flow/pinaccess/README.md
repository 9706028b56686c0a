# Pin access from OpenROAD

This flow measures how OpenROAD reaches the signal pins of our cells, and sets
them beside the kit's sky130_fd_sc_hd__maj3_1 and sky130_fd_sc_hd__dlxtp_1. The
cell template asks for two on-grid access points in two different rows on every
signal pin (the architecture, Pin access), and this flow holds each cell to that
rule with OpenROAD's own pin_access.

## Design

For each cell and orientation, `pin_access.tcl` builds a small database. It
reads the platform's tech LEF and cells and our LEF files, places one instance
in a row of that orientation, makes the platform's tracks, sets the signal
routing layers to met1 to met5, places the block pins and runs pin_access with
`-min_access_points 1000`, far above the usual 3. `read_access.py`, run by
OpenROAD's Python, reads every access point of every signal pin back from that
database and classes it with `nachain/tracks.py`. `pin_access.py` runs both for
each cell and writes the table and the report, and `check.py` judges the table.

| file | job |
|---|---|
| `pin_access.py` | runs OpenROAD for each cell in R0 and MX, writes the CSV table and the Markdown report |
| `pin_access.tcl` | one placed instance through pin_access, written to a database |
| `read_access.py` | reads the access points back and writes the rows of one cell and orientation |
| `access_table.py` | the table format, the signal pins of LEF macros and the pending rows |
| `check.py` | fails a pin of ours without two on-grid rows, or short of the kit without a pending row |
| `pinaccess.mk` | the `pinaccess` target, included by the top Makefile |

The bindings give an access point's coordinates and layer, but not its kind, so
we class each point ourselves. A point is on-grid when its y lies on a
horizontal track and its x on a li1 column or a met1 column, and off-grid
otherwise. A point on both column sets counts once, on li1. The tracks come
from the database, which made them from the platform's `make_tracks.tcl`.

| column | meaning |
|---|---|
| cell, pin, orientation | one signal pin of one instance, R0 or MX |
| li1_on_grid | on-grid points on li1 columns |
| met1_on_grid | on-grid points on met1 columns |
| off_grid | every other point that pin_access kept |
| on_grid_rows_um | the y of each row with an on-grid point, in the cell's own frame |
| note | why a pin has no point, for example OpenROAD's DRT-0073 |

## Running

`make pinaccess` builds `build/pinaccess/pin_access_openroad.csv` and `.md` from
the LEF files in `build/lef` and then runs the check. It needs `openroad` on the
path and `FLOW_HOME` set to the flow folder of OpenROAD-flow-scripts. Every
OpenROAD run uses one thread. Each cell and orientation has a run folder,
`build/pinaccess/CELL.ORIENTATION/`, with the netlist, the log of every run and
the database. We copy the two reports into `reports/` when they change.

The check passes when every signal pin of our cells has on-grid points in at
least two rows in both orientations, and no pin has fewer on-grid points than
the pin of the same name on a reference kit cell (maj3_1 for the voters,
dlxtp_1 for the latches). A pin that does have fewer needs a row in
`signoff/pending`, keyed `pinaccess:CELL:PIN`, whose reason gives both numbers,
for example

    pinaccess:nachain_maj3m_1:A   2 on-grid points against 4 on sky130_fd_sc_hd__maj3_1 until the router grows A

A pending row for a pin that is no longer short fails too, so that the list
stays true. A missing or unreadable table, a cell or pin missing from it, or a
pending file that cannot be read fails the check.

## Special cases

pin_access stops with DRT-0073 at the first pin it cannot reach, and names no
other. When that happens, `pin_access.py` gives the pin a row of zeros and runs
the cell again with that pin left without a net, which pin_access skips, until
every other pin is measured. Each repeat drops at least one pin, so a cell never
takes more runs than it has signal pins.

Each orientation gets a database of its own. pin_access keeps the points of the
R0 and the MX instance on the same master pin, and the bindings do not tell
which instance a point belongs to. OpenROAD stores a point relative to the lower
left corner of the instance in its placed orientation, and `read_access.py`
checks that every point then lies on its pin, so that a change of that frame
fails instead of shifting the counts. A pin that reaches the 1000-point limit
fails the read-back, because pin_access may have stopped early on it.

Generator
=========

The generator turns a cell's hand-written CDL into a layout in four steps.
``nachain/chain.py`` forms clusters of transistors and chains each cluster
with the least number of diffusion breaks, following Sections 2, 3.1 and 3.2
of "Transistor Placement for Noncomplementary Digital VLSI Cell Synthesis"
(Riepe and Sakallah). ``nachain/place.py`` places the chains' pieces in the two
diffusion rows by simulated annealing (Sections 3.4 and 3.5).
``nachain/route.py`` routes the placed cell on poly, li1 and met1, and
``nachain/draw.py`` draws it. ``nachain/generate.py`` searches the trials for
the best cell, records the winning trial and replays it in every build. A
cell's layout script names the search's options and calls ``cell_main``.

Clusters
--------

We build a diffusion graph for each polarity, with a vertex for each source or
drain net (VGND and VPWR included) and an edge for each transistor. The
clusters are its connected components. Within a component, transistors whose
widths differ by more than the width ratio are first separated into bands,
narrowest first, and each band into its connected parts. A cluster larger than
the cluster limit is then split in two by Fiduccia-Mattheyses bipartitioning,
again into connected parts, until no cluster is larger than the limit. The cut
that FM reduces is the number of source and drain nets with transistors on
both sides.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Parameter
     - Default
     - Meaning
   * - cluster limit
     - 20
     - Largest cluster left unsplit.
   * - balance
     - 20%
     - Each side of a split holds half the transistors within this share, so
       40% to 60%, widened to the nearest whole split for a small cluster.
   * - width ratio
     - 2
     - Widest over narrowest transistor in a cluster.
   * - FM starts
     - 4
     - Each start grows one side breadth-first over shared diffusion from a
       random transistor. The split of least cut is kept.
   * - FM passes
     - 16
     - Most passes from one start. A pass that gains nothing ends the run.
   * - seed
     - 1
     - Seed of the random choices, so a cell always gives the same clusters.

The limit, balance and width ratio are the paper's (Section 3.1) and are
parameters, never pass marks. During a pass a move may leave the balance by
one transistor, because a cluster of six under a 20% balance must split three
to three and would otherwise allow no single move. Only splits within the
balance are kept.

For example, ``nachain_maj3m_1`` gives one N and one P cluster of six
transistors. The planned TMR latch's 24 nfets share VGND and form one
component, which FM splits into clusters of 14 and 10.

Chainings
---------

A chaining is an Euler trail on the diffusion graph augmented with a
super-vertex. Super-edges join the super-vertex to every net of odd degree, and
the trail starts and ends at the super-vertex. Each pass through it is a
diffusion break, and the pieces between breaks are the subchains. A component
in which every net has even degree gets two super-edges to one of its nets,
because super-edges to odd nets alone would never reach it. Figure 5 of the
paper is such a case. Its transistors F, B, H and A form a path from net 5 to
net 6, while E, G, C and D meet net 0 four times and close on themselves. The
chaining is then two subchains with one break.

Every step of a chaining records the net on its left and on its right, so a
transistor with its drain on the left is flipped. ``check_chaining`` confirms
that a chaining holds each transistor once and that neighbours in a subchain
share their net.

The reorder move (Basaran's method, Section 3.2) takes a random subtrail of
the closed trail, super-edges included, and replaces it with another random
Euler trail between the same two ends. The number of super-edges does not
change, so neither does the number of breaks. A closed subchain that the move
touches is also rotated to start on a random one of its nets, because its two
super-edges would otherwise fix its end net for good.

Brute-force reference
---------------------

``brute_force_breaks`` tries every order of a cluster's transistors and, for
each order, finds the best orientations exactly by carrying the fewest breaks
for each net the chain can end on. It refuses clusters of more than 8
transistors, where it takes about half a second.

The case set in ``tests/cases/chain`` is written by
``tests/cases/chain/generate.py`` with seed 1. ``random.cdl`` holds 16 random
transistor sets of each size from 1 to 8, of which 58 have parallel
transistors and 37 fall into disconnected parts. ``cells.cdl`` holds the
clusters of ``nachain_maj3m_1`` and of the DICE and TMR latches. Its latch
netlists were written from the architecture's Cells section before the cells'
own CDL, and their sizes and inverter counts differ from it. Their clusters at the
default limit (up to 18 transistors) are beyond the brute force, so the case
set holds them at a limit of 8.

``make chains`` prints how often the Euler chaining's break count equals the
brute-force count, and every case where it does not. A miss is printed and
does not fail the build. The unit test asks for 95%.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Run
     - Cases
     - Agree
     - Misses
   * - ``make chains`` at commit 1dbd5a8 on 2026-12-20
     - 147
     - 147 (100.0%)
     - none

We expect no miss. The least number of trails that cover a graph follows
from its odd nets alone, so a miss would point at a bug in one of the two
counts. The latches' clusters at the default limit are held to that count
only, by a unit test, and not to a search.

Placement
---------

The placeable objects are the subchains of every cluster's chaining. N
subchains go in the N row and P subchains in the P row, and each row keeps one
left-to-right sequence of its objects, which is the paper's sequence pair
restricted to two fixed rows. An object may be mirrored.

Objects sit on the router's column grid. Its step is half the contacted gate
pitch, 0.21 um, and column 0 lies at x = 0.26 um, the first place where a
diffusion contact keeps the side keep-out. Packing a row walks its objects
left to right. Inside a subchain, gate and diffusion columns alternate, so
gates are two columns apart. Two objects whose facing ends hold the same net
share their diffusion column. Every step is derived from the rule table.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Case
     - Columns
     - Rule that sets it
   * - Gate to gate in a chain
     - 2
     - Contacted gate pitch, poly.1a + 2 licon.11 + licon.1
   * - Gate to gate across a width change
     - 3
     - The shared contact sits beside the wider gate, and the diffusion step
       keeps poly.4 from the narrower gate's poly and poly.7 past the wider
       gate
   * - Diffusion column to diffusion column across a break
     - 3
     - difftap.3 between the two diffusion ends

The placer anneals the four moves of Section 3.4.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Move
     - What it does
   * - swap
     - Exchanges two objects of one row.
   * - translate
     - Takes one object out of its row and inserts it at another position.
   * - mirror
     - Flips one object left to right.
   * - reorder
     - Replaces a cluster's chaining by Basaran's move (see Chainings) and
       puts the new subchains, unmirrored, in the old ones' places.

The cost is w1 times the cell area plus w2 times the sum over signal nets of
the rectilinear minimum spanning tree of the net's terminals, plus w3 times
the cut term. A gate's terminal is its column at the centre of the kit's
gate-contact channel, so N and P gates of one net in one column cost
nothing. A diffusion terminal is its column at the centre of the narrowest
device of its row. VGND and VPWR are left out, because each contact reaches
its rail straight down or up. The architecture also counts each pin's
position. We do not, because the router chooses where pins go. The cut term
counts, at each cut between neighbouring columns, the signal nets whose
terminals lie on both sides, past four (the horizontal tracks that the rows
leave for them), summed over the cuts. For example, nets spanning columns 1
to 5 and 3 to 4 put two nets across the cut after column 3 and one across the
others, so the term is 1 with one track and 0 with two.

An N gate and a P gate of different nets may share a column, or sit in
neighbouring columns, when the devices beside them leave room for two
contacts: the N contact as low as licon.14 allows above the widest N
diffusion within a column, and the P contact at 1.53 um, or lower where
licon.9 with psdm.5a keeps it from a wider P device, or higher where the two
pads would come within poly.2. Their centres must be 0.54 um apart. Two
0.42 um devices split a column with contacts at 0.93 and 1.53 um, and a
0.65 um nfet with a 0.42 um pfet at 1.16 and 1.70 um. A 1.00 um pfet leaves
no P contact above 1.165 um, so it splits a column with no nfet. Where the
devices leave no room, packing separates the two gates before the cost is
taken. The leftmost such pair is mended first by moving the right-hand gate,
and everything at or right of its column in its row, to two columns past the
other gate. On a tie the P gate moves. The moved gate's left contact stays,
so its diffusion grows and no chain breaks, and the area term pays for every
inserted column. An earlier cost term that only counted such clashes left
clashes in the latches' trials, which then could not route (design review
L8).

The anneal's cost takes the paper's uniform expansion. The row height is
fixed, so only Equation 2's x part applies: the width grows by beta times the
contacted gate pitch times the summed heights of the nets' bounding boxes
over the row height. Equation 3 then moves every gate and diffusion column
right in proportion to its x, rounded to the nearest column. The paper moves
whole objects, and objects that share diffusion keep one factor. Our rows are
often one chain each, as in nachain_maj3m_1, and moving whole objects would
then add all the width at the right end. Moving each column instead stretches
the shared diffusion between gates and never breaks it, and N and P gates
that were aligned stay aligned. Width is then rounded up to whole sites.

The cell that is routed takes the columns its demand needs instead (design
review D3). In each window of four columns the demand is the gate contacts
there (one for each gate net in a column) and the nets that cross between
the rows there. A net crosses midway between its nearest N and P terminals,
unless its N and P gates share a column, where the one contact joins them.
The room of a window is half the places of its columns, because a contact
or a strap takes two columns of li1. A column has one place beside a
full-width device of each kind and two elsewhere, one on each side of a
split. A window whose demand exceeds its room gets the fewest columns that
cover the excess at its least places per column, in its middle. A cell whose
demand never exceeds the room gets no columns at all. When a trial does not
route at that width, the generator adds quarter steps of the paper's figure
on top, up to four, so that the widest candidate of a trial is its demand
plus the whole uniform expansion.

The schedule is adaptive. The initial temperature makes a random walk's mean
uphill step accepted with probability 0.9. Each temperature tries a fixed
number of moves, and the temperature falls by 0.5, 0.9, 0.95 or 0.8 as the
share of accepted moves is above 0.96, above 0.8, above 0.15 or lower. The
anneal stops after a fixed number of temperatures without a new best, and the
best placement seen is kept.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Parameter
     - Default
     - Meaning
   * - trials
     - 20
     - Placements with seeds 1 to 20, each annealed on its own.
   * - whole
     - trials
     - Trials also annealed as a whole in a cell placed in groups.
   * - w1, w2, w3
     - 1, 1, 1
     - Weights per um2 of area, per um of tree length and per net of the
       cut term.
   * - cut tracks
     - 4
     - Nets across a column cut before the cut term counts them.
   * - beta
     - 2
     - Scale of the uniform expansion.
   * - window
     - 4
     - Columns in each window of the demand.
   * - widenings
     - 4
     - Most quarter steps of the paper's figure past the demand.
   * - moves per object
     - 40
     - Moves at each temperature for each object, and at least 200.
   * - random walk
     - 100
     - Moves of the walk that sets the initial temperature.
   * - stall
     - 6
     - Temperatures without a new best before the anneal stops.
   * - temperature limit
     - 150
     - Most temperatures in one anneal.

Every limit is a count and every trial has its own seed, so a cell's
placement does not depend on the machine.

Groups
------

One anneal of all of a latch's transistors leaves too many nets across the
middle of the cell. On nachain_dicelat_1 the densest cut crossed 10 to 13
signal nets, where the rows offer about eight horizontal tracks, and no
trial routed even at 46 sites (design review L9). A cell's layout script may
therefore name a group size. A cell with more transistors than that is
split by recursive min-cut bisection into groups of at most that many, left
to right. Each bisection is Fiduccia-Mattheyses over every signal net of both
polarities, so each cut between neighbouring groups is one that few nets
cross. Of the two halves of a split, the one that shares more nets with the
groups already on its left goes first.

Each group is annealed on its own, without expansion, with the trial's seed.
The groups go left to right, and a group is mirrored when that lets more of
its row ends meet the net where the group on its left ends. The rows are then
packed as one, so a break falls only where the nets at the ends differ, and
the whole cell is separated and expanded as above. On nachain_dicelat_1 in
groups of 9 the densest cut fell to 6 to 8 nets.

A cell placed in groups is also annealed as a whole, with the cut term, in
``whole`` trials, and the candidates of both kinds are routed side by side
(Generation). So far no whole-cell trial of a latch has routed. In a scratch
survey of this repair, which called ``Placer`` and ``route`` for each seed,
nachain_dicelat_1 annealed whole routed in none of seeds 1 to 20 at two and
four quarter steps (33 to 46 sites), nor with w2 at 4 or w3 at 5 in seeds 1
to 8, and nachain_tmrlat_1 in none of seeds 1 to 8 (40 to 52 sites). The
whole-cell trials pack into fewer columns. In the one whole-cell placement
whose rows we read (nachain_dicelat_1, seed 3), inverters had their N and P
devices in different columns, and nets stayed in conflict in
the first routing. The latches therefore keep five whole-cell trials beside
twenty in groups, which halves their generation time.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Cell
     - Group size
     - Why
   * - nachain_maj3m_1
     - none
     - 12 transistors, one anneal
   * - nachain_dicelat_1
     - 8
     - Six or seven groups, such as the D inverters, or one ring node with
       its transmission gate
   * - nachain_tmrlat_1
     - 12
     - Four groups, about one latch or the voter each

``check_placement`` confirms that every transistor is placed once, in its
row, between its two diffusion columns, with no overlap, with breaks and
width steps of the columns above, with one net in each diffusion column, and
with no N and P gates of different nets in one column or neighbouring
columns where the devices leave room for one contact only.

Routing
-------

The router works on a grid of three layers, poly, li1 and met1, joined by
licon and mcon. Its columns are the placer's. Its li1 levels are the
diffusion contact rows and the levels above them at the track pitch, up to
li1 spacing from the kit's gate-contact channel, the channel itself, and the
same from the P side. met1 uses the same levels where it keeps m1.2 from the
rails.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Level
     - y (um)
     - Use
   * - N contacts
     - 0.38
     - Diffusion contacts of the N row, with the pad along the row
   * - N upper
     - 0.72
     - li1 and met1 over the N row
   * - Channel
     - 1.16
     - li1, met1 and the kit's gate contact height
   * - P lower, P middle
     - 1.53, 1.87
     - li1 and met1 over the P row; 1.53 is the P gate contact height
   * - P contacts
     - 2.21
     - Diffusion contacts of the P row, with the pad along the row

Gate contacts sit at heights that the rules give for each column, not on the
track grid (design review D1 and D2). ``nachain/contacts.py`` takes, for a
licon centred at a column and each of its offsets, the lowest centre that
keeps licon.14 from every N diffusion and the highest that keeps licon.9 with
psdm.5a from every P diffusion, by Euclidean distance, so a device in the
next column counts by its corner. The lowest is never below 0.93 um, the
centre beside the narrowest nfet. The router offers, in each column, poly
nodes at the channel where it is legal, at the lowest centre, at the P level
1.53 um (or the highest centre below it), and at the lowest centre plus
0.54 um where that lies above 1.53 um. A centre within one li1 width of
another offered is left out. Each licon via carries the poly pad, the cut,
the li1 pad along or across the row, and a strip of li1 on the column that
stretches the pad to the nearest li1 level above or below within one track
pitch.

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - Devices in the column
     - Heights (um)
     - Rule that bounds them
   * - 0.42 um nfet, 0.42 um pfet
     - 0.93, 1.16, 1.53
     - licon.14 above 0.655, the floor; P level
   * - 0.65 um nfet, 0.42 um pfet
     - 1.16, 1.53, 1.70
     - licon.14 above 0.885; 1.16 + 0.54 for a split
   * - 0.42 um nfet, 1.00 um pfet
     - 0.93, 1.16
     - licon.9 with psdm.5a below 1.485 allows 1.165 at most
   * - 0.65 um nfet, 1.00 um pfet
     - 1.16
     - one contact only, as in the kit's cells

An N gate runs up to the lowest poly node of its column and a P gate down to
the highest, and poly joins the nodes of one column and the same heights of
neighbouring columns. The npc is one band across the cell, 0.1 um past the
lowest and the highest poly contact and never narrower than the kit's
channel band, because boxes around single contacts at different heights left
gaps and necks below npc.2 and npc.1 between each other and against a
neighbour's band. The band's edges lie at least 0.15 um from the diffusion
contact rows, past licon.4.

A contact pad spreads along its row, which leaves the next level free. Where
the previous contact of another net within reach already spreads along the
row, the pad turns across it instead, at y = 0.51 um in the N row and at
y = 2.29 um in the P row, where it keeps the P middle level free. N
diffusion is drawn from the bottom of its row and P diffusion from the top, so
these rows hold a contact in the narrowest device.

met1 nodes and wires are 0.14 um wide (m1.1), and an mcon via carries its
own met1 pad, 0.23 by 0.29 um, in either direction. Wires without vias thus
pack at the met1 pitch. With the pad on every node, neighbouring met1 levels
0.34 um apart conflicted, which left half the met1 tracks unused.

The grid is finer than the wire pitch, so every node, wire and via carries the
shapes that would be drawn for it. Two elements conflict when shapes on one
layer come closer than that layer's spacing rule (li.3, m1.2, poly.2, licon.2
or ct.2). Contacts, gates and rails are owned by their nets, and an owned
element shuts its conflict set to every other net. Poly that would come
within poly.4 of diffusion is not offered, except a gate's own extension to
its contact. A gate contact may sit up to 0.06 um off its column, as far as
its pad still covers a gate there. A pad may also sit in a neighbouring
column, joined to the gate by poly.

Nets are routed by A* with negotiated congestion (PathFinder). Each net grows
a tree from its first terminal, the rail for VGND and VPWR, and joins the
nearest of the rest until all are joined. An element costs its base cost
plus its history, times one plus the present factor for each other net that
uses it or its conflict set. After each iteration the history of every
element in conflict grows, and the present factor grows too. Conflicts are
between nets. Within one net the only shapes that may not come close are
cuts, because the drawing merges a net's own poly, li1 and met1 but not its
licon and mcon. A net therefore never steps onto a via whose cut lies within
licon.2 or ct.2 of a cut it already uses.

.. list-table::
   :header-rows: 1
   :widths: 35 20 45

   * - Cost or limit
     - Value
     - Meaning
   * - li1, poly, met1 wire
     - 1, 2, 12 per nm
     - met1 is dear, because each met1 shape is an obstruction to the block
       router
   * - licon, mcon
     - 400, 4000
     - Cost of one via
   * - iterations
     - 40
     - Most PathFinder iterations
   * - present factor
     - 0.5, times 1.6 an iteration
     - Weight of another net's use
   * - history step
     - 400
     - Added to an element left in conflict
   * - reservation rounds
     - 4
     - Most rounds of pin reservations

Pin access
----------

OpenROAD takes the x of a li1 pin's on-grid access points from the li1
tracks, at 0.23 + 0.46 i um, and their y from the horizontal tracks, at
0.17 + 0.34 j um. Only the li1 tracks lie on the site pitch, so only they
stay on the grid wherever the cell is placed. The met1 vertical tracks, on a
0.34 um pitch, do not. A column whose li1 holds a li1 track is an access column.

Each signal pin reserves two access points, on two neighbouring li1 nodes of
one access column whose li1 covers two track rows. The reservation owns those
nodes and the wire between them, shuts the li1 around a via at each point to
other nets, and shuts the met1 pad of that via with its m1.2 clearance to every
net. The architecture asks for reservations before any net is routed. We
first route every net without them, and each pin then takes the candidate
that is nearest its own route and takes the fewest elements from other nets'
routes. All nets are then routed again around the reservations. When that
fails, the pins among the nets left in conflict give up their points and take
the next best, for four rounds. Reservations made before any routing sat on
other nets' only paths, as design review L4 records.

After routing, each pin grows along its access column over li1 that no other
net uses or comes near, and stops at the first track row where a via would not
keep its clearance. The drawing covers every access point with the li1 of an
mcon, a 0.17 um square. An access column's li1 track lies up to 0.085 um off
the column, and OpenROAD refused points whose via li1 left a notch against
the pin's own li1. nachain_dicelat_1's D had no on-grid point until the
squares were drawn (design review L10). Growth along other columns is not built, so a pin may
have fewer access points than before a change of the generator, as
nachain_maj3m_1's C does (signoff/pending).

Generation
----------

A candidate is one trial at one width. The search places the trials in a
pool of workers, one core each, as many as the processors the command may
use (``--jobs`` sets another number). Each trial then gives five candidates,
its demand alone and one to four quarter steps of the paper's figure past
it. The candidates are routed and drawn in the pool in order of width, then
quarter steps, cost, kind and seed, and a candidate wider than the narrowest
one routed so far is left out. Of the candidates that route in the fewest
sites, the one whose pins hold the most access points (the fewest of any
pin, then the sum) wins, then the one with the least met1 inside, and the
first in that order on a tie. Every candidate as narrow as the winner is
routed whatever order the workers finish in, so the result depends only on
the seeds, never on the number of workers.

The drawing fills gaps narrower than the spacing inside
one net on poly, li1 and met1, so no net leaves a notch between its own
shapes, and poly fill keeps poly.4 from diffusion. A gap of exactly the
spacing is legal and stays open, because filling it joined two met1 pads of
nachain_dicelat_1 by a neck 0.08 um wide. Each pin's shape is the li1
polygon that holds its reservation, labelled at its first access point. The
drawing of a routed cell is ``draw`` in ``nachain/draw.py``, beside the
writer.

Records and replays
-------------------

The search is too slow to run in every build, so it keeps its winner in a
record, ``cells/NAME/trial.toml``, and the build replays that one trial.
``make search CELL=NAME`` runs the search with the options that the cell's
layout script names and prints a line for each candidate as it finishes,
with the trial, its width, whether it routed, its seconds and the count of
candidates done of those planned. A record holds the trial and what it gave.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Field
     - Meaning
   * - cell
     - the cell of the record, which must be the cell that replays it
   * - method, group
     - placed ``whole`` or in ``groups`` of at most ``group`` transistors
   * - seed, beta
     - the anneal's seed and the paper's beta in its cost
   * - widening
     - quarter steps of the paper's figure past the demand
   * - stage
     - the router stage that routed it, now always ``pathfinder``
   * - sites, met1_um2
     - the width and the met1 inside the cell, in whole nm2
   * - commit, date, line
     - the commit and date of the search, and its generation line

``make`` replays the record. It places that one trial, widens it, routes it
with the recorded stage and draws it, and prints the generation line with
"replayed from" and its seconds, for example::

    nachain_maj3m_1: 8 sites, 10.010 um2; whole trial seed 2, beta 1, 3
    quarter steps past the demand, pathfinder stage, 26 iterations; columns:
    14 gate, 0 break, 0 separation and 2 expansion columns; wire li1 13.260
    um, poly 8.810 um, met1 4.930 um; met1 inside 1.011500 um2; grid step
    0.210 um; replayed from cells/nachain_maj3m_1/trial.toml in 3.5 s on
    one core

A replay that does not route, or that gives other sites or met1 than its
record, stops the build with the cell, the trial and what differed, and so
does a missing record or a garbled field, with its file and line. There is
no fallback to a search. The remedy is ``make search``, which first replays
the record under the current generator. A record that no longer replays is
always replaced by the search's winner, whatever its width, and the search
prints the sites lost beside the cell's target (design review E4). A record
that replays is replaced only by a narrower cell, or one as narrow with less
met1 inside; otherwise the search says that the record stands. ``CDL=PATH``
and ``RECORD=PATH`` point the search at other files, and the layout script
takes ``--cdl`` and ``--record`` for a replay, so that a planted fault can
build a changed cell from a record of its own (design review E5).

``signoff`` is the judge of the result. The generator writes no check of its
own beyond the placement check above and the replay's comparison with its
record.

Results
-------

The three cells come out of ``make search`` as they did before the records,
and their rebuilt LEF is the committed one byte for byte.

.. list-table::
   :header-rows: 1
   :widths: 22 20 10 12 12 8 8 8

   * - Cell
     - Options and recorded trial
     - Width
     - Area
     - met1 inside
     - Replay, one core
     - Search, one core
     - Search, 8 cores
   * - nachain_maj3m_1
     - beta 1; whole, seed 2, 3 quarter steps
     - 8 sites
     - 10.010 um2
     - 1.011500 um2
     - 3.5 s
     - 398.7 s
     - 47.6 s
   * - nachain_dicelat_1
     - beta 2, groups of 8, 5 whole; groups, seed 7, 3 quarter steps
     - 42 sites
     - 52.550 um2
     - 9.681300 um2
     - 40.9 s
     - 1,774 s
     - 289.6 s
   * - nachain_tmrlat_1
     - beta 2, groups of 12, 5 whole; groups, seed 13, 2 quarter steps
     - 40 sites
     - 50.048 um2
     - 9.195925 um2
     - 46.2 s
     - 1,515 s
     - 248.9 s
   * - sky130_fd_sc_hd__maj3_1, for scale
     -
     - 8 sites
     - 10.01 um2
     -
     -
     -
     -
   * - sky130_fd_sc_hd__dlxtp_1, for scale
     -
     - 12 sites
     - 15.01 um2
     -
     -
     -
     -

All times are wall times of single runs on 2026-12-20. The 8-core searches
are ``make search CELL=NAME`` at commit 3795b06 with nothing else running,
and they wrote the committed records. The one-core searches are the same
command under ``taskset`` to one core, with ``RECORD`` pointing at a new
file, at commit b30998f with the same generator, each beside the other two
searches and a ``.ci/run`` on other cores. They gave the same three records.
The replays are ``cells/NAME/layout.py`` under ``taskset`` to one core at
commit b30998f with nothing else running. "met1 inside" is the met1 of the
cell besides the rails, read from the GDS.

The search on one core routed 80, 84 and 56 candidates and left out 20, 41
and 69 that were wider than the narrowest routed. On 8 cores it routed 80,
97 and 68, because workers start wider candidates before a narrow one has
finished. Before the records, every build ran the whole search. The
generator of commit 8ce6dff took 361 s for nachain_maj3m_1 on one core in a
run beside the searches above, and a clean clone of 8ce6dff spent 95, 573
and 466 s on the three cells on 2 cores.

The column budget of nachain_dicelat_1's longer row is 37 gate and contact
columns, 24 break columns (eight breaks), no separation and 28 expansion
columns. Its 36 devices would fill 24 sites at the kit's density, the
density repair set out to reach 32, and the target is now 29, where two
latches fit between the platform's tap cells. Trials below 42 sites leave nets in
conflict after 40 PathFinder iterations, most often where a contact at
0.93 um and its li1 meet another net's li1 on the channel level in the next
column. Raising the iterations to 120, or changing the present and history
factors, routed none of five such trials in a scratch run. nachain_tmrlat_1
routes in 40 sites against the 38 that the repair set out and the 36 of its
target now. Both misses are rows of
signoff/pending, and so is the one pin, nachain_maj3m_1's C, that holds fewer
access points than before.

A cost term that added the demand's columns to the anneal's area, tried in
this repair, gave 45 and 43 sites and was left out. Groups of 10 to 14 gave
nachain_dicelat_1 41 sites, but OpenROAD found one on-grid point on its D
there, so the cell keeps groups of 8.

Budget
------

The architecture's Budgets table gives the step "install and generate 8
cells, one recorded trial each" 2 minutes on 8 cores and 6 minutes on 2
cores. ``make gds`` replays the cells side by side, one core each, so the
step takes about as long as the slowest replay where the cores suffice. The
replays took 3.5, 40.9 and 46.2 s on one core at commit b30998f (Results).
The router then got faster without changing a cell (commits 8de8c35 and
f2c0654, each replayed GDS the same byte for byte). In the two new runs of
``.ci/run`` below they took 2.8, 51.8 and 51.0 s on 8 cores and 3.3, 58.2 and
58.6 s on 2 cores, against 1.9, 30.6 and 32.6 s in the 2-core run of commit
9912e34, when the same machine was faster. Eight
cells, five of them latches at 30 to 70 s, would take 3 to 6 core-minutes,
2 to 3 minutes on 2 cores and about a minute on 8, installation aside.

The architecture gives the SEU bench 5 minutes on 8 cores and 12 minutes on
2 cores, for about 1,060 strikes at 0.8 to 1.2 s each. ``signoff run`` runs
one bench process for each cell and corner, six in all, side by side. Two
runs of ``make seu``, which runs the same benches on the same netlists, give
their cost. Each process had a core of its own in both, so a process takes
about as long in either, and only the wall time differs.

.. list-table::
   :header-rows: 1
   :widths: 34 22 14 15 15

   * - Cell
     - Corner
     - Transients
     - 6 free cores (s)
     - 2 cores (s)
   * - nachain_dicelat_1
     - tt_025C_1v80
     - 225
     - 121
     - 134
   * - nachain_dicelat_1
     - ss_100C_1v60
     - 225
     - 115
     - 128
   * - nachain_tmrlat_1, with the one-latch figure
     - tt_025C_1v80
     - 451
     - 314
     - 322
   * - nachain_tmrlat_1
     - ss_100C_1v60
     - 305
     - 219
     - 207
   * - sky130_fd_sc_hd__dlxtp_1
     - tt_025C_1v80
     - 397
     - 107
     - 109
   * - sky130_fd_sc_hd__dlxtp_1
     - ss_100C_1v60
     - 420
     - 102
     - 117
   * - total, wall
     -
     - 2,023
     - 315
     - 568

Both runs were at commit a998688 on 2026-12-20, beside a ``.ci/run`` under
``taskset`` to the machine's other two cores. The first ran under
``taskset`` to six cores, so each process had a core of its own as on 8
cores, and the second under ``taskset`` to two cores with ``make -j2``. The
DICE costs 0.51 to 0.60 s a strike, the TMR latch 0.68 to 0.72 s and the
kit's latch 0.24 to 0.28 s. The hardened cells take 1,206 strikes, the
architecture's 1,060 with the 0.5 ps checks and the 146 strikes of the
one-latch figure at tt, and the kit's latch 817 more, because it stops at its
first upset and then bisects each net. On 8 cores the wall time is that of
the TMR latch at tt, about 5 minutes as the architecture planned. On 2
cores it is 9.5 minutes against the architecture's 12.

The runs below are ``.ci/run`` on a clean clone with an empty HOME, on
2026-12-20 and 2026-12-21. The first column is commit f65d409 on 8 cores,
with the study's job stopped (SIGSTOP) for the whole run. The second is
commit 9c06fc0 under ``taskset`` to cores 0 and 1, while the study's job ran
its eight one-core runs on cores 2 to 7. The third is commit 32cd501 under
``taskset`` to cores 0 and 1 with nothing beside it, after the constraint
bench of the TMR latch, and the last the 2-core run of commit 9912e34,
before the SEU bench. The first, second and last ran with CI=true and a
read-only copy of shared/ beside the clone, and each of their steps is timed
from the first line it printed. Each step of the third is timed from the
files it wrote.

.. list-table::
   :header-rows: 1
   :widths: 28 14 18 14 14 12

   * - Step
     - 8 cores, f65d409
     - 2 cores beside the study, 9c06fc0
     - 2 cores, 32cd501
     - 2 cores, 9912e34
     - Architecture, 2 cores
   * - install and replay the cells
     - 75 s
     - 101 s
     - 72 s
     - 53 s
     - 6 min
   * - LEF, extraction and characterisation
     - 611 s
     - 1,712 s
     - 1,581 s
     - 1,004 s
     - 18 min
   * - unit tests and chains
     - 226 s
     - 305 s
     - 305 s
     - 180 s
     - 4 min
   * - pin access
     - 321 s
     - 370 s
     - 353 s
     - 234 s
     - 4 min, with the showcase
   * - showcase block
     - 109 s
     - 131 s
     - 111 s
     - 103 s
     -
   * - ``signoff run``, with the SEU benches and the planted faults
     - 916 s (228 faults)
     - 1,746 s (226 faults)
     - 1,760 s (242 faults)
     - 458 s
     - 12 min, and 12 for the SEU bench
   * - total
     - 2,258 s
     - 4,365 s
     - 4,183 s
     - 2,032 s
     - 60 min

All four ended SIGNOFF OPEN with only the row dicelat_2_single_node open,
whose cell is not built. At f65d409, 945 unit tests passed with the one
expected failure, the listed miss
tests/test_rule_decks.py::test_value_of_another_context, and every planted
fault was caught. At 32cd501, 987 unit tests passed with the same listed
miss, and all 242 planted faults were caught.

The 2-core run of 32cd501 took 69.7 minutes, past the 60 and past the 50 at
which the architecture's Budgets apply the characterisation fallback. Its
characterisation took 1,581 s, its ``signoff run`` 1,760 s, of which the
planted faults took 959 s and the specification rows with their benches 797 s,
side by side with the other checks, and the constraint bench of the TMR latch
66 s at tt and 96 s at ss. On 8 cores, ``.ci/run`` of 7bdb3d7, which has the
same characteriser and benches, took 2,573 s. The 2-core run of 9c06fc0 took
72.8 minutes, past the 60, with the study's runs on the other six cores, which
use up to 1.1 GB each in detailed routing. The fallback, delay tables at 5 of
the kit's 7 index points, is not applied, because the kit comparison takes its
worst ratios over indices 2, 4 and 6. That is a row of signoff/pending.

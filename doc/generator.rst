Generator
=========

The generator turns a cell's hand-written CDL into a layout in four steps.
``nachain/chain.py`` forms clusters of transistors and chains each cluster
with the least number of diffusion breaks, following Sections 2, 3.1 and 3.2
of "Transistor Placement for Noncomplementary Digital VLSI Cell Synthesis"
(Riepe and Sakallah). ``nachain/place.py`` places the chains' pieces in the two
diffusion rows by simulated annealing (Sections 3.4 and 3.5).
``nachain/route.py`` routes the placed cell on poly, li1 and met1, and
``nachain/generate.py`` runs the trials and draws the result with
``nachain/draw.py``. A cell's layout script names its CDL and its options and
calls ``generate``.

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
the rectilinear minimum spanning tree of the net's terminals. A gate's
terminal is its column at the centre of the gate-contact channel, so N and P
gates of one net in one column cost nothing. A diffusion terminal is its
column at the centre of the narrowest device of its row. VGND and VPWR are
left out, because each contact reaches its rail straight down or up. The
architecture also counts each pin's position. We do not, because the router
chooses where pins go.

An N gate and a P gate of different nets in the same or neighbouring columns
would both need the gate-contact channel there, where their poly cannot keep
poly.2 apart, so such a placement cannot route. Packing therefore separates
them before the cost is taken. The leftmost such pair is mended first by
moving the right-hand gate, and everything at or right of its column in its
row, to two columns past the other gate. On a tie the P gate moves. The
moved gate's left contact stays, so its diffusion grows and no chain breaks,
and the area term pays for every inserted column. An earlier cost term that
only counted such clashes left clashes in the latches' trials, which then
could not route (design review L8).

Before the cost is taken, routing space is inserted by uniform expansion. The
row height is fixed, so only Equation 2's x part applies: the width grows by
beta times the contacted gate pitch times the summed heights of the nets'
bounding boxes over the row height. Equation 3 then moves every gate and
diffusion column right in proportion to its x, rounded to the nearest column.
The paper moves whole objects, and objects that share diffusion keep one
factor. Our rows are often one chain each, as in nachain_maj3m_1, and moving
whole objects would then add all the width at the right end. Moving each
column instead stretches the shared diffusion between gates and never breaks
it, and N and P gates that were aligned stay aligned. Width is then rounded up
to whole sites.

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
   * - w1, w2
     - 1, 1
     - Weights per um2 of area and per um of tree length.
   * - beta
     - 2
     - Scale of the uniform expansion.
   * - beta step
     - 1
     - Added to beta at each widening.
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
The groups are put side by side, each starting a diffusion break past the
rightmost column so far, and the whole cell is then separated and expanded
as above. On nachain_dicelat_1 in groups of 9 the densest cut fell to 6 to 8
nets.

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
     - 9
     - Four groups of about one ring node each
   * - nachain_tmrlat_1
     - 12
     - Four groups, about one latch or the voter each ``check_placement`` confirms that
every transistor is placed once, in its row, between its two diffusion
columns, with no overlap, with breaks and width steps of the columns above,
and with one net in each diffusion column.

Routing
-------

The router works on a grid of three layers, poly, li1 and met1, joined by
licon in the gate-contact channel and by mcon. Its columns are the placer's.
Its li1 levels are the diffusion contact rows and the levels above them at the
track pitch, up to li1 spacing from the gate-contact channel, the channel
itself, and the same from the P side. met1 uses the same levels where it keeps
m1.2 from the rails, and poly runs along the channel and from each gate into
it.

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
     - Gate contacts, li1, met1 and poly
   * - P lower, P middle
     - 1.53, 1.87
     - li1 and met1 over the P row
   * - P contacts
     - 2.21
     - Diffusion contacts of the P row, with the pad along the row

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
within poly.4 of diffusion is not offered, except a gate's own extension into
the channel. A gate contact may sit up to 0.06 um off its column, as far as
its pad still covers a gate there, with its li1 pad along the channel or
across it. A pad may also sit in a neighbouring column, joined to the gate by
poly in the channel.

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
have fewer access points than its kit counterpart, as nachain_maj3m_1's A does
(signoff/pending).

Generation
----------

``generate`` places the trials and routes them in order of area. The first
that routes is drawn. When none routes, beta grows by one step and the trials
are placed again, at most twice, and generation then fails with the reasons
of the last trials. The drawing fills gaps narrower than the spacing inside
one net on poly, li1 and met1, so no net leaves a notch between its own
shapes, and poly fill keeps poly.4 from diffusion. A gap of exactly the
spacing is legal and stays open, because filling it joined two met1 pads of
nachain_dicelat_1 by a neck 0.08 um wide. Each pin's shape is the li1
polygon that holds its reservation, labelled at its first access point. The
layout script prints one report line, for example::

    nachain_maj3m_1: 9 sites, 11.261 um2; routed trial seed 1 of 20 at beta 1
    after 1 routing attempts, 8 iterations; wire li1 13.340 um, poly 8.760 um,
    met1 6.610 um; 5.4 s on one core; grid step 0.210 um

``signoff`` is the judge of the result. The generator writes no check of its
own beyond the placement check above.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 15 25

   * - Cell
     - Options
     - Width
     - Area
     - Generation time on one core
   * - nachain_maj3m_1
     - beta 1
     - 9 sites
     - 11.261 um2
     - 5.1 s
   * - nachain_dicelat_1
     - beta 2, groups of 9
     - 50 sites
     - 62.560 um2
     - 29.3 s
   * - nachain_tmrlat_1
     - beta 2, groups of 12
     - 53 sites
     - 66.314 um2
     - 42.7 s
   * - sky130_fd_sc_hd__maj3_1, for scale
     -
     - 8 sites
     - 10.01 um2
     -
   * - sky130_fd_sc_hd__dlxtp_1, for scale
     -
     - 12 sites
     - 15.01 um2
     -

Each time is the median wall time of three runs of the cell's
``cells/NAME/layout.py`` pinned to one core on 2026-12-20, with the default 20
trials, at commit e160095 for the latches and at commit 1dbd5a8 for
nachain_maj3m_1 with its 0.42 um majority devices. nachain_maj3m_1 routes its
first trial.
nachain_dicelat_1 routes seed 14, the third trial in order of area, and
nachain_tmrlat_1 routes seed 2, the fourth. All three pass ``signoff``'s drc,
abutment, lvs, pex, lef, original, logic and routed checks in ``make check``
at commit 1dbd5a8.

The latches are about four times the area of sky130_fd_sc_hd__dlxtp_1. Most
of the width is the expansion that routing needs. In a sweep of seeds 1 to 20
of nachain_dicelat_1 in groups of 9, none routed at beta 1 (40 to 47 sites),
where beta 2 gives 50 sites. The sweep was a scratch script, not kept, that
called ``place_groups`` and ``route`` for each seed at commit 3ec9fda. The channel's gate contacts and the li1 that
crosses it between them are where the routing stays in conflict.

At commit c371bce, with 0.64 and 0.65 um majority devices and the router's
wider met1, nachain_maj3m_1 placed at beta 1 in 9 sites routed none of its
trials: nets stayed in conflict after 40 iterations in the fourth round of pin
reservations. Design review L1 and L4 record why. With its devices at 0.42 um
it now routes at beta 1 in 9 sites, and ``layout.py --beta 0 --widenings 0``
places it in 8 sites and routes none of the trials there (net P_C has no
path once the pins reserve their points).

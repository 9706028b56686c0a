Generator
=========

The generator turns a cell's hand-written CDL into a layout. Its first step,
``nachain/chain.py``, forms clusters of transistors and chains each cluster
with the least number of diffusion breaks, following Sections 2, 3.1 and 3.2
of "Transistor Placement for Noncomplementary Digital VLSI Cell Synthesis"
(Riepe and Sakallah). The placer and router that use the chains are not built
yet, and ``nachain_maj3m_1`` is still placed by hand.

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
clusters of ``nachain_maj3m_1`` and of the DICE and TMR latches. The latch
netlists beside it follow the architecture's Cells section, with sizes that
are not final, until the cells' own CDL is written. Their clusters at the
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
   * - ``make chains`` at commit a155588 on 2026-12-20, 7.4 s on one core
     - 146
     - 146 (100.0%)
     - none

We expect no miss. The least number of trails that cover a graph follows
from its odd nets alone, so a miss would point at a bug in one of the two
counts. The latches' clusters at the default limit are held to that count
only, by a unit test, and not to a search.

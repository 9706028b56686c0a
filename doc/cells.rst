Cells
=====

Every nachain cell follows the sky130_fd_sc_hd template, so it abuts the kit's
cells and is placed in the same rows. A row is 2.72 um high and a cell is a
whole number of unithd sites of 0.46 um, with the VPWR and VGND rails on met1
over li1, body pins VPB on nwell and VNB on pwell, and no taps of its own.
Signal pins are on li1. Each has at least two of OpenROAD's on-grid access
points in different track rows, with no met1 of the cell within a via pad's
clearance of them, because a pin the block router cannot reach makes the cell
useless (design review P1 and P2). The architecture, Cell template, gives every
edge of the template, and the report Pin access from OpenROAD gives
OpenROAD's count for every pin.

The latches use the pin names of sky130_fd_sc_hd__dlxtp_1 and the voters those
of sky130_fd_sc_hd__maj3_1, so we can swap a storage cell in a block by name
alone.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Name
     - Direction
     - Meaning
   * - D
     - input
     - Latch data, written while GATE is high.
   * - GATE
     - input
     - Latch enable. The latch is transparent while GATE is high and holds
       its value after GATE falls.
   * - Q
     - output
     - Latch output, the stored value.
   * - A, B, C
     - input
     - Voter inputs.
   * - X
     - output
     - Voter output, the majority AB + BC + CA.
   * - VPWR
     - inout
     - Power rail.
   * - VGND
     - inout
     - Ground rail.
   * - VPB
     - inout
     - nwell body, tied to VPWR in a block.
   * - VNB
     - inout
     - pwell body, tied to VGND in a block.

nachain_maj3m_1
---------------

nachain_maj3m_1 is a mirror majority gate followed by an output inverter, and
gives X = AB + BC + CA with 12 devices. The majority gate pulls its inner node
XB low when A and B are high, or when C and either A or B are high. Its pull-up
is the same network in pfets, so XB is the complement of the majority and the
inverter restores it. Every majority device is 0.42 um wide, as in
sky130_fd_sc_hd__maj3_1, and the inverter's nfet is 0.65 um and its pfet
1.0 um. The majority devices were 0.64 and 0.65 um wide until the kit
comparison (the report Our cells beside the kit's) showed 1.44 times maj3_1's energy and
1.61 times its input capacitance, and we sized them down.

The generator places and routes the cell from its CDL at beta 1
(the Generator document). Both rows hold one unbroken diffusion chain in the same
gate order, so every gate is one poly column through the channel, and the
inverter's gate sits a width step from the majority gates. From left to
right the diffusion nets and gates are::

    N row:  X | XB | VGND | B | N_AB | A | XB | C | N_C | A | VGND | B | N_C
    P row:  X | XB | VPWR | B | P_AB | A | XB | C | P_C | A | VPWR | B | P_C

The pins hold these on-grid access points in OpenROAD's count (the report
Pin access from OpenROAD).

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Pin
     - Reserved track column (um)
     - Rows of its on-grid points (um)
   * - A
     - 0.69
     - 1.53 and 1.87 (4 points)
   * - B
     - 3.45
     - 1.19 and 1.53 (3 points)
   * - C
     - 1.15
     - 1.87 and 2.21
   * - X
     - 0.23
     - 0.51, 0.85, 1.19, 1.53, 1.87 and 2.21

C has 2 on-grid points, as many as sky130_fd_sc_hd__maj3_1's C, where the
cell had 4 before the generator's density repair. That loss is a row of
signoff/pending.

The cell is 8 sites wide (3.68 by 2.72 um, 10.010 um2), as
sky130_fd_sc_hd__maj3_1 is. Its gate contacts sit at 0.93, 1.16 and 1.53 um
(the Generator document, Routing). Against maj3_1 its worst delay is 0.99 times,
its worst energy 1.10 times and its worst input capacitance 1.21 times
(the report Our cells beside the kit's). The energy and capacitance ratios are rows of
signoff/pending.

nachain_maj3m_2 (not built yet)
-------------------------------

nachain_maj3m_2 is nachain_maj3m_1 with a double output stage, estimated at 14
devices.

nachain_maj3n_1 (not built yet)
-------------------------------

nachain_maj3n_1 forms the majority from three NAND2 gates, one for each pair of
inputs, feeding a NAND3. It is estimated at 18 devices.

nachain_maj3a_1 (not built yet)
-------------------------------

nachain_maj3a_1 is an AOI222 followed by an output inverter, estimated at 14
devices.

nachain_dicelat_1
-----------------

nachain_dicelat_1 is a DICE latch that is transparent while GATE is high, with
Q = D. It stores its value on four nodes, X1 to X4, in the usual interlocked
ring. Node Xi is pulled up by a pfet whose gate is X(i-1) and pulled down by
an nfet whose gate is X(i+1), so each node is held by both of its neighbours.
X1 and X3 hold D and X2 and X4 hold its complement. A strike that flips one
node turns on one device in each neighbour, but each neighbour is still held
by its other, unflipped neighbour, and the ring pulls the struck node back.
The ring does not recover when X1 and X3 flip together, or X2 and X4, so the
rules below keep a single strike from reaching either pair.

While GATE is high, four transmission gates write D into X1 and X3 and its
complement into X2 and X4, and Q is an inverter on X2.

- Each transmission-gate pfet has its own GATE inverter (design review R6). A
  shared inverter is one node whose strike opens all four gates.
- Each transmission gate has its own final D inverter (design review S1). D
  drives DB's inverter and the final inverters of X2 and X4, and DB drives
  the final inverters of X1 and X3, so the D pin drives only three inverter
  gates (design review S2). A shared final inverter of X2 and X4, struck below
  ground, would let both transmission gates pull X2 and X4 down together.
- All four nodes have the same ring widths, nfet and pfet 0.42 um.

Each node holds a 1 in one stored state and a 0 in the other, so every node
must recover from a strike in both directions, and the ring is symmetric
with the same nfet-to-pfet strength ratio on all four nodes. A node at 0 is
held by its nfet, which at equal width is stronger than the hvt pfet that a
struck neighbour turns on, so it stays low while the strike lasts. A node at 1
that a struck neighbour pulls down is pulled back by its pfet once the
neighbour recovers, because its other neighbour still holds that pfet on. We
keep the ring at the least width, 0.42 um, because the transmission gates
must overpower it on every write, and the write bench below checks that they
do through a weak driver at the slow corner. The SEU bench below holds the
single-node strike bound of 414 fC, and no net of the cell upsets up to
1,000 fC.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Stage
     - nfet W (um)
     - pfet W (um)
     - Devices
   * - Ring, one nfet and one pfet on each node
     - 0.42
     - 0.42
     - 8
   * - Transmission gates
     - 0.42
     - 0.42
     - 8
   * - GATE inverters, one for each transmission-gate pfet
     - 0.42
     - 0.42
     - 8
   * - D inverters, DB's and four final ones
     - 0.42
     - 0.42
     - 10
   * - Output inverter on X2
     - 0.65
     - 1.00
     - 2
   * - Total
     -
     -
     - 36

The node map gives every net of the CDL that is not a port.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Net
     - Meaning
   * - X1
     - Storage node, holds D
   * - X2
     - Storage node, holds the complement of D, drives the output inverter
   * - X3
     - Storage node, holds D
   * - X4
     - Storage node, holds the complement of D
   * - D1
     - Final inverter output written into X1, equal to D
   * - D2
     - Final inverter output written into X2, the complement of D
   * - D3
     - Final inverter output written into X3, equal to D
   * - D4
     - Final inverter output written into X4, the complement of D
   * - DB
     - Complement of D, input of the final inverters of X1 and X3
   * - GN1
     - Complement of GATE, gate of X1's transmission-gate pfet
   * - GN2
     - Complement of GATE, gate of X2's transmission-gate pfet
   * - GN3
     - Complement of GATE, gate of X3's transmission-gate pfet
   * - GN4
     - Complement of GATE, gate of X4's transmission-gate pfet

The generator places the cell in groups of at most eight transistors at beta
2 (the Generator document, Groups). The smallest candidate that routes is seed 7
of the grouped trials, at its demand plus three quarter steps of the paper's
expansion, in 42 sites (19.32 by 2.72 um, 52.550 um2). That is 3.5 times
sky130_fd_sc_hd__dlxtp_1's 12 sites and 15.01 um2, for 36 transistors
against its 16, and a row of signoff/pending against the 32 sites that the
density repair set out to reach. Groups of 10 to 14 routed seed 9 in 41
sites, but OpenROAD then found one on-grid access point on D. The pins hold
these on-grid access points in OpenROAD's count (the report Pin access from
OpenROAD).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Pin
     - Rows of its on-grid points (um)
     - sky130_fd_sc_hd__dlxtp_1
   * - D
     - 1.53 and 1.87
     - 1.19
   * - GATE
     - 1.19, 1.53 and 1.87
     - 1.19 and 1.53
   * - Q
     - 0.51, 0.85, 1.19, 1.53, 1.87 and 2.21
     - 0.51, 1.87 and 2.21

nachain_dicelat_2 (not built yet)
---------------------------------

nachain_dicelat_2 is nachain_dicelat_1 with a double output stage, estimated
at 38 devices. It follows the same rules and bound.

nachain_gglat_1 (not built yet)
-------------------------------

nachain_gglat_1 is a guard-gate latch, estimated at 24 devices. It holds its
value through a C-element whose inputs are the storage node and a copy delayed
by a short inverter chain, so a strike shorter than that delay cannot change the
C-element's output. Its critical charge is measured with the same SEU bench as
the hardened cells and reported, but it is not held to their bound.

nachain_tmrlat_1
----------------

nachain_tmrlat_1 holds three plain transmission-gate latches that share D and
GATE, and a mirror majority voter on their outputs drives Q through an output
inverter, so Q = D. In latch i, D's inverter drives DBi, the transmission gate
writes DBi into the storage node Mi while GATE is high, the inverter on Mi
drives Ri, and a clocked inverter from Ri holds Mi while GATE is low. Each
latch has its own D inverter and its own GATE inverter (design review R6 and
S1), so no single node reaches more than one latch. A strike can flip one
latch, and Q stays right because the voter outvotes it. The flipped latch is
corrected only at the next write, so the cell tolerates one upset between
writes, and it is held to the same bound as the DICE latches. The SEU bench
gives the charge that flips one latch (Single-event upsets). The Liberty's
setup, hold and GATE pulse width are those at which all three latches are
written, not Q alone, because the voter hides a latch that a write missed.
Latch 1, whose M1 and GN1 carry the most capacitance, is written last
(Writes at the Liberty's constraints).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Stage
     - nfet W (um)
     - pfet W (um)
     - Devices
   * - D inverters, one for each latch
     - 0.42
     - 0.42
     - 6
   * - GATE inverters, one for each latch
     - 0.42
     - 0.42
     - 6
   * - Transmission gates
     - 0.42
     - 0.42
     - 6
   * - Inverters on M1 to M3
     - 0.42
     - 0.42
     - 6
   * - Clocked inverters holding M1 to M3
     - 0.42
     - 0.42
     - 12
   * - Mirror majority of R1 to R3
     - 0.42
     - 0.42
     - 10
   * - Output inverter
     - 0.65
     - 1.00
     - 2
   * - Total
     -
     -
     - 48

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Net
     - Meaning
   * - DB1
     - Complement of D in latch 1, written into M1
   * - DB2
     - Complement of D in latch 2, written into M2
   * - DB3
     - Complement of D in latch 3, written into M3
   * - GN1
     - Complement of GATE in latch 1
   * - GN2
     - Complement of GATE in latch 2
   * - GN3
     - Complement of GATE in latch 3
   * - M1
     - Storage node of latch 1, holds the complement of D
   * - M2
     - Storage node of latch 2, holds the complement of D
   * - M3
     - Storage node of latch 3, holds the complement of D
   * - R1
     - Output of latch 1, equal to D, a voter input
   * - R2
     - Output of latch 2, equal to D, a voter input
   * - R3
     - Output of latch 3, equal to D, a voter input
   * - NK1
     - Between the two nfets of latch 1's clocked inverter
   * - NK2
     - Between the two nfets of latch 2's clocked inverter
   * - NK3
     - Between the two nfets of latch 3's clocked inverter
   * - PK1
     - Between the two pfets of latch 1's clocked inverter
   * - PK2
     - Between the two pfets of latch 2's clocked inverter
   * - PK3
     - Between the two pfets of latch 3's clocked inverter
   * - N_V12
     - Between the voter's nfets on R1 and R2
   * - N_V3
     - Between the voter's nfet on R3 and its parallel nfets on R1 and R2
   * - P_V12
     - Between the voter's pfets on R1 and R2
   * - P_V3
     - Between the voter's pfet on R3 and its parallel pfets on R1 and R2
   * - QB
     - Voter output, the complement of the majority, drives the output inverter

The generator places the cell in groups of at most twelve transistors at
beta 2. The smallest candidate that routes is seed 13 of the grouped trials,
at its demand plus two quarter steps of the paper's expansion, in 40 sites
(18.40 by 2.72 um, 50.048 um2), 3.3 times sky130_fd_sc_hd__dlxtp_1's
15.01 um2 and a row of signoff/pending against the 38 sites that the density
repair set out to reach.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Pin
     - Rows of its on-grid points (um)
     - sky130_fd_sc_hd__dlxtp_1
   * - D
     - 1.53, 1.87 and 2.21
     - 1.19
   * - GATE
     - 0.51, 0.85 and 1.19
     - 1.19 and 1.53
   * - Q
     - 0.51, 0.85, 1.19, 1.53, 1.87 and 2.21
     - 0.51, 1.87 and 2.21

Latch writes
------------

The write testbench (nachain/bench/write.py) is a ``signoff`` bench of both
latches at both corners, on their extracted netlists. The kit's
sky130_fd_sc_hd__nor4_1 drives D from its input A with B, C and D low, which
is its slowest rising output, and GATE gets a 0.40 ns GATE pulse between its
50% points, the width that sky130_fd_sc_hd__dlxtp_1 states at ss_100C_1v60.
Our Liberty's min_pulse_width at a 0.01 ns GATE slew is shorter, for both
latches at both corners, for example 0.3012 ns for nachain_tmrlat_1 at
ss_100C_1v60 in the Liberty of commit 7bdb3d7, so this bench does not cover
every pulse that the Liberty allows. One transient writes 0 with a long pulse,
moves D to 1, lets it settle and writes 1 with the short pulse, then does the
same for 0 over 1. Two nanoseconds after GATE falls, Q and every storage node
(X1 to X4, or M1 to M3 and R1 to R3) must lie above 90% of VDD for a 1 and
below 10% for a 0. The figure is the least distance past those levels, in
percent of VDD, and its limit is 0. ngspice runs the transient with a 1 ps
step through the characteriser's session (nachain/char/ngspice.py), so both
read the simulator's output the same way.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Cell
     - tt_025C_1v80
     - ss_100C_1v60
     - Limit
   * - nachain_dicelat_1
     - 10.0%
     - 9.9999%
     - at least 0
   * - nachain_tmrlat_1
     - 9.9848%
     - 9.9609%
     - at least 0

The figures come from ``make check`` with the cells of commit 7b6ee99 on
2026-12-20, the 42-site and 40-site latches. A
margin near 10% means every node reached its rail. The unit tests show the
bench failing a 5 ps pulse on both latches.

Single-event upsets
-------------------

The SEU testbench (nachain/bench/seu.py) is a ``signoff`` bench of
nachain_dicelat_1, nachain_tmrlat_1 and the kit's sky130_fd_sc_hd__dlxtp_1 at
both corners, on the netlist that ``signoff extract`` writes. It strikes one
inner net at a time with a double-exponential current,
I(t) = Q / (tau_f - tau_r) (exp(-t / tau_f) - exp(-t / tau_r)) with tau_r =
5 ps and tau_f = 50 ps, and asks whether Q is still right 2 ns later.

Each run writes the stored value with GATE high, lets GATE fall, moves D to
the value of the case and strikes 400 ps into the transient. There are four
cases, the stored value 0 or 1 with D equal to it or opposite. D opposite is
the usual worst case, but a strike on a D inverter hurts most when D equals the
stored value (design review S1). The bench reads the struck nets from the
devices of the netlist. They are every net on a drain or source except the
supplies, D and GATE, so Q, the storage nodes, the GATE and D inverter
outputs, the keeper stacks and the voter's inner nets are all struck, and a
net added to a CDL is struck without a change of code.

The sense of the current follows the diffusion the particle hits (design
review P6). A strike on n diffusion takes the charge out of the net into VGND,
and one on p diffusion drives it in from VPWR. A net with both kinds is struck
both ways in every case, and a net with one kind only in its own sense,
because nothing in silicon would collect the other.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - Rule
   * - Charges of a hardened cell
     - 414 fC on every net, case and sense, then 1,000 fC where 414 fC holds,
       or 1, 10 and 100 fC in rising order where it upsets
   * - Charges of the kit's latch
     - 1, 10, 100, 414 and 1,000 fC in rising order, stopping at the first
       charge that upsets
   * - Upset
     - Q is not past 90% of VDD for a stored 1, or 10% for a stored 0, 2 ns
       after the strike
   * - Least charge of a net
     - bisected on a log scale between the first charge that upsets and the
       one below it (or 0.1 fC, which is struck first) to 1%; a net that
       holds at 1,000 fC is reported at that ceiling
   * - Figure
     - the least over all nets, cases and senses
   * - Time step
     - 2 ps at most
   * - Second simulation
     - at 0.5 ps, the figure's strike must upset at 1.05 times the figure and
       hold at 0.95 times it; at the ceiling, the 1,000 fC strike that brought
       Q nearest the other rail (a strike on Q itself aside) must hold
   * - Charge
     - the current of each strike is integrated over its 2 ns and must lie
       within 1% of the charge due

A strike fails the whole run, naming the cell, corner, net, case and
charge, when Q is wrong before the strike, when ngspice reports an error or a
run that does not converge, or when a value is missing or garbled. All strikes
of one cell at one corner run in one ngspice session, one thread, with a reset
between strikes (design review R11). For the TMR latch the bench also reads
R1 to R3 and gives, at tt only, the least charge that leaves one latch flipped
while Q stays right. The strikes that flip a latch at 414 fC are repeated at
100, 10 and 1 fC in turn while any of them still flips one, and the last
such group is bisected together.

``make seu`` runs the same bench on the netlists in build/extracted, one core
a cell and corner, and writes reports/seu.md and reports/seu.csv, which give
every net with its diffusion, its least upset charge, the case and sense that
set it and its peak voltage at 414 fC. These are its figures.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Cell
     - tt_025C_1v80
     - ss_100C_1v60
     - Net, case and sense
   * - nachain_dicelat_1
     - none to 1,000 fC
     - none to 1,000 fC
     - no net upsets
   * - nachain_tmrlat_1
     - none to 1,000 fC
     - none to 1,000 fC
     - no net upsets
   * - sky130_fd_sc_hd__dlxtp_1
     - 8.35 fC
     - 6.49 fC
     - a_659_47 at tt and a_560_47 at ss, stored 1, D 0, n diffusion
   * - nachain_tmrlat_1, one latch
     - 8.74 fC
     -
     - NK3, stored 0, D 0, n diffusion

Both hardened cells hold every single-node strike up to the 1,000 fC ceiling
at both corners, against the specification's 414 fC. The second simulation
held at 0.5 ps on X2 of the DICE and QB of the TMR latch. The kit's latch
upsets at 8.35 and 6.49 fC, 2.6% and 6.2% below the architecture's probe
(8.58 and 6.92 fC), on its keeper and storage nodes with the stored value at
1, as the probe found, and the 0.5 ps check upset it at 1.05 times the figure
and held at 0.95 times it. The one-latch figure of nachain_tmrlat_1 is about
that of a plain latch: a strike of 8.74 fC below ground on the keeper stack of
latch 3 turns its keeper nfet on and flips M3, and Q stays right until that
latch is written again.

A struck node goes well past its rail even when it is struck the way its
diffusion collects, to -1.4 to -2.6 V and +4.2 to +8.0 V at 414 fC on the
hardened cells, because the kit's junction models put roughly 0.8 kOhm in
series with each junction. Figures above a few hundred fC carry that limit
of the models.

A deliberate test bug, tests/faults/dice_cut_interlock.patch, gates X1's
nfet by X4 in place of X2, so X1 becomes a plain inverter of X4 and one
interlock of the ring is cut. Its [[fault]] build replays only that cell from
tests/faults/dice_cut_interlock.trial.toml, which ``make search`` wrote from
the cut CDL (41 sites), so LVS still passes and the rest of the library is
untouched. ``signoff`` then runs the SEU row alone, and the cut DICE upsets at
25.3 fC at tt and 19.3 fC at ss on X4 (stored 1, D 0, p diffusion), so the
row fails and the fault is caught.

The figures come from ``make seu`` at commit a998688 on 2026-12-20 and the
cut DICE's from ``signoff run`` of its fault at commit a1a2374. The bench
times are in the Generator document, Budget.

Writes at the Liberty's constraints
-----------------------------------

A block that meets the Liberty's setup, hold and GATE pulse width must get a
latch that is as hard as after a long write. The constraint testbench
(nachain/bench/constraint_seu.py) is a ``signoff`` bench of nachain_tmrlat_1
at both corners that checks this. It reads the setup, hold and pulse-width
tables of the committed Liberty and writes or holds a value at every point of
them, 5% past the table on the safe side. D and GATE are straight ramps of the
table's slews, and Q carries the middle load of the delay table, as in the
characteriser's runs. Two nanoseconds after the last edge it strikes M1, M2
and M3 in turn at the specification's 414 fC, each in the sense that would
flip its latch, and asks whether Q is still right 2 ns later.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - Rule
   * - Cases
     - each GATE slew of the pulse-width table writing 1 over 0 and 0 over
       1, and each of the 3 by 3 setup and hold points for D rising and
       falling, 42 in all
   * - Strikes
     - M1 to M3, an n diffusion strike on a node at 1 and a p diffusion
       strike on a node at 0, at 414 fC, 126 in all
   * - Upset
     - Q is not past 90% of VDD for a 1, or 10% for a 0, 2 ns after the
       strike
   * - Figure
     - the number of strikes that upset Q, whose limit is 0, and beside it
       the number of cases that left a storage node unwritten before the
       strike
   * - Time step
     - the characteriser's 10 ps during the write, and 2 ps at most from the
       strike on, as in the SEU bench
   * - Charge
     - each strike's current integrated over its 2 ns must lie within 1% of
       the charge due

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - Strikes that upset Q, of 126 (limit 0)
     - 0
     - 0
   * - Cases with a storage node unwritten, of 42
     - 0
     - 0
   * - Bench time (s)
     - 69
     - 121

The figures come from ``make check`` at commit 7bdb3d7 on 2026-12-21, on 8
cores with the other benches beside it.

A strike of 414 fC on a written latch flips that latch, since one latch
flips from 8.74 fC (Single-event upsets), so Q upsets only where the write
left another latch wrong. The other inner nets are struck by the SEU bench
after a long write. The bench does not run the DICE latch, whose four
storage nodes the characteriser's searches judge in the same way.

Generation times
----------------

Each build replays the cell's recorded trial, ``cells/NAME/trial.toml``, and
``make search`` finds that trial anew when the generator changes
(Records and replays in the Generator document).

.. list-table::
   :header-rows: 1
   :widths: 34 14 26 26

   * - Cell
     - Sites
     - Replay on one core
     - Search on one core
   * - nachain_maj3m_1
     - 8
     - 3.5 s
     - 398.7 s
   * - nachain_dicelat_1
     - 42
     - 40.9 s
     - 1,774 s
   * - nachain_tmrlat_1
     - 40
     - 46.2 s
     - 1,515 s

Each time is one run under ``taskset`` to one core on 2026-12-20, the
replays of ``cells/NAME/layout.py`` at commit b30998f and the searches of
``make search`` with the same generator. On 8 cores the search takes 48 to
290 s (Results in the Generator document).

Characterisation rules
----------------------

The characteriser (the Characterisation document) follows these rules at the
corners tt_025C_1v80 and ss_100C_1v60 for all three cells.

Delay is measured at 50% of the swing and slew from 20% to 80%, as in the kit's
Liberty. The delay and slew tables use the kit's own index points of input slew
and output load, so we can compare our cells with the kit's point by point.

Setup, hold and the GATE pulse width are searched to 0.1 ps by a bracketed
secant, and the passing side is reported. Each point passes only when Q and
every storage node end within 10% of VDD of their levels for the value that
the latch must hold, so that a hardened latch is hard from that point on. A
setup point also needs the D-to-Q delay within 10% of its value at a long
setup (design review S3). Without the delay condition the search stops at the
metastable edge, where Q settles late and a path timed with the table fails.
A hold point also needs Q's glitch below 10% of the swing (design review
P4).

The SEU bench strikes every internal net of a cell, including the storage
nodes and the outputs of the GATE and D inverters, with the stored value at 0
and at 1 and with D at both values (design review S1), in the sense of the
struck diffusion (design review P6). For each net it finds the least charge
that leaves Q wrong, and the cell's figure is the least over all nets, cases
and senses (Single-event upsets above).

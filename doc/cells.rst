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
edge of the template, and reports/pin_access_openroad.md gives OpenROAD's count
for every pin.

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
inverter restores it. The nfets are 0.65 um wide, the majority pfets 0.64 um
and the inverter pfet 1.0 um.

The generator places and routes the cell from its CDL (doc/generator.rst).
Both rows hold one unbroken diffusion chain in the same gate order, and every
gate but the inverter's is one straight poly column through the channel. The
inverter's pfet is wider than the majority pfets, so its gate sits one column
further right than the nfet's, and the two meet on poly in the channel. From
left to right the diffusion nets and gates are::

    N row:  N_C | A | VGND | B | N_C | C | XB | A | N_AB | B | VGND | XB | X
    P row:  P_C | A | VPWR | B | P_C | C | XB | A | P_AB | B | VPWR | XB | X

A and B each cross the cell once on met1, from one gate pad to the other. XB
joins its N and P contacts on li1 through the channel. The pins hold these
access points, on li1 track columns.

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Pin
     - Track column (um)
     - Rows of its access points (um)
   * - A
     - 0.23
     - 1.19 and 1.53
   * - B
     - 2.99
     - 1.19 and 1.53
   * - C
     - 2.07
     - 1.53 and 1.87
   * - X
     - 3.91
     - 0.51, 0.85, 1.19, 1.53 and 1.87, three of them grown after routing

In OpenROAD's count, A has 2 on-grid points where sky130_fd_sc_hd__maj3_1's A
has 4, which is a row of signoff/pending.

The cell is 10 sites wide (4.60 by 2.72 um, 12.512 um2), two sites
more than sky130_fd_sc_hd__maj3_1 (8 sites, 10.01 um2) and than the hand
layout it replaces. The generator does not route it in 9 sites
(doc/generator.rst, Results).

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

nachain_dicelat_1 (not built yet)
---------------------------------

nachain_dicelat_1 is a DICE latch that is transparent while GATE is high. It
stores its value on four nodes, X1 to X4, in the usual interlocked ring, where
each node is driven by its two neighbours. The ring recovers from an upset of
any one node but not of X1 and X3 together or X2 and X4 together, so the rules
below keep a single strike from reaching either pair. While GATE is high,
transmission gates write D into X1 and X3 and its complement into X2 and X4,
and Q is an inverter on X2.

The latch must hold for every single-node strike of up to 414 fC, the locked
bound for the hardened cells. Its design follows these rules.

- Each transmission-gate pfet has its own GATE inverter (design review R6). A
  shared inverter is one node whose strike opens all four gates.
- X2 and X4 each have their own D inverter (design review S1). A shared one,
  struck below ground, lets both transmission gates pull X2 and X4 down
  together.
- D is buffered inside the cell, so the D pin drives only transistor gates,
  and each transmission gate has its own final inverter (design review S2).
  The characteriser's write check at the slow corner goes through these
  inverters.
- All four nodes have the same nfet-to-pfet strength ratio, so in every node
  the device that holds the stored level is stronger than the one a struck
  neighbour turns on.

The device count therefore rises above the architecture's estimate of 28, and
we fix it when the cell is built.

nachain_dicelat_2 (not built yet)
---------------------------------

nachain_dicelat_2 is nachain_dicelat_1 with a double output stage. It follows
the same rules and bound, so it too will exceed the architecture's estimate of
30 devices.

nachain_gglat_1 (not built yet)
-------------------------------

nachain_gglat_1 is a guard-gate latch, estimated at 24 devices. It holds its
value through a C-element whose inputs are the storage node and a copy delayed
by a short inverter chain, so a strike shorter than that delay cannot change the
C-element's output. Its critical charge is measured with the same SEU bench as
the hardened cells and reported, but it is not held to their bound.

nachain_tmrlat_1 (not built yet)
--------------------------------

nachain_tmrlat_1 holds three plain transmission-gate latches that share D and
GATE, each with its own GATE inverter (design review R6), and a mirror majority
voter on their outputs drives Q. The architecture estimates 42 devices. A
strike can flip one latch, and Q stays right because the voter outvotes it. The
flipped latch is corrected only at the next write, so the cell tolerates one
upset between writes, and it is held to the same bound as the DICE latches.

Characterisation rules
----------------------

The characteriser is not built yet. These rules bind it when it is, at the
corners tt_025C_1v80 and ss_100C_1v60.

Delay is measured at 50% of the swing and slew from 20% to 80%, as in the kit's
Liberty. The delay and slew tables use the kit's own index points of input slew
and output load, so we can compare our cells with the kit's point by point.

Setup and hold are bisected to 0.1 ps on the value the latch stores, and the
passing side is reported. A setup point passes only when the stored value is
right and the D-to-Q delay is within 10% of its value at a long setup (design
review S3). Without the delay condition the bisection stops at the metastable
edge, where Q settles late and a path timed with the table fails.

The SEU bench strikes every internal net of a cell, including the storage
nodes and the outputs of the GATE and D inverters, with the stored value at 0
and at 1 and with D at both values (design review S1). For each net it finds
the least charge that leaves Q wrong, and the cell's figure is the least over
all nets and cases.

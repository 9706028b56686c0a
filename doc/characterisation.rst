Characterisation
================

The characteriser in ``nachain/char`` writes the Liberty files of our cells at
tt_025C_1v80 and ss_100C_1v60 from our own ngspice runs on the netlists that
``signoff extract`` writes. Its rules are in doc/cells.rst, Characterisation
rules. It characterises nachain_maj3m_1, nachain_dicelat_1 and
nachain_tmrlat_1 into lib/nachain__CORNER.lib, and the kit's
sky130_fd_sc_hd__maj3_1 and sky130_fd_sc_hd__dlxtp_1 into
lib/kit_reference__CORNER.lib.

Design
------

Each search runs in one ngspice process in pipe mode. The deck, with the
corner's models, is read once, and every point after that is an alterparam, a
reset and a transient, sent from Python. Python keeps the search logic, so the
setup and hold searches are ordinary functions with tests.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Module
     - What it does
   * - ``corners.py``
     - The two corners, and the model lines of each from the process's
       section of the kit's ``libs.tech/combined/sky130.lib.spice``, the
       same lines that ``signoff`` loads
   * - ``ngspice.py``
     - One ngspice process with one thread, driven command by command. An
       ngspice error, a failed measure, a garbled number or a process that
       ends is an error naming the cell, corner and point, never a number.
   * - ``search.py``
     - A bracket that steps away from a start point, doubling its step, and
       the bracketed secant (Illinois variant) that narrows it to 0.1 ps,
       each with a count limit
   * - ``latch.py``
     - The setup of a latch's D on the falling edge of GATE, with the rule of
       design review S3, and the storage nodes of our latches with the check
       that every one of them ends at its level
   * - ``seq.py``
     - A latch's D to Q and GATE to Q tables, setup and hold tables, GATE
       pulse width, pin capacitance and leakage
   * - ``first_step.py``
     - Times one transient and one setup point of a latch
   * - ``comb.py``
     - Delay, transition and energy tables of a combinational cell, pin
       capacitance and leakage
   * - ``liberty.py``, ``read_liberty.py``
     - The Liberty writer, and a reader for the views made from it
   * - ``verilog.py``
     - The Verilog model with specify delays, from the committed Liberty
   * - ``compare.py``
     - reports/kit_comparison.md, our cells beside the kit's
   * - ``__main__.py``
     - ``python -m nachain.char --out-dir build/lib``, every library and
       corner in one pool of workers

Combinational cells
-------------------

``make lib`` runs ``signoff extract`` on each characterised cell and then the
characteriser, one worker per cell and corner, each with its own folder under
build/char and one ngspice session for each kind of run. It prints one line
for each table as it finishes, with its transient count and time. A voter's arc is taken from each input in
every side state that lets the output follow it, on the kit counterpart's 7 by
7 grid of slews and loads. Each table entry keeps the slowest side state's
delay, with that state's transition and energy, because ``signoff``'s arcs
check simulates the slowest state.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - How we take it
   * - Delay
     - From the input's 50% point to the output's 50% point
   * - Transition
     - From 20% to 80% of the output's swing
   * - Energy
     - The charge drawn from VPWR times VDD over the run, less the final
       state's leakage over the same time, less the load's C times VDD squared
       on a rising output
   * - Capacitance
     - The charge that the input's source delivers over a ramp and 2 ns after
       it, over VDD, rising and falling, in the first side state
   * - Leakage
     - The power that every source delivers in an operating point, in each of
       the eight input states

The kit's maj3_1 is characterised by the same code on the sub-grid of its
slew and load indices 2, 4 and 6, into lib/kit_reference__CORNER.lib. The
committed Liberty files are compared with the rebuilt ones by ``signoff``.
The Verilog model verilog/nachain_maj3m_1.v and the kit comparison are made
from the committed Liberty only, so a rebuilt Liberty that moves within the
rebuilt check's 1% leaves them word for word the same.

``signoff``'s liberty and arcs checks pass every item of nachain_maj3m_1 at
both corners in ``make check``. As a second calculation, maj3_1's A to X fall
delay at 0.122 ns and 0.0088 pF in lib/kit_reference__tt_025C_1v80.lib is
within 10% of the kit's own tt Liberty (tests/test_char_arcs.py).

A setup run drives D and GATE with straight ramps whose 20% to 80% time is the
slew, and measures D to Q between the 50% points and Q after GATE has fallen.
It passes when Q and every storage node end within 10% of VDD of the new
value's level and D to Q is within 10% of its delay with a long setup of 5 ns.
The search brackets that boundary from a start point and closes the bracket to
0.1 ps, and the passing end is the setup time. Transients use a 10 ps step. On
tmrlat_1 at ss a 1 ps step moved the setup by 0.02 ps and took seven times as
long.

First step
----------

We ran ``build/venv/bin/python -m nachain.char.first_step
build/extracted/CELL.spice [--corner tt_025C_1v80]`` at commit 8467822 on
2026-12-20, pinned to one core of the 8-core machine, on the netlists of
``signoff extract signoff/nachain.toml CELL``. The setup point is the middle
of the kit's 3 by 3 constraint grid at the corner (both slews 2.5 ns at ss and
0.5 ns at tt), with D rising and Q loaded by 5 fF. Each search started from the
long-setup D to Q delay, with no neighbouring point to bracket from.

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 12 12 14 14

   * - Cell
     - Corner
     - ngspice start (s)
     - One transient (s)
     - Setup (ps)
     - Transients
     - Setup point (s)
   * - nachain_tmrlat_1
     - ss_100C_1v60
     - 0.19
     - 0.28 to 0.31
     - 1423.2
     - 11
     - 2.50
   * - nachain_tmrlat_1
     - tt_025C_1v80
     - 0.19
     - 0.18 to 0.19
     - 343.7
     - 13
     - 1.80
   * - nachain_dicelat_1
     - ss_100C_1v60
     - 0.18
     - 0.25 to 0.26
     - 2522.5
     - 15
     - 3.15
   * - sky130_fd_sc_hd__dlxtp_1
     - ss_100C_1v60
     - 0.17
     - 0.13
     - 415.3
     - 13
     - 1.24

The first transient, which loads the models, took no longer than the second.
The architecture's budget counted 3.6 to 8.9 s for loading the models in
every process. We did not see that here, so the number of processes matters
little, and the transients and their count set the time.

The kit's own Liberty states 0.683 ns for sky130_fd_sc_hd__dlxtp_1 at this
point (setup_falling, rise_constraint, GATE and D slews 2.5 ns), where we find
0.415 ns on its extracted netlist. We have not yet found the reason. The kit
states the same 10% delay degradation for the constraint, and the difference
is too small to be a factor of 2 or a swapped edge.

Latches
-------

A latch is characterised in six ngspice sessions, one for each kind of run,
and every deck first writes the old value so that the latch starts from a
known state. The delay tables take the kit counterpart's 7 by 7 grid and the
constraints its 3 by 3 grid, where index_1 is GATE's slew and index_2 is D's.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - How we take it
   * - D to Q
     - GATE high, D ramps to the new value, 50% to 50%, both edges
   * - GATE to Q
     - D already at the new value with GATE low, GATE rises (rising_edge)
   * - Setup
     - D moves to the new value before GATE falls. The point passes when Q
       and every storage node end at the new value and D to Q is within 10%
       of its delay with a 5 ns setup (design review S3).
   * - Hold
     - D leaves the stored value after GATE falls. The point passes when Q
       and every storage node end at the stored value and Q's glitch stays
       below 10% of the swing (design review P4).
   * - GATE pulse width
     - The least high pulse, 50% to 50%, that writes either value over the
       other into Q and every storage node. A pulse shorter than its two
       ramps never reaches the rail, so the width is at least the ramp's
       full time plus 1 ps, as the kit's own widths are.
   * - Capacitance
     - Charge over swing, D with GATE high and GATE with D low
   * - Leakage
     - The power that every source delivers at the operating point of each
       D, GATE and Q state

Setup, hold and pulse-width runs load Q with the middle load of the delay
tables, 0.00895 pF at tt_025C_1v80 and 0.0131 pF at ss_100C_1v60. With a
lighter load, Q's glitch at the stated hold is larger.

The storage nodes are X1 to X4 of nachain_dicelat_1 and M1 to M3 and R1 to R3
of nachain_tmrlat_1, and a node ends right within 10% of VDD of its level. Q
alone is not enough for the TMR latch, whose voter hides one latch that a
write missed. Its three latches are not equally fast. In the netlist that
``signoff extract`` writes, M1 and GN1 carry 2.28 and 2.53 fF, where their
copies carry 1.11 to 1.68 fF (the sum of each net's capacitor cards), so latch
1 is written last. At tt and a 0.01 ns GATE slew, Q is written from 0.134 ns
and every storage node only from 0.164 ns (``python -m nachain.char`` on
2026-12-21, by Q alone and by every node). A 0.141 ns pulse leaves latch 1
unwritten, and a strike of 10.5 fC on M2 then upsets Q
(tests/test_bench_constraint_seu.py). We do not know the inner net names of
the kit's dlxtp_1, so its constraints are judged by Q alone.

With GATE low a latch is bistable, and an operating point alone may settle
between the rails or with the TMR latch's copies in contention. We saw Q at
1.44 V on sky130_fd_sc_hd__dlxtp_1 and 11.8 uW on nachain_tmrlat_1 that way,
while a transient leaves floating nodes drifting for microseconds. Each
GATE-low state of our latches therefore gets its own deck whose nodesets put
the storage nodes (X1 to X4, or M1 to M3 and R1 to R3) at that state's levels,
and the operating point then settles there, with Q at its rail. We do not know
the inner net names of the kit's dlxtp_1, so lib/kit_reference states its
leakage with GATE high only, which is a row of signoff/pending.

As a second calculation, the kit's dlxtp_1 characterised by this code at tt
(lib/kit_reference__tt_025C_1v80.lib) sits within 20% of the kit's own tt
Liberty at the middle of the constraint grid.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - sky130_fd_sc_hd__dlxtp_1 at tt, GATE and D slews 0.5 ns
     - Ours (ns)
     - Kit's Liberty (ns)
   * - Setup, D rising
     - 0.172
     - 0.190
   * - Setup, D falling
     - 0.018
     - 0.023
   * - Hold, D rising
     - -0.151
     - -0.170
   * - Hold, D falling
     - -0.010
     - -0.013

``signoff``'s liberty and arcs checks pass every item of both latches at both
corners in ``make check``, including its own setup, hold and pulse-width
runs.

Characterisation times
----------------------

``make check`` characterises every cell at both corners in one pool of
workers, one cell and corner each, and the pool has as many workers as the
processors the command may run on. The times below are the characteriser's
own lines for each cell and corner. The 8-core column is ``.ci/run`` on a
clean clone of commit 7bdb3d7 on 2026-12-21, with the ten jobs side by side,
so the slowest job, 596.0 s, set the step's time. The 2-core column is
``.ci/run`` on a clean clone of commit 32cd501 under ``taskset -c 0,1`` on the
same day, with nothing else running, where two jobs ran at a time and the
jobs' times add up to 2808 s. The step took 1,572 s of wall time there. Both
commits have the same characteriser, and the Liberty files that the 2-core
run built are the same byte for byte as the committed ones.

.. list-table::
   :header-rows: 1
   :widths: 34 10 16 20 20

   * - Cell
     - Corner
     - Transients
     - Time, 8 cores (s)
     - Time, 2 cores (s)
   * - nachain_maj3m_1
     - tt
     - 594
     - 260.0
     - 264.2
   * - nachain_maj3m_1
     - ss
     - 594
     - 354.4
     - 363.6
   * - nachain_dicelat_1
     - tt
     - 719
     - 293.1
     - 308.8
   * - nachain_dicelat_1
     - ss
     - 790
     - 454.5
     - 489.7
   * - nachain_tmrlat_1
     - tt
     - 700
     - 361.9
     - 390.7
   * - nachain_tmrlat_1
     - ss
     - 784
     - 596.0
     - 635.2
   * - sky130_fd_sc_hd__maj3_1
     - tt
     - 114
     - 42.1
     - 28.8
   * - sky130_fd_sc_hd__maj3_1
     - ss
     - 114
     - 57.1
     - 47.5
   * - sky130_fd_sc_hd__dlxtp_1
     - tt
     - 573
     - 119.2
     - 96.7
   * - sky130_fd_sc_hd__dlxtp_1
     - ss
     - 622
     - 186.9
     - 182.5

A latch transient took 0.41 to 0.81 s and a voter transient 0.44 to 0.61 s.
Of a latch's 700 to 790 transients, all but 200 went to the setup, hold and
pulse-width searches, about 14 for each of the 39 constraint and pulse-width
points, counting each setup point's long-setup run.

Budget, restated
----------------

From these runs we count transients for the whole library at 0.3 s each for
a latch and 12 transients a constraint point. No voter was timed, so we take
0.12 s a voter transient from dlxtp_1's 0.13 s, a cell of similar size.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part, for each corner
     - Transients
     - Time on one core
   * - Each latch: D to Q and GATE to Q, 7 by 7, both edges (196); setup and
       hold, 3 by 3, both edges (432); GATE pulse width (36)
     - about 670
     - 200 s
   * - sky130_fd_sc_hd__dlxtp_1, delays on the 3 by 3 sub-grid
     - about 500
     - 150 s
   * - Each voter: 3 inputs, both edges, 7 by 7, two side states
     - 588
     - 70 s
   * - sky130_fd_sc_hd__maj3_1 on the 3 by 3 sub-grid
     - 108
     - 13 s

For the four latches, four voters and the two kit cells at both corners
this is about 41 core-minutes, 5 minutes on 8 cores and 21 minutes on 2
cores. The architecture's row said 5 and 18 minutes. Its fallback to 5 of the
7 index points applies if CI on 2 cores would pass 55 minutes in all, which
we will know when the tables run. Searches that start from the neighbouring
grid point's result should need fewer than the 11 to 15 transients above.

The tables have run since (Characterisation times above). They took about
900 core-seconds for our three cells and the two kit cells at both corners,
where this budget counted about 2,500 for eight cells. Each latch needed 718
to 801 transients a corner rather than 670, but each took 0.13 to 0.24 s
rather than 0.3 s, and only three of the eight cells are built.
``.ci/run`` on 2 cores took 1,042 s in all, so the fallback to 5 index points
is not needed now.

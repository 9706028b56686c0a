Design review
=============

This table lists every finding of the design review with its failing case, its
severity, the fix we made and the test or run that covers it now. Findings R1
to R14 come from the review of the architecture, and S1 to S3 from a second
review of the plan. Where the test comes with a later step of the
architecture's Order of work, the row says that the finding is not covered yet
and names the step.

The second review found S1 to S3 by reading the plan and the specification.
Nothing was simulated in that review, and we have not simulated the cases
since, because the parts they concern are not built. Each case held on reading,
its fix is now a rule in Cells (in the latch sections or in Characterisation
rules), and each case is a row of signoff/pending until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - The first plan's diffusion rows broke difftap.9 and difftap.8 at the
       nwell edge and left 0.52 um between the rows, where a gate contact
       needs 0.55 um (licon.14).
     - high
     - The rows and the gate-contact channel moved to the edges in the
       architecture's Cell template, and the rule table checks them when it
       loads.
     - nachain/rules.py checks difftap.8, difftap.9 and licon.14 at load time,
       and tests/test_rules.py moves the N row, nwell and gate-contact edges
       just past each of the three rules.
       ``signoff run signoff/nachain.toml`` DRC with the KLayout deck and
       Magic's full rules passes on nachain_maj3m_1.
   * - R2
     - On a 0.21 um grid the maj3m_1 XB strap came 0.04 um from the inverter's
       gate pad on li1 (li.3 needs 0.17 um), and neighbouring gate pads came
       0.15 um apart on poly (poly.2 needs 0.21 um).
     - high
     - Every grid node carries its real shape and a conflict set that other
       nets may not use, and a gate pad may move to a free neighbouring column.
     - The hand layout of nachain_maj3m_1 keeps adjacent gate pads 0.50 um
       apart and takes XB to the inverter on met1, off the channel, and
       ``signoff`` DRC passes on it. The router's conflict sets and their test
       come with the placer and router.
   * - R3
     - One ngspice process per transient, with about 4 s of model loading
       each, put characterisation of the central cells over 100 minutes on
       2 cores before setup, hold and side states were counted.
     - high
     - One ngspice process per table or per cell and corner, constraints on
       the kit's 3 by 3 grid, a recounted budget, and 5 of the 7 index points
       as the fallback instead of fewer corners.
     - Not covered yet. The characteriser measures its own time when it is
       built.
   * - R4
     - A LEF without VPB and VNB leaves the body pins out of the flow's global
       connections, so the routed block's LVS fails on every nachain
       instance.
     - medium
     - Every LEF has VPB on nwell and VNB on pwell, as the kit's does.
     - nachain/lef.py writes both, and tests/test_lef.py checks them against a
       hand-computed LEF. ``signoff`` LEF and LVS checks pass on
       nachain_maj3m_1.
   * - R5
     - OpenROAD's repair steps may swap our voters for maj3_1 and our latches
       for dlxtp_1, so the showcase and the study measure the wrong cell.
     - medium
     - Every flow sets dont_touch on storage and voter instances and reads
       back each instance's master before a result is used.
     - Not covered yet. Its check comes with the flow.
   * - R6
     - In hold with D opposite the stored value, about 25 fC on a shared GATE
       inverter opens every transmission gate, which writes X1 and X3 together
       in the DICE and all three latches in the TMR latch.
     - high
     - Each DICE transmission gate and each TMR latch gets its own GATE
       inverter, and the SEU bench strikes every internal net.
     - Not covered yet. Its test comes with the DICE and TMR latches.
   * - R7
     - The kit latch's hold sits near zero, so bisecting to 1 ps on how fast Q
       settles cannot give a value that works and fails when cut by 30%.
     - medium
     - Setup and hold are bisected to 0.1 ps on the stored value, and the
       passing side is reported.
     - Not covered yet. Its test comes with the characteriser.
   * - R8
     - Requiring the via's li1 enclosure inside the pin gives maj3_1 pin A no
       access points, where OpenROAD finds 4.
     - medium
     - Access points follow OpenROAD's OnGrid kind, matched first on dlxtp_1
       and maj3_1.
     - Not covered yet. Its test comes with the pin-access counter.
   * - R9
     - Detailed routing is not monotonic in utilization, so a stop at the
       first failing step can miss a higher step that routes clean.
     - medium
     - The study runs every step from 40% to 90% and reports the highest
       clean step and the first failure.
     - Not covered yet. It comes with the study.
   * - R10
     - The kit's nfet_01v8 has no model below 0.42 um, so ngspice stops on a
       device at the user's 0.36 um floor.
     - high
     - Every device has W of at least 0.42 um, which still meets that floor.
     - nachain/netlist.py rejects W below 0.42 um, and tests/test_netlist.py
       checks that 0.419 fails and 0.42 passes. nachain/rules.py checks the
       template's least device width, and tests/test_rules.py sets it below
       the floor.
   * - R11
     - About 560 strike runs with 5 s of model loading each, and a fault
       build that remade the whole library, would cost tens of core-minutes.
     - medium
     - All strikes of one cell and corner run in one ngspice process, and the
       fault build remakes only the DICE cell.
     - Not covered yet. It comes with the SEU bench.
   * - R12
     - The kit mux tree is the most crowded region of every bank, so 5% steps
       with one seed are likely to tie, and utilization alone favours the
       largest cell.
     - medium
     - The study refines the knee in 1% steps over three seeds, reports core
       area per stored bit, and says where leftover violations lie.
     - Not covered yet. It comes with the study.
   * - R13
     - The locked bound said 400 fC, but 40 MeV cm2/mg over 1 um of silicon
       deposits 414 fC.
     - medium
     - The locked rows say 414 fC.
     - signoff/nachain.limits.toml is a copy of the locked file with 414 fC,
       and the lock check of ``signoff run`` compares the two.
   * - R14
     - Re-annealing every trial at each widening step adds about 640
       core-seconds on the DICE and TMR cells.
     - low
     - Trials are routed in order of area, the first that routes is kept, and
       the cell widens at most twice.
     - Not covered yet. It comes with the placer and router.
   * - S1
     - With GATE low, stored 0 and D at 0, a 414 fC strike (about 6.4 mA peak)
       pulls the DICE's single D inverter output below ground to the junction
       clamp. The off nfets of both transmission gates then conduct, and X2
       and X4 fall together, a pair the DICE cannot recover from.
     - high
     - X2 and X4 each get their own D inverter, and every strike runs with D
       at both values, because a bench with D only opposite the stored value
       misses this case.
     - Not covered yet. The SEU bench with D at both values comes with the
       SEU bench.
   * - S2
     - D writes X1 and X3 through transmission gates against a ring that is
       never switched off, so a weak driver such as a kit nor4_1 (about one
       0.25 um pfet) can lose to the two ring nfets and the latch keeps its old
       value. Characterisation with an ideal ramp still passes.
     - high
     - D is buffered inside the cell so the pin drives only transistor gates,
       each transmission gate has its own final inverter, and the slow-corner
       write check goes through them.
     - Not covered yet. The write check comes with the DICE latch and the
       characteriser.
   * - S3
     - Setup bisected on the stored value alone lands at the metastable edge,
       where Q resolves about 200 ps late, so a path timed with the table's
       D-to-Q delay fails.
     - medium
     - A setup point passes only when the stored value is right and the D-to-Q
       delay is within 10% of its value at a long setup.
     - Not covered yet. It comes with the characteriser.

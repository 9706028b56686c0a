Design review
=============

This table lists every finding of the design review with its failing case, its
severity, the fix we made and the test or run that covers it now. Findings R1
to R14 come from the review of the architecture, S1 to S3 from a second review
of the plan, P1 to P12 from probes of the plan's flows, C1 to C3 from a read
of the project's own checks at commit 54dd0a6, G1 to G5 from building the
clusters and chains of the generator, L1 to L7 from building the placer
and router, L8 to L11 from generating the two latches, Q1 to Q5 from a
third review of the characterisation plan, D1 to D5 from a fourth review,
of the generator's density, E4 and E5 from a fifth review, of the
recorded trials, and B1 to B3 from building the register-bank study. Where the test comes with a later step of the architecture's Order
of work, the row says that the finding is not covered yet and names the step.

A figure in the Failing case column comes from the review of the plan and was
not run here, unless the row names a run, script, test or hand calculation of
ours. Runs named as ``make check`` or ``make pinaccess`` are repeated by CI on
every commit.

The second review found S1 to S3 by reading the plan and the specification.
Nothing was simulated in that review. Each case held on reading, and its fix
is a rule in Cells (in the latch sections or in Characterisation rules). The
write bench now simulates S2's case, the SEU bench S1's and the characteriser
S3's.

Findings P1 to P12 come from probes of the plan's flows on the kit's cells
and the first landed cell, made in the design review. Their figures (access
point counts, utilization steps, error codes and times) are the review's and
were not run again here, except where the row names a run of ours.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - The first plan's diffusion rows broke diff/tap.9 and diff/tap.8 at the
       nwell edge and left 0.52 um between the rows, where a gate contact
       needs 0.55 um (licon.14 on both sides of a 0.17 um contact, a hand
       calculation). The 0.52 um is the review's reading of the first plan.
     - high
     - The rows and the gate-contact channel moved to the edges in the
       architecture's Cell template, and the rule table checks them when it
       loads.
     - nachain/rules.py checks diff/tap.8, diff/tap.9, licon.14 and
       licon.9 + psdm.5a at load time, and tests/test_rules.py sets each
       template edge just inside and just past each rule.
       ``signoff run signoff/nachain.toml`` DRC with the KLayout deck and
       Magic's full rules passes on nachain_maj3m_1 in ``make check``.
   * - R2
     - On a 0.21 um grid the maj3m_1 XB strap came 0.04 um from the inverter's
       gate pad on li1 (li.3 needs 0.17 um), and neighbouring gate pads came
       0.15 um apart on poly (poly.2 needs 0.21 um). These figures are the
       review's and were not run here.
     - high
     - Every grid node carries its real shape and a conflict set that other
       nets may not use, and a gate pad may move to a free neighbouring column.
     - tests/test_route.py::test_conflicts_follow_the_spacing_rules compares
       the router's conflict sets with every pair of shapes and sets pairs at
       each spacing rule, and ``signoff`` DRC passes on the generated
       nachain_maj3m_1 in ``make check``.
   * - R3
     - One ngspice process per transient, with about 4 s of model loading
       each, put characterisation of the central cells over 100 minutes on
       2 cores before setup, hold and side states were counted. These times
       are the review's and were not measured here.
     - high
     - One ngspice process per table or per cell and corner, constraints on
       the kit's 3 by 3 grid, a recounted budget, and 5 of the 7 index points
       as the fallback instead of fewer corners.
     - ``python -m nachain.char.first_step`` timed one setup point and one
       ss transient of nachain_tmrlat_1 in one ngspice process, and
       the Characterisation document restates the budget from that run. The
       models loaded within the first transient there, not in 4 s.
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
     - Every flow lists our cells in DONT_USE_CELLS, and each flow result is
       used only after its final database is read back and every instance
       still has its intended master. A footprint of each cell's own comes
       with the Liberty (P8).
     - flow/showcase/readback.py reads back the showcase block in every
       ``make check``, and tests/test_showcase.py gives it a swapped master,
       a missing instance and an extra one, each of which fails. Every run of
       the study reads back its routed database the same way
       (nachain/study/floorplan.py), and tests/test_study.py gives that
       read-back the same three cases.
   * - R6
     - In hold with D opposite the stored value, about 25 fC on a shared GATE
       inverter opens every transmission gate, which writes X1 and X3 together
       in the DICE and all three latches in the TMR latch. The 25 fC is the
       review's estimate and was not simulated here.
     - high
     - Each DICE transmission gate and each TMR latch gets its own GATE
       inverter, and the SEU bench strikes every internal net.
     - The CDL of both latches has one GATE inverter for each transmission
       gate, held by tests/test_latches.py against the node map in
       the Cells document (a fault that shares one of the DICE's GATE inverters is
       caught). The SEU bench of ``signoff run`` strikes every GATE inverter
       output (GN1 to GN4 of the DICE, GN1 to GN3 of the TMR latch) in every
       case, and no strike up to 1,000 fC upsets either cell at either corner
       (``make seu`` at commit a998688).
   * - R7
     - The kit latch's hold sits near zero, so bisecting to 1 ps on how fast Q
       settles cannot give a value that works and fails when cut by 30%.
     - medium
     - Setup and hold are bisected to 0.1 ps on the stored value, and the
       passing side is reported.
     - Not covered yet. Its test comes with the characteriser.
   * - R8
     - Requiring the via's li1 enclosure inside the pin gives maj3_1 pin A no
       access points, where OpenROAD finds 4. The review found the first
       figure and it was not run here. The 4 on-grid points are in
       the report Pin access from OpenROAD, from ``make pinaccess``.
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
     - tests/test_study.py::test_highest_clean_step_when_success_is_not_monotonic
       takes clean at 70%, failing at 75% and clean at 80% in both orders.
   * - R10
     - The kit's nfet_01v8 has no model below 0.42 um, so ngspice stops on a
       device at the user's 0.36 um floor. tests/test_model_width.py finds no
       model 5 nm below 0.42 um for nfet_01v8 and pfet_01v8_hvt in the kit's
       combined models, which the characteriser uses. The same deck against
       libs.tech/ngspice/sky130.lib.spice found models at 0.36 and 0.415 um
       (run on 2026-12-19, not kept), so the floor is the combined models'.
     - high
     - Every device has W of at least 0.42 um, which still meets that floor.
     - The floor is model.width in the rule table. nachain/netlist.py rejects
       W below it, and tests/test_netlist.py checks that 0.419 fails and 0.42
       passes. nachain/rules.py checks the template's least device width
       against it, and tests/test_rules.py sets it below the floor.
       tests/test_model_width.py runs ngspice on both sides of it.
   * - R11
     - About 560 strike runs with 5 s of model loading each, and a fault
       build that remade the whole library, would cost tens of core-minutes.
       These counts and times are the review's and were not run here.
     - medium
     - All strikes of one cell and corner run in one ngspice process, and the
       fault build remakes only the DICE cell.
     - nachain/bench/seu.py runs each cell and corner in one ngspice session,
       and the interlock fault's build replays only the cut DICE
       (tests/faults/dice_cut_interlock.patch). ``make seu`` at commit a998688
       took 225 to 451 transients a cell and corner, in 1.7 to 5.4 minutes on
       one core each (the Generator document, Budget).
   * - R12
     - The kit mux tree is the most crowded region of every bank, so 5% steps
       with one seed are likely to tie, and utilization alone favours the
       largest cell. This comes from the review and was not run here.
     - medium
     - The study refines the knee in 1% steps, reports core area per stored
       bit, and says where the first iteration's violations lie. The three
       seeds were dropped after P7.
     - tests/test_study.py computes core area per bit and the tap segments of
       one row by hand and places markers against outlines. The study's
       report is not written yet (signoff/pending).
   * - R13
     - The locked bound said 400 fC, but 40 MeV cm2/mg over 1 um of silicon
       deposits 414 fC. By hand, 40 MeV cm2/mg at 2.33 g/cm3 is 9.32 MeV per
       um, and at 3.6 eV for each electron-hole pair that is 2.59 million
       pairs, or 414 fC.
     - medium
     - The locked rows say 414 fC.
     - signoff/nachain.limits.toml is a copy of the locked file with 414 fC,
       and the lock check of ``signoff run`` compares the two.
   * - R14
     - Re-annealing every trial at each widening step adds about 640
       core-seconds on the DICE and TMR cells. This is the review's estimate
       and was not run here.
     - low
     - The search routes its candidates smallest first and leaves out those
       wider than the narrowest that routed. A build replays one recorded
       trial and anneals nothing else.
     - tests/test_place.py::test_place_sorts_trials checks the order,
       tests/test_generate.py::test_search_keeps_the_most_accessible_of_the_smallest
       the candidates left out, and
       tests/test_generate.py::test_search_leaves_a_record_when_nothing_routes
       a cell that no candidate routes.
   * - P1
     - The first nachain_maj3m_1 ran XB over the B and C gate pads on met1,
       and each input pin was a 0.17 um pad on the single channel row.
       OpenROAD's pin_access found no access point for B (DRT-0073), so a
       block with the cell stopped at global routing, while every drawn check
       passed.
     - high
     - The cell is drawn again with every signal net on li1 or poly. Each
       input pin reaches from the channel into the P row on a track column,
       and the only met1 left is two short rail stubs away from the pins. CI
       routes the cell in the showcase block and counts its access points
       with OpenROAD.
     - ``make pinaccess`` in every ``make check`` fails on a pin without two
       on-grid rows, and the report Pin access from OpenROAD gives A 4, B 2, C 2
       and X 6 on-grid points against maj3_1's A 4, B 2, C 2 and X 5. On the
       LEF of commit 54dd0a6 the same flow finds no access point on B or C
       (``flow/pinaccess/pin_access.py`` with that LEF, run on 2026-12-19).
       ``signoff`` routed passes on the showcase block.
   * - P2
     - A pin grown over two track rows still had no usable on-grid point once
       a met1 wire of another net ran 0.21 um beside it, because the mcon's
       met1 pad left 0.025 um against m1.2.
     - high
     - The template rule is two OnGrid access points in two rows, each with a
       via pad's clearance from the cell's met1.
     - tests/test_maj3m_1.py puts a met1 wire 0.21 um beside a point of C and
       sees the point go. The check of ``make pinaccess`` takes OpenROAD's
       own points, and tests/test_pinaccess_check.py fails a pin with one row.
   * - P3
     - Growing pins after routing finds no room: the landed cell's contacts
       and straps blocked every second row for A, B and C.
     - medium
     - The router reserves two access points per pin, and a trial that cannot
       reserve them counts as unroutable. It reserves them after a first
       routing, not before (L4).
     - tests/test_route.py::test_maj3m_1_routes and ``make pinaccess``, where
       every pin of the generated nachain_maj3m_1 has on-grid points in two
       rows.
   * - P4
     - A hold point has no D-to-Q delay to measure, because Q keeps its old
       value.
     - medium
     - The delay rule is for setup only. A hold point passes with the right
       value and Q's glitch below 10% of the swing.
     - tests/test_char_latch.py (an 11% glitch fails, 9% passes), and
       ``signoff``'s arcs check of both latches' hold tables in ``make check``.
   * - P5
     - The 2-core characterisation budget passed its own 45-minute fallback
       trigger, and model loading took longer than first measured.
     - low
     - The trigger is 55 minutes, and the process count stays at 16.
     - Not covered yet. The characteriser measures its own time.
   * - P6
     - Striking a one-type node toward the other rail drives it tens of volts
       past a rail, and a node at 0 was never struck below ground.
     - high
     - The sense follows the struck diffusion, both senses on a net with both
       kinds, in every state, and one figure is checked by a second
       simulation.
     - nachain/bench/seu.py reads each net's diffusion kinds from the
       netlist's devices. tests/test_bench_seu.py::test_sense_follows_the_diffusion
       holds an n-only net to VGND and a p-only net to VPWR, and
       test_added_net_is_struck adds a net to the CDL. In ``make seu`` at
       commit a998688 the 414 fC strikes reached -1.4 to -2.6 V and +4.2 to
       +8.0 V on the hardened cells, where the probe's ideal source reached
       -174 V.
   * - P7
     - The study's seeds changed nothing, and a clean-or-not result ranked
       the cells by when placement ran out of room.
     - high
     - One deterministic run per step, 1% steps at the knee, the failing stage
       named, and the routing figures reported for every step.
     - tests/test_study.py reads committed excerpts of our runs' logs that
       failed in global placement (FLW-0024) and in detailed placement
       (DPL-0036), ended with violations and routed clean.
   * - P8
     - set_dont_touch on the bank's latches stopped the flow with RSZ-3006,
       because the resizer could not buffer the GATE nets in front of them.
     - medium
     - DONT_USE_CELLS and a footprint of each cell's own, with the
       platform's MATCH_CELL_FOOTPRINT, and the read-back of every master.
     - flow/showcase/config.mk lists every cell in DONT_USE_CELLS without
       dont_touch, and the read-back of R5 runs in every ``make check``. The
       footprint comes with the Liberty.
   * - P9
     - The 1 ps check of the SEU figure would fail a correct bench, because
       the step size alone moves the figure by about 1%.
     - medium
     - The second simulation must flip at 1.05 times the figure and hold at
       0.95 times it.
     - Every run of nachain/bench/seu.py makes that check at 0.5 ps and fails
       without it. On dlxtp_1 it upset at 8.77 fC and held at 7.94 fC at tt,
       and upset at 6.82 fC and held at 6.17 fC at ss (``make seu`` at commit
       a998688).
   * - P10
     - Striking every net of a hardened cell in two senses at five charges
       cost twice the budgeted SEU time.
     - medium
     - Hardened cells are struck at 414 and 1,000 fC only, and swept lower
       only where 414 fC flips.
     - tests/test_bench_seu.py::test_hardened_search_starts_at_414. ``make
       seu`` at commit a998688 struck the DICE 224 times and the TMR latch 304
       times a corner, plus the 0.5 ps check and, at tt, 146 strikes for the
       one-latch figure.
   * - P11
     - The study's continuous figures were flat (global routing overflow) or
       noisy (first-iteration violations) at the steps that route.
     - high
     - The study reports usage per layer and the placer's overflow estimate
       too, takes each figure's scatter from neighbouring steps, and ranks
       cells only on larger differences.
     - tests/test_study.py ranks unequal figures in both orders and a pair
       within the scatter, and takes the scatter only from neighbouring 1%
       steps.
   * - P12
     - The top utilization steps failed on the flow's density guard
       (FLW-0024), not on capacity.
     - medium
     - Each failing stage's error code is recorded, and the addon is set to 0
       from 86%.
     - tests/test_study.py::test_density_addon_is_off_from_86 checks 85 and
       86%. dlxtp_1 at 90% with the addon at 0 still stopped with FLW-0024 in
       the first job of ``make study`` (its density's lower bound passed
       0.99), so that code also marks a step out of placement capacity.
   * - S1
     - With GATE low, stored 0 and D at 0, a 414 fC strike (about 6.4 mA peak,
       the review's estimate) pulls the DICE's single D inverter output below
       ground to the junction clamp. The off nfets of both transmission gates then conduct, and X2
       and X4 fall together, a pair the DICE cannot recover from.
     - high
     - X2 and X4 each get their own D inverter, and every strike runs with D
       at both values, because a bench with D only opposite the stored value
       misses this case.
     - nachain_dicelat_1 has a final D inverter for each transmission gate,
       held by tests/test_latches.py. The SEU bench of ``signoff run`` strikes
       D1 to D4 and DB in all four cases and both senses, and none upsets the
       cell up to 1,000 fC at either corner (``make seu`` at commit
       a998688).
   * - S2
     - D writes X1 and X3 through transmission gates against a ring that is
       never switched off, so a weak driver such as a kit nor4_1 (about one
       0.25 um pfet) can lose to the two ring nfets and the latch keeps its old
       value. Characterisation with an ideal ramp still passes.
     - high
     - D is buffered inside the cell so the pin drives only transistor gates,
       each transmission gate has its own final inverter, and the slow-corner
       write check goes through them.
     - The write benches write_dicelat_1 and write_tmrlat_1 in
       ``signoff run`` drive D through the kit's nor4_1 and write each value
       over the other with a 0.40 ns GATE pulse, at both corners, on the
       extracted netlists (nachain/bench/write.py). tests/test_bench_write.py
       shows the judge failing a 5 ps pulse.
   * - S3
     - Setup bisected on the stored value alone lands at the metastable edge,
       where Q resolves about 200 ps late (the review's estimate), so a path
       timed with the table's D-to-Q delay fails.
     - medium
     - A setup point passes only when the stored value is right and the D-to-Q
       delay is within 10% of its value at a long setup.
     - tests/test_char.py::test_setup_rule (11% slower fails, 9% passes), and
       ``signoff``'s arcs check of both latches' setup tables in
       ``make check``.
   * - C1
     - The rule table loaded gate_contact_top = 1.295 um, 0.19 um from the P
       row, because it held licon.14 only. Magic's full rules then found 37
       errors in the drawn cell (the read of commit 54dd0a6, not run here).
     - high
     - The table holds Magic's poly contact to P diffusion rule, licon.9 +
       psdm.5a (0.235 um), and nachain/rules.py checks the channel against it.
     - tests/test_rules.py loads the table with the channel one grid step
       inside and past the rule, and with 1.295 um.
   * - C2
     - A wrong rule value that keeps the template consistent, such as
       li.3 = 0.10 um, loaded without an error.
     - medium
     - Every rule names the deck that states it, or carries its own reason,
       and nachain/decks.py compares the table with both decks.
     - tests/test_rule_decks.py finds li.3 = 0.10 um. A value that a deck
       states for another device kind (licon.11 = 0.04 um, SRAM) still passes
       and is a listed miss of that test.
   * - C3
     - Of 24 faults planted in nachain/ one at a time, 23 left the unit tests
       green (the read of commit 54dd0a6, not run here).
     - high
     - Every check of rules.py, netlist.py, draw.py, lef.py and decks.py has
       tests on both sides of its limit and for each error path.
     - tests/mutants.md lists the planted faults, and ``signoff`` plants each
       one in a copy of the project in ``make check``.
   * - G1
     - Super-edges to odd-degree nets alone never reach a component whose nets
       all have even degree. In Figure 5 of the placement paper, E, G, C and D
       close on net 0, so the trail from the super-vertex would cover only F,
       B, H and A (worked by hand).
     - high
     - Such a component gets two super-edges to one of its nets.
     - tests/test_chain.py::test_figure_5_by_hand, and the planted fault
       chain_closed_part_unreached.
   * - G2
     - Under the 20% balance a cluster of six transistors may split only three
       to three, so no single FM move is legal. From alternating sides on a
       path of six (a cut of 5, worked by hand) FM could never move.
     - medium
     - A move may leave the balance by one transistor, and only splits within
       the balance are kept.
     - tests/test_chain.py::test_refine_from_a_poor_start, and the planted
       faults chain_no_balance_slack and chain_prefix_past_balance.
   * - G3
     - From a random start, FM split 12 transistors from P to Q and 9 from R
       to S with a cut of 4 for 18 of 20 seeds, where a cut of 0 is within the
       balance (a probe of the first version of the bipartition, with seeds 0
       to 19, before commit a155588; the probe was not kept).
     - medium
     - Each of four starts grows one side breadth-first over shared diffusion,
       and the split of least cut is kept.
     - tests/test_chain.py::test_bipartition_cut_within_the_balance and
       test_bipartition_keeps_the_least_cut_of_its_starts.
   * - G4
     - The reorder move cannot change the end net of a closed subchain,
       because its two super-edges fix it. E, G, C and D of Figure 5 would
       always start on the net first chosen.
     - low
     - A closed subchain that the move touches is rotated to start on a random
       one of its nets.
     - tests/test_chain.py::test_reorder_turns_a_closed_subchain.
   * - G5
     - The brute-force reference tries every order, so it cannot check the
       latches' clusters at the default limit (up to 18 transistors). Eight
       transistors take about half a second.
     - low
     - None. The case set holds the latches' clusters at a limit of 8, and the
       default clusters are held to the count from their odd nets only.
     - tests/test_chain.py::test_latch_clusters_at_the_default_limit.
   * - L1
     - Gate pads of neighbouring gates two columns (0.42 um) apart come
       0.15 um apart on poly, against poly.2's 0.21 um, so a compact chain
       such as nachain_maj3m_1's cannot give every gate a pad. Found by
       routing the placer's trials at 8 and 9 sites.
     - high
     - A gate pad may sit 0.06 um off its column or in a neighbouring column,
       and expansion adds columns between gates. The cell with 0.64 and
       0.65 um majority devices routed at 10 sites, not at 9. With every
       majority device at 0.42 um and the router's met1 at its least width,
       it routes at 9 sites.
     - The cell signs off at 9 sites in ``make check``, generated at beta 1
       (the Generator document, Results).
   * - L2
     - The paper's uniform expansion moves whole objects. nachain_maj3m_1's
       rows are one chain each, so all the added width landed at the right
       end and none between the gates.
     - high
     - Every gate and diffusion column moves in proportion to its x, which
       stretches shared diffusion and keeps aligned gates aligned.
     - tests/test_place.py::test_expansion_by_hand and
       tests/test_place.py::test_expand_moves_every_column.
   * - L3
     - A contact pad across its row (0.33 um of li1) leaves no room for the
       next li1 level, and pads along the row conflict with another net's
       contact two columns away.
     - medium
     - Pads spread along the row unless the previous contact of another net
       within reach did, and a pad across the row sits where it keeps the
       next level free when the narrowest device allows it.
     - tests/test_route.py::test_contact_spreads.
   * - L4
     - Pin reservations made before any routing sat on other nets' only
       paths. In the first runs C's points blocked A's gate pad and X's points
       left XB no path, and no trial routed at 10 sites.
     - high
     - Every net is routed once without reservations, each pin then reserves
       points on its own route where it can, and pins blocking a net move on
       for up to 4 rounds.
     - tests/test_route.py::test_route_candidates_follow_the_net_li1,
       tests/test_route.py::test_reservation_takes_the_cheaper_candidate and
       tests/test_route.py::test_maj3m_1_routes.
   * - L5
     - The router's 0.21 um columns and the 0.46 um li1 tracks meet at about
       two columns in five, and OpenROAD took no on-grid point at a met1
       vertical track inside C's pin, which ``make pinaccess`` showed as 0
       on-grid points for C.
     - medium
     - Access points lie on li1 tracks only, which keep the site pitch
       wherever the cell is placed.
     - ``make pinaccess`` on the generated cell.
   * - L6
     - An N gate and a P gate of different nets in the same or neighbouring
       columns both need the channel there and cannot keep poly.2.
     - medium
     - The placer's cost counted such gate clashes with weight w3. L8
       replaced the term by separating the gates.
     - tests/test_place.py::test_gate_clashes_by_hand.
   * - L7
     - A pin grows only along its access columns, so nachain_maj3m_1's A has
       2 on-grid points where the kit's maj3_1 has 4.
     - low
     - None yet. The shortfall is a row of signoff/pending.
     - ``make pinaccess`` reports it and passes only with that row.
   * - L8
     - With the clash term of L6, trials of nachain_tmrlat_1 still held N and
       P gates of different nets in one column, and the router found no path
       for GN2 at 29 sites and for D at 62 sites.
     - high
     - Packing separates such gates by inserting columns before the cost is
       taken, and ``check_placement`` refuses any clash.
     - tests/test_place.py::test_separate_gates_by_hand and
       tests/test_place.py::test_check_placement_refuses_gate_clashes.
   * - L9
     - One anneal of all 36 DICE transistors left 10 to 13 signal nets across
       the densest cut, against about eight horizontal tracks, and no trial
       routed even at 46 sites.
     - high
     - Cells of many transistors are placed in groups by recursive min-cut
       bisection and annealed group by group, which brought the densest cut
       to 6 to 8 nets. Both latches then routed at beta 2, at about four
       times the area of sky130_fd_sc_hd__dlxtp_1. Since D3 the drawn width
       follows the demand, and the latches take 42 and 40 sites.
     - tests/test_place.py::test_arrange_cuts_between_blocks and the
       generation of both latches in every ``make check``. The area is
       recorded in the Cells document.
   * - L10
     - OpenROAD found no on-grid access point on nachain_dicelat_1's D. The
       via li1 at a li1 track 0.03 um off the pin's column left a notch
       against the pin's own li1.
     - high
     - The drawing covers every access point with the li1 of an mcon.
     - tests/test_generate.py::test_access_points_are_covered_by_li1 and
       ``make pinaccess``.
   * - L11
     - On nachain_dicelat_1 two licon cuts of one net sat 0.09 um apart
       (licon.2), and the gap fill closed a met1 gap of exactly 0.14 um into a
       neck 0.08 um wide (m1.1). ``signoff``'s drc found both.
     - high
     - A net never uses a via whose cut lies within the cut spacing of its
       own cuts, and the gap fill leaves a gap of exactly the spacing open.
     - tests/test_route.py::test_route_net_keeps_its_cuts_apart,
       tests/test_generate.py::test_gap_fill_closes_gaps_below_the_spacing
       and ``signoff``'s drc in ``make check``.
   * - Q1
     - Plain bisection to 0.1 ps needs 11 to 14 runs a constraint point, and
       the latch budget rested on an 18-device netlist (the review's
       figures).
     - high
     - A bracketed secant with a count limit, bracketed from the neighbouring
       grid point's result. The first step timed one setup point and one ss
       transient of nachain_tmrlat_1 and restated the budget.
     - tests/test_char.py (the secant stops within 0.1 ps, a search at its
       count limit fails) and the Characterisation document, First step.
   * - Q2
     - A reset after each alterparam might reload the models.
     - low
     - None needed. In pipe mode the models load within the first transient,
       and later resets cost no more than a transient.
     - The Characterisation document, First step.
   * - Q3
     - Views printed from Liberty numbers (Verilog delays, the kit
       comparison) have no tolerance in the rebuilt check.
     - high
     - The Verilog models and the report Our cells beside the kit's are made from the
       committed Liberty only, and the kit cells' figures are a committed
       Liberty of their own.
     - tests/test_char_arcs.py::test_verilog_reproduced and the rebuilt
       check in ``make check``.
   * - Q4
     - One comparison point hides the voter's worst ratios.
     - medium
     - The kit cells run on the sub-grid of indices 2, 4 and 6, and each ratio
       is taken at its worst over those nine points, with the point named.
     - tests/test_char_compare.py::test_worst_point_in_both_orders and
       the report Our cells beside the kit's.
   * - Q5
     - Latches in the showcase stay unclocked once they have Liberty, so
       OpenSTA checks nothing at their D.
     - medium
     - showcase.sdc puts a generated clock on each flip-flop Q that drives a
       latch's GATE, and untimed.tcl lists any latch GATE pin without one.
     - ``make showcase`` fails unless its log says every latch GATE pin has
       a clock.
   * - D1
     - In a column with a 0.65 um nfet and a 1.00 um pfet, a contact on the
       0.85 or 1.53 um track lands on diffusion, and one on the 1.19 um track
       has its licon 0.21 um from the P diffusion, where licon.9 with psdm.5a
       needs 0.235. A check of licon.14 alone passes it.
     - high
     - Contact centres come from the rules for each column and offset
       (nachain/contacts.py), with the li1 pad stretched on the column to a
       li1 level; such a column keeps one contact, at 1.16 um.
     - tests/test_contacts.py (0.42, 0.65 and 1.00 um devices at and 5 nm
       past each rule, the 1.19 um track refused),
       tests/test_route.py::test_contact_heights_follow_the_devices, and
       ``signoff``'s drc in ``make check``.
   * - D2
     - Two contacts at the 1.19 and 1.53 um tracks in one column leave
       0.01 um of poly between their pads, against poly.2's 0.21.
     - high
     - A split column puts the N contact at 0.93 um or above and the P
       contact at 1.53 um, 0.54 um apart at least, and the placer lets N and
       P gates of different nets share a column only where the widest
       devices beside them leave that room.
     - tests/test_contacts.py (a split at and 5 nm inside poly.2),
       tests/test_place.py::test_split_needs_room_on_both_sides and
       tests/test_route.py::test_split_column_contacts_each_gate_on_its_side.
   * - D3
     - Beta 2's uniform expansion adds about 17 sites to either latch
       whatever its packing.
     - high
     - The paper's figure stays in the anneal's cost only. The routed cell
       takes the columns that the demand of each window of four columns
       needs past its room, and quarter steps of the paper's figure only
       while it does not route.
     - tests/test_place.py::test_a_cell_within_its_room_gets_no_columns,
       test_window_demand_by_hand and
       test_expansion_keeps_whole_sites_shared_diffusion_and_breaks.
       The latches still take 41 and 40 sites (signoff/pending, area rows).
   * - D4
     - The SEU bench's budget counted too few strikes.
     - high
     - Restated in the architecture's Budgets. Baselines strike in rising
       order and stop at the first flip, and the one-latch figure is taken at
       tt only.
     - tests/test_bench_seu.py::test_baseline_stops_at_the_first_upset.
       The Generator document, Budget, gives the bench's measured strikes
       and times beside the architecture's row.
   * - D5
     - A whole-cell anneal is not a sure gain and takes 9 to 26 s a trial.
     - medium
     - Whole-cell trials with the cut term and trials in groups whose ends
       share a net are both routed, in a pool of workers, and the smaller
       routed cell is kept. No whole-cell trial of a latch has routed, so
       the latches keep five beside twenty in groups.
     - tests/test_place.py::test_place_gives_the_same_trials_in_a_pool,
       tests/test_generate.py::test_search_gives_the_same_record_from_any_number_of_jobs
       and the search lines of ``make search`` (Results in the Generator document).
   * - E4
     - A record at 29 sites that no longer routes after a fix of the rule
       table fails every build, and a search that keeps a record unless it
       finds a narrower cell would keep the broken one when it finds only 31
       sites.
     - medium
     - The search replays the record first and compares only candidates
       that route under the current generator. A record that no longer
       replays is always replaced, and the search prints the sites lost
       beside the cell's target. A record that replays is replaced only by
       a narrower cell, or one as narrow with less met1 inside.
     - tests/test_generate.py::test_record_that_no_longer_replays_is_replaced_by_a_wider_cell,
       test_record_replaced_only_by_a_narrower_cell,
       test_as_narrow_with_less_met1_replaces,
       test_search_replaces_a_record_that_no_longer_replays and
       test_search_leaves_a_record_when_nothing_routes.
   * - E5
     - A record kept inside the layout script breaks the DICE interlock
       fault's patch after any new search of the DICE.
     - medium
     - Each record is a file of its own, cells/NAME/trial.toml, and the
       layout script takes ``--cdl`` and ``--record``, so that the fault's
       build can replay the cut cell from a record of its own.
     - tests/test_generate.py::test_committed_records_write_back_unchanged
       and test_replay_takes_the_recorded_trial. The interlock fault,
       tests/faults/dice_cut_interlock.patch, is replayed from
       tests/faults/dice_cut_interlock.trial.toml, and ``signoff run`` catches
       it on dicelat_1_single_node.
   * - B1
     - detailed_route writes DRC markers only from its second iteration on
       (``-drc_report_iter_step 1`` on the DICE bank at 60% gave its first
       report after the second iteration, with 326 markers), so the
       first iteration's violations could not be located.
     - medium
     - The driver repeats the first iteration alone on the run's globally
       routed database, and the repeat must count what the flow's first
       iteration counted (667 and 667 in that trial).
     - nachain/study/run.py refuses a run whose repeated iteration, its
       markers and the flow's first iteration disagree, in every run of
       ``make study``.
   * - B2
     - ``-droute_end_iter N`` runs iterations 0 to N (a trial with 0 ran one
       iteration, and one with 1 went on to a second), so
       DETAILED_ROUTE_END_ITERATION of 20 would run 21.
     - low
     - flow/regbank/config.mk gives the router 19.
     - nachain/study/log.py refuses a pass of more than 20 iterations, and
       tests/test_study.py::test_pass_past_20_iterations_is_refused gives it
       21.
   * - B3
     - Detailed routing skips some iterations (DRT-0200, "Skipping
       iteration 9" in the TMR bank at 45%), and the study's first
       reader took the next index for a gap in the log. It refused that run
       and the DICE bank at 75%, so the first job could not plan those cells'
       1% steps.
     - medium
     - The reader counts a skipped iteration as an index without a count,
       and a job can be resumed (``make study RESUME=1``), reading its
       finished runs again.
     - tests/test_study.py::test_routing_run_that_ends_with_violations reads
       the TMR run's excerpt, with iterations 9, 12, 13 and 14 skipped, and
       test_skipped_iteration_out_of_order_is_refused and
       test_resume_reads_finished_runs_again_and_runs_the_rest cover the
       rest.
   * - K1
     - The TMR latch's setup, hold and pulse width were judged by Q alone.
       Writes there left one latch unwritten, and 9.6 fC then upset Q.
     - high
     - Constraint runs pass only with every storage node written.
     - signoff row tmrlat_1_constraint_writes

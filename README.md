# nachain

nachain is a small SKY130 cell library of soft-error-hardened storage cells and
majority voters, and a study of which storage topology routes best in a dense
register bank. Every cell starts from a hand-written CDL netlist and is drawn
with klayout.db by our own Python package, `nachain`. The cells follow the
sky130_fd_sc_hd template, so they abut the kit's cells and place in its rows.

The library is young. Three cells are generated from their CDL by our placer
and router, pass the drawn checks and are placed and routed in a small block,
the showcase, that `signoff` judges as the library's routed block.

| cell | function | devices |
|---|---|---|
| `nachain_maj3m_1` | mirror majority gate with an output inverter | 12 |
| `nachain_dicelat_1` | DICE latch, transparent while GATE is high | 36 |
| `nachain_tmrlat_1` | three latches and a majority voter, transparent while GATE is high | 48 |

The generator chains the transistors, places the chains by simulated
annealing (in groups for the latches) and routes them on poly, li1 and met1
(`doc/generator.rst`). Our characteriser writes their Liberty at tt_025C_1v80
and ss_100C_1v60, and their Verilog models with specify delays, and sets them
beside the kit's cells in `reports/kit_comparison.md`
(`doc/characterisation.rst`). `doc/cells.rst` describes each cell. Everything not
built yet is listed in `signoff/pending`.

## Set-up

We need the chip machine's tools on PATH (KLayout, Magic, Netgen, ngspice,
OpenROAD, Yosys and `signoff`), the SKY130 PDK under `$PDK_ROOT` and
OpenROAD-flow-scripts under `$FLOW_HOME`. Make creates a Python environment in
`build/venv` with klayout and pytest from PyPI.

| command | what it does |
|---|---|
| `make study` | the main job: runs the register-bank study, regbank16 through ORFS to detailed routing for each storage cell and utilization step in a pool of one-core runs, and writes `reports/regbank_study.md` and `.csv` (`doc/study.rst`); it takes hours on 8 cores (a DICE run near its highest utilization takes up to two hours on one core), `make study RESUME=1` goes on with a stopped job, and it is not part of `make check` |
| `make check` | builds the views, runs the unit tests, the chaining comparison, the pin-access check and the showcase block, then `signoff run signoff/nachain.toml` |

## How a cell is made

A cell starts as `cells/NAME/NAME.cdl` and a layout script,
`cells/NAME/layout.py`, which names the options of the placement search. The
search, `make search CELL=NAME` (or `make search` for every cell), places 20
to 25 trials with fixed seeds, widens each in up to four quarter steps,
routes every candidate in a pool of workers, one core each, and prints a line
for each candidate as it finishes. It keeps the winner in
`cells/NAME/trial.toml`, with the generation line, the commit and the date.
The search takes minutes and is not part of `make check`. `CDL=PATH` and
`RECORD=PATH` point it at other files, for example a cut cell of a planted
fault.

`make` then rebuilds the cell from its CDL with that recorded trial alone, in
half a minute to a minute of one core for a latch, and fails when the replay does not route or
gives other sites or met1 than its record. The remedy is a new search. A
search replaces a record that no longer replays with its best cell, whatever
its width, and a record that still replays only with a narrower cell, or one
as narrow with less met1 inside.

Four more targets run parts of `make check` on their own, and `make seu`
writes the SEU report.

| command | what it does |
|---|---|
| `make chains` | chains every case of `tests/cases/chain` by Euler trails and by brute force, prints how often the two break counts agree and every case where they do not; a disagreement does not fail it |
| `make lib` | extracts the characterised cells with `signoff extract` and writes their Liberty, and the kit's counterparts', at both corners into `build/lib` |
| `make pinaccess` | runs OpenROAD's pin_access on every cell beside the kit's maj3_1 and dlxtp_1, writes `build/pinaccess/pin_access_openroad.md` and fails when a pin of ours lacks two on-grid access points in two track rows |
| `make showcase` | places and routes the showcase block with ORFS in `build/showcase` and checks that every nachain instance kept its master |
| `make seu` | runs the SEU bench on nachain_dicelat_1, nachain_tmrlat_1 and the kit's dlxtp_1 at both corners, one core each, and writes `build/reports/seu.md` and `.csv`; `signoff` runs the same benches in `make check`, so this target is not part of it |

`make` alone builds every view of every cell.

CI runs `.ci/run`, which installs what the build uses and calls `make check`.

## Sign-off

The project needs the machine's `signoff` command. It judges the layouts,
netlists and views (DRC with the kit's KLayout deck and Magic's full rules,
abutment, LVS, extraction, LEF, originality against the kit, logic, Liberty and
arcs, and the specification). The last line of its output decides. Only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything still failing
is on the pending list `signoff/pending`, and no release is made while that list
holds a row. `make check` fails on `SIGNOFF FAIL` and `SIGNOFF ERROR`.

`signoff/nachain.limits.toml` is an exact copy of the locked specification
(kit, corners and the single-node upset bound of 414 fC). It is copied by
command and never edited.

`signoff` also plants each deliberate test bug of `tests/faults` in a copy of
the project and runs the unit test that should catch it. The entries are in
`signoff/nachain.faults.toml`, and `tests/mutants.md` lists the faults with
the tests that catch them. Both files are written by
`python tests/faults/faults_toml.py` from the patches, and a unit test fails
when they are out of date. A fault that no test catches is listed as a miss
and has a row in `signoff/pending`.

## Layout of the repository

| path | contents |
|---|---|
| `tech/sky130A.toml` | rule table: layers, widths, spacings, enclosures and the cell template, each rule named as the deck that states it spells it |
| `nachain/rules.py` | loads the rule table in whole nanometres, derives the template pitches and checks its edges |
| `nachain/decks.py` | reads the values that the kit's KLayout and Magic decks state and compares the table with them |
| `nachain/netlist.py` | CDL reader |
| `nachain/chain.py` | diffusion graphs, clusters, Euler chainings, the reorder move and the brute-force reference |
| `nachain/place.py` | simulated-annealing placement of the chains in the two diffusion rows |
| `nachain/route.py` | grid router on poly, li1 and met1, with pin access reservations |
| `nachain/contacts.py` | legal gate contact heights between the rows, from the rules |
| `nachain/generate.py` | trials, the recorded trial of each cell (read, replayed and written) and the search in a pool of workers |
| `nachain/draw.py` | klayout.db writer, and the drawing of a routed cell |
| `nachain/lef.py` | LEF abstract from the drawn GDS |
| `nachain/bench/write.py` | the latches' write testbench, run by `signoff` at each corner |
| `nachain/bench/seu.py` | the SEU testbench, run by `signoff` on the hardened latches and the kit's dlxtp_1 at each corner |
| `nachain/bench/seu_report.py` | `reports/seu.md` and `reports/seu.csv` from the SEU bench's results |
| `nachain/bench/constraint_seu.py` | strikes after writes at each setup, hold and GATE pulse width of the Liberty, run by `signoff` on the TMR latch at each corner |
| `nachain/char/` | the characteriser, which writes the Liberty, the Verilog models and the kit comparison (`doc/characterisation.rst`) |
| `cells/NAME/` | each cell's CDL, its layout script, which names the search's options and prints the generation line, and its recorded trial, `trial.toml` |
| `lef/`, `lib/`, `verilog/` | committed views; the LEF and Liberty are generated and compared with the rebuilt ones, and a Verilog model with specify delays is generated from the committed Liberty |
| `flow/pinaccess/` | OpenROAD pin-access report and its check |
| `flow/showcase/` | the showcase block for ORFS and the read-back of its masters |
| `flow/regbank/` | regbank16, its constraints and ORFS configuration for the study, and the OpenROAD scripts that summarise a database and repeat detailed routing's first iteration |
| `nachain/study/` | the study's steps, its driver, the readers of the flow log, DRC markers and database summaries, and the report |
| `reports/` | generated reports; `signoff` compares the kit comparison and OpenROAD's pin access with the rebuilt ones, and the SEU report and the study name the run that wrote them |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | cell descriptions, the generator, characterisation and the design-review table |
| `tests/` | unit tests, with inputs we write in `tests/cases/` and deliberate test bugs in `tests/faults/` |

Generated files (GDS, extraction output, logs) go to `build/` and are never
committed.

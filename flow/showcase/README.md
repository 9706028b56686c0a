# Showcase block

The showcase block is the library's routed block. It places and routes every
built nachain row cell beside the kit's cells with OpenROAD-flow-scripts on the
sky130hd platform, and `signoff` judges its final database and GDS in the
`routed` check.

## Design

Each nachain cell has its own section in `showcase.v`. The inputs of every
instance come from kit flip-flops and its outputs are registered again, so
each of its signal pins is routed to a kit cell. For nachain_maj3m_1 the block
registers three 8-bit copies of a word and votes them bit by bit with eight
instances, maj3m_1_0 to maj3m_1_7. Four nachain_dicelat_1 and four
nachain_tmrlat_1, dicelat_1_0 to dicelat_1_3 and tmrlat_1_0 to tmrlat_1_3,
share a registered 4-bit D and a registered 4-bit GATE, as a register bank's
write strobe would drive them, and their Q outputs are registered.

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | clock of every flip-flop, 10 ns in `showcase.sdc` |
| a, b, c | input | 8 | the three copies, registered before the vote |
| d | input | 4 | latch data, registered before the latches |
| gate | input | 4 | latch enables, registered before the latches |
| vote | output | 8 | the registered vote |
| dice_q | output | 4 | the registered Q of the DICE latches |
| tmr_q | output | 4 | the registered Q of the TMR latches |

Yosys reads each nachain cell as a blackbox from its model in `verilog/`, so
synthesis never maps other logic onto it, and the flow reads our Liberty of
the tt corner (ADDITIONAL_LIBS), so OpenSTA times the paths through it. Each
latch's GATE comes from a flip-flop, and `showcase.sdc` puts a generated clock
on that flip-flop's Q, so OpenSTA checks setup and hold at the latch's D. The
synthesis log (`1_synth.log`) lists, from `untimed.tcl`, every master without
Liberty and every latch GATE pin without a clock, and `make showcase` fails
unless it says that every latch GATE pin has a clock.

## Flow

`make showcase` builds the views of every cell, runs the flow from an empty
`build/showcase` with NUM_CORES from `nproc`, and then reads the result back.
ORFS is used where it lies, in `$FLOW_HOME`, with `config.mk` as its design
configuration. Our cells are listed in DONT_USE_CELLS, their rebuilt LEF in
`build/lef/` is added with ADDITIONAL_LEFS and their GDS in `build/gds/` with
ADDITIONAL_GDS. The taps come from the platform's `tapcell.tcl`.

| result | path |
|---|---|
| final database | `build/showcase/results/sky130hd/showcase/base/6_final.odb` |
| final GDS | `build/showcase/results/sky130hd/showcase/base/6_final.gds` |
| whole flow output | `build/showcase/flow.log` |
| stage logs | `build/showcase/logs/sky130hd/showcase/base/` |

## Read-back

OpenROAD's repair steps may swap a cell for a kit cell of the same function and
pins, such as sky130_fd_sc_hd__maj3_1 for nachain_maj3m_1 (design review R5).
`readback.py` therefore takes the expected nachain instances from `showcase.v`,
by instance name and module, and has OpenROAD list every instance of
`6_final.odb` with its master (`odb_masters.py`). It fails when an expected
instance is missing, has another master, or when a nachain instance that is
not in the RTL appears. It also fails when the RTL leaves out a built cell or
uses a cell that is not built.

We read the database rather than `6_final.v`, because the database is the file
that `signoff` judges and OpenROAD reads it without a parser of ours in
between. The RTL reader understands only a single instantiation at the top
level of the module, such as `nachain_maj3m_1 maj3m_1_0 (...);`, and refuses a
nachain cell inside a generate block or a submodule, where its name in the
netlist would differ.

## Adding a cell

When a cell is built and added to CELLS in the top Makefile, we add a section
for it to `showcase.v` with a few instances, their input and output registers
and their ports. A latch's GATE comes from a register named latch_gate, so
that `showcase.sdc` finds the flip-flop that drives it. The read-back fails
until the RTL instantiates every cell of CELLS, and the flow's check fails
until every latch GATE pin has a clock.

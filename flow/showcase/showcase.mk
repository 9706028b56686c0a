# Showcase block: ORFS on sky130hd with every built cell, then the read-back
#
# Included by the top Makefile, which defines PYTHON, VENV, CELLS, GDS and LEF.
# The flow runs from an empty build/showcase every time, with that folder as
# its WORK_HOME and working directory, so nothing is written into FLOW_HOME.

SHOWCASE_WORK := build/showcase
SHOWCASE_RESULTS := $(SHOWCASE_WORK)/results/sky130hd/showcase/base
SHOWCASE_ODB := $(SHOWCASE_RESULTS)/6_final.odb
SHOWCASE_GDS := $(SHOWCASE_RESULTS)/6_final.gds
SHOWCASE_CORES := $(shell nproc)
SHOWCASE_SOURCES := $(addprefix flow/showcase/,config.mk showcase.v showcase.sdc untimed.tcl) \
                    $(CELLS:%=verilog/%.v)
SHOWCASE_LIBS := build/lib/nachain__tt_025C_1v80.lib

.PHONY: showcase

showcase: $(SHOWCASE_ODB) $(SHOWCASE_GDS) $(VENV)/installed
	$(PYTHON) flow/showcase/readback.py --rtl flow/showcase/showcase.v --top showcase \
		--cells '$(CELLS)' $(SHOWCASE_ODB)
	@grep -h "^showcase: " $(SHOWCASE_WORK)/logs/sky130hd/showcase/base/1_*.log | sort -u
	@grep -q "^showcase: every latch GATE pin has a clock" \
		$(SHOWCASE_WORK)/logs/sky130hd/showcase/base/1_*.log || \
		{ echo "showcase: a latch GATE pin has no clock, or the check did not run" >&2; exit 1; }

$(SHOWCASE_ODB) $(SHOWCASE_GDS) &: $(SHOWCASE_SOURCES) $(GDS) $(LEF) $(SHOWCASE_LIBS)
	@test -n "$(FLOW_HOME)" || { echo "showcase: FLOW_HOME is not set" >&2; exit 1; }
	rm -rf $(SHOWCASE_WORK)
	mkdir -p $(SHOWCASE_WORK)
	set -o pipefail; cd $(SHOWCASE_WORK) && $(MAKE) --file=$(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/flow/showcase/config.mk WORK_HOME=$(CURDIR)/$(SHOWCASE_WORK) \
		NACHAIN_HOME=$(CURDIR) NACHAIN_CELLS='$(CELLS)' NACHAIN_LIBS='$(SHOWCASE_LIBS)' \
		NUM_CORES=$(SHOWCASE_CORES) \
		finish 2>&1 | tee flow.log
	test -s $(SHOWCASE_ODB) && test -s $(SHOWCASE_GDS)

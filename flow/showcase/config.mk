# ORFS configuration of the showcase block
#
# flow/showcase/showcase.mk runs ORFS with this file and sets NACHAIN_HOME (the
# repository), NACHAIN_CELLS (the built cells) and NACHAIN_LIBS (our Liberty
# of the platform's corner). Yosys reads every cell as a blackbox from its
# Verilog model, so synthesis never maps logic onto it, and OpenSTA times the
# cells that the Liberty holds.

ifeq ($(strip $(NACHAIN_HOME)),)
  $(error NACHAIN_HOME is not set; run the flow with make showcase)
endif
ifeq ($(strip $(NACHAIN_CELLS)),)
  $(error NACHAIN_CELLS is not set; run the flow with make showcase)
endif

SHOWCASE_DIR = $(NACHAIN_HOME)/flow/showcase

export DESIGN_NAME = showcase
export PLATFORM = sky130hd

export VERILOG_FILES = $(SHOWCASE_DIR)/showcase.v \
                       $(NACHAIN_CELLS:%=$(NACHAIN_HOME)/verilog/%.v)
export SDC_FILE = $(SHOWCASE_DIR)/showcase.sdc

# Our cells and their views
export SYNTH_BLACKBOXES = $(NACHAIN_CELLS)
export DONT_USE_CELLS += $(NACHAIN_CELLS)
export ADDITIONAL_LEFS = $(NACHAIN_CELLS:%=$(NACHAIN_HOME)/build/lef/%.lef)
export ADDITIONAL_GDS = $(NACHAIN_CELLS:%=$(NACHAIN_HOME)/build/gds/%.gds)
export ADDITIONAL_LIBS = $(NACHAIN_LIBS:%=$(NACHAIN_HOME)/%)

export POST_SYNTH_TCL = $(SHOWCASE_DIR)/untimed.tcl

# Floorplan
export CORE_UTILIZATION = 30

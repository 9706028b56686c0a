# OpenROAD pin-access report of our cells beside the kit's, then its check.
# The top Makefile includes this after it defines PYTHON, CELLS and LEF.

PINACCESS_DIR := build/pinaccess
PINACCESS_KIT_CELLS := sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__dlxtp_1
PINACCESS_REFERENCES := sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__dlxtp_1
PINACCESS_KIT_LEF = $(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef
PINACCESS_SOURCES := $(wildcard flow/pinaccess/*.py flow/pinaccess/*.tcl) nachain/tracks.py

.PHONY: pinaccess

pinaccess: $(PINACCESS_DIR)/pin_access_openroad.csv
	$(PYTHON) flow/pinaccess/check.py $< $(CELLS) --pending signoff/pending \
	  $(addprefix --lef ,$(LEF) $(PINACCESS_KIT_LEF)) $(addprefix --reference ,$(PINACCESS_REFERENCES))

$(PINACCESS_DIR)/pin_access_openroad.csv $(PINACCESS_DIR)/pin_access_openroad.md &: \
		$(LEF) $(PINACCESS_SOURCES) build/venv/installed
	$(PYTHON) flow/pinaccess/pin_access.py --out-dir $(PINACCESS_DIR) $(addprefix --lef ,$(LEF)) \
	  $(addprefix --reference ,$(PINACCESS_REFERENCES)) $(CELLS) $(PINACCESS_KIT_CELLS)

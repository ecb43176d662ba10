SEQUENCER_DIR     := build/rtl
SEQUENCER_LIBRARY := $(SEQUENCER_DIR)/sar_sequencer.so
SEQUENCER_SOURCES := rtl/sar_sequencer_cosim.sv rtl/sar_sequencer.sv

# Default goal when run on its own, and the includer's goal kept otherwise
SEQUENCER_OUTER_GOAL := $(.DEFAULT_GOAL)

.PHONY: sequencer
sequencer: $(SEQUENCER_LIBRARY)

# vlnggen names its output after the first .v argument, and with .sv sources
# only it writes a bare .so beside _obj_dir, which is renamed. The -n option
# keeps a stray .spiceinit out of the build.
# Decks hold rst_n low from time zero, which Verilator alone never sees as a
# falling edge, so --x-initial-edge is needed to reset the outputs at once
# rather than at the first clock edge.
$(SEQUENCER_LIBRARY): $(SEQUENCER_SOURCES) rtl/sequencer.mk
	rm -rf $(SEQUENCER_DIR)/_obj_dir $(SEQUENCER_DIR)/.so $@
	mkdir -p $(SEQUENCER_DIR)
	cd $(SEQUENCER_DIR) && ngspice -n vlnggen -- --top-module sar_sequencer_cosim \
	  --build-jobs 2 --x-initial-edge $(abspath $(SEQUENCER_SOURCES)) > vlnggen.log 2>&1 \
	  || { cat vlnggen.log; exit 1; }
	test -f $(SEQUENCER_DIR)/.so || { cat $(SEQUENCER_DIR)/vlnggen.log; exit 1; }
	mv $(SEQUENCER_DIR)/.so $@

ifeq ($(words $(MAKEFILE_LIST)),1)
.DEFAULT_GOAL := sequencer
else
.DEFAULT_GOAL := $(SEQUENCER_OUTER_GOAL)
endif

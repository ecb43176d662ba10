VENV := build/venv
PYTHON := $(abspath $(VENV))/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := spice/ref_ladder.sp spice/tap_mux.sp spice/sar_adc.sp

.PHONY: all check test netlists netlists-current tables signoff converter linearity-long sim clean

all: sequencer netlists-current

include rtl/sequencer.mk
include flow/flow.mk

# PYTHON PACKAGES
$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# GENERATED NETLISTS
netlists: $(VENV)/installed
	$(PYTHON) design/dac/generate.py .
	$(PYTHON) design/top/generate.py .

# The committed netlists must equal what their generators type out now
netlists-current: $(VENV)/installed
	rm -rf build/netlists && mkdir -p build/netlists/spice
	$(PYTHON) design/dac/generate.py build/netlists
	$(PYTHON) design/top/generate.py build/netlists
	for file in $(GENERATED); do diff -q $$file build/netlists/$$file || exit 1; done

# DEVICE TABLES
# gm/ID, rppd unit and switch sweeps on the kit; minutes, so not part of check
tables: $(VENV)/installed
	$(PYTHON) design/gmid/gmid.py
	cd design/dac && $(PYTHON) rppd_sweep.py rppd_unit.csv && $(PYTHON) switch_sweep.py

# TESTS
test: sequencer $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
# signoff prints its verdict as its last line; only SIGNOFF PASS is signed off.
signoff: sequencer layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The tests run beside sign-off, and their log is printed once both have ended.
check: netlists-current sequencer $(VENV)/installed
	@$(MAKE) --no-print-directory test > build/test.log 2>&1 & tests=$$!; \
	status=0; $(MAKE) --no-print-directory signoff || status=1; \
	wait $$tests || status=1; cat build/test.log; exit $$status

# WHOLE CONVERTER AT TT
# signoff sim exits 1 when any row of the converter bench misses, so the job
# passes on the bench's own log: four codes and the code error must be there.
CONVERTER_LOG := build/signoff/sar_adc.sim.converter/spec/converter/tt/command.log
converter: sequencer layout
	rm -f $(CONVERTER_LOG)
	signoff sim signoff/sar_adc.toml converter --corner tt || true
	@test -f $(CONVERTER_LOG) || { echo "no converter log at $(CONVERTER_LOG)"; exit 1; }
	@grep -h "^input\|^trim_code\|^cal_cycles\|^code_error_lsb\|^cpu_seconds" $(CONVERTER_LOG)
	@test "$$(grep -c '^input ' $(CONVERTER_LOG))" -eq 4 && grep -q '^code_error_lsb = ' $(CONVERTER_LOG) \
	  || { echo "the converter bench printed no codes, see $(CONVERTER_LOG)"; exit 1; }

# FULL LINEARITY RECORD AT TT
# 256 conversions per LSB and a 16384-point sine on two mismatch samples (the
# fewest signoff sim takes), too long for CI. PARAMETERS=FILE runs the model on that parameter file rather than on
# characterised blocks. signoff sim exits 0 when the bench fails, so the log must
# hold the figures.
LONG_RECORD := LINEARITY_HITS=256 LINEARITY_SAMPLES=16384
LINEARITY_LOGS := build/signoff/sar_adc.sim.linearity/spec/linearity/tt_sample_1/command.log \
  build/signoff/sar_adc.sim.linearity/spec/linearity/tt_sample_2/command.log
ifdef PARAMETERS
linearity-long: $(VENV)/installed
	$(LONG_RECORD) SIGNOFF_DIR=build/linearity-long SIGNOFF_SEED=1 $(PYTHON) benches/linearity.py --parameters $(PARAMETERS)
else
linearity-long: layout
	rm -f $(LINEARITY_LOGS)
	$(LONG_RECORD) signoff sim signoff/sar_adc.toml linearity --corner tt --samples 2 -j 2 || true
	@for log in $(LINEARITY_LOGS); do \
	  echo "$$log"; grep -h '^[a-z_]* = ' $$log 2>/dev/null; \
	  grep -q '^sndr_db = ' $$log 2>/dev/null || { echo "the linearity bench printed no figures, see $$log"; exit 1; }; \
	done
endif

# ONE BENCH WHILE DESIGNING
# make sim BENCH=decision CORNER=ss_cold
CORNER ?= tt
sim: sequencer layout
	signoff sim signoff/sar_adc.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

# LAYOUT
# The comparator's, the array's and the switch driver's GDS from their gdstk scripts, one after the other;
# the kit's PCells are drawn in $(PYTHON_EXE).
.PHONY: layout layout-picture
layout: $(VENV)/installed
	$(PYTHON) layout/comparator.py build/layout
	$(PYTHON) layout/cap_dac.py build/layout
	$(PYTHON) layout/switch_driver.py build/layout

layout-picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/comparator.gds doc/comparator_layout.png
	$(PYTHON_EXE) layout/picture.py build/layout/cap_dac.gds doc/cap_dac_layout.png
	$(PYTHON_EXE) layout/picture.py build/layout/switch_driver.gds doc/switch_driver_layout.png

# DATASHEET PLOTS
# From a whole run of signoff/sar_adc.toml in build/signoff/sar_adc
.PHONY: plots
plots: $(VENV)/installed
	$(PYTHON) design/plots.py build/signoff/sar_adc doc

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all check test signoff converter sim clean

all: sequencer

include rtl/sequencer.mk

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
# signoff prints its verdict as its last line; only SIGNOFF PASS is signed off.
signoff: sequencer
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: sequencer test signoff

# WHOLE CONVERTER AT TT
converter: sequencer
	signoff sim signoff/sar_adc.toml converter --corner tt

# ONE BENCH WHILE DESIGNING
# make sim BENCH=decision CORNER=ss_cold
CORNER ?= tt
sim: sequencer
	signoff sim signoff/sar_adc.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BENCH ?= convert
CORNER ?= tt
VRMS ?=
AT := $(if $(VRMS),--at vrms=$(VRMS))

.PHONY: sim test signoff budget squarer layout rules mismatch core-mismatch

# one bench at one corner, while designing
sim:
	signoff sim signoff/dulrms.toml $(BENCH) --corner $(CORNER) $(AT)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# error-budget decks of doc/error_budget.md, typical libraries only
budget:
	mkdir -p build/budget
	cd tb/budget && for deck in mirrors startup resistors squarer conveyor ripple; do \
	  PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice ngspice -b $$deck.sp > ../../build/budget/$$deck.log 2>&1 || exit 1; \
	  grep -E '^[a-z0-9_]+ = ' ../../build/budget/$$deck.log || exit 1; \
	  if grep -E '^[a-z0-9_]+ = *$$' ../../build/budget/$$deck.log; then echo "$$deck: a figure has no value"; exit 1; fi; \
	  if grep -E '^Error' ../../build/budget/$$deck.log; then echo "$$deck: ngspice reported an error"; exit 1; fi; done

# squarer block bench, outside signoff since no row holds it
squarer:
	mkdir -p build/squarer
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/squarer/
	sed 's#\.\./ip/#$(CURDIR)/ip/#' tb/squarer.sp > build/squarer/squarer.sp
	cd build/squarer && PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$$PWD ngspice -b squarer.sp > squarer.log
	$(PYTHON) tb/post/squarer.py build/squarer

# core layout, drawn from the kit's PCells by its script
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd output=build/gds/core.gds -r layout/core.py

# the kit's LU.b and wide-metal spacing rules, measured by our own script
rules:
	$(PYTHON) layout/rules.py build/gds/core.gds

# mismatch breakdown by device group, 30 samples each at tt (long)
mismatch:
	$(PYTHON) tb/budget/mismatch.py 4

# DC-term spread of the extracted core by device group, 40 seeds each at tt
core-mismatch: layout
	$(PYTHON) tb/budget/core_mismatch.py 2

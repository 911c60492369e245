CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BENCH ?= convert
CORNER ?= tt
VRMS ?= 0.1
SAMPLES ?= 0
AT := $(if $(VRMS),--at vrms=$(VRMS))

# PYTHON
# Debian's python3 refuses pip, so the packages go into a venv of our own. It comes first on PATH
# because the benches' post scripts run python3 from PATH.
VENV := build/venv
PYTHON = $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

GDS := build/gds/core.gds
OSDI := build/model/dulrms.osdi

.DELETE_ON_ERROR:
.PHONY: sim test signoff budget squarer layout rules mismatch core-mismatch

$(VENV)/.done: Makefile
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib klayout
	touch $@

# one bench at one corner, while designing
sim: $(VENV)/.done $(GDS) $(OSDI)
	signoff sim signoff/dulrms.toml $(BENCH) --corner $(CORNER) $(AT) --samples $(SAMPLES)

test: $(VENV)/.done
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/.done $(GDS) $(OSDI)
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# error-budget decks of doc/error_budget.md, typical libraries only
budget:
	mkdir -p build/budget
	cd tb/budget && for deck in mirrors startup resistors squarer conveyor ripple; do \
	  PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice ngspice -b $$deck.sp > ../../build/budget/$$deck.log 2>&1 || exit 1; \
	  grep -E '^[a-z0-9_]+ = ' ../../build/budget/$$deck.log || exit 1; \
	  if grep -E '^[a-z0-9_]+ = *$$' ../../build/budget/$$deck.log; then echo "$$deck: a figure has no value"; exit 1; fi; \
	  if grep -E '^Error' ../../build/budget/$$deck.log; then echo "$$deck: ngspice reported an error"; exit 1; fi; done

# the pair's DC imbalance after a step of Ib and at five levels, at the three corners (outside signoff)
PAIR_CORNERS := tt:tt:typ:27:3.3:10u ss_cold:ss:wcs:-40:3.0:9u ff_hot:ff:bcs:85:3.6:11u
.PHONY: pair
pair:
	@for corner in $(PAIR_CORNERS); do \
	  set -- $$(echo $$corner | tr ':' ' '); mkdir -p build/pair/$$1; \
	  for deck in pair_step pair; do \
	    sed -e "s#\.\./\.\./ip/#$(CURDIR)/ip/#" -e "s/mos_tt/mos_$$2/" -e "s/res_typ/res_$$3/" -e "s/cap_typ/cap_$$3/" \
	        -e "s/^\.temp 27/.temp $$4/" -e "s/vdd=3.3 iref=10u/vdd=$$5 iref=$$6/" tb/budget/$$deck.sp > build/pair/$$1/$$deck.sp; \
	    (cd build/pair/$$1 && PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice ngspice -b $$deck.sp > $$deck.log 2>&1) || exit 1; \
	    if grep -E '^Error' build/pair/$$1/$$deck.log; then echo "$$1 $$deck: ngspice reported an error"; exit 1; fi; \
	    grep -E '^[a-z0-9_]+ = ' build/pair/$$1/$$deck.log | sed "s/^/$$1 /" || exit 1; \
	  done; done

# squarer block bench, outside signoff since no row holds it
squarer: $(VENV)/.done
	mkdir -p build/squarer
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/squarer/
	sed 's#\.\./ip/#$(CURDIR)/ip/#' tb/squarer.sp > build/squarer/squarer.sp
	cd build/squarer && PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$$PWD ngspice -b squarer.sp > squarer.log
	$(PYTHON) tb/post/squarer.py build/squarer

# core layout, drawn from the kit's PCells by its script
layout: $(GDS)

$(GDS): layout/core.py $(wildcard ip/*.spice)
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd output=$@ -r layout/core.py

# the kit's LU.b and wide-metal spacing rules, measured by our own script
rules: $(VENV)/.done $(GDS)
	$(PYTHON) layout/rules.py $(GDS)

# mismatch breakdown by device group, 30 samples each at tt (long)
mismatch: $(VENV)/.done
	$(PYTHON) tb/budget/mismatch.py 4

# DC-term spread of the extracted core by device group, 40 seeds each at tt
core-mismatch: $(VENV)/.done $(GDS)
	$(PYTHON) tb/budget/core_mismatch.py 2

# conversion error and ripple against frequency, extracted core, 45 runs (long)
.PHONY: freq
freq: $(VENV)/.done $(GDS)
	@for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/dulrms.toml convert --corner $$corner --at vrms=0.03,0.1,0.3 --at freq=1e5,3e5,1e6,2e6,5e6 \
	    --samples 0 -j 3 --out build/freq/$$corner || echo "freq: $$corner has a row outside its limits or a run that failed"; \
	done
	$(PYTHON) tb/sweeps/frequency.py build/freq

# start-up, settled 30 mV, crest and crest 3.2 with 30 mismatch samples at every corner (long)
# signoff sim runs a bench that no row holds on its samples alone, so crest_high's run
# without mismatch is a run of its own.
JOBS ?= 4
.PHONY: mismatch-rows
mismatch-rows: $(VENV)/.done $(GDS)
	@for run in "startup startup --corner tt,ss_cold,ff_hot --samples 30" \
	    "startup_2u startup --corner ss_cold --at tramp=2u --samples 30" \
	    "crest crest --corner tt,ss_cold,ff_hot --samples 30" \
	    "crest_high crest_high --corner tt,ss_cold,ff_hot --samples 30" \
	    "crest_high_nominal crest_high --corner tt,ss_cold,ff_hot --samples 0"; do \
	  set -- $$run; folder=$$1; bench=$$2; shift 2; \
	  signoff sim tb/sweeps/mismatch.toml $$bench "$$@" -j $(JOBS) --out build/mismatch/$$folder \
	    || echo "mismatch-rows: $$folder has a run outside its row or a run that failed"; \
	done
	$(PYTHON) tb/sweeps/mismatch.py build/mismatch

# datasheet figures in doc/, from the runs under build/
.PHONY: plots
plots: $(VENV)/.done
	$(PYTHON) doc/plots.py

# MODEL
.PHONY: model model-sweeps model-cards

# the Verilog-A model, compiled as the model bench compiles it
model: $(OSDI)

$(OSDI): model/dulrms.va
	mkdir -p build/model
	openvaf model/dulrms.va -o $@

# fits at the three corners and at four temperatures, then the long sweeps on each fitted model (outside CI)
model-sweeps: $(VENV)/.done $(GDS)
	signoff sim signoff/dulrms.toml model --corner tt,ss_cold,ff_hot -j 3 --samples 0 --out build/sweeps/fit
	signoff sim signoff/dulrms.toml model --corner tt --at temp=-40,0,85 -j 3 --samples 0 --out build/sweeps/fit_temp
	$(PYTHON) tb/sweeps/model.py build/sweeps build/sweeps/fit build/sweeps/fit_temp

# fitted cards for the three corners, from the last make model-sweeps
model-cards:
	for corner in tt ss_cold ff_hot; do cp build/sweeps/fit/spec/model/$$corner/dulrms_fit.spice model/dulrms_$$corner.spice || exit 1; done

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/lavmul.toml
CORNER ?= tt_1p20V_25C
BENCH ?= tuning

.PHONY: all setup test pytest logic signoff bench plots carry crossings lock clean FORCE

all: setup signoff

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# Unit tests of the measurements and the model, and the controller's Icarus benches
test: setup pytest logic

pytest:
	$(PYTHON) -m pytest -q tests

logic:
	@mkdir -p build/logic
	@status=0; for bench in ctrl_reset_tb ctrl_loop_tb; do \
	    iverilog -g2012 -Wall -o build/logic/$$bench.vvp -s $$bench rtl/*.sv tests/logic/$$bench.sv || exit 1; \
	    vvp -n build/logic/$$bench.vvp | tee build/logic/$$bench.log; \
	    grep -q '^failures = 0$$' build/logic/$$bench.log || status=1; \
	done; exit $$status

# Sign-off, whole, as CI runs it
signoff:
	signoff lock
	signoff run $(CONFIG)

# One bench at one corner while designing: make bench BENCH=duty CORNER=ss_1p14V_125C
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Datasheet plots from the spec folder of a finished signoff run: make plots RUN=build/signoff/lavmul/spec
RUN ?= build/signoff/lavmul/spec

plots:
	@test -d $(RUN) || { echo "no finished signoff run in $(RUN)"; exit 1; }
	$(PYTHON) doc/plots/plots.py $(RUN)

# The loop on transistors started in lock on a selg carry at tt, outside CI (about 25 minutes)
carry:
	signoff sim benches/carry.toml carry --corner tt_1p20V_25C --out build/carry

# Each block's shortest bench at the crossings of the ranges, outside CI: make -j2 crossings
CROSSINGS := benches/crossings.toml
CROSSING_BENCHES := $(shell $(PYTHON) -c "import tomllib; print(*(b['name'] for b in tomllib.load(open('$(CROSSINGS)', 'rb'))['bench']))")
CROSSING_CORNERS := $(shell $(PYTHON) -c "import tomllib; print(*(c['name'] for c in tomllib.load(open('$(CROSSINGS)', 'rb'))['corner']))")
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)/$(corner).log))

crossings: $(CROSSING_LOGS)
	@grep -h -E '^row |exited' $^ | tee build/crossings/rows.txt
	@! grep -q -v -E '^row [a-z_0-9]+, met' build/crossings/rows.txt

build/crossings/%.log: FORCE
	@mkdir -p $(@D)
	@bench=$(word 3,$(subst /, ,$@)); corner=$(basename $(notdir $@)); start=$$(date +%s); \
	signoff sim $(CROSSINGS) $$bench --corner $$corner --out build/crossings/$$bench/$$corner > $@ 2>&1 \
	    || echo "$$bench $$corner: signoff sim exited $$?" >> $@; \
	echo "$$bench $$corner: $$(( $$(date +%s) - start )) s wall" >> $@

FORCE:

lock:
	signoff lock

clean:
	rm -rf build

# ARTFUL 600 mV reference macro
#
#   make wake    the main job: simulate the macro waking at the typical corner and print its figures
#   make test    the measurement tests and the search-logic benches
#   make rtl     the search logic for ngspice's d_cosim (Icarus vvp)
#   make signoff every sign-off configuration, whole
#   make review  the design-review runs at tt, outside CI
#   make layouts the drawn cells, from the Magic scripts in layout/
#   make crossings  each block's shortest bench at the crossings of the ranges, outside CI

SIGNOFF ?= signoff

# Python with the measurement packages, in a venv of the project's own
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all wake test signoff netlists clean

all: rtl

include mk/logic.mk
include mk/layout.mk

# The generated netlists are committed; this types them out again from their generator.
netlists: $(VENV)/ready
	$(PYTHON) netlist/generate.py

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# The main job fails only when a simulation itself fails: the deck prints the code it ends on
# as its last line, and signoff lists that code with each run's figures. A row that a run
# misses is named in signoff's output and stands in signoff/pending.
WAKE_OUT := build/wake

wake: rtl layouts $(VENV)/ready
	@$(SIGNOFF) sim signoff/vref.toml wake --corner tt --samples 0 --out $(WAKE_OUT) \
		| tee $(WAKE_OUT).log; \
	runs=$$(grep -c '^wake tt' $(WAKE_OUT).log); \
	complete=$$(grep -Ec '^wake tt[^:]*: .*code=[0-9]+' $(WAKE_OUT).log); \
	if [ "$$runs" = 0 ] || [ "$$runs" != "$$complete" ]; then \
		echo "make wake: $$((runs - complete)) of $$runs wake runs failed, see $(WAKE_OUT)/spec/wake"; exit 1; fi; \
	if grep -Eq '^row .*, (missed|not measured)' $(WAKE_OUT).log; then \
		echo "make wake: the run is complete; the rows above that are missed or not measured stand in signoff/pending"; fi

test: rtl $(VENV)/ready
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s logic-bench

# every configuration in signoff/, whole; the last line of each is its verdict
signoff: rtl layouts $(VENV)/ready
	@cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

# the design-review runs of runs/review.toml at tt; a failed run stops none of the others
.PHONY: review
review: rtl layouts $(VENV)/ready
	@status=0; for run in r8 r6; do \
		$(SIGNOFF) sim runs/review.toml $$run --corner tt --samples 0 || status=1; done; exit $$status

# each block's shortest bench at the crossings of runs/crossings.toml; the comparator takes
# five mismatch samples there, and a failed bench stops none of the others
CROSSINGS := ss_cold_high,ff_hot_low,ff_hot_wcs,ss_cold_bcs
.PHONY: crossings
crossings: rtl layouts $(VENV)/ready
	@status=0; for bench in phase startup mirror array; do \
		$(SIGNOFF) sim runs/crossings.toml $$bench --corner $(CROSSINGS) --samples 0 \
			--out build/crossings/$$bench || status=1; done; \
	$(SIGNOFF) sim runs/crossings.toml comp --corner $(CROSSINGS) --samples 5 \
		--out build/crossings/comp || status=1; exit $$status

clean:
	rm -rf build

# ARTFUL 600 mV reference macro
#
#   make wake    the main job: simulate the macro waking at the typical corner and print its figures
#   make test    the measurement tests and the search-logic benches
#   make rtl     the search logic for ngspice's d_cosim (Icarus vvp)
#   make signoff every sign-off configuration, whole
#   make review  the design-review runs at tt, outside CI

SIGNOFF ?= signoff

# Python with the measurement packages, in a venv of the project's own
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all wake test signoff netlists clean

all: rtl

include mk/logic.mk

# The generated netlists are committed; this types them out again from their generator.
netlists: $(VENV)/ready
	$(PYTHON) netlist/generate.py

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

wake: rtl $(VENV)/ready
	$(SIGNOFF) sim signoff/vref.toml wake --corner tt --samples 0

test: rtl $(VENV)/ready
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s logic-bench

# every configuration in signoff/, whole; the last line of each is its verdict
signoff: rtl $(VENV)/ready
	@cat signoff/pending
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "== $$config"; $(SIGNOFF) run $$config || exit 1; done

# the design-review runs of runs/review.toml at tt; a failed run stops none of the others
.PHONY: review
review: rtl $(VENV)/ready
	@status=0; for run in r8 r5 r2 r6; do \
		$(SIGNOFF) sim runs/review.toml $$run --corner tt --samples 0 || status=1; done; exit $$status

clean:
	rm -rf build

# ARTFUL 600 mV reference macro
#
#   make wake    the main job: simulate the macro waking at the typical corner and print its figures
#   make test    the measurement tests and the search-logic benches
#   make rtl     the search logic for ngspice's d_cosim (Icarus vvp)

PYTHON ?= python3
SIGNOFF ?= signoff

.PHONY: all wake test netlists clean

all: rtl

include mk/logic.mk

# The generated netlists are committed; this types them out again from their generator.
netlists:
	$(PYTHON) netlist/generate.py

wake: rtl
	$(SIGNOFF) sim signoff/vref.toml wake --corner tt --samples 0

test: rtl
	$(PYTHON) -m pytest -q tests
	$(MAKE) -s logic-bench

clean:
	rm -rf build

# Drawn cells: each layout/CELL.tcl is a Magic batch script that draws CELL and writes
# CELL.gds into the folder it runs in. GDS is built here and never committed.
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SCRIPTS := $(wildcard layout/vref_*.tcl)
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(LAYOUT_SCRIPTS))

.PHONY: layouts
layouts: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	cd build/gds && rm -f $*.gds && magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/$< < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@, see build/gds/$*.log"; exit 1; }

# small PNG of each drawn cell for the documents
.PHONY: layout-images
layout-images: $(LAYOUTS)
	@for gds in $(LAYOUTS); do cell=$$(basename $$gds .gds); \
		$(PYTHON_EXE) layout/render.py $$gds doc/img/$$cell.png || exit 1; done

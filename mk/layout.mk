# Drawn cells: each layout/CELL.tcl is a Magic batch script that draws CELL and writes
# CELL.gds into the folder it runs in. GDS is built here and never committed.
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SCRIPTS := $(wildcard layout/vref_*.tcl)
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(LAYOUT_SCRIPTS))

.PHONY: layouts
layouts: $(LAYOUTS) build/own/vref_npn.spice

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	cd build/gds && rm -f $*.gds && magic -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/$< < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@, see build/gds/$*.log"; exit 1; }

# vref_npn's netlist for sign-off: signoff's extraction of the drawn pair, with self-heating
# off on each of its 36 units as in the schematic. The extraction drops the schematic's
# selft=0, and the kit's thermal node stops ngspice near zero current (doc/notes/npn-stall.rst);
# at the pair's few uA it would warm a unit by about 0.01 K.
build/own/vref_npn.spice: build/gds/vref_npn.gds layout/extract.toml netlist/vref_npn.spice
	@mkdir -p build/own
	@$(SIGNOFF) extract layout/extract.toml vref_npn > build/own/extract.log 2>&1 \
		|| { cat build/own/extract.log; exit 1; }
	@units=$$(grep -ci ' npn13g2 ' build/extracted/vref_npn.spice); \
	{ echo "* written by mk/layout.mk: signoff's extraction with selft=0 added to each unit"; \
	  sed -E '/ npn13g2 /I s/$$/ selft=0/' build/extracted/vref_npn.spice; } > $@; \
	off=$$(grep -ci ' npn13g2 .* selft=0$$' $@); \
	if [ "$$units" = 0 ] || [ "$$units" != "$$off" ]; then \
		echo "layout: $$off of $$units npn units in $@ have self-heating off"; rm -f $@; exit 1; fi

# small PNG of each drawn cell for the documents
.PHONY: layout-images
layout-images: $(LAYOUTS)
	@for gds in $(LAYOUTS); do cell=$$(basename $$gds .gds); \
		$(PYTHON_EXE) layout/render.py $$gds doc/img/$$cell.png || exit 1; done

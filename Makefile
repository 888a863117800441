# boxrip / adc6 entry points.
#   make            the main job: draw the layouts, then the whole sign-off run (signoff run signoff/adc6.toml)
#   make test       the tests: tcltest suites, then the sign-off run; what CI runs (.ci/run)
#   make layout     Magic Tcl generators -> build/gds/CELL.gds (sizes from design/params/domino.tcl)
#   make netlist    design/domino_cell.spice from design/params/domino.tcl
#   make params     boxrip size domino: design/params/domino.tcl and its datasheet (about a minute)
#   make tables     boxrip char: models/sky130/CORNER.tcl from ngspice runs
#   make signoff    signoff run signoff/adc6.toml (needs make layout)
SHELL := /bin/bash
MAGIC ?= magic
TCLSH ?= tclsh
SIGNOFF ?= signoff
CELLS := domino_cell domino_row3

ifndef PDK_ROOT
$(error PDK_ROOT is not set: export PDK_ROOT to the folder that holds sky130A)
endif
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all layout netlist params tables test unit signoff clean
all: layout signoff

layout: $(CELLS:%=build/gds/%.gds)

LAYOUT_LIB := layout/rules.tcl layout/draw.tcl layout/strip.tcl layout/build.tcl design/params/domino.tcl
build/gds/domino_row3.gds: layout/domino_cell.tcl

build/gds/%.gds: layout/%.tcl $(LAYOUT_LIB)
	@mkdir -p build/gds build/mag
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl $* < /dev/null > build/gds/$*.magic.log 2>&1 \
	  || { tail -n 20 build/gds/$*.magic.log; exit 1; }
	@test -s $@ || { echo "make: $@ was not written; see build/gds/$*.magic.log"; exit 1; }

# sizes and device tables (both committed): boxrip size domino writes design/params/domino.tcl from the
# tables; boxrip char rewrites the tables (models/sky130/CORNER.tcl) from ngspice runs at those sizes
params:
	bin/boxrip size domino -bits 6 -fs 20e6 -vdd 1.8 -corner ss
tables:
	bin/boxrip char

# the schematic netlist is generated from design/params/domino.tcl (committed; a test holds it equal to this)
netlist: design/domino_cell.spice
design/domino_cell.spice: design/params/domino.tcl tool/boxrip/netlist.tcl
	$(TCLSH) tool/boxrip/netlist.tcl domino_cell > $@.tmp && mv $@.tmp $@

unit:
	$(TCLSH) tests/all.tcl

signoff: layout
	$(SIGNOFF) run signoff/adc6.toml

test: layout unit signoff

clean:
	rm -rf build

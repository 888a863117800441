# boxrip / adc6 entry points.
#   make            the main job: draw the layouts, then the whole sign-off run (signoff run signoff/adc6.toml)
#   make test       the tests: tcltest suites, then the sign-off run; what CI runs (.ci/run)
#   make layout     Magic Tcl generators -> build/gds/CELL.gds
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

.PHONY: all layout test unit signoff clean
all: layout signoff

layout: $(CELLS:%=build/gds/%.gds)

LAYOUT_LIB := layout/rules.tcl layout/draw.tcl layout/strip.tcl layout/build.tcl
build/gds/domino_row3.gds: layout/domino_cell.tcl

build/gds/%.gds: layout/%.tcl $(LAYOUT_LIB)
	@mkdir -p build/gds build/mag
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl $* < /dev/null > build/gds/$*.magic.log 2>&1 \
	  || { tail -n 20 build/gds/$*.magic.log; exit 1; }
	@test -s $@ || { echo "make: $@ was not written; see build/gds/$*.magic.log"; exit 1; }

unit:
	$(TCLSH) tests/all.tcl

signoff: layout
	$(SIGNOFF) run signoff/adc6.toml

test: layout unit signoff

clean:
	rm -rf build

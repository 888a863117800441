# ----------------------------------------------------------------------------
# Makefile  entry points of boxrip and adc6
# ----------------------------------------------------------------------------
SHELL   := /bin/bash
MAGIC   ?= magic
TCLSH   ?= tclsh
SIGNOFF ?= signoff
KLAYOUT ?= klayout
JOBS    ?= 2
# simulations the sign-off run starts at a time (.ci/run bounds it by cores and memory; empty: signoff's own)
SIGNOFF_JOBS ?=
CELLS   := domino_cell domino_row3 chain63 replica freeze chains therm2bin bootsw bootsw_r sampler

ifndef PDK_ROOT
$(error PDK_ROOT is not set: export PDK_ROOT to the folder that holds sky130A)
endif
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all layout netlist params tables arrival test unit signoff check-guard clean

# layouts, then the sign-off run
all: layout signoff

# layouts from the Magic Tcl generators, sizes from design/params/domino.tcl
layout: $(CELLS:%=build/gds/%.gds)

LAYOUT_LIB := layout/rules.tcl layout/draw.tcl layout/strip.tcl layout/build.tcl design/params/domino.tcl
build/gds/domino_row3.gds: layout/domino_cell.tcl
build/gds/chain63.gds:     layout/domino_cell.tcl
build/gds/replica.gds:     layout/domino_cell.tcl layout/chain63.tcl
build/gds/freeze.gds:      layout/domino_cell.tcl
build/gds/chains.gds:      layout/domino_cell.tcl layout/chain63.tcl layout/replica.tcl layout/freeze.tcl
build/gds/therm2bin.gds:   layout/domino_cell.tcl layout/freeze.tcl design/therm2bin.spice
build/gds/bootsw.gds:      layout/freeze.tcl design/params/boot.tcl tool/boxrip/boot.tcl
build/gds/bootsw_r.gds:    layout/bootsw.tcl layout/freeze.tcl design/params/boot.tcl tool/boxrip/boot.tcl
build/gds/sampler.gds:     layout/domino_cell.tcl layout/freeze.tcl layout/bootsw.tcl design/params/boot.tcl tool/boxrip/boot.tcl

build/gds/%.gds: layout/%.tcl $(LAYOUT_LIB)
	@mkdir -p build/gds build/mag
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl $* < /dev/null > build/gds/$*.magic.log 2>&1 \
	  || { tail -n 20 build/gds/$*.magic.log; exit 1; }
	@test -s $@ || { echo "make: $@ was not written; see build/gds/$*.magic.log"; exit 1; }

# sizes and device tables, both committed
# boxrip size domino writes design/params/domino.tcl from the tables in about a minute, keeping the
# STOP-to-FREEZE delays that file records, and boxrip char rewrites the tables (models/sky130/CORNER.tcl)
# from ngspice runs at those sizes.
params:
	bin/boxrip size domino -bits 6 -fs 20e6 -vdd 1.8 -corner ss
	bin/boxrip size boot -vin_pp 0.6 -fs 20e6
tables:
	bin/boxrip char

# chain63 arrival tables from ngspice runs on the extracted leaf, and its mismatch runs (not part of CI)
arrival: build/gds/domino_cell.gds
	bin/boxrip arrival -jobs $(JOBS)
	bin/boxrip arrival -seeds 1-12 -jobs $(JOBS)

# schematic netlist from design/params/domino.tcl
# The netlist is committed, and a test checks that it equals a fresh render.
netlist: design/domino_cell.spice design/chain63.spice design/replica.spice design/freeze.spice design/chains.spice design/therm2bin.spice design/bootsw.spice design/bootsw_r.spice
design/domino_cell.spice design/chain63.spice design/replica.spice design/freeze.spice design/chains.spice: design/%.spice: design/params/domino.tcl tool/boxrip/netlist.tcl
	$(TCLSH) tool/boxrip/netlist.tcl $* > $@.tmp && mv $@.tmp $@
design/therm2bin.spice: tool/boxrip/encoder.tcl tool/boxrip/netlist.tcl
	$(TCLSH) tool/boxrip/netlist.tcl therm2bin > $@.tmp && mv $@.tmp $@
design/bootsw.spice: design/params/boot.tcl tool/boxrip/netlist.tcl
	$(TCLSH) tool/boxrip/netlist.tcl bootsw > $@.tmp && mv $@.tmp $@
design/bootsw_r.spice: design/params/boot.tcl tool/boxrip/netlist.tcl tool/boxrip/boot.tcl
	$(TCLSH) tool/boxrip/netlist.tcl bootsw_r > $@.tmp && mv $@.tmp $@

# every MIM capacitor of the sampler in a closed p-tap guard ring on VSS (KLayout, tool/check/guard.py)
check-guard: build/gds/sampler.gds
	$(KLAYOUT) -b -r tool/check/guard.py -rd gds=$< -rd cell=sampler

# tcltest suites, the sign-off run, and both as CI runs them (.ci/run)
unit:
	$(TCLSH) tests/all.tcl

signoff: layout
	$(SIGNOFF) run $(if $(SIGNOFF_JOBS),-j $(SIGNOFF_JOBS) )signoff/adc6.toml

test: layout unit check-guard signoff

clean:
	rm -rf build

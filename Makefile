# Zedet library build. `make` builds every view into build/, `make views` copies
# the rebuilt LEF and schematics into views/ for commit, `make test` runs the
# tcltest suites and signoff.

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGIC_RC)

# cell -> topology file
CELLS := zedet_sc_hd__detff_tg_1 zedet_sc_hd__clkinv_1 zedet_sc_hd__tgmux2i_1
topology_zedet_sc_hd__detff_tg_1 := detff_tg
topology_zedet_sc_hd__clkinv_1 := clkinv
topology_zedet_sc_hd__tgmux2i_1 := tgmux2i

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
SPICE := $(CELLS:%=build/spice/%.spice)

.PHONY: all layouts schematics views test tcltest signoff pending clean
.DELETE_ON_ERROR:

all: layouts schematics

layouts: $(GDS) $(LEF)
schematics: $(SPICE)

build/gds/%.gds build/lef/%.lef: cells/layout/%.tcl views/sizes/%.tcl cells/hd.tcl cells/draw.tcl
	@mkdir -p build/mag build/gds build/lef
	CELL=$* $(MAGIC) cells/draw.tcl > build/mag/$*.log 2>&1 || { tail -n 30 build/mag/$*.log; exit 1; }
	@grep 'Magic DRC errors' build/mag/$*.log

build/spice/%.spice: views/sizes/%.tcl cells/schematic.tcl cells/hd.tcl $(wildcard cells/topology/*.tcl)
	@mkdir -p build/spice
	tclsh cells/schematic.tcl $* cells/topology/$(topology_$*).tcl views/sizes/$*.tcl $@

views: all
	cp $(LEF) views/lef/
	cp $(SPICE) views/spice/

include le/le.mk

tcltest:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/cells.toml

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: tcltest signoff

clean:
	rm -rf build

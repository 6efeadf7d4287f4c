PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(SCHEMATICS:.sch=.spice)

.PHONY: all netlists channel lane test signoff clean

all: netlists channel

netlists: $(NETLISTS)

# xschem names the schematic by its absolute path, so the first line is rewritten
cells/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s build/xschem/$*.spice
	sed '1s|^\*\* sch_path:.*|* netlisted by xschem from cells/$*.sch (make netlists), do not edit|' \
		build/xschem/$*.spice > $@

clean:
	rm -rf build

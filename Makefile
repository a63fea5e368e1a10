PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/subvref.toml
LEAVES := vref_core vref_ota vref_startup vref_pdsw
BENCHES := trim wake startup latch line loop current
JOBS ?= $(shell nproc)
NETLISTS := $(LEAVES:%=build/netlist/%.spice) build/netlist/vref_ctrl.spice

.PHONY: all netlists sim mc signoff trim-table trim-table-check trim crossings test \
        layout drc lvs pex layout-plots model-check datasheet clean

all: netlists

include syn/vref_ctrl.mk

# NETLISTS
# xschem exits 1 without a netlist when HOME has no .xschem folder.
build/netlist/%.spice: cells/%.sch
	mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $<
	test -s $@

netlists: $(NETLISTS)

# SIMULATION
sim: netlists
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

mc: netlists
	signoff sim $(CONFIG) trim --corner tt --samples 40

signoff: netlists
	signoff run $(CONFIG)

# TRIM
trim-table: netlists
	tclsh tools/trim_table.tcl trim/trim_table.txt $(JOBS)

trim-table-check: netlists
	tclsh tools/trim_table.tcl build/trim_table.txt $(JOBS)
	diff -u trim/trim_table.txt build/trim_table.txt

trim:
	@test -n "$(VMEAS)" || { echo "usage: make trim VMEAS=<volts>" >&2; exit 2; }
	@tclsh tools/trim.tcl $(VMEAS)

# CROSSINGS
# Outside CI: the shortest benches at the crossings of the ranges, into doc/crossings.md.
crossings: netlists
	tclsh tools/crossings.tcl $(JOBS)

test:
	tclsh tests/run.tcl

# LAYOUT
# Magic can exit 0 after a script error, so a GDS counts only if the script
# wrote it afresh and the EXTBlock fix ran on it.
LAYOUT_BLOCKS := vref_core vref_ota
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: $(LAYOUT_BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/fix_gds.py
	rm -rf $@ build/magic/$*
	mkdir -p build/magic/$* build/gds
	cd build/magic/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl \
	    </dev/null >../$*.log 2>&1
	test -s $@ || { echo "layout $*: Magic wrote no GDS, see build/magic/$*.log" >&2; exit 1; }
	$(PYTHON_EXE) layout/fix_gds.py $@ || { rm -f $@; exit 1; }

drc: layout
	status=0; for block in $(LAYOUT_BLOCKS); do \
	    signoff run signoff/$$block.toml --only drc || status=1; \
	done; exit $$status

lvs: layout netlists
	status=0; for block in $(LAYOUT_BLOCKS); do \
	    signoff run signoff/$$block.toml --only lvs || status=1; \
	done; exit $$status

pex: layout netlists
	status=0; for block in $(LAYOUT_BLOCKS); do \
	    signoff extract signoff/$$block.toml $$block || status=1; \
	done; exit $$status

# The committed layout pictures, doc/vref_core_layout.png and doc/vref_ota_layout.png.
layout-plots: layout
	for block in $(LAYOUT_BLOCKS); do \
	    $(PYTHON_EXE) layout/plot_gds.py build/gds/$$block.gds doc/$${block}_layout.png $(PDK_ROOT) || exit 1; \
	done

# NOT BUILT YET
model-check datasheet:
	@echo "make $@: this part is not built yet" >&2; exit 1

clean:
	rm -rf build

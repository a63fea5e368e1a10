PDK_ROOT ?= /opt/pdk
SG13G2_CELL_SPICE ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# abc hangs with a long TMPDIR or a dumb terminal, so both are pinned here.
build/syn/vref_ctrl.json: rtl/vref_ctrl.sv syn/vref_ctrl.tcl
	mkdir -p build/syn
	TMPDIR=/tmp TERM=xterm PDK_ROOT=$(PDK_ROOT) yosys -q -l build/syn/vref_ctrl.log -c syn/vref_ctrl.tcl

build/netlist/vref_ctrl.spice: build/syn/vref_ctrl.json syn/json2spice.tcl
	tclsh syn/json2spice.tcl vref_ctrl $< $(SG13G2_CELL_SPICE) $@

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set out_dir build/syn
set stack_map [file join $out_dir vref_ctrl_stack.v]

file mkdir $out_dir

# READ
yosys read_liberty -lib $liberty
yosys read_slang rtl/vref_ctrl.sv
yosys hierarchy -check -top vref_ctrl
yosys opt_clean

# POWER-DOWN DRIVERS
# Both drivers are mapped before synthesis, which would fold the inverter pair
# into a buf_1 from pd. Each gate has its inputs tied together so that its off
# transistors are stacked in power-down, which keeps the pair near 1.3 nA at
# ff, 85 C against 6 nA for two inv_1.
set chan [open $stack_map w]
puts $chan {module stack_nor (input A, output Y);
  sg13g2_nor3_1 _TECHMAP_REPLACE_ (.A(A), .B(A), .C(A), .Y(Y));
endmodule

module stack_nand (input A, output Y);
  sg13g2_nand2_1 _TECHMAP_REPLACE_ (.A(A), .B(A), .Y(Y));
endmodule}
close $chan

set not_params {-unset A_SIGNED -unset A_WIDTH -unset Y_WIDTH}
foreach {port gate} {pd_n stack_nor pd_buf stack_nand} {
    set driver [list w:$port {%ci1:+$not[Y]} {t:$not} %i]
    yosys select -assert-count 1 {*}$driver
    yosys setparam -type $gate {*}$not_params {*}$driver
}
yosys techmap -map $stack_map

# MAP
yosys synth -flatten -top vref_ctrl
yosys abc -liberty $liberty
yosys opt_clean -purge

# OUTPUT DRIVERS
# Outputs that copy a trim pin get a buf_1 because the netlist needs a cell
# driving every port.
yosys insbuf -buf sg13g2_buf_1 A X

# NAMES
yosys rename -enumerate -pattern u% t:*
yosys rename -enumerate -pattern n% w:*

# CHECK
yosys check -assert
yosys stat -liberty $liberty

# WRITE
yosys write_json $out_dir/vref_ctrl.json
yosys write_verilog -noattr $out_dir/vref_ctrl.v

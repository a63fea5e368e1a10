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

# POWER-DOWN DRIVER
# The pd_n inverter is mapped before synthesis as a NOR3 with its inputs tied,
# so that its off transistors are stacked in power-down, which keeps it near
# 1 nA at ff, 85 C against 3 nA for an inv_1.
set chan [open $stack_map w]
puts $chan {module stack_nor (input A, output Y);
  sg13g2_nor3_1 _TECHMAP_REPLACE_ (.A(A), .B(A), .C(A), .Y(Y));
endmodule

}
close $chan

set not_params {-unset A_SIGNED -unset A_WIDTH -unset Y_WIDTH}
foreach {port gate} {pd_n stack_nor} {
    set driver [list w:$port {%ci1:+$not[Y]} {t:$not} %i]
    yosys select -assert-count 1 {*}$driver
    yosys setparam -type $gate {*}$not_params {*}$driver
}
yosys techmap -map $stack_map

# MAP
yosys synth -flatten -top vref_ctrl
yosys abc -liberty $liberty
yosys opt_clean -purge

# NAMES
yosys rename -enumerate -pattern u% t:*
yosys rename -enumerate -pattern n% w:*

# CHECK
yosys check -assert
yosys stat -liberty $liberty

# WRITE
yosys write_json $out_dir/vref_ctrl.json
yosys write_verilog -noattr $out_dir/vref_ctrl.v

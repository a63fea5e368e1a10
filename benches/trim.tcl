#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl vrefsim.tcl]

proc fail {message} {
    puts stderr "trim: $message"
    exit 1
}

if {[catch {vrefsim::signoff_run} run]} {
    fail $run
}
lassign $run dir header netlist vdd
set table [expr {[info exists ::env(TRIM_TABLE)] ? $::env(TRIM_TABLE) : [file join $root trim trim_table.txt]}]
set mid 16
set sweep {}
for {set celsius -20} {$celsius <= 85} {incr celsius 5} {
    lappend sweep $celsius
}

# READING AT THE MID CODE
set deck [file join $dir read_mid sweep.sp]
file mkdir [file dirname $deck]
vrefsim::sweep_deck $deck $header $netlist [list [list $mid 27]] $vdd
if {[catch {vrefsim::run_decks [list $deck] {1} 1} result]} {
    fail $result
}
set vmid [lindex $result 0 0 2]
puts "vref_mid_v = $vmid"

# CODE FROM THE TABLE
if {[catch {vrefsim::pick_code $table $vmid} found]} {
    fail $found
}
set code [dict get $found code]
set target [dict get $found target]
puts "code = $code"
puts "target_v = $target"

# SAME SAMPLE AT THE CODE, BOTH ENDS AND OVER TEMPERATURE
# The mid code is read again first: the sample is the same only if the second
# ngspice run reproduces the first reading exactly.
set points [list [list $mid 27] [list 0 27] [list 31 27] [list $code 27]]
foreach celsius $sweep {
    lappend points [list $code $celsius]
}
set deck [file join $dir trimmed sweep.sp]
file mkdir [file dirname $deck]
vrefsim::sweep_deck $deck $header $netlist $points $vdd
if {[catch {vrefsim::run_decks [list $deck] [list [llength $points]] 1} result]} {
    fail $result
}
set measured [lindex $result 0]
set again [lindex $measured 0 2]
if {$again != $vmid} {
    fail "the second run read $again V at code $mid where the first read $vmid V, so it is not the same sample"
}
set v0 [lindex $measured 1 2]
set v31 [lindex $measured 2 2]
set vref [lindex $measured 3 2]
set tap [lindex $measured 3 3]
set temps {}
set values {}
foreach point [lrange $measured 4 end] {
    lappend temps [lindex $point 1]
    lappend values [lindex $point 2]
}

# FIGURES
set error_pct [expr {($vref - $target) / $target * 100}]
set margin_pct [expr {min($target - $v0, $v31 - $target) / $target * 100}]
if {[catch {measure::box_tc $temps $values} tc]} {
    fail $tc
}
puts "vref_v = $vref"
puts "core_v = $tap"
puts "error_pct = $error_pct"
puts "range_margin_pct = $margin_pct"
puts "tc_ppm = $tc"
if {[catch {measure::inflection $temps $values} fit]} {
    fail $fit
}
puts "t_inflect_c = [dict get $fit t_inflect_c]"

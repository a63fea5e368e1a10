#!/usr/bin/env tclsh
# Usage: tclsh tools/trim_table.tcl ?output? ?jobs?
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl trimtable.tcl]
source [file join $root tcl vrefsim.tcl]
source [file join $root tcl limits.tcl]

set output [expr {$argc > 0 ? [lindex $argv 0] : [file join $root trim trim_table.txt]}]
set jobs [expr {$argc > 1 ? [lindex $argv 1] : 8}]
set limits [file join $root signoff subvref.limits.toml]
set work [file join $root build trim_table]

# SWEEPS
set netlist [list $vrefsim::stdcells]
foreach cell $vrefsim::cells {
    set file [file join $root build netlist $cell.spice]
    if {![file exists $file]} {
        error "$file is missing, run make netlists first"
    }
    lappend netlist $file
}

# CORNERS
# The specification's corners, then its MOS corners crossed with the other
# passive corners, each at its MOS corner's supply. A die's MOS and passives
# sit at independent corners, so the target is fitted over all of them.
set spec_corners [limits::read_corners $limits]
set corners $spec_corners
foreach {name process passives} {tt_wcs tt wcs tt_bcs tt bcs ss_bcs ss bcs ff_wcs ff wcs} {
    set vdd ""
    foreach corner $spec_corners {
        if {[dict get $corner process] eq $process} {
            set vdd [dict get $corner vdd]
        }
    }
    if {$vdd eq ""} {
        error "no corner of process $process in $limits"
    }
    lappend corners [dict create name $name process $process vdd $vdd res $passives cap $passives hbt $passives]
}

# OWN TARGETS
set rows {}
foreach corner $corners found [vrefsim::own_targets $corners $netlist $work $jobs] {
    lappend rows [dict create corner [dict get $corner name] vmid [lindex [dict get $found curve] 16] \
            own [dict get $found target] curve [dict get $found curve]]
}

# TARGET FIT
# The tester has one reading, so the target is a straight line in it, chosen
# to make the worst gap to the corners' own targets smallest. The table's
# target column holds that line at each corner's reading, which the lookup's
# interpolation between corners reproduces exactly.
set fit [trimtable::minimax_line [lmap row $rows {dict get $row vmid}] [lmap row $rows {dict get $row own}]]
lassign $fit intercept slope worst
set rows [lmap row $rows {
    dict set row target [expr {$intercept + $slope * [dict get $row vmid]}]
}]

# TABLE
file mkdir [file dirname $output]
set notes [list [format "target_v = %.6f + %.6f * vmid_v, worst gap %.2f mV to the own targets" $intercept $slope [expr {$worst * 1e3}]]]
foreach row $rows {
    lappend notes [format "own_target_v %s %.5f" [dict get $row corner] [dict get $row own]]
}
trimtable::write $output $rows 5 $notes
set step [trimtable::largest_step $rows]
puts "wrote $output, largest step [format %.3f [dict get $step step_pct]] % at [dict get $step corner] code [dict get $step code]"
foreach row $rows {
    puts [format "%-8s vmid %.5f V  own target %.5f V  fitted %.5f V  gap %+.2f %%" [dict get $row corner] \
            [dict get $row vmid] [dict get $row own] [dict get $row target] \
            [expr {([dict get $row target] - [dict get $row own]) / [dict get $row own] * 100}]]
}

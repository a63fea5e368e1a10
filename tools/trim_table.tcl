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
set target_c 30.0
set read_c 27
set codes 32

# SWEEPS
set netlist [list $vrefsim::stdcells]
foreach cell $vrefsim::cells {
    set file [file join $root build netlist $cell.spice]
    if {![file exists $file]} {
        error "$file is missing, run make netlists first"
    }
    lappend netlist $file
}
set temps [list $read_c]
for {set celsius -20} {$celsius <= 85} {incr celsius 5} {
    lappend temps $celsius
}

set corners [limits::read_corners $limits]
set decks {}
set expected {}
foreach corner $corners {
    set name [dict get $corner name]
    set header [file join $work $name header.spice]
    file mkdir [file dirname $header]
    set channel [open $header w]
    puts $channel [vrefsim::corner_header $corner]
    close $channel
    for {set code 0} {$code < $codes} {incr code} {
        set deck [file join $work $name code$code sweep.sp]
        file mkdir [file dirname $deck]
        vrefsim::sweep_deck $deck $header $netlist [lmap celsius $temps {list $code $celsius}] [dict get $corner vdd]
        lappend decks $deck
        lappend expected [llength $temps]
    }
}
set results [vrefsim::run_decks $decks $expected $jobs]

# TARGETS
# The target is the VREF at 27 C of the code whose fitted slope at 30 C is
# zero, interpolated between the two codes on either side of zero.
set rows {}
set index 0
foreach corner $corners {
    set name [dict get $corner name]
    set curve {}
    set slopes {}
    for {set code 0} {$code < $codes} {incr code} {
        set points [lindex $results $index]
        incr index
        lappend curve [lindex $points 0 2]
        set fit [measure::fit_abc [lmap point [lrange $points 1 end] {lindex $point 1}] \
                                 [lmap point [lrange $points 1 end] {lindex $point 2}]]
        lappend slopes [measure::fit_slope $fit $target_c]
    }
    set target ""
    for {set code 0} {$code < $codes - 1} {incr code} {
        set low [lindex $slopes $code]
        set high [lindex $slopes $code+1]
        if {$low == 0 || ($low < 0) != ($high < 0)} {
            set weight [expr {$low / ($low - $high)}]
            set target [expr {[lindex $curve $code] + $weight * ([lindex $curve $code+1] - [lindex $curve $code])}]
            break
        }
    }
    if {$target eq ""} {
        error "corner $name: the slope at $target_c C does not change sign between codes 0 and [expr {$codes - 1}] ([format %.3g [lindex $slopes 0]] to [format %.3g [lindex $slopes end]] V/K)"
    }
    lappend rows [dict create corner $name vmid [lindex $curve 16] target $target curve $curve]
}

# TABLE
file mkdir [file dirname $output]
trimtable::write $output $rows
set step [trimtable::largest_step $rows]
puts "wrote $output, largest step [format %.3f [dict get $step step_pct]] % at [dict get $step corner] code [dict get $step code]"

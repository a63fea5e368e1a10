#!/usr/bin/env tclsh
# Runs after a deck: its working operating point must lie near the trim
# table's VREF for the same corner and code, so a deck that settles on a wrong
# state of the macro cannot pass on its own reference.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl trimtable.tcl]

# The table holds 27 C. 5 % covers the drift over temperature and supply and a
# 3-sigma untrimmed mismatch shift (about 4 % at tt), and no wrong state of the
# macro comes that near.
set window_pct 5.0

proc fail {message} {
    puts stderr "check_op: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
# Decks without trim_code in their row run at the mid code.
set code [expr {[info exists ::env(SIGNOFF_TRIM_CODE)] ? $::env(SIGNOFF_TRIM_CODE) : 16}]

set log [file join $::env(SIGNOFF_DIR) run.log]
if {![file isfile $log]} {
    fail "$log does not exist"
}
set channel [open $log r]
set text [read $channel]
close $channel
set found [regexp -all -inline -line {^\s*vref_op_v\s*=\s*(\S+)\s*$} $text]
if {[llength $found] != 2 || [catch {measure::number [lindex $found 1] vref_op_v} vref_op]} {
    fail "$log holds [expr {[llength $found] / 2}] readable vref_op_v lines, expected 1"
}

if {[catch {trimtable::read [file join $root trim trim_table.txt]} loaded]} {
    fail $loaded
}
if {[catch {trimtable::corner_vref [lindex $loaded 0] $::env(SIGNOFF_CORNER) $code} expected]} {
    fail $expected
}
set error_pct [expr {abs($vref_op - $expected) / $expected * 100}]
puts "op_table_error_pct = $error_pct"
if {$error_pct > $window_pct} {
    fail "operating point $vref_op V at code $code is [format %.2f $error_pct] % from the trim table's $expected V for corner $::env(SIGNOFF_CORNER)"
}

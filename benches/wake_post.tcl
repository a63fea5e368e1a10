#!/usr/bin/env tclsh
# Usage: tclsh benches/wake_post.tcl ?raw file?
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]

# Timing of benches/wake.sp. The settled value is the mean of the last 2 us,
# taken up to the last sample because ngspice ends a hair short of 60 us.
set release_s 20.01e-6
set settled_span_s 2e-6
set band 0.01

proc fail {message} {
    puts stderr "wake_post: $message"
    exit 1
}

if {$argc > 1} {
    fail "usage: tclsh benches/wake_post.tcl ?raw file?"
}
if {$argc == 1} {
    set raw [lindex $argv 0]
} elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set raw [file join $::env(SIGNOFF_DIR) wake.raw]
} else {
    fail "SIGNOFF_DIR is not set"
}

# WAVEFORM
if {[catch {measure::read_raw $raw} vectors]} {
    fail $vectors
}
foreach name {time v(vref)} {
    if {![dict exists $vectors $name]} {
        fail "$raw holds no $name vector (it has [join [dict keys $vectors] {, }])"
    }
}
set times [dict get $vectors time]
set vref [dict get $vectors v(vref)]

# FIGURES
if {[catch {
    set figures [measure::wake $times $vref $release_s $settled_span_s $band]
} message]} {
    fail "$raw: $message"
}
puts "t_wake_us = [expr {[dict get $figures wake_s] * 1e6}]"
puts "overshoot_pct = [dict get $figures overshoot_pct]"

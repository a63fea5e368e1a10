#!/usr/bin/env tclsh
# Usage: tclsh benches/wake_post.tcl ?raw file?
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]

# The settled value is the mean of the last 2 us, taken up to the last sample
# because ngspice ends a hair short of the stop time.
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

# WAVEFORMS
if {[catch {measure::read_raw $raw} vectors]} {
    fail $vectors
}
foreach name {time v(vref) v(pd) v(pds)} {
    if {![dict exists $vectors $name]} {
        fail "$raw holds no $name vector (it has [join [dict keys $vectors] {, }])"
    }
}
set times [dict get $vectors time]
set vref [dict get $vectors v(vref)]

# LAST RELEASE
# The release is timed at the end of the last falling edge of pds, the 1 k
# source's own voltage, where the wake bench has always counted it. The pin
# lags pds by a fraction of a nanosecond and is only checked to end released.
foreach name {v(pd) v(pds)} {
    set levels [dict get $vectors $name]
    set high [tcl::mathfunc::max {*}$levels]
    set low [tcl::mathfunc::min {*}$levels]
    if {[lindex $levels end] > ($high + $low) / 2} {
        fail "$raw: $name ends at [lindex $levels end] V, pd is still asserted at the end of the run"
    }
    if {[catch {measure::last_fall_end $times $levels $high $low} release]} {
        fail "$raw: $name: $release"
    }
    dict set releases $name $release
}
set release_s [dict get $releases v(pds)]

# FIGURES
if {[catch {
    set figures [measure::wake $times $vref $release_s $settled_span_s $band]
} message]} {
    fail "$raw: $message"
}
puts "t_wake_us = [expr {[dict get $figures wake_s] * 1e6}]"
puts "overshoot_pct = [dict get $figures overshoot_pct]"

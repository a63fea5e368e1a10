#!/usr/bin/env tclsh
# Usage: tclsh benches/check_op.tcl ?-table path? ?-limits path?
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl trimtable.tcl]
source [file join $root tcl limits.tcl]

# WINDOW
# The table holds VREF at 27 C and at the corner's own supply. The window adds
# the drift that the specification's TC and line regulation limits allow
# between that point and the deck's temperature and supply, and the shift of
# an untrimmed mismatch sample: 3 sigma of the code-16 reading at tt, 7.3 mV
# in the first design's 40-sample trim run. The present design's 6.5 mV at tt
# on the schematic (4.9 mV in the models run of 2026-12-25) would give 19.5 mV,
# so the 22 mV kept here is the wider window.
set table_temp 27.0
set tc_ppm_per_c 150.0
set line_v_per_v 4e-3
set mismatch_v 0.022

# The start-up drive counts as released where its gate is within this fraction
# of the supply.
set release_fraction 0.1

proc fail {message} {
    puts stderr "check_op: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc figure {value what} {
    if {[catch {measure::number $value $what} number]} {
        fail $number
    }
    return $number
}

# signoff passes a swept code as a real number, such as 0.0.
proc whole_code {value} {
    set code [figure $value "trim code"]
    if {$code != floor($code)} {
        fail "trim code $value is not a whole number"
    }
    return [expr {int($code)}]
}

# Returns what follows "name =" on every line that starts so, trimmed.
proc printed {text name} {
    lmap {line value} [regexp -all -inline -line "^\\s*$name\\s*=(.*)\$" $text] {string trim $value}
}

# ARGUMENTS
set table_path [file join $root trim trim_table.txt]
set limits_path [file join $root signoff subvref.limits.toml]
foreach {option value} $argv {
    switch -- $option {
        -table {set table_path $value}
        -limits {set limits_path $value}
        default {fail "unknown option \"$option\", expected -table or -limits"}
    }
}
if {[llength $argv] % 2} {
    fail "option [lindex $argv end] has no value"
}

# DECK SETTINGS
set corner [setting SIGNOFF_CORNER]
set temp [figure [setting SIGNOFF_TEMP] SIGNOFF_TEMP]
set vdd [figure [setting SIGNOFF_VDD] SIGNOFF_VDD]
# Decks without trim_code in their row run at the mid code.
set code 16
if {[info exists ::env(SIGNOFF_TRIM_CODE)] && $::env(SIGNOFF_TRIM_CODE) ne ""} {
    set code [whole_code $::env(SIGNOFF_TRIM_CODE)]
}

set log [file join [setting SIGNOFF_DIR] run.log]
if {![file isfile $log]} {
    fail "$log does not exist"
}
set channel [open $log r]
set text [read $channel]
close $channel

# OPERATING POINT
set found [printed $text vref_op_v]
if {[llength $found] != 1} {
    fail "$log holds [llength $found] vref_op_v lines, expected 1"
}
set vref_op [figure [lindex $found 0] vref_op_v]

if {[catch {trimtable::read $table_path} loaded]} {
    fail $loaded
}
if {[catch {trimtable::corner_vref [lindex $loaded 0] $corner $code} expected]} {
    fail $expected
}
if {[catch {limits::read_corners $limits_path} corners]} {
    fail $corners
}
set corner_vdd ""
foreach entry $corners {
    if {[dict get $entry name] eq $corner && [dict exists $entry vdd]} {
        set corner_vdd [figure [dict get $entry vdd] "supply of corner $corner"]
    }
}
if {$corner_vdd eq ""} {
    fail "$limits_path has no supply for corner $corner"
}

set window_v [expr {abs($temp - $table_temp) * $tc_ppm_per_c * 1e-6 * $expected
                    + abs($vdd - $corner_vdd) * $line_v_per_v + $mismatch_v}]
set window_pct [expr {$window_v / $expected * 100}]
set error_pct [expr {abs($vref_op - $expected) / $expected * 100}]
puts "op_table_error_pct = $error_pct"
puts "op_window_pct = $window_pct"
if {$error_pct > $window_pct} {
    fail "operating point $vref_op V at code $code, $temp C and $vdd V is [format %.2f $error_pct] % from the trim table's $expected V for corner $corner, outside the [format %.2f $window_pct] % window"
}

# START-UP DETECTOR
set found [printed $text drive_v]
if {[llength $found] > 1} {
    fail "$log holds [llength $found] drive_v lines, expected at most 1"
}
if {[llength $found] == 1} {
    set drive_v [figure [lindex $found 0] drive_v]
    set threshold [expr {$release_fraction * $vdd}]
    if {$drive_v >= $threshold} {
        fail "start-up drive not released at the end, drive_v $drive_v V is not below [format %.3f $threshold] V"
    }
}

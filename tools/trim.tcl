#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trimtable.tcl]

proc main {root arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh tools/trim.tcl <vmeas> ?table?"
    }
    lassign $arguments vmeas table
    if {$table eq ""} {
        set table [file join $root trim trim_table.txt]
    }
    lassign [trimtable::read $table] rows margin
    set code [trimtable::code $rows $margin $vmeas]
    puts [format "code = %d (binary %s)" $code [format %05b $code]]
}

if {[catch {main $root $argv} message]} {
    puts stderr $message
    exit 1
}
exit 0

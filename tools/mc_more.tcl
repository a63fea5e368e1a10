#!/usr/bin/env tclsh
# Usage: tclsh tools/mc_more.tcl -draw n -samples n -jobs n -out dir corner ?corner ...?
package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]

namespace eval mcmore {
    variable root $::root
    variable config signoff/subvref.toml
    variable fixed_seeds 40                 ;# draw 0 of the sign-off: seeds 1 to 40
    variable figures {vref_mid_v code target_v vref_v core_v error_pct range_margin_pct tc_ppm t_inflect_c}
}

# ONE SAMPLE
# Reads a run folder of the trim bench. Returns a dict with status (ok or
# failed), message, seconds, transient_ops, outward_runs and figures (name to
# value). A sample is ok only where the bench printed every figure as a number
# and no failure of its own.
proc mcmore::read_sample {dir} {
    variable figures
    set result [dict create status failed message "" seconds "" transient_ops "" outward_runs "" figures {}]
    set log [file join $dir command.log]
    if {![file isfile $log]} {
        dict set result message "no command.log in $dir"
        return $result
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel

    set started [file join $dir command.log.cmd]
    if {[file isfile $started]} {
        dict set result seconds [expr {[file mtime $log] - [file mtime $started]}]
    }

    # Operating points that ngspice took from a transient, in every deck of the run
    set count 0
    foreach err [glob -nocomplain -directory $dir */*.err] {
        set channel [open $err r]
        incr count [regexp -all -line {^Note: Transient op started} [read $channel]]
        close $channel
    }
    dict set result transient_ops $count
    dict set result outward_runs [llength [glob -nocomplain -directory $dir */*_outward.log]]

    set found {}
    foreach line [split $text \n] {
        if {[regexp {^trim: (.*)$} $line -> message]} {
            dict set result message $message
            return $result
        }
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            dict set result message "the bench printed no $name"
            return $result
        }
        if {![string is double -strict [dict get $found $name]]} {
            dict set result message "$name = [dict get $found $name] is not a number"
            return $result
        }
        dict set result figures $name [dict get $found $name]
    }
    dict set result status ok
    return $result
}

# RUN FOLDERS
# The sample folders of one corner under spec/trim, as a dict of seed to
# folder. signoff names the run in the first line of its header.spice, for
# example "* ss_cold temp=27 sample 10033".
proc mcmore::sample_folders {run corner} {
    set folders {}
    foreach dir [glob -nocomplain -types d -directory [file join $run spec trim] *] {
        set header [file join $dir header.spice]
        if {![file isfile $header]} {
            continue
        }
        set channel [open $header r]
        set first [gets $channel]
        close $channel
        if {[regexp {^\* (\S+) .*\msample (\d+)\s*$} $first -> name seed] && $name eq $corner} {
            dict set folders $seed $dir
        }
    }
    return $folders
}

# Every sample of every corner, as a list of {corner seed result}. A corner
# with fewer samples than asked for gets a failed entry for the shortfall.
proc mcmore::collect {run corners samples} {
    variable fixed_seeds
    set rows {}
    foreach corner $corners {
        set folders [sample_folders $run $corner]
        foreach seed [lsort -integer [dict keys $folders]] {
            if {$seed <= $fixed_seeds} {
                error "sample $seed at $corner is one of the sign-off's own seeds 1 to $fixed_seeds"
            }
            lappend rows [list $corner $seed [read_sample [dict get $folders $seed]]]
        }
        set missing [expr {$samples - [dict size $folders]}]
        if {$missing > 0} {
            set result [dict create status failed message "$missing of $samples samples have no run folder" \
                    seconds "" transient_ops "" outward_runs "" figures {}]
            lappend rows [list $corner - $result]
        }
    }
    return $rows
}

# FIGURES FILE
proc mcmore::write_figures {path rows heading} {
    variable figures
    set lines $heading
    lappend lines [join [concat corner seed status seconds transient_ops outward_runs $figures] " "]
    set failures {}
    foreach row $rows {
        lassign $row corner seed result
        set fields [list $corner $seed [dict get $result status]]
        foreach key {seconds transient_ops outward_runs} {
            set value [dict get $result $key]
            lappend fields [expr {$value eq "" ? "-" : $value}]
        }
        foreach name $figures {
            lappend fields [expr {[dict exists $result figures $name] ? [dict get $result figures $name] : "-"}]
        }
        lappend lines [join $fields " "]
        if {[dict get $result status] ne "ok"} {
            lappend failures "# $corner $seed: [dict get $result message]"
        }
    }
    if {[llength $failures]} {
        lappend lines "# FAILED"
        lappend lines {*}$failures
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return [llength $failures]
}

proc mcmore::main {arguments} {
    variable root
    variable config
    set settings [dict create draw 1 samples 40 jobs 2 out [file join $root build mc_more]]
    set corners {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        set name [string range $word 1 end]
        if {[string index $word 0] ne "-"} {
            lappend corners $word
        } elseif {[dict exists $settings $name] && [llength $arguments]} {
            set arguments [lassign $arguments value]
            dict set settings $name $value
        } else {
            error "unknown option or missing value: $word"
        }
    }
    foreach name {draw samples jobs} {
        set value [dict get $settings $name]
        if {![string is integer -strict $value] || $value < 1} {
            error "-$name $value is not a whole number from 1 up (draw 0 is the sign-off's own set)"
        }
    }
    if {![llength $corners]} {
        error "no corner given"
    }

    # RUN
    cd $root
    set out [file normalize [dict get $settings out]]
    set run [file join $out run]
    set log [file join $out signoff.log]
    set command [list signoff sim $config trim --corner [join $corners ,] \
            --samples [dict get $settings samples] --seed [dict get $settings draw] \
            -j [dict get $settings jobs] --out $run]
    file mkdir $out
    set started [clock seconds]
    set exit_code 0
    if {[catch {exec {*}$command >$log 2>@1} message options]} {
        set exit_code [lindex [dict get $options -errorcode] end]
    }
    set elapsed [expr {[clock seconds] - $started}]

    # RECORD
    # signoff's last line names the blocks simulated from their schematics.
    set channel [open $log r]
    set netlists [lindex [regexp -all -inline -line {^Not a sign-off\..*$} [read $channel]] end]
    close $channel
    set rows [collect $run $corners [dict get $settings samples]]
    set heading [list \
        "# Trim bench on mismatch samples outside the sign-off's own seeds 1 to 40, figures as the bench printed them" \
        "# [join $command { }]" \
        "# started [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC, $elapsed s on [dict get $settings jobs] jobs, signoff exit status $exit_code" \
        "# signoff: $netlists"]
    set path [file join $out figures.txt]
    set failed [write_figures $path $rows $heading]
    puts "mc_more: [llength $rows] rows, $failed failed, figures in $path"
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mcmore::main $argv} failed]} {
        puts stderr "mc_more: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}

#!/usr/bin/env tclsh
# Usage: tclsh tools/crossings.tcl ?jobs? ?benches?
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
source [file join $root tcl trimtable.tcl]
source [file join $root tcl vrefsim.tcl]
cd $root

set jobs [expr {$argc > 0 ? [lindex $argv 0] : 8}]
set work [file join $root build crossings]
set report [file join $root doc crossings.md]
set benches {loop wake wake_idle wake_glitch wake_pulse supply_step startup current trim}
if {$argc > 1} {
    set benches [lindex $argv 1]
}

# CASES
# name, MOS corner, passive corner, supply, temperature, and the trim table's
# row of the same MOS and passive corners.
set cases {
    ff_bcs_hot_low   ff bcs 1.08 85  ff_hot
    ss_bcs_cold_low  ss bcs 1.08 -20 ss_bcs
    ss_bcs_cold_high ss bcs 1.32 -20 ss_bcs
    ss_bcs_hot_low   ss bcs 1.08 85  ss_bcs
    ss_bcs_hot_high  ss bcs 1.32 85  ss_bcs
    ff_wcs_cold_low  ff wcs 1.08 -20 ff_wcs
    ff_wcs_cold_high ff wcs 1.32 -20 ff_wcs
    ff_wcs_hot_low   ff wcs 1.08 85  ff_wcs
    ff_wcs_hot_high  ff wcs 1.32 85  ff_wcs
    tt_wcs_27        tt wcs 1.2  27  tt_wcs
    tt_bcs_27        tt bcs 1.2  27  tt_bcs
}
set row_vdd {ff_hot 1.32 ss_bcs 1.08 ff_wcs 1.32 tt_wcs 1.2 tt_bcs 1.2}

# CONFIGURATION
# The project's configuration with one corner for each case. The operating
# point check reads a copy of the trim table in which each case has its own
# row, the row of its MOS and passive corners.
file delete -force $work
file mkdir $work
lassign [trimtable::read [file join $root trim trim_table.txt]] rows margin
set case_rows {}
set limits "kind = \"models\"\n"
set corners ""
foreach {name process passives vdd temp row} $cases {
    foreach table_row $rows {
        if {[dict get $table_row corner] eq $row} {
            lappend case_rows [dict replace $table_row corner $name]
        }
    }
    append limits "\n\[\[corner\]\]\nname = \"$name\"\nvdd = [dict get $row_vdd $row]\n"
    append corners "\n\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\ntemp = $temp\n"
    foreach kind {res cap hbt} {
        append corners "$kind = \"$passives\"\n"
    }
}
set table [file join $work trim_table.txt]
trimtable::write $table [concat $rows $case_rows] $margin
set channel [open [file join $work limits.toml] w]
puts -nonewline $channel $limits
close $channel

set channel [open [file join $root signoff subvref.toml] r]
set config [read $channel]
close $channel
set check "tclsh benches/check_op.tcl -table $table -limits [file join $work limits.toml]"
set config [string map [list "tclsh benches/check_op.tcl" $check] $config]
set config_path [file join $work crossings.toml]
set channel [open $config_path w]
puts -nonewline $channel "$config$corners"
close $channel

# RUNS
# Each case runs in its own output folder, at most jobs at a time.
proc run_case {config name benches out} {
    set command [list signoff sim $config {*}$benches --corner $name --samples 0 -j 1 --out $out]
    return [open |[concat $command [list 2>@1]] r]
}

set pending {}
foreach {name process passives vdd temp row} $cases {
    lappend pending $name $benches
}
set outputs [dict create]
while {[llength $pending]} {
    set batch [lrange $pending 0 [expr {2 * $jobs - 1}]]
    set pending [lrange $pending [expr {2 * $jobs}] end]
    set pipes {}
    foreach {name list} $batch {
        lappend pipes $name [run_case $config_path $name $list [file join $work $name]]
    }
    foreach {name pipe} $pipes {
        set text [read $pipe]
        catch {close $pipe}
        dict set outputs $name $text
    }
}

# FIGURES
# A run line reads "BENCH CASE settings: name=value, ..." or names the failure.
proc figures {text bench name} {
    set found {}
    foreach line [split $text \n] {
        if {![string match "$bench $name*" $line]} {
            continue
        }
        set colon [string first ": " $line]
        set settings [string trim [string range $line [string length "$bench $name"] [expr {$colon - 1}]]]
        set body [string range $line [expr {$colon + 2}] end]
        if {![regexp {^\w+=} $body]} {
            lappend found [list $settings "" $body]
            continue
        }
        set values {}
        foreach pair [split $body ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value]} {
                dict set values $key $value
            }
        }
        lappend found [list $settings $values ""]
    }
    return $found
}

proc rows_of {text} {
    lmap line [split $text \n] {
        if {![string match "row *" $line]} {
            continue
        }
        set line
    }
}

# OWN TARGETS
# The trim cases read at 27 C, so every case needs the own target of its MOS
# and passive corners at its own supply.
set netlist [list $vrefsim::stdcells]
foreach cell $vrefsim::cells {
    lappend netlist [file join $root build netlist $cell.spice]
}
set target_corners {}
foreach {name process passives vdd temp row} $cases {
    lappend target_corners [dict create name $name process $process vdd $vdd res $passives cap $passives hbt $passives]
}
set targets [lrepeat [llength $target_corners] {}]
if {"trim" in $benches} {
    set targets [vrefsim::own_targets $target_corners $netlist [file join $work targets] $jobs]
}

# REPORT
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set text "# Crossings\n\n"
append text "Each block's shortest bench was run once at the crossings of the specification's ranges, with vref_core, vref_ota, vref_startup and vref_pdsw simulated from their extracted layouts and vref_ctrl from its synthesised netlist, by `make crossings` (tools/crossings.tcl) on $date. "
append text "Every case has its own MOS corner, passive corner (res, cap and hbt together), supply and temperature. "
append text "The benches run as in sign-off: loop, wake and current at codes 0 and 31, start-up at both temperature ends, both ramps and codes 0 and 31. "
append text "The wakes after an idle (0.2, 2 and 20 us), after a 200 ns pd glitch 1 and 3 us into a wake and after a pd pulse (10, 50 and 200 ns), and the 1 us supply ramps between 1.08 and 1.32 V, run at codes 0 and 31 as well. "
append text "The trim case reads VREF at code 16 and 27 C, takes the code from the committed trim table, and compares the trimmed VREF with the case's own target, the VREF at 27 C that puts the inflection at 30 C for that case's corners and supply.\n\n"
append text "Rows that the specification bounds are listed under each case as signoff judged them against the specification's limits.\n"

set misses {}
foreach {name process passives vdd temp row} $cases target $targets {
    set output [dict get $outputs $name]
    append text "\n## $name\n\n$process MOS, $passives passives, $vdd V, $temp C.\n\n"
    append text "| Bench | Setting | Figures |\n|---|---|---|\n"
    foreach bench $benches {
        foreach run [figures $output $bench $name] {
            lassign $run settings values failure
            if {$failure ne ""} {
                append text "| $bench | $settings | run failed: [string map {| /} $failure] |\n"
                lappend misses "$name $bench $settings: run failed"
                continue
            }
            set shown {}
            foreach key {pm_deg dc_gain_db ugf_hz t_wake_us overshoot_pct excursion_pct drive_v error_pct idd_ua ipd_na vref_mid_v code vref_v tc_ppm t_inflect_c} {
                if {[dict exists $values $key]} {
                    lappend shown "$key = [dict get $values $key]"
                }
            }
            append text "| $bench | $settings | [join $shown {, }] |\n"
            if {$bench eq "trim"} {
                set own [dict get $target target]
                set error_own [expr {([dict get $values vref_v] - $own) / $own * 100}]
                append text "| trim | against own target | own target = [format %.5f $own] V, error = [format %.3f $error_own] % |\n"
                if {abs($error_own) > 1.0 || [dict get $values tc_ppm] > 150} {
                    lappend misses "$name trim: error [format %.2f $error_own] % against the own target, TC [format %.1f [dict get $values tc_ppm]] ppm/C"
                }
            }
        }
    }
    set judged [rows_of $output]
    if {[llength $judged]} {
        append text "\n"
        foreach line $judged {
            append text "- [string range $line 4 end]\n"
            if {[string match "* missed *" $line] && ![string match "*stretch*" $line] && ![string match "*inflection*" $line]} {
                lappend misses "$name: [string range $line 4 end]"
            }
        }
    }
}

append text "\n## Misses\n\n"
if {[llength $misses]} {
    foreach miss $misses {
        append text "- $miss\n"
    }
} else {
    append text "No case missed a row of the specification or the trim's own-target bound.\n"
}

set channel [open $report w]
puts -nonewline $channel $text
close $channel
puts "wrote $report, [llength $misses] misses"
foreach miss $misses {
    puts "  $miss"
}

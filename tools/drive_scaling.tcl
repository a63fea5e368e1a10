#!/usr/bin/env tclsh
# Usage: tclsh tools/drive_scaling.tcl ?jobs?
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set jobs [expr {$argc > 0 ? [lindex $argv 0] : 8}]
set factors {0.5 1.5}
set devices {MIA MIB}
set benches {wake wake_idle wake_glitch wake_pulse}
set work [file join $root build drive_scaling]
set report [file join $root doc drive_scaling.md]

proc fail {message} {
    puts stderr "drive_scaling: $message"
    exit 1
}

proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        fail "[lindex $args 0] failed: [string range $output end-2000 end]"
    }
    return $output
}

# Scales the width of each named device of a schematic by factor.
proc scale_widths {path names factor} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach name $names {
        if {![regexp "name=$name l=(\\S+) w=(\[0-9.\]+)u" $text -> length width]} {
            fail "$path has no device $name with a width in um"
        }
        set scaled [format %g [expr {$width * $factor}]]
        regsub "name=$name l=$length w=${width}u" $text "name=$name l=$length w=${scaled}u" text
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The drawn array has one finger count, so the scaled start-up is simulated
# from its schematic: its layout key goes from the copy's configuration.
proc schematic_startup {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set key "\[\[cell\]\]\nname = \"vref_startup\"\nlayout = \"build/gds/vref_startup.gds\"\n"
    if {[string first $key $text] < 0} {
        fail "$path has no layout key for vref_startup"
    }
    set text [string map [list $key ""] $text]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Worst value of each row named in signoff's "row NAME, ... VALUE UNIT ... at WHERE;" lines.
# A row that signoff could not measure stops the run, and so does output with
# no row at all.
proc worst_rows {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^row (\w+), not measured} $line -> name]} {
            fail "row $name was not measured: $line"
        }
        if {[regexp {^row (\w+), (met|missed)[^:]*: (\S+) (\S+) \([^)]*\) at ([^;]+);} $line -> name verdict value unit where]} {
            lappend rows [list $name $verdict $value $unit $where]
        }
    }
    if {![llength $rows]} {
        fail "signoff sim printed no row: [string range $text end-2000 end]"
    }
    return $rows
}

# COPIES
# Each factor gets a copy of the sources with the drive devices scaled, its
# own netlists and layouts, and the three corners and the crossings of the
# wake benches.
file delete -force $work
file mkdir $work
set files [split [string trim [run git ls-files --cached --others --exclude-standard]] \n]
set sections {}
foreach factor $factors {
    set copy [file join $work x$factor]
    foreach file $files {
        if {![file exists $file]} {
            continue
        }
        file mkdir [file join $copy [file dirname $file]]
        file copy $file [file join $copy $file]
    }
    scale_widths [file join $copy cells vref_startup.sch] $devices $factor
    schematic_startup [file join $copy signoff subvref.toml]
    cd $copy
    run make netlists layout
    # signoff sim exits non-zero where a row is missed, which is a figure to
    # record here; worst_rows stops on anything that did not run.
    catch {exec signoff sim signoff/subvref.toml {*}$benches --corner tt,ss_cold,ff_hot -j $jobs 2>@1} corners
    set crossings [run tclsh tools/crossings.tcl $jobs $benches]
    cd $root
    file copy -force [file join $copy doc crossings.md] [file join $work crossings_x$factor.md]
    set channel [open [file join $copy doc crossings.md] r]
    set crossing_text [read $channel]
    close $channel
    set misses [string trim [lindex [split $crossing_text "#"] end]]
    lappend sections $factor [worst_rows $corners] $misses
}

# REPORT
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set text "# Drive scaling\n\n"
append text "The start-up drive into nodes A and B (MIA and MIB in vref_startup) follows the working current only within about 2.4 times over the crossings and codes, so the wake benches were run with both devices at half and at one and a half times their drawn widths. "
append text "`make drive-scaling` (tools/drive_scaling.tcl) ran them on $date on a copy of the sources for each factor, with vref_core, vref_ota and vref_pdsw simulated from their extracted layouts, vref_startup from its scaled schematic and vref_ctrl from its synthesised netlist: the wake, idle, glitch and pulse benches at tt, ss_cold and ff_hot by `signoff sim`, and the same benches at the eleven crossings by tools/crossings.tcl. "
append text "The full crossing tables are left in build/drive_scaling/.\n"
foreach {factor rows misses} $sections {
    append text "\n## Drive at $factor times\n\n| Row | Worst at the three corners | Where |\n|---|---|---|\n"
    foreach row $rows {
        lassign $row name verdict value unit where
        append text "| $name | $value $unit ($verdict) | $where |\n"
    }
    append text "\nAt the crossings:\n\n[string map {"Misses\n\n" ""} $misses]\n"
}
set channel [open $report w]
puts -nonewline $channel $text
close $channel
puts "wrote $report"

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] trimtable.tcl]

namespace eval vrefsim {
    namespace export spiceinit corner_header sweep_deck run_decks bits

    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable models [file join $pdk_root ihp-sg13g2 libs.tech ngspice]
    variable cells [list vref_core vref_ota vref_startup vref_pdsw vref_ctrl]
    variable stdcells [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
}

# RUN FOLDER
# ngspice reads .spiceinit from the folder it starts in, so every run folder
# gets the OSDI lines of the kit's own file.
proc vrefsim::spiceinit {dir} {
    variable models
    file mkdir $dir
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi [file join $models osdi $model.osdi]"
    }
    close $channel
}

# Model lines of one corner, as the sign-off header writes them, without mismatch.
# The corner is a dict with process, vdd and, where set, res, cap and hbt.
proc vrefsim::corner_header {corner} {
    variable models
    set lib [file join $models models]
    set process [dict get $corner process]
    set lines {}
    lappend lines ".lib [file join $lib cornerMOSlv.lib] mos_$process"
    lappend lines ".lib [file join $lib cornerMOShv.lib] mos_$process"
    foreach {kind file} {res cornerRES.lib cap cornerCAP.lib hbt cornerHBT.lib} {
        set value [expr {[dict exists $corner $kind] ? [dict get $corner $kind] : "typ"}]
        lappend lines ".lib [file join $lib $file] ${kind}_$value"
    }
    lappend lines ".lib [file join $lib cornerDIO.lib] dio_$process"
    lappend lines ".include [file join $lib sg13g2_bondpad.lib]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]
}

# COMMAND BENCH SETTINGS
# Returns {dir header netlist vdd} of a sign-off command bench, netlist as a list.
proc vrefsim::signoff_run {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    return [list $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) [list $::env(SIGNOFF_NETLIST)] $::env(SIGNOFF_VDD)]
}

# The tester's step: the dict of trimtable::lookup for a code-16 reading.
proc vrefsim::pick_code {table vmid} {
    lassign [trimtable::read $table] rows margin
    return [trimtable::lookup $rows $margin $vmid]
}

# The five trim bits of a code, LSB first.
proc vrefsim::bits {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "trim code \"$code\" is not an integer from 0 to 31"
    }
    return [lmap bit {0 1 2 3 4} {expr {($code >> $bit) & 1}}]
}

# SWEEP DECK
# One ngspice run that takes the DC operating point of the macro for each
# entry of points, a list of {code temperature} pairs, in order. Each point
# prints "POINT code temperature vref tap", tap being the divider node that
# the core hangs from. header and netlist are included as they
# are, so a sign-off run keeps its mismatch sample across the codes.
# Where points hold a DC sweep, a second deck beside it takes the same points
# with every sweep walked out from 27 C, and run_decks runs it only where the
# first deck fails.
proc vrefsim::sweep_deck {path header netlist points vdd} {
    write_sweep $path $header $netlist $points $vdd up
    file delete [fallback_deck $path]
    foreach run [temperature_runs $points] {
        if {[llength [lindex $run 1]] >= 3} {
            write_sweep [fallback_deck $path] $header $netlist $points $vdd out
            break
        }
    }
}

proc vrefsim::fallback_deck {deck} {
    return "[file rootname $deck]_outward.sp"
}

# walk is up, each temperature run swept from its first temperature, or out.
proc vrefsim::write_sweep {path header netlist points vdd walk} {
    variable root
    set lines {}
    lappend lines "* vref operating points"
    lappend lines ".include $header"
    foreach file $netlist {
        lappend lines ".include $file"
    }
    lappend lines ".include [file join $root spice vref_top.spice]"
    lappend lines ".param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0"
    lappend lines "vsup vdd 0 $vdd"
    foreach bit {0 1 2 3 4} {
        lappend lines "vt$bit t${bit}s 0 {$vdd*bit$bit}"
        lappend lines "rt$bit t${bit}s trim$bit 1k"
    }
    lappend lines "vpd pds 0 0"
    lappend lines "rpd pds pd 1k"
    lappend lines "xdut vdd 0 pd trim0 trim1 trim2 trim3 trim4 vref vref_top"
    lappend lines "cload vref 0 2p"
    # Source stepping alone, because gmin stepping fails on this macro and
    # takes minutes before it gives up. KLU solves the extracted netlists
    # about four times faster than Sparse, to the same printed digits.
    lappend lines ".option gminsteps=0 klu"
    lappend lines ".control"
    lappend lines "set num_threads=1"

    # Where source stepping fails, the operating point is taken from a
    # transient in which the supplies ramp up over 20 us, as at power-up.
    # ngspice's own transient, without the ramp, stopped on a time step too
    # small on a mismatch sample at ss_cold. The first three numbers repeat
    # the option line: direct iteration, no gmin stepping, source stepping.
    lappend lines "optran 0 0 1 100n 100u 20u"

    set current ""
    set index 0
    foreach run [temperature_runs $points] {
        lassign $run code temperatures
        if {$code ne $current} {
            foreach bit {0 1 2 3 4} value [bits $code] {
                lappend lines "alterparam bit$bit=$value"
            }
            lappend lines "reset"
            set current $code
        }
        if {[llength $temperatures] < 3} {
            foreach celsius $temperatures {
                lappend lines "option temp=$celsius"
                lappend lines "op"
                lappend lines "echo \"POINT $code $celsius \$&v(vref) \$&v(xdut.xmacro.a)\""
            }
            continue
        }

        # An evenly spaced run of temperatures is swept in DC, which starts
        # each point from the last. A cold start at every point failed in a
        # mismatch sample whose source stepping did not converge. ngspice
        # reads an index past the end of a vector as its last entry, so a
        # short sweep stops the run.
        if {$walk eq "out"} {
            set sweeps [outward_sweeps $temperatures]
        } else {
            set sweeps [list [list 0 [expr {[llength $temperatures] - 1}]]]
        }
        set names {}
        foreach sweep $sweeps {
            lassign $sweep from to
            set direction [expr {$to < $from ? -1 : 1}]
            set step [expr {$direction * abs([lindex $temperatures 1] - [lindex $temperatures 0])}]
            set count [expr {abs($to - $from) + 1}]
            lappend lines "dc temp [lindex $temperatures $from] [lindex $temperatures $to] $step"
            lappend lines "if length(v(vref)) < $count"
            lappend lines "  echo \"Error: the sweep from [lindex $temperatures $from] C gave fewer than $count points\""
            lappend lines "  quit 1"
            lappend lines "end"
            for {set k 0} {$k < $count} {incr k} {
                set i [expr {$from + $direction * $k}]
                if {[dict exists $names $i]} {
                    continue
                }
                incr index
                dict set names $i point$index
                lappend lines "let point${index}_vref = v(vref)\[$k\]"
                lappend lines "let point${index}_tap = v(xdut.xmacro.a)\[$k\]"
                lappend lines "set point${index}_vref = \$&point${index}_vref"
                lappend lines "set point${index}_tap = \$&point${index}_tap"
            }
        }
        foreach i [lsort -integer [dict keys $names]] {
            set name [dict get $names $i]
            lappend lines "echo \"POINT $code [lindex $temperatures $i] \$${name}_vref \$${name}_tap\""
        }
    }
    lappend lines ".endc"
    lappend lines ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# DC sweeps that cover an evenly spaced run of temperatures from the one
# nearest 27 C out to each end, as a list of {from to} indices. A sweep that
# starts at -20 C failed on a mismatch sample where the walk from 25 C
# converged, but the walk moves the trim table's own targets by up to 30 uV,
# so it is the fallback rather than the rule.
proc vrefsim::outward_sweeps {temperatures} {
    set pivot 0
    for {set i 1} {$i < [llength $temperatures]} {incr i} {
        if {abs([lindex $temperatures $i] - 27.0) < abs([lindex $temperatures $pivot] - 27.0)} {
            set pivot $i
        }
    }
    set last [expr {[llength $temperatures] - 1}]
    set sweeps {}
    if {$pivot > 0} {
        lappend sweeps [list $pivot 0]
    }
    if {$pivot < $last} {
        lappend sweeps [list $pivot $last]
    }
    return $sweeps
}

# Splits points into runs of one code with evenly rising temperatures.
# Returns a list of {code temperatures}.
proc vrefsim::temperature_runs {points} {
    set runs {}
    set code ""
    set temperatures {}
    foreach point $points {
        lassign $point next celsius
        set even 1
        if {[llength $temperatures] >= 2} {
            set step [expr {[lindex $temperatures 1] - [lindex $temperatures 0]}]
            set even [expr {abs($celsius - [lindex $temperatures end] - $step) < 1e-9}]
        } elseif {[llength $temperatures] == 1} {
            set even [expr {$celsius > [lindex $temperatures 0]}]
        }
        if {$next ne $code || !$even} {
            if {$code ne ""} {
                lappend runs [list $code $temperatures]
            }
            set code $next
            set temperatures {}
        }
        lappend temperatures $celsius
    }
    if {$code ne ""} {
        lappend runs [list $code $temperatures]
    }
    return $runs
}

# RUNNING
# Runs the decks, at most jobs at a time, each in its own folder with one
# thread. Returns a list with, for each deck, a list of {code temperature vref tap}.
# Any ngspice error, a non-zero exit or a point missing from the output fails
# a deck. A failed deck that has a fallback deck beside it is run again as
# that, and the run is an error only where both fail.
proc vrefsim::run_decks {decks expected jobs} {
    set results {}
    set failed {}
    foreach deck $decks count $expected outcome [run_pool $decks $jobs] {
        lassign $outcome output errors status
        if {[catch {parse_points $output $errors $deck [file rootname $deck].log $status $count} points]} {
            lappend failed [llength $results] $points
        }
        lappend results $points
    }
    if {![llength $failed]} {
        return $results
    }

    set retries {}
    foreach {index message} $failed {
        set fallback [fallback_deck [lindex $decks $index]]
        if {![file isfile $fallback]} {
            error $message
        }
        lappend retries $fallback
    }
    foreach {index message} $failed retry $retries outcome [run_pool $retries $jobs] {
        lassign $outcome output errors status
        set count [lindex $expected $index]
        if {[catch {parse_points $output $errors $retry [file rootname $retry].log $status $count} points]} {
            error "$message; its fallback with the sweeps walked out from 27 C failed too: $points"
        }
        note "[lindex $decks $index] failed, its fallback [file tail $retry] converged"
        lset results $index $points
    }
    return $results
}

proc vrefsim::note {message} {
    puts stderr "vrefsim: $message"
}

# Runs the decks and returns, for each, {output errors status}, writing its
# output beside it with the extension .log and its stderr with .err.
proc vrefsim::run_pool {decks jobs} {
    variable pool
    array unset pool
    set pool(output) [lrepeat [llength $decks] ""]
    set pool(status) [lrepeat [llength $decks] 0]
    set pool(running) 0
    set next 0

    # A new run starts as soon as one ends, so that long and short decks share
    # the jobs evenly.
    while {$next < [llength $decks] || $pool(running) > 0} {
        while {$next < [llength $decks] && $pool(running) < $jobs} {
            start_deck $next [lindex $decks $next]
            incr next
        }
        vwait ::vrefsim::pool(running)
    }

    set outcomes {}
    foreach deck $decks output $pool(output) status $pool(status) {
        set channel [open [file rootname $deck].log w]
        puts -nonewline $channel $output
        close $channel
        set channel [open [file rootname $deck].err r]
        set errors [read $channel]
        close $channel
        lappend outcomes [list $output $errors $status]
    }
    return $outcomes
}

proc vrefsim::start_deck {index deck} {
    variable pool
    spiceinit [file dirname $deck]
    # stderr goes to its own file, because its notes can land in the
    # middle of a printed line when both streams share one pipe.
    set command [list sh -c {cd "$1" && exec ngspice -b "$2" 2>"$3"} sh \
            [file dirname $deck] [file tail $deck] [file rootname $deck].err]
    set pipe [open |$command r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list ::vrefsim::read_deck $index $pipe]
    incr pool(running)
}

proc vrefsim::read_deck {index pipe} {
    variable pool
    lset pool(output) $index "[lindex $pool(output) $index][read $pipe]"
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message options]} {
        lset pool(status) $index [lindex [dict get $options -errorcode] end]
    }
    incr pool(running) -1
}

proc vrefsim::parse_points {output errors deck log status count} {
    if {$status ne "0"} {
        error "ngspice exited with status $status on $deck, see $log"
    }
    foreach line [split $output\n$errors \n] {
        if {[regexp {^\s*Error} $line] || [string match "*fatal*" $line]} {
            error "ngspice reported \"[string trim $line]\" on $deck, see $log"
        }
    }
    set points {}
    foreach line [split $output \n] {
        if {[string match "POINT *" $line]} {
            set fields [lrange $line 1 end]
            if {[llength $fields] != 4 || [catch {measure::numbers [lrange $fields 2 3] voltage}]} {
                error "unreadable operating point \"$line\" in $log"
            }
            lappend points $fields
        }
    }
    if {[llength $points] != $count} {
        error "$deck gave [llength $points] operating points of $count, see $log"
    }
    return $points
}

# OWN TARGET
# A corner's own target is the VREF at 27 C of the code whose fitted slope at
# 30 C is zero, interpolated between swept codes on either side of zero. One
# deck takes every code at 27 C; the temperature sweeps take every fourth
# code, since the slope at 30 C is smooth in the code.
namespace eval vrefsim {
    variable swept {0 4 8 12 16 20 24 28 31}
}

# Writes the decks of one corner into work. Returns {decks expected}.
proc vrefsim::target_decks {corner netlist work} {
    variable swept
    set temps {}
    for {set celsius -20} {$celsius <= 85} {incr celsius 15} {
        lappend temps $celsius
    }
    set header [file join $work header.spice]
    file mkdir $work
    set channel [open $header w]
    puts $channel [corner_header $corner]
    close $channel
    set vdd [dict get $corner vdd]

    set decks [list [file join $work curve sweep.sp]]
    file mkdir [file dirname [lindex $decks 0]]
    sweep_deck [lindex $decks 0] $header $netlist [lmap code [lsequence 32] {list $code 27}] $vdd
    set expected [list 32]
    foreach code $swept {
        set deck [file join $work code$code sweep.sp]
        file mkdir [file dirname $deck]
        sweep_deck $deck $header $netlist [lmap celsius $temps {list $code $celsius}] $vdd
        lappend decks $deck
        lappend expected [llength $temps]
    }
    return [list $decks $expected]
}

# From the results of those decks, in order, a dict with curve (VREF at 27 C
# of codes 0 to 31) and target.
proc vrefsim::target_from {name results} {
    variable swept
    set curve [lmap point [lindex $results 0] {lindex $point 2}]
    set slopes {}
    foreach points [lrange $results 1 end] {
        set fit [measure::fit_abc [lmap point $points {lindex $point 1}] [lmap point $points {lindex $point 2}]]
        lappend slopes [measure::fit_slope $fit 30.0]
    }
    for {set i 0} {$i < [llength $swept] - 1} {incr i} {
        set low [lindex $slopes $i]
        set high [lindex $slopes $i+1]
        if {$low == 0 || ($low < 0) != ($high < 0)} {
            set code [expr {[lindex $swept $i] + $low / ($low - $high) * ([lindex $swept $i+1] - [lindex $swept $i])}]
            set below [expr {min(int(floor($code)), 30)}]
            set target [expr {[lindex $curve $below] + ($code - $below) * ([lindex $curve $below+1] - [lindex $curve $below])}]
            return [dict create curve $curve target $target]
        }
    }
    error "corner $name: the slope at 30 C does not change sign between codes 0 and 31 ([format %.3g [lindex $slopes 0]] to [format %.3g [lindex $slopes end]] V/K)"
}

# Own targets of several corners in one pool of runs, as a list of dicts.
proc vrefsim::own_targets {corners netlist work jobs} {
    set decks {}
    set expected {}
    set counts {}
    foreach corner $corners {
        lassign [target_decks $corner $netlist [file join $work [dict get $corner name]]] some counts_of
        lappend decks {*}$some
        lappend expected {*}$counts_of
        lappend counts [llength $some]
    }
    set results [run_decks $decks $expected $jobs]
    set found {}
    set first 0
    foreach corner $corners count $counts {
        lappend found [target_from [dict get $corner name] [lrange $results $first [expr {$first + $count - 1}]]]
        incr first $count
    }
    return $found
}

proc vrefsim::lsequence {count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values $i
    }
    return $values
}

package provide vrefsim 1.0

#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]

namespace eval logic {}

# SUMMARY
# Returns {count N checks M lines L} from a testbench's output, where count is
# the named tally and lines are the reported lines that start with the tag.
# The tally must match those lines, so output cut short or mixed up fails here.
proc logic::summary {output tag count} {
    set figures [dict create]
    set lines {}
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (.*)$} $line -> name value]} {
            if {$name ni [list $count checks]} {
                continue
            }
            if {[dict exists $figures $name]} {
                error "$name is printed twice"
            }
            if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
                error "$name is \"$value\", not a count"
            }
            dict set figures $name $value
        } elseif {[string match "$tag *" $line]} {
            lappend lines [string range $line [string length "$tag "] end]
        }
    }
    foreach name [list $count checks] {
        if {![dict exists $figures $name]} {
            error "no \"$name = \" line"
        }
    }
    set tally [dict get $figures $count]
    set checks [dict get $figures checks]
    if {$checks == 0} {
        error "the testbench made no checks"
    }
    if {$tally > $checks} {
        error "$count = $tally exceeds checks = $checks"
    }
    if {[llength $lines] != $tally} {
        error "$count = $tally, but [llength $lines] $tag lines"
    }
    return [dict create count $tally checks $checks lines $lines]
}

# ICARUS
# Compiles and runs one testbench in the run folder, and returns what it printed.
proc logic::simulate {dir name top sources args} {
    set image [file join $dir $name.vvp]
    set status [catch {exec iverilog -g2012 -s $top -o $image {*}$args {*}$sources 2>@1} output]
    logic::write_log [file join $dir $name.compile.log] $output
    if {$status} {
        error "iverilog failed on $name, see [file join $dir $name.compile.log]"
    }
    set status [catch {exec vvp -n $image 2>@1} output]
    logic::write_log [file join $dir $name.log] $output
    if {$status} {
        error "vvp failed on $name, see [file join $dir $name.log]"
    }
    return $output
}

proc logic::write_log {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# SYNTHESIS
# syn/vref_ctrl.tcl reads rtl/vref_ctrl.sv and writes build/syn, both relative
# to where Yosys starts, so it is run from a folder of its own in the run folder
# with a copy of the RTL.
proc logic::synthesise {root dir} {
    set work [file join $dir syn]
    file delete -force $work
    file mkdir [file join $work rtl]
    file copy [file join $root rtl vref_ctrl.sv] [file join $work rtl vref_ctrl.sv]
    set ::env(TMPDIR) /tmp
    set ::env(TERM) xterm
    set here [pwd]
    cd $work
    set status [catch {exec yosys -q -l yosys.log -c [file join $root syn vref_ctrl.tcl] 2>@1} output]
    cd $here
    if {$status} {
        error "yosys failed: [string trim $output], see [file join $work yosys.log]"
    }
    set netlist [file join $work build syn vref_ctrl.v]
    if {![file isfile $netlist] || [file size $netlist] == 0} {
        error "yosys wrote no $netlist"
    }
    return $netlist
}

proc logic::main {root} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $dir
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set cells [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell verilog]

    # INPUTS
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
    set rtl [file join $root rtl vref_ctrl.sv]
    set script [file join $root syn vref_ctrl.tcl]
    set netlist [file join $root build syn vref_ctrl.v]
    set cell_models [list [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]]
    foreach path [list $rtl $script [file join $root model vref_model.sv] [file join $root model vref_model_tt.svh] \
            [file join $root tb vref_ctrl_tb.sv] [file join $root tb vref_ctrl_reset_tb.sv] {*}$cell_models] {
        if {![file isfile $path]} {
            error "$path does not exist"
        }
    }
    if {![file isfile $netlist]} {
        error "$netlist does not exist (make build/syn/vref_ctrl.json writes it)"
    }

    # FRESH NETLIST
    if {[file mtime $netlist] < max([file mtime $rtl], [file mtime $script])} {
        puts stderr "logic: $netlist is older than the RTL or its script, so a netlist is synthesised in $dir/syn"
        set netlist [logic::synthesise $root $dir]
    }

    # LOGIC BENCH
    set output [logic::simulate $dir vref_ctrl_tb vref_ctrl_tb \
            [list [file join $root tb vref_ctrl_tb.sv] $rtl [file join $root model vref_model.sv]] \
            -I [file join $root model]]
    if {[catch {logic::summary $output FAIL failures} bench]} {
        error "vref_ctrl_tb: $bench, see [file join $dir vref_ctrl_tb.log]"
    }

    # RESET TEST
    set reset_tb [file join $root tb vref_ctrl_reset_tb.sv]
    set libraries {}
    foreach path $cell_models {
        lappend libraries -l $path
    }
    set reset [dict create]
    foreach {view sources options} [list rtl [list $reset_tb $rtl] {} netlist [list $reset_tb $netlist] $libraries] {
        set output [logic::simulate $dir vref_ctrl_reset_$view vref_ctrl_reset_tb $sources {*}$options]
        if {[catch {logic::summary $output UNKNOWN unknown_outputs} found]} {
            error "vref_ctrl_reset_tb on the $view: $found, see [file join $dir vref_ctrl_reset_$view.log]"
        }
        dict set reset $view $found
    }

    # FIGURES
    foreach line [dict get $bench lines] {
        puts "FAIL $line"
    }
    foreach view {rtl netlist} {
        foreach line [dict get $reset $view lines] {
            puts "UNKNOWN $view, $line"
        }
    }
    puts "failures = [dict get $bench count]"
    puts "checks = [dict get $bench checks]"
    puts "unknown_outputs_rtl = [dict get $reset rtl count]"
    puts "unknown_outputs_netlist = [dict get $reset netlist count]"
    puts "unknown_outputs = [expr {[dict get $reset rtl count] + [dict get $reset netlist count]}]"
    puts "reset_checks = [expr {[dict get $reset rtl checks] + [dict get $reset netlist checks]}]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main $root} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}

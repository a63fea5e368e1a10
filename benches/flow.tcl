#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc log_tail {path} {
    if {[catch {flowreport::read_text $path} text]} {
        return ""
    }
    join [lrange [split [string trimright $text] "\n"] end-20 end] "\n"
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set dir [file normalize $::env(SIGNOFF_DIR)]
set flow_home /opt/orfs/flow
if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} {
    set flow_home $::env(FLOW_HOME)
}
if {![file isfile [file join $flow_home Makefile]]} {
    fail "no flow Makefile in $flow_home"
}
if {[auto_execok make] eq ""} {
    fail "make is not installed"
}

# SYNTHESISED NETLIST
set netlist [file join $root build syn vref_ctrl.v]
if {![file isfile $netlist]} {
    fail "$netlist does not exist, run make netlists"
}
foreach source {rtl/vref_ctrl.sv syn/vref_ctrl.tcl} {
    if {[file mtime [file join $root $source]] > [file mtime $netlist]} {
        fail "$netlist is older than $source, run make netlists"
    }
}

set work [file join $dir orfs]
set results [file join $work results ihp-sg13g2 vref_ctrl base]
set reports [file join $work reports ihp-sg13g2 vref_ctrl base]
set logs [file join $work logs ihp-sg13g2 vref_ctrl base]

# Make skips a step whose result is newer than its inputs, so the flow starts
# from an empty folder.
file delete -force $work
file mkdir $work

# Yosys's abc hangs where TERM is unset or dumb, or where TMPDIR is long.
set ::env(TERM) xterm
set ::env(TMPDIR) /tmp
set make [list make -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=2 OR_SEED=1]
cd $work

# FLOW
set flow_log [file join $dir flow.log]
if {[catch {exec {*}$make finish >& $flow_log}]} {
    fail "the flow stopped, see $flow_log\n[log_tail $flow_log]"
}
foreach name {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file isfile [file join $results $name]]} {
        fail "the flow wrote no $name"
    }
}

# TIMING OF THE ROUTED DESIGN
set timing_log [file join $dir final_timing.log]
set timing_script [file join $root flow final_timing.tcl]
if {[catch {exec {*}$make run RUN_SCRIPT=$timing_script RUN_LOG_NAME_STEM=7_final_timing >& $timing_log}]} {
    fail "the timing of 6_final.odb stopped, see $timing_log\n[log_tail $timing_log]"
}

if {[catch {
    set derates [flowreport::derates [file join $results 6_final.sdc]]
    if {[dict get $derates late] < 1.05 - 1e-9 || [dict get $derates early] > 0.95 + 1e-9} {
        error "the final SDC derates by [dict get $derates early] and [dict get $derates late], short of 5 %"
    }
    set outputs [flowreport::output_ports [file join $reports final_outputs.txt]]
    set figures {}
    foreach corner {slow fast} {
        lassign [flowreport::corner_slack \
            [file join $reports final_setup_$corner.rpt] \
            [file join $reports final_hold_$corner.rpt] $outputs] slack endpoints
        lappend figures slack_${corner}_ns $slack endpoints_$corner $endpoints
    }
} message]} {
    fail $message
}

# ROUTING CHECK
if {[catch {
    set markers [flowreport::drc_markers [file join $reports 5_route_drc.rpt]]
    set count [flowreport::metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
    if {$markers != $count} {
        error "the router counted $count violations and reported $markers"
    }
    lappend figures route_violations $count
} message]} {
    fail $message
}

foreach {name value} $figures {
    puts "$name = $value"
}

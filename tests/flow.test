source [project_path flow reports.tcl]

proc case_text {name} {
    read_bytes [case_path $name]
}

# The two path groups of flow_groups.rpt in the other order
proc swapped_groups {} {
    set text [case_text flow_groups.rpt]
    set split [string first "max_delay/setup group asynchronous" $text]
    scratch_file "[string range $text $split end][string range $text 0 $split-1]"
}

proc flow_bench {environment} {
    set command [list env -u SIGNOFF_DIR -u FLOW_HOME {*}$environment \
        [info nameofexecutable] [project_path benches flow.tcl]]
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

# TIMING REPORTS
test flow_endpoint_slacks {
    set slacks [flowreport::endpoint_slacks [case_path flow_setup.rpt]]
    check_equal [dict size $slacks] 3
    check_near [dict get $slacks seg8c] -0.947 1e-9
    check_near [dict get $slacks seg1] 11.4558 1e-9
    check_near [dict get $slacks pd_n] 11.6157 1e-9
}

test flow_endpoint_worst_of_groups {
    set slacks [flowreport::endpoint_slacks [case_path flow_groups.rpt]]
    check_equal [dict size $slacks] 1
    check_near [dict get $slacks seg1] 2.5 1e-9
}

test flow_endpoint_worst_of_groups_swapped {
    set slacks [flowreport::endpoint_slacks [swapped_groups]]
    check_equal [dict size $slacks] 1
    check_near [dict get $slacks seg1] 2.5 1e-9
}

test flow_no_paths {
    check_error {flowreport::endpoint_slacks [case_path flow_no_paths.rpt]} "*no timed path*"
}

test flow_empty_report {
    check_error {flowreport::endpoint_slacks [scratch_file ""]} "*no timed path*"
}

test flow_header_only {
    set text [case_text flow_setup.rpt]
    set header [string range $text 0 [string first "seg8c" $text]-1]
    check_error {flowreport::endpoint_slacks [scratch_file $header]} "*no timed path*"
}

test flow_garbled_row {
    check_error {flowreport::endpoint_slacks [case_path flow_garbled.rpt]} "*line 6 is not a timing row*"
}

test flow_violated_with_positive_slack {
    set text [string map {"11.4558 (MET)" "11.4558 (VIOLATED)"} [case_text flow_setup.rpt]]
    check_error {flowreport::endpoint_slacks [scratch_file $text]} "*marked VIOLATED*"
}

test flow_missing_report {
    check_error {flowreport::endpoint_slacks [case_path no_such_timing.rpt]} "*does not exist*"
}

# CORNER FIGURES
test flow_corner_setup_worst {
    set outputs [flowreport::output_ports [case_path flow_outputs.txt]]
    lassign [flowreport::corner_slack [case_path flow_setup.rpt] [case_path flow_hold.rpt] $outputs] slack endpoints
    check_near $slack -0.947 1e-9
    check_equal $endpoints 3
}

test flow_corner_hold_worst {
    set outputs [flowreport::output_ports [case_path flow_outputs.txt]]
    set setup [scratch_file [string map {"-0.9470 (VIOLATED)" "0.9470 (MET)"} [case_text flow_setup.rpt]]]
    lassign [flowreport::corner_slack $setup [case_path flow_hold.rpt] $outputs] slack endpoints
    check_near $slack 0.0512 1e-9
    check_equal $endpoints 3
}

test flow_corner_untimed_output {
    set hold [scratch_file [string map {"seg8c (output)" "seg9 (output)"} [case_text flow_hold.rpt]]]
    check_error {flowreport::corner_slack [case_path flow_setup.rpt] $hold {pd_n seg1 seg8c}} \
        "*seg8c has no timed hold path*"
}

test flow_corner_no_outputs {
    check_error {flowreport::corner_slack [case_path flow_setup.rpt] [case_path flow_hold.rpt] {}} \
        "*no output port*"
}

test flow_output_ports_garbled {
    check_error {flowreport::output_ports [scratch_file "pd_n\nseg1 (output)\n"]} "*not a port name*"
}

# DERATE
test flow_derates {
    set derates [flowreport::derates [case_path flow_final.sdc]]
    check_near [dict get $derates early] 0.95 1e-9
    check_near [dict get $derates late] 1.05 1e-9
}

test flow_derates_missing {
    set text [string map {"set_timing_derate -late 1.0500" ""} [case_text flow_final.sdc]]
    check_error {flowreport::derates [scratch_file $text]} "*no late derate*"
}

# ROUTING REPORTS
test flow_drc_markers {
    check_equal [flowreport::drc_markers [case_path flow_route_drc.rpt]] 2
}

test flow_drc_clean {
    check_equal [flowreport::drc_markers [scratch_file ""]] 0
}

test flow_drc_truncated {
    check_error {flowreport::drc_markers [case_path flow_route_drc_truncated.rpt]} "*marker 2 has no bbox*"
}

test flow_drc_garbled {
    set text [string map {"violation type: Short" "violation: Short"} [case_text flow_route_drc.rpt]]
    check_error {flowreport::drc_markers [scratch_file $text]} "*line 4 is not part of a marker*"
}

test flow_drc_missing {
    check_error {flowreport::drc_markers [case_path no_such_drc.rpt]} "*does not exist*"
}

test flow_metric {
    check_equal [flowreport::metric [case_path flow_route.json] detailedroute__route__drc_errors] 2
}

test flow_metric_missing_key {
    check_error {flowreport::metric [case_path flow_route.json] finish__timing__setup__ws} "*holds no*"
}

test flow_metric_garbled {
    set text [string range [case_text flow_route.json] 0 60]
    check_error {flowreport::metric [scratch_file $text] detailedroute__route__drc_errors} "*not valid JSON*"
}

# BENCH
test flow_bench_without_run_folder {
    lassign [flow_bench {}] status output
    check {$status != 0}
    check {![regexp -line {^\w+ = } $output]} "figures printed: $output"
    check {[string match "*SIGNOFF_DIR is not set*" $output]} "output \"$output\""
}

test flow_bench_without_flow {
    set folder [file join [file dirname [scratch_file ""]] flow_bench_[pid]]
    file mkdir $folder
    lappend ::testlib::temp_files $folder
    lassign [flow_bench [list SIGNOFF_DIR=$folder FLOW_HOME=[file join $folder nokit]]] status output
    check {$status != 0}
    check {![regexp -line {^\w+ = } $output]} "figures printed: $output"
    check {[string match "*no flow Makefile*" $output]} "output \"$output\""
}

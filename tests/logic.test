source [project_path benches logic.tcl]

set slip [read_bytes [case_path logic_tb_slip.log]]
set undriven [read_bytes [case_path logic_reset_undriven.log]]

# KNOWN OUTPUTS

test logic_summary_slip {
    set found [logic::summary $slip FAIL failures]
    check_equal [dict get $found count] 9
    check_equal [dict get $found checks] 607
    check_equal [lindex [dict get $found lines] 0] "code 16, pd 0: seg8b is 0, expected 1"
    check_equal [llength [lsearch -all [dict get $found lines] "*: seg8b is 0, expected 1"]] 8
}

test logic_summary_undriven {
    set found [logic::summary $undriven UNKNOWN unknown_outputs]
    check_equal [dict get $found count] 33
    check_equal [dict get $found checks] 231
    check_equal [lindex [dict get $found lines] 0] "pd 1, trim xxxxx: pd_n is z"
}

test logic_summary_clean {
    set found [logic::summary "failures = 0\nchecks = 607\n" FAIL failures]
    check_equal [dict get $found count] 0
    check_equal [dict get $found lines] {}
}

# MISSING OR GARBLED SUMMARY

test logic_summary_missing {
    check_error {logic::summary [string map {"checks = 607" ""} $slip] FAIL failures} "*no \"checks = \" line*"
    check_error {logic::summary "" UNKNOWN unknown_outputs} "*no \"unknown_outputs = \" line*"
}

test logic_summary_garbled {
    check_error {logic::summary [string map {"failures = 9" "failures = 9.0"} $slip] FAIL failures} "*not a count*"
    check_error {logic::summary [string map {"failures = 9" "failures = "} $slip] FAIL failures} "*not a count*"
    check_error {logic::summary "$slip\nfailures = 0\n" FAIL failures} "*printed twice*"
    check_error {logic::summary "failures = 0\nchecks = 0\n" FAIL failures} "*made no checks*"
}

# A run cut short after its summary lines lost the FAIL lines.
test logic_summary_lines_lost {
    set lines [split $slip "\n"]
    set cut [join [lrange $lines 3 end] "\n"]
    check_error {logic::summary $cut FAIL failures} "*failures = 9, but 7 FAIL lines*"
}

test logic_bench_needs_run_folder {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set status [catch {exec [info nameofexecutable] [project_path benches logic.tcl] 2>@1} output]
    array set ::env $saved
    check {$status != 0}
    check {[string match "*SIGNOFF_DIR is not set*" $output]} "error \"$output\""
}

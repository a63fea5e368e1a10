source [project_path tcl limits.tcl]

set check_op_table [case_path check_op_trim_table.txt]
set check_op_limits [case_path check_op_limits.toml]

proc scratch_folder {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base check_op_[pid]_[clock microseconds]]
    file mkdir $folder
    lappend ::testlib::temp_files $folder
    return $folder
}

# Runs check_op on a run.log holding log_text (none when log_text is "-"),
# with the SIGNOFF_ variables of settings. Returns {status stdout stderr}.
proc check_op {settings log_text args} {
    set folder [scratch_folder]
    if {$log_text ne "-"} {
        set channel [open [file join $folder run.log] w]
        puts -nonewline $channel $log_text
        close $channel
    }
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set ::env(SIGNOFF_DIR) $folder
    dict for {name value} $settings {
        set ::env(SIGNOFF_$name) $value
    }
    set status [catch {
        exec [info nameofexecutable] [project_path benches check_op.tcl] \
                -table $::check_op_table -limits $::check_op_limits {*}$args 2> [file join $folder stderr]
    } output]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    set errors [read_bytes [file join $folder stderr]]
    return [list $status $output $errors]
}

proc printed_value {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        fail "no $name line in \"$output\""
    }
    return $value
}

# ff_hot code 31 is 0.574 V in the case table. At 85 C and 1.08 V the window is
# 58 * 150e-6 * 0.574 + 0.24 * 4e-3 + 0.022 = 27.954 mV, or 4.8700 %.
set ff_low_supply {CORNER ff_hot TEMP 85 VDD 1.08 TRIM_CODE 31}

# TRIM CODE

# Code 0 at tt is 0.496 V. Read as the mid code, the point would be 11 % off.
test check_op_code_as_real {
    lassign [check_op {CORNER tt TEMP 27 VDD 1.2 TRIM_CODE 0.0} "vref_op_v = 0.496\n"] status output errors
    check_equal $status 0
    check_near [printed_value $output op_table_error_pct] 0.0 1e-9
    check_near [printed_value $output op_window_pct] [expr {0.022 / 0.496 * 100}] 1e-6
}

test check_op_code_default {
    lassign [check_op {CORNER tt TEMP 27 VDD 1.2} "vref_op_v = 0.56\n"] status output
    check_equal $status 0
    check_near [printed_value $output op_table_error_pct] 0.0 1e-9
}

test check_op_code_not_whole {
    lassign [check_op {CORNER tt TEMP 27 VDD 1.2 TRIM_CODE 16.5} "vref_op_v = 0.56\n"] status output errors
    check {$status != 0}
    check {[string match "*16.5 is not a whole number*" $errors]} "error \"$errors\""
    lassign [check_op {CORNER tt TEMP 27 VDD 1.2 TRIM_CODE sixteen} "vref_op_v = 0.56\n"] status output errors
    check {$status != 0}
    check {[string match "*not a number*" $errors]} "error \"$errors\""
    lassign [check_op {CORNER tt TEMP 27 VDD 1.2 TRIM_CODE 32.0} "vref_op_v = 0.56\n"] status output errors
    check {$status != 0}
    check {[string match "*not an integer from 0 to 31*" $errors]} "error \"$errors\""
}

# WINDOW

test check_op_window_inside {
    lassign [check_op $ff_low_supply "vref_op_v = 0.6019\n"] status output errors
    check_equal $status 0
    check_near [printed_value $output op_window_pct] 4.8700 1e-3
    check_near [printed_value $output op_table_error_pct] [expr {0.0279 / 0.574 * 100}] 1e-6
}

test check_op_window_outside {
    lassign [check_op $ff_low_supply "vref_op_v = 0.6020\n"] status output errors
    check {$status != 0}
    check {[string match "*outside the 4.87 % window*" $errors]} "error \"$errors\""
    lassign [check_op $ff_low_supply "vref_op_v = 0.5460\n"] status
    check {$status != 0}
}

# At the corner's own temperature and supply only the mismatch allowance is
# left, 22 mV of 0.574 V.
test check_op_window_at_corner {
    lassign [check_op {CORNER ff_hot TEMP 27 VDD 1.32 TRIM_CODE 31} "vref_op_v = 0.5959\n"] status output
    check_equal $status 0
    check_near [printed_value $output op_window_pct] [expr {0.022 / 0.574 * 100}] 1e-6
    lassign [check_op {CORNER ff_hot TEMP 27 VDD 1.32 TRIM_CODE 31} "vref_op_v = 0.5961\n"] status
    check {$status != 0}
}

# LOG AND SETTINGS

test check_op_missing_log {
    lassign [check_op {CORNER tt TEMP 27 VDD 1.2} -] status output errors
    check {$status != 0}
    check {[string match "*run.log does not exist*" $errors]} "error \"$errors\""
}

test check_op_operating_point_lines {
    lassign [check_op {CORNER tt TEMP 27 VDD 1.2} "no figure here\n"] status output errors
    check {$status != 0}
    check {[string match "*0 vref_op_v lines*" $errors]} "error \"$errors\""
    lassign [check_op {CORNER tt TEMP 27 VDD 1.2} "vref_op_v = 0.56\nvref_op_v = 0.56\n"] status output errors
    check {$status != 0}
    check {[string match "*2 vref_op_v lines*" $errors]} "error \"$errors\""
    lassign [check_op {CORNER tt TEMP 27 VDD 1.2} "vref_op_v = 5.6e-01x\n"] status output errors
    check {$status != 0}
    check {[string match "*not a number*" $errors]} "error \"$errors\""
}

test check_op_missing_setting {
    lassign [check_op {CORNER tt VDD 1.2} "vref_op_v = 0.56\n"] status output errors
    check {$status != 0}
    check {[string match "*SIGNOFF_TEMP is not set*" $errors]} "error \"$errors\""
}

test check_op_corner_without_supply {
    set limits [scratch_file "\[\[corner\]\]\nname = \"ff_hot\"\nvdd = 1.32\n"]
    lassign [check_op {CORNER tt TEMP 27 VDD 1.2} "vref_op_v = 0.56\n" -limits $limits] status output errors
    check {$status != 0}
    check {[string match "*no supply for corner tt*" $errors]} "error \"$errors\""
}

test check_op_missing_table {
    lassign [check_op {CORNER tt TEMP 27 VDD 1.2} "vref_op_v = 0.56\n" -table [case_path no_such_table.txt]] status output errors
    check {$status != 0}
    check {[string match "*does not exist*" $errors]} "error \"$errors\""
}

# START-UP DETECTOR

# Released means below 10 % of the 1.2 V supply, 0.12 V.
test check_op_drive_released {
    lassign [check_op {CORNER tt TEMP 27 VDD 1.2} "vref_op_v = 0.56\ndrive_v = 0.119\n"] status output errors
    check_equal $status 0
    check_equal $errors ""
}

test check_op_drive_held {
    lassign [check_op {CORNER tt TEMP 27 VDD 1.2} "vref_op_v = 0.56\ndrive_v = 0.121\n"] status output errors
    check {$status != 0}
    check {[string match "*drive not released*0.121*0.120 V*" $errors]} "error \"$errors\""
}

test check_op_drive_absent {
    lassign [check_op {CORNER tt TEMP 27 VDD 1.2} "vref_op_v = 0.56\n"] status output errors
    check_equal $status 0
    check {![string match -nocase "*drive*" $output$errors]} "says nothing of the drive"
}

test check_op_drive_garbled {
    lassign [check_op {CORNER tt TEMP 27 VDD 1.2} "vref_op_v = 0.56\ndrive_v = 1.0e-02 at= 6.0e-05\n"] status output errors
    check {$status != 0}
    lassign [check_op {CORNER tt TEMP 27 VDD 1.2} "vref_op_v = 0.56\ndrive_v = 0.01\ndrive_v = 0.01\n"] status output errors
    check {$status != 0}
    check {[string match "*2 drive_v lines*" $errors]} "error \"$errors\""
}

# CORNERS OF A LIMITS FILE

test limits_read_corners {
    set corners [limits::read_corners [case_path check_op_limits.toml]]
    check_equal [lmap corner $corners {dict get $corner name}] {tt ff_hot}
    check_equal [dict get [lindex $corners 1] vdd] 1.32
    check_equal [dict get [lindex $corners 1] res] bcs
    check {![dict exists [lindex $corners 1] figure]} "the spec table is not part of a corner"
}

test limits_read_corners_errors {
    check_error {limits::read_corners [case_path no_such_limits.toml]} "*does not exist*"
    check_error {limits::read_corners [scratch_file "kind = \"models\"\n"]} "*no \\\[\\\[corner\\\]\\\] table*"
}

source [project_path tools datasheet.tcl]

# Returns a new scratch folder. The runner removes it.
proc scratch_dir {} {
    set channel [file tempfile path]
    close $channel
    file delete $path
    file mkdir $path
    lappend ::testlib::temp_files $path
    return $path
}

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A trim run folder as benches/trim.tcl leaves it: the code, and a parabola
# over -20 to 85 C peaking at 30 C, 1 mV below its peak at both ends.
proc trim_folder {{code 17} {edit {}}} {
    set dir [scratch_dir]
    write_file [file join $dir command.log] "vref_mid_v = 0.5573\ncode = $code\ntarget_v = 0.5604\nvref_v = 0.5595\nerror_pct = -0.16\ntc_ppm = 35.3\n"
    set lines [list "POINT 16 27 0.5573 0.2763" "POINT 0 27 0.5236 0.2722" "POINT 31 27 0.5962 0.2805" "POINT $code 27 0.5595 0.2765"]
    for {set celsius -20} {$celsius <= 85} {incr celsius 5} {
        set vref [expr {0.56 - 1e-3 * (($celsius - 30) / 55.0) ** 2}]
        lappend lines "POINT $code $celsius $vref 0.28"
    }
    set text "[join $lines \n]\n"
    foreach {from to} $edit {
        set text [string map [list $from $to] $text]
    }
    write_file [file join $dir trimmed sweep.log] $text
    return $dir
}

# TRIM RUNS
test datasheet_trim_run_sweep {
    set run [datasheet::trim_run [trim_folder]]
    check_equal [dict get $run code] 17
    check_equal [llength [dict get $run temps]] 22
    check_near [lindex [dict get $run temps] 0] -20 0
    check_near [lindex [dict get $run temps] end] 85 0
    check_near [lindex [dict get $run values] 10] 0.56 1e-12
    check_near [lindex [dict get $run values] 0] [expr {0.56 - 1e-3 * (50 / 55.0) ** 2}] 1e-12
    check_near [dict get $run tc_ppm] 35.3 0
}

test datasheet_trim_run_garbled_point {
    check_error {datasheet::trim_run [trim_folder 17 {"POINT 17 40 " "POINT 17 40 0.5x"}]} "*not a number*"
}

test datasheet_trim_run_short_line {
    check_error {datasheet::trim_run [trim_folder 17 {"POINT 17 40 " "POINT 17 "}]} "*unreadable line*"
}

test datasheet_trim_run_missing_sweep {
    set dir [trim_folder]
    file delete [file join $dir trimmed sweep.log]
    check_error {datasheet::trim_run $dir} "*does not exist*"
}

test datasheet_trim_run_missing_figure {
    set dir [trim_folder]
    write_file [file join $dir command.log] "code = 17\nvref_v = 0.5595\n"
    check_error {datasheet::trim_run $dir} "*prints no target_v*"
}

test datasheet_trim_run_other_code {
    check_error {datasheet::trim_run [trim_folder 17 {"POINT 17 60 " "POINT 18 60 "}]} "*code 18*chose code 17*"
}

test datasheet_trim_run_short_range {
    check_error {datasheet::trim_run [trim_folder 17 {"POINT 17 85 " "POINT 17 86 "}]} "*not -20.0 to 85.0*"
}

# ROUGH SWEEPS
# 0 1 2 1 2 1 0 turns three times; the parabola turns once.
test datasheet_rough_runs_both_orders {
    set smooth [dict create values {0 1 2 3 2 1 0}]
    set rough [dict create values {0 1 2 1 2 1 0}]
    check_equal [datasheet::rough_runs [list $smooth $rough]] {{1 3}}
    check_equal [datasheet::rough_runs [list $rough $smooth]] {{0 3}}
    check_equal [datasheet::rough_runs [list $smooth]] {}
}

test datasheet_rough_runs_flat_steps {
    check_equal [datasheet::rough_runs [list [dict create values {1 1 2 2 1 1}]]] {}
}

# SPREAD
test datasheet_spread_both_orders {
    set entries {{5 "tt trim_code=0"} {9 "ss_cold trim_code=31"} {2 "ff_hot trim_code=0"}}
    check_equal [datasheet::spread_cells $entries 1 3] {{2 (ff_hot)} 5 {9 (ss_cold)}}
    check_equal [datasheet::spread_cells [lreverse $entries] 1 3] {{2 (ff_hot)} 5 {9 (ss_cold)}}
}

test datasheet_spread_signed {
    set entries {{-0.5 "tt temp=27 sample 1"} {0.25 "ff_hot temp=27 sample 2"} {-0.75 "ss_cold temp=27 sample 3"}}
    check_equal [datasheet::spread_cells $entries 1 2] {{-0.75 (ss_cold)} {} {0.25 (ff_hot)}}
}

test datasheet_spread_scale {
    set entries {{0.004 "tt temp=27, sigma of 40 samples"} {0.008 "ss_cold temp=27, sigma of 40 samples"}}
    check_equal [datasheet::spread_cells $entries 1000 3] {{4 (tt)} 4 {8 (ss_cold)}}
}

test datasheet_spread_typical_span {
    set entries {{61.1 "tt trim_code=0"} {66.2 "tt trim_code=31"} {58.2 "ff_hot trim_code=0"}}
    check_equal [lindex [datasheet::spread_cells $entries 1 3] 1] "61.1 to 66.2"
}

test datasheet_spread_garbled {
    check_error {datasheet::spread_cells {{5x "tt"}} 1 3} "*not a number*"
}

test datasheet_conditions {
    set entries {{1 "ss_cold ramp=0.001 temp=85 trim_code=31"} {1 "tt ramp=1e-06 temp=-20 trim_code=0"}}
    check_equal [datasheet::conditions $entries] "tt, ss_cold; ramp (s) 1e-06, 0.001; temp (C) -20, 85; code 0, 31"
    check_equal [datasheet::conditions {{1 "tt temp=27 sample 40"} {1 "ff_hot temp=27 sample 3"}}] "tt, ff_hot; 40 mismatch samples a corner"
    check_equal [datasheet::conditions {{1 "ff_hot temp=27 sample 3"} {1 "tt temp=27 sample 40"}}] "tt, ff_hot; 40 mismatch samples a corner"
    check_equal [datasheet::conditions {{1 "ss_cold temp=27, sigma of 40 samples"}}] "ss_cold; 40 mismatch samples a corner"
}

# NETLISTS
test datasheet_netlist_kind {
    set dir [scratch_dir]
    write_file [file join $dir cells.spice] "* The cells of bench wake\n* vref_core, extracted by Magic\n.subckt vref_core a\n.ends\n* vref_ota, extracted by Magic\n* vref_ctrl\n* vref_startup, extracted by Magic\n* vref_pdsw, extracted by Magic\n"
    check_equal [datasheet::netlist_kind $dir] "extracted analog blocks"
    write_file [file join $dir cells.spice] "* vref_core, extracted by Magic\n* vref_ota, extracted by Magic\n* vref_ctrl\n* vref_startup\n* vref_pdsw\n"
    check_equal [datasheet::netlist_kind $dir] "extracted vref_core, vref_ota, the rest schematic"
    write_file [file join $dir cells.spice] "* vref_core\n* vref_ota\n"
    check_equal [datasheet::netlist_kind $dir] schematic
    write_file [file join $dir cells.spice] "* vref_core, extracted by Magic\n* vref_ota\n"
    check_equal [datasheet::netlist_kind $dir] "extracted vref_core, the rest schematic"
}

test datasheet_netlist_kind_garbled {
    set dir [scratch_dir]
    write_file [file join $dir cells.spice] ".subckt x a\n.ends\n"
    check_error {datasheet::netlist_kind $dir} "*names no vref cell*"
    file delete [file join $dir cells.spice]
    check_error {datasheet::netlist_kind $dir} "*does not exist*"
}

# VALUES AND LOGS
test datasheet_read_values {
    set path [scratch_file "row,where,value,unit,netlist\nwake,tt trim_code=0,5.14,us,schematic\nvref_mid_sigma,\"ss_cold temp=27, sigma of 40 samples\",0.0054,V,schematic\n"]
    set rows [datasheet::read_values $path]
    check_equal [llength $rows] 2
    check_equal [dict get [lindex $rows 1] where] "ss_cold temp=27, sigma of 40 samples"
    check_near [dict get [lindex $rows 1] value] 0.0054 0
}

test datasheet_read_values_garbled {
    check_error {datasheet::read_values [scratch_file "row,where,value\nwake,tt,5\n"]} "*header*"
    check_error {datasheet::read_values [scratch_file "row,where,value,unit,netlist\nwake,tt,5x,us,schematic\n"]} "*not a number*"
    check_error {datasheet::read_values [scratch_file "row,where,value,unit,netlist\nwake,tt,5,us\n"]} "*4 fields*"
    check_error {datasheet::read_values [scratch_file ""]} "*empty*"
}

test datasheet_printed {
    set text "psrr_1khz_db        =  5.655942e+01\npsrr_1khz_db = 56.5594\n"
    check_near [datasheet::printed $text psrr_1khz_db log] 56.5594 0
    check_error {datasheet::printed $text psrr_1hz_db log} "*prints no psrr_1hz_db*"
    check_error {datasheet::printed "pm_deg = \n" pm_deg log} "*not a number*"
}

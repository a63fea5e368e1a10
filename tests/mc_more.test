source [project_path tools mc_more.tcl]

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

# A trim run folder as signoff leaves it, with the bench's log.
proc sample_dir {run corner seed log {seconds 7}} {
    set dir [file join $run spec trim ${corner}_temp_27_sample_$seed]
    write_file [file join $dir header.spice] "* $corner temp=27 sample $seed\n.temp 27\n"
    write_file [file join $dir command.log.cmd] "cd /work/main && bash -e -o pipefail -c 'tclsh benches/trim.tcl'\n"
    write_file [file join $dir command.log] $log
    file mtime [file join $dir command.log.cmd] 1800000000
    file mtime [file join $dir command.log] [expr {1800000000 + $seconds}]
    return $dir
}

proc good_log {} {
    return "vref_mid_v = 0.557766\ncode = 17\ntarget_v = 0.5607443389830508\nvref_v = 0.560051\ncore_v = 0.276046\nerror_pct = -0.12364618505257034\nrange_margin_pct = 6.565320139248336\ntc_ppm = 29.41423507616767\nt_inflect_c = 32.41357434120141\n"
}

# ONE SAMPLE

test sample_reads_every_figure {
    set dir [sample_dir [scratch_dir] tt 10001 [good_log]]
    set result [mcmore::read_sample $dir]
    check_equal [dict get $result status] ok
    check_equal [dict get $result seconds] 7
    check_equal [dict get $result transient_ops] 0
    check_equal [dict get $result outward_runs] 0
    check_equal [dict get $result figures code] 17
    check_equal [dict get $result figures tc_ppm] 29.41423507616767
    check_equal [dict get $result figures vref_mid_v] 0.557766
    check_equal [dict size [dict get $result figures]] 9
}

test sample_failed_by_the_bench {
    set log "vref_mid_v = 0.599351\ncode = 10\ntarget_v = 0.5861289062087186\ntrim: ngspice exited with status 1 on trimmed/sweep.sp, see trimmed/sweep.log\n"
    set result [mcmore::read_sample [sample_dir [scratch_dir] ss_cold 10033 $log 11]]
    check_equal [dict get $result status] failed
    check_equal [dict get $result message] "ngspice exited with status 1 on trimmed/sweep.sp, see trimmed/sweep.log"
    check_equal [dict get $result seconds] 11
}

test sample_missing_a_figure {
    set log [string map {"tc_ppm = 29.41423507616767\n" ""} [good_log]]
    set result [mcmore::read_sample [sample_dir [scratch_dir] tt 10002 $log]]
    check_equal [dict get $result status] failed
    check_equal [dict get $result message] "the bench printed no tc_ppm"
}

test sample_with_a_garbled_figure {
    set log [string map {"vref_v = 0.560051" "vref_v = 0.5600x1"} [good_log]]
    set result [mcmore::read_sample [sample_dir [scratch_dir] tt 10003 $log]]
    check_equal [dict get $result status] failed
    check [string match "vref_v = 0.5600x1 is not a number" [dict get $result message]] [dict get $result message]
}

test sample_without_a_log {
    set dir [sample_dir [scratch_dir] tt 10004 [good_log]]
    file delete [file join $dir command.log]
    set result [mcmore::read_sample $dir]
    check_equal [dict get $result status] failed
    check [string match "no command.log in *" [dict get $result message]] [dict get $result message]
}

test sample_counts_transient_operating_points_and_outward_runs {
    set dir [sample_dir [scratch_dir] ss_cold 10033 [good_log]]
    write_file [file join $dir read_mid sweep.err] "Note: Starting source stepping\nNote: Source stepping completed\n"
    write_file [file join $dir trimmed sweep.err] "Warning: source stepping failed\nNote: Transient op started\nNote: Ramptime enabled\n"
    write_file [file join $dir trimmed sweep_outward.err] "Note: Transient op started\nNote: Transient op started\n"
    write_file [file join $dir trimmed sweep_outward.log] "POINT 10 27 0.586552 0.328021\n"
    set result [mcmore::read_sample $dir]
    check_equal [dict get $result transient_ops] 3
    check_equal [dict get $result outward_runs] 1
}

# RUN FOLDERS

test folders_by_the_corner_in_the_header {
    set run [scratch_dir]
    sample_dir $run tt 10001 [good_log]
    sample_dir $run tt 10002 [good_log]
    sample_dir $run tt_wcs 10001 [good_log]
    check_equal [lsort [dict keys [mcmore::sample_folders $run tt]]] {10001 10002}
    check_equal [dict keys [mcmore::sample_folders $run tt_wcs]] {10001}
    check_equal [mcmore::sample_folders $run ff_hot] {}
}

test collect_records_missing_samples {
    set run [scratch_dir]
    sample_dir $run tt 10002 [good_log]
    sample_dir $run tt 10001 [good_log]
    set rows [mcmore::collect $run {tt ff_hot} 3]
    check_equal [lmap row $rows {lrange $row 0 1}] {{tt 10001} {tt 10002} {tt -} {ff_hot -}}
    check_equal [dict get [lindex $rows 2 2] message] "1 of 3 samples have no run folder"
    check_equal [dict get [lindex $rows 3 2] message] "3 of 3 samples have no run folder"
}

test collect_refuses_the_sign_off_seeds {
    set run [scratch_dir]
    sample_dir $run tt 40 [good_log]
    check_error {mcmore::collect $run tt 1} "*sample 40 at tt is one of the sign-off's own seeds 1 to 40*"
}

# FIGURES FILE

test figures_file_lists_every_sample_and_the_failures {
    set run [scratch_dir]
    sample_dir $run tt 10001 [good_log]
    sample_dir $run tt 10002 "trim: the second run read 0.5 V at code 16\n" 3
    set path [file join [scratch_dir] figures.txt]
    set failed [mcmore::write_figures $path [mcmore::collect $run tt 2] {{# heading}}]
    check_equal $failed 1
    set lines [split [string trimright [read_bytes $path] \n] \n]
    check_equal [lindex $lines 0] "# heading"
    check_equal [lindex $lines 1] "corner seed status seconds transient_ops outward_runs vref_mid_v code target_v vref_v core_v error_pct range_margin_pct tc_ppm t_inflect_c"
    check_equal [lindex $lines 2] "tt 10001 ok 7 0 0 0.557766 17 0.5607443389830508 0.560051 0.276046 -0.12364618505257034 6.565320139248336 29.41423507616767 32.41357434120141"
    check_equal [lindex $lines 3] "tt 10002 failed 3 0 0 - - - - - - - - -"
    check_equal [lrange $lines 4 end] {{# FAILED} {# tt 10002: the second run read 0.5 V at code 16}}
}

test arguments_refused {
    check_error {mcmore::main {-draw 0 tt}} "*-draw 0 is not a whole number from 1 up*"
    check_error {mcmore::main {-samples x tt}} "*-samples x is not a whole number*"
    check_error {mcmore::main {-draw 1}} "*no corner given*"
    check_error {mcmore::main {-seeds 3 tt}} "*unknown option or missing value: -seeds*"
}

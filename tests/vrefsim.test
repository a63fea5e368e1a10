source [project_path tcl vrefsim.tcl]

# OPERATING POINTS FROM NGSPICE OUTPUT

test points_read {
    set output "Circuit: x\nPOINT 9 -20 0.504827 0.28\nnoise\nPOINT 9 85 0.507751 0.27\n"
    set points [vrefsim::parse_points $output "" deck.sp deck.log 0 2]
    check_equal $points {{9 -20 0.504827 0.28} {9 85 0.507751 0.27}}
}

test points_split_by_a_note {
    # A note on stderr once landed inside a printed line.
    set output "POINT 9 -15 0.504462 0.28\nPOINTNote: Starting dynamic gmin stepping\n"
    check_error {vrefsim::parse_points $output "" deck.sp deck.log 0 2} "*gave 1 operating points of 2*"
}

test points_unreadable {
    set output "POINT 9 -15 nan 0.28\n"
    check_error {vrefsim::parse_points $output "" deck.sp deck.log 0 1} "*unreadable operating point*"
}

test points_tap_missing {
    check_error {vrefsim::parse_points "POINT 9 -15 0.504462\n" "" deck.sp deck.log 0 1} "*unreadable operating point*"
}

test points_error_on_stderr {
    set output "POINT 9 -15 0.504462 0.28\n"
    check_error {vrefsim::parse_points $output "Error: no such vector\n" deck.sp deck.log 0 1} "*no such vector*"
}

test points_nonzero_exit {
    check_error {vrefsim::parse_points "POINT 9 -15 0.5 0.28\n" "" deck.sp deck.log 1 1} "*status 1*"
}

test trim_bits_both_ends {
    check_equal [vrefsim::bits 0] {0 0 0 0 0}
    check_equal [vrefsim::bits 19] {1 1 0 0 1}
    check_error {vrefsim::bits 32} "*not an integer from 0 to 31*"
}

# TEMPERATURE RUNS

test runs_split_by_code_and_step {
    set points {{16 27} {0 27} {18 27} {18 -20} {18 -15} {18 -10} {18 0} {5 -20} {5 -15}}
    check_equal [vrefsim::temperature_runs $points] \
        {{16 27} {0 27} {18 27} {18 {-20 -15 -10}} {18 0} {5 {-20 -15}}}
}

test runs_deck_sweeps_even_run {
    set path [scratch_file ""]
    lappend ::testlib::temp_files [vrefsim::fallback_deck $path]
    vrefsim::sweep_deck $path header.spice cells.spice {{18 27} {18 -20} {18 -15} {18 -10}} 1.2
    set text [read_bytes $path]
    check [string match "*option temp=27\nop\n*dc temp -20 -10 5\n*v(vref)\\\[2\\\]*POINT 18 -10 *" $text] \
        "no DC sweep for the even run in:\n$text"
}

test outward_sweeps_from_the_point_nearest_27 {
    set temperatures {}
    for {set celsius -20} {$celsius <= 85} {incr celsius 5} {
        lappend temperatures $celsius
    }
    check_equal [vrefsim::outward_sweeps $temperatures] {{9 0} {9 21}}
    check_equal [vrefsim::outward_sweeps {20 25 30 35}] {{1 0} {1 3}}
    check_equal [vrefsim::outward_sweeps {22 29 36}] {{1 0} {1 2}}
    check_equal [vrefsim::outward_sweeps {-20 -10 0}] {{2 0}}
    check_equal [vrefsim::outward_sweeps {30 40 50}] {{0 2}}
}

# SWEEP DECKS
# Reads a written deck as ngspice would: the temperature that each point
# variable holds, from the sweep and index it was taken at, and the printed
# points in order, as {code temperature variable}.
proc read_sweeps {path} {
    set held {}
    set printed {}
    set start ""
    foreach line [split [read_bytes $path] \n] {
        if {[regexp {^dc temp (\S+) (\S+) (\S+)$} $line -> start stop step]} {
            continue
        }
        if {[regexp {^let (point\d+)_vref = v\(vref\)\[(\d+)\]$} $line -> name index]} {
            dict set held $name [expr {$start + $index * $step}]
        }
        if {[regexp {^echo "POINT (\S+) (\S+) \$(point\d+)_vref \$(point\d+)_tap"$} $line -> code celsius name tap]} {
            check_equal $tap $name
            lappend printed [list $code $celsius $name]
        }
    }
    return [list $held $printed]
}

proc sweep_points {} {
    list {18 27} {18 20} {18 25} {18 30} {18 35}
}

test sweep_decks_print_each_point_from_its_sweep_index {
    set path [scratch_file ""]
    vrefsim::sweep_deck $path header.spice cells.spice [sweep_points] 1.2
    set fallback [vrefsim::fallback_deck $path]
    lappend ::testlib::temp_files $fallback
    foreach deck [list $path $fallback] sweeps [list {{20 35 5}} {{25 20 -5} {25 35 5}}] {
        set text [read_bytes $deck]
        check_equal [lmap {- a b c} [regexp -all -inline -line {^dc temp (\S+) (\S+) (\S+)$} $text] {list $a $b $c}] $sweeps
        lassign [read_sweeps $deck] held printed
        check_equal [lmap point $printed {lindex $point 1}] {20 25 30 35}
        foreach point $printed {
            lassign $point code celsius name
            check_equal $code 18
            check_near [dict get $held $name] $celsius 1e-9
        }
    }
}

test sweep_decks_stop_on_a_short_sweep {
    set path [scratch_file ""]
    vrefsim::sweep_deck $path header.spice cells.spice [sweep_points] 1.2
    set fallback [vrefsim::fallback_deck $path]
    lappend ::testlib::temp_files $fallback
    check [string match "*\ndc temp 20 35 5\nif length(v(vref)) < 4\n*quit 1\nend\n*" [read_bytes $path]] \
        "no length check after the sweep"
    check [string match "*\ndc temp 25 20 -5\nif length(v(vref)) < 2\n*\ndc temp 25 35 5\nif length(v(vref)) < 3\n*" \
        [read_bytes $fallback]] "no length check after the outward sweeps"
}

test sweep_decks_fall_back_to_a_ramped_transient {
    set path [scratch_file ""]
    vrefsim::sweep_deck $path header.spice cells.spice {{16 27} {18 27}} 1.2
    set text [read_bytes $path]
    check [regexp {\n\.option gminsteps=0 klu\n\.control\nset num_threads=1\noptran 0 0 1 100n 100u 20u\n} $text] \
        "no transient fallback ahead of the first analysis in:\n$text"
    check {[string first optran $text] < [string first "\nop\n" $text]}
}

test sweep_decks_without_a_sweep_have_no_fallback {
    set path [scratch_file ""]
    set fallback [vrefsim::fallback_deck $path]
    lappend ::testlib::temp_files $fallback
    vrefsim::sweep_deck $path header.spice cells.spice [sweep_points] 1.2
    check {[file isfile $fallback]} "no fallback deck beside a deck with a sweep"
    vrefsim::sweep_deck $path header.spice cells.spice {{16 27} {0 27} {31 27}} 1.2
    check {![file isfile $fallback]} "a fallback deck left beside a deck without a sweep"
}

# RUNNING WITH A FALLBACK
# ngspice is replaced by canned outcomes, {output errors status} by deck name.
proc with_outcomes {outcomes script} {
    set ::pool_calls {}
    set ::notes {}
    rename vrefsim::run_pool real_run_pool
    rename vrefsim::note real_note
    proc vrefsim::run_pool {decks jobs} {
        lappend ::pool_calls [lmap deck $decks {file tail $deck}]
        lmap deck $decks {dict get $::canned [file tail $deck]}
    }
    proc vrefsim::note {message} {
        lappend ::notes $message
    }
    set ::canned $outcomes
    catch {uplevel 1 $script} result options
    rename vrefsim::run_pool {}
    rename vrefsim::note {}
    rename real_run_pool vrefsim::run_pool
    rename real_note vrefsim::note
    return -options $options $result
}

proc fallback_folder {} {
    set channel [file tempfile folder]
    close $channel
    file delete $folder
    file mkdir $folder
    lappend ::testlib::temp_files $folder
    foreach name {a_outward.sp b_outward.sp} {
        close [open [file join $folder $name] w]
    }
    return $folder
}

test run_takes_the_fallback_where_the_deck_fails {
    set folder [fallback_folder]
    set good "POINT 9 -20 0.504827 0.28\nPOINT 9 85 0.507751 0.27\n"
    set outcomes [dict create a.sp [list $good "" 0] b.sp [list "POINT 9 -20 0.5 0.28\n" "" 1] \
        b_outward.sp [list "POINT 9 -20 0.504 0.29\nPOINT 9 85 0.508 0.26\n" "" 0]]
    set results [with_outcomes $outcomes {
        vrefsim::run_decks [list [file join $folder a.sp] [file join $folder b.sp]] {2 2} 2
    }]
    check_equal $results {{{9 -20 0.504827 0.28} {9 85 0.507751 0.27}} {{9 -20 0.504 0.29} {9 85 0.508 0.26}}}
    check_equal $::pool_calls {{a.sp b.sp} b_outward.sp}
    check [string match "*b.sp failed, its fallback b_outward.sp converged" [lindex $::notes 0]] "note: $::notes"
}

test run_without_a_failure_runs_no_fallback {
    set folder [fallback_folder]
    set good "POINT 9 27 0.5 0.28\n"
    with_outcomes [dict create a.sp [list $good "" 0] b.sp [list $good "" 0]] {
        vrefsim::run_decks [list [file join $folder a.sp] [file join $folder b.sp]] {1 1} 2
    }
    check_equal $::pool_calls {{a.sp b.sp}}
    check_equal $::notes {}
}

test run_fails_where_the_fallback_fails_too {
    set folder [fallback_folder]
    set outcomes [dict create a.sp [list "" "Error: no such vector\n" 0] a_outward.sp [list "POINT 9 27 0.5 0.28\n" "" 0]]
    check_error {with_outcomes $outcomes {
        vrefsim::run_decks [list [file join $folder a.sp]] {2} 1
    }} "*no such vector*fallback*failed too*gave 1 operating points of 2*"
}

test run_fails_where_there_is_no_fallback {
    set folder [fallback_folder]
    file delete [file join $folder a_outward.sp]
    set outcomes [dict create a.sp [list "POINT 9 27 0.5 0.28\n" "" 139]]
    check_error {with_outcomes $outcomes {
        vrefsim::run_decks [list [file join $folder a.sp]] {1} 1
    }} "ngspice exited with status 139 on *a.sp, see *a.log"
    check_equal $::pool_calls {a.sp}
}

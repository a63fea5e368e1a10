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
    vrefsim::sweep_deck $path header.spice cells.spice {{18 27} {18 -20} {18 -15} {18 -10}} 1.2
    set text [read_bytes $path]
    check [string match "*option temp=27\nop\n*dc temp -20 -10 5\n*v(vref)\\\[2\\\]*POINT 18 -10 *" $text] \
        "no DC sweep for the even run in:\n$text"
}

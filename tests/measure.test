source [project_path tcl measure.tcl]

# BOX TC

# V = 0.55 - 1e-6 (T-30)^2 sampled every 5 C over -20..85 C (22 points).
# Vmax = 0.55 at 30 C, Vmin = 0.55 - 1e-6 * 55^2 = 0.546975 at 85 C.
# mean (T-30)^2 = 25 * (385 + 506) / 22 = 1012.5, so Vmean = 0.5489875.
# TC = 3.025e-3 / (0.5489875 * 105) * 1e6 = 52.47756 ppm/C.
test box_tc_parabola {
    set temps {}
    set values {}
    for {set t -20} {$t <= 85} {incr t 5} {
        lappend temps $t
        lappend values [expr {0.55 - 1e-6 * ($t - 30) ** 2}]
    }
    check_near [measure::box_tc $temps $values] 52.47756 1e-4
}

# Every box TC is positive, a falling ramp included.
test box_tc_falling_ramp {
    check_near [measure::box_tc {0 50 100} {0.56 0.55 0.54}] [expr {0.02 / (0.55 * 100) * 1e6}] 1e-9
}

test box_tc_errors {
    check_error {measure::box_tc {0 50} {0.55 0.56}} "*at least 3*"
    check_error {measure::box_tc {0 50 100} {0.55 0.56}} "*equal length*"
    check_error {measure::box_tc {27 27 27} {0.55 0.56 0.57}} "*span is zero*"
    check_error {measure::box_tc {0 50 100} {0.55 abc 0.57}} "*not a number*"
    check_error {measure::box_tc {0 50 hot} {0.55 0.56 0.57}} "*not a number*"
}

# INFLECTION

# V = a + bT - cT ln T has its maximum where b = c (ln T + 1). With
# c = 1e-4 V/K and b = c (ln 303.15 + 1) the maximum lies at 30 C.
test inflection_at_30c {
    set c 1e-4
    set peak 303.15
    set b [expr {$c * (log($peak) + 1)}]
    set a [expr {0.55 - $b * $peak + $c * $peak * log($peak)}]
    set temps {}
    set values {}
    for {set t -40} {$t <= 125} {incr t 5} {
        set kelvin [expr {$t + 273.15}]
        lappend temps $t
        lappend values [expr {$a + $b * $kelvin - $c * $kelvin * log($kelvin)}]
    }
    set fit [measure::inflection $temps $values]
    check_near [dict get $fit t_inflect_c] 30.0 0.5
    check_near [dict get $fit c] $c 1e-7
    check_near [dict get $fit b] $b 1e-6
}

# With c = -1e-4 V/K the same form has a minimum, here placed at 30 C.
test inflection_minimum {
    set c -1e-4
    set low 303.15
    set b [expr {$c * (log($low) + 1)}]
    set temps {}
    set values {}
    foreach t {-20 0 20 40 60 85} {
        set kelvin [expr {$t + 273.15}]
        lappend temps $t
        lappend values [expr {0.5 + $b * $kelvin - $c * $kelvin * log($kelvin)}]
    }
    set fit [measure::inflection $temps $values]
    check_near [dict get $fit t_inflect_c] 30.0 0.5
    check_equal [dict get $fit kind] minimum
}

test inflection_straight_line {
    set temps {-20 10 40 85}
    set values [lmap t $temps {expr {0.55 + 1e-4 * $t}}]
    check_error {measure::inflection $temps $values} "*stationary point*"
}

# The slope of the 30 C fit above is zero at 30 C and -c ln(T/303.15) elsewhere.
test fit_slope_known {
    set fit [dict create a 0 b [expr {1e-4 * (log(303.15) + 1)}] c 1e-4]
    check_near [measure::fit_slope $fit 30] 0.0 1e-12
    check_near [measure::fit_slope $fit 85] [expr {-1e-4 * log(358.15 / 303.15)}] 1e-12
}

# A straight line has no stationary point, but its fit and slope are still defined.
test fit_abc_straight_line {
    set temps {-20 10 40 85}
    set values [lmap t $temps {expr {0.55 + 1e-4 * $t}}]
    set fit [measure::fit_abc $temps $values]
    check_near [dict get $fit c] 0.0 1e-9
    check_near [measure::fit_slope $fit 30] 1e-4 1e-9
}

test inflection_errors {
    check_error {measure::inflection {0 50 100} {0.55 0.56 0.55}} "*at least 4*"
    check_error {measure::inflection {0 50 100 125} {0.55 0.56 0.55}} "*equal length*"
    check_error {measure::inflection {0 50 x 125} {0.55 0.56 0.55 0.54}} "*not a number*"
    check_error {measure::inflection {27 27 27 27} {0.55 0.56 0.55 0.54}} "*singular*"
}

# SETTLING

# 1 - exp(-t/tau) enters the 1% band at tau ln 100 = 4.60517 us for tau = 1 us.
test settling_exponential {
    set tau 1e-6
    set times {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * $tau / 200}]
        lappend times $t
        lappend values [expr {1 - exp(-$t / $tau)}]
    }
    set expected [expr {$tau * log(100)}]
    check_near [measure::settling_time $times $values 1.0 0.01] $expected [expr {0.01 * $expected}]
}

# The step starts at 2 us, so the settling time counts from t0 = 2 us.
test settling_from_t0 {
    set tau 1e-6
    set t0 2e-6
    set times {}
    set values {}
    for {set i 0} {$i <= 2400} {incr i} {
        set t [expr {$i * $tau / 200}]
        lappend times $t
        lappend values [expr {$t < $t0 ? 0.0 : 1 - exp(-($t - $t0) / $tau)}]
    }
    set expected [expr {$tau * log(100)}]
    check_near [measure::settling_time $times $values 1.0 0.01 $t0] $expected [expr {0.01 * $expected}]
    check_near [measure::settling_time $times $values 1.0 0.01] [expr {$t0 + $expected}] [expr {0.01 * $expected}]
}

# Band 0.98..1.02. The last sample outside is 1.03 at t = 3, the next one is
# 1.00 at t = 4, and the upper edge is crossed at 3 + 0.01 / 0.03 = 3.33333.
test settling_overshoot {
    check_near [measure::settling_time {0 1 2 3 4 5} {0 1.2 0.95 1.03 1.0 1.0} 1.0 0.02] 3.333333 1e-5
}

# Same band as above with the record starting at t = 10, counted from there.
test settling_record_starts_late {
    check_near [measure::settling_time {10 11 12 13 14 15} {0 1.2 0.95 1.03 1.0 1.0} 1.0 0.02] 3.333333 1e-5
}

test settling_inside_from_start {
    check_equal [measure::settling_time {0 1 2} {1.001 0.999 1.0} 1.0 0.01] 0.0
}

test settling_never {
    set times {}
    set values {}
    for {set i 0} {$i <= 200} {incr i} {
        lappend times [expr {$i * 1e-8}]
        lappend values [expr {1 - exp(-$i * 1e-8 / 1e-6)}]
    }
    check_error {measure::settling_time $times $values 1.0 0.01} "*never settles*"
}

test settling_errors {
    check_error {measure::settling_time {0 1 2} {0 1} 1.0 0.01} "*equal length*"
    check_error {measure::settling_time {0 1 2} {0 x 1} 1.0 0.01} "*not a number*"
    check_error {measure::settling_time {0 1 2} {0 1 1} 1.0 0} "*must be positive*"
    check_error {measure::settling_time {0 1 2} {0 1 1} 0 0.01} "*zero width*"
    check_error {measure::settling_time {0 2 1} {0 1 1} 1.0 0.01} "*backwards*"
    check_error {measure::settling_time {0 1 2} {0 1 1} 1.0 0.01 5} "*outside the waveform*"
    check_error {measure::settling_time {0} {1} 1.0 0.01} "*at least 2*"
}

# WINDOW MEAN

# The mean of t over 2.5..7.5 is 5, with both ends between samples.
test window_mean_ramp {
    set times {0 1 2 3 4 5 6 7 8 9 10}
    check_near [measure::window_mean $times $times 2.5 7.5] 5.0 1e-12
    check_near [measure::window_mean $times $times 0 2] 1.0 1e-12
    check_near [measure::window_mean $times [lmap t $times {expr {10 - $t}}] 0 2] 9.0 1e-12
}

# 1 - exp(-t/tau) averages to 1 - tau/T (1 - exp(-T/tau)) over 0..T,
# 0.5676676 for T = 2 tau.
test window_mean_exponential {
    set times {}
    set values {}
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend values [expr {1 - exp(-$t / 1e-6)}]
    }
    check_near [measure::window_mean $times $values 0 2e-6] [expr {1 - 0.5 * (1 - exp(-2))}] 1e-6
}

test window_mean_errors {
    check_error {measure::window_mean {0 1 2} {0 1 2} 1.5 0.5} "*not after start*"
    check_error {measure::window_mean {0 1 2} {0 1 2} 1 3} "*outside the waveform*"
    check_error {measure::window_mean {0 1 2} {0 1} 0 1} "*equal length*"
    check_error {measure::window_mean {0 1 2} {0 x 2} 0 1} "*not a number*"
    check_error {measure::window_mean {0 2 1} {0 1 2} 0 1} "*backwards*"
    check_error {measure::window_mean {1 1} {0 1} 1 1} "*every sample is at time*"
}

# OVERSHOOT

# A second-order step with damping 0.5 peaks exp(-pi 0.5 / sqrt(0.75)) =
# 16.3034 % above its final value, whatever that value is.
test overshoot_second_order {
    set zeta 0.5
    set damped [expr {sqrt(1 - $zeta ** 2)}]
    set times {}
    set values {}
    for {set i 0} {$i <= 20000} {incr i} {
        set t [expr {$i * 1e-3}]
        lappend times $t
        lappend values [expr {0.55 * (1 - exp(-$zeta * $t) * (cos($damped * $t) + $zeta / $damped * sin($damped * $t)))}]
    }
    set expected [expr {100 * exp(-acos(-1) * $zeta / $damped)}]
    check_near [measure::overshoot_pct $times $values 0.55] $expected 1e-4
}

# The 2.0 spike lies before t0 = 2, so the peak is 1.1 and the overshoot 10 %.
test overshoot_from_t0 {
    set times {0 1 2 3 4}
    set values {0 2.0 0.5 1.1 1.0}
    check_near [measure::overshoot_pct $times $values 1.0 2] 10.0 1e-9
    check_near [measure::overshoot_pct $times $values 1.0] 100.0 1e-9
    check_near [measure::overshoot_pct $times $values 1.0 1.5] 25.0 1e-9
}

test overshoot_none {
    set times {}
    set values {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend times [expr {$i * 0.1}]
        lappend values [expr {0.55 * (1 - exp(-$i * 0.1))}]
    }
    check_equal [measure::overshoot_pct $times $values 0.55] 0.0
}

test overshoot_errors {
    check_error {measure::overshoot_pct {0 1 2} {0 1 1} 0} "*no scale*"
    check_error {measure::overshoot_pct {0 1 2} {0 1 1} 1 3} "*outside the waveform*"
    check_error {measure::overshoot_pct {0 1 2} {0 1 1} 1 2} "*last sample*"
    check_error {measure::overshoot_pct {0 1 2} {0 1} 1} "*equal length*"
    check_error {measure::overshoot_pct {0 1 2} {0 nan 1} 1} "*not a number*"
    check_error {measure::overshoot_pct {0} {1} 1} "*at least 2*"
}

# EDGES

# A straight fall from 1 at t = 2 to 0 at t = 4 crosses 0.75 at 2.5 and 0.25
# at 3.5, and the line through them reaches 0 at 4. The same edge between
# 3 V and 1 V gives the same end.
test last_fall_end_straight {
    set times {0 1 2 3 4 5 6}
    check_near [measure::last_fall_end $times {1 1 1 0.5 0 0 0} 1 0] 4.0 1e-12
    check_near [measure::last_fall_end $times {3 3 3 2 1 1 1} 3 1] 4.0 1e-12
}

# pd's 10 ns edge ending at 20.01 us, sampled unevenly as ngspice does
test last_fall_end_pd_edge {
    set times {0 20e-6 20.002e-6 20.0071e-6 20.01e-6 21e-6}
    set values [lmap t $times {expr {$t <= 20e-6 ? 1.2 : $t >= 20.01e-6 ? 0.0 : 1.2 * (20.01e-6 - $t) / 10e-9}}]
    check_near [measure::last_fall_end $times $values 1.2 0] 20.01e-6 1e-15
}

# A slow fall ending at 3, then a fast one ending at 7, and the other way
# round, with the slow fall ending at 8. The last fall counts either way.
test last_fall_end_two_edges {
    set times {0 1 2 3 4 5 6 7 8 9 10}
    check_near [measure::last_fall_end $times {1 1 0.5 0 0 1 1 0 0 0 0} 1 0] 7.0 1e-12
    check_near [measure::last_fall_end $times {1 1 0 0 1 1 1 0.5 0 0 0} 1 0] 8.0 1e-12
}

test last_fall_end_no_edge {
    check_error {measure::last_fall_end {0 1 2 3} {1 1 1 1} 1 0} "*never falls through 0.75*"
    check_error {measure::last_fall_end {0 1 2 3} {0 0 1 1} 1 0} "*never falls through*"
    check_error {measure::last_fall_end {0 1 2 3} {0 0 0 0} 1 0} "*never falls through*"
    check_error {measure::last_fall_end {0 1 2 3 4} {1 0 0 1 0.5} 1 0} "*never reaches 0.25*"
}

test last_fall_end_errors {
    check_error {measure::last_fall_end {0 1 2} {1 0} 1 0} "*equal length*"
    check_error {measure::last_fall_end {0 1 2} {1 x 0} 1 0} "*not a number*"
    check_error {measure::last_fall_end {0 2 1} {1 0 0} 1 0} "*backwards*"
    check_error {measure::last_fall_end {0} {1} 1 0} "*at least 2*"
    check_error {measure::last_fall_end {0 1 2} {1 0 0} 0 1} "*not above*"
    check_error {measure::last_fall_end {0 1 2} {1 0 0} high 0} "*not a number*"
}

# WAKE

# A step released at 2 us, 0.55 (1 - exp(-(t - 2 us)/tau)) with tau = 1 us,
# to 60 us: it is flat over the last 2 us, enters the 1% band at
# tau ln 100 = 4.60517 us after the release, and never overshoots.
test wake_exponential {
    set tau 1e-6
    set times {}
    set values {}
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {$i * 1e-8}]
        lappend times $t
        lappend values [expr {$t < 2e-6 ? 0.0 : 0.55 * (1 - exp(-($t - 2e-6) / $tau))}]
    }
    set figures [measure::wake $times $values 2e-6 2e-6 0.01]
    check_near [dict get $figures settled] 0.55 1e-9
    check_near [dict get $figures wake_s] [expr {$tau * log(100)}] [expr {0.002 * $tau}]
    check_near [dict get $figures overshoot_pct] 0.0 1e-9
}

# A release at 1 s to 2.0, down to 0.9 and then 1.0 from 4 s: settled at
# 1.0, last outside the 5% band at 0.9 (3 s), back in at 0.95, 3.5 s, so
# 2.5 s after the release, and 100% over. Rising through 0.9 to 1.2 and then
# 1.0 instead, it is last outside at 1.2 (3 s), back in at 1.05, 3.75 s, so
# 2.75 s, and 20% over.
test wake_overshoot_and_order {
    set times {0 1 2 3 4 5 6 7 8 9 10}
    set figures [measure::wake $times {0 0 2.0 0.9 1.0 1.0 1.0 1.0 1.0 1.0 1.0} 1 3 0.05]
    check_near [dict get $figures settled] 1.0 1e-12
    check_near [dict get $figures wake_s] 2.5 1e-9
    check_near [dict get $figures overshoot_pct] 100.0 1e-9
    set figures [measure::wake $times {0 0 0.9 1.2 1.0 1.0 1.0 1.0 1.0 1.0 1.0} 1 3 0.05]
    check_near [dict get $figures wake_s] 2.75 1e-9
    check_near [dict get $figures overshoot_pct] 20.0 1e-9
}

test wake_errors {
    set times {0 1 2 3 4 5}
    set values {0 0 1 1 1 1}
    check_error {measure::wake $times {0 0 1 x 1 1} 1 2 0.01} "*not a number*"
    check_error {measure::wake $times {0 0 1 1 1} 1 2 0.01} "*equal length*"
    check_error {measure::wake $times $values 1 0 0.01} "*must be positive*"
    check_error {measure::wake $times $values 1 9 0.01} "*window_mean*"
    check_error {measure::wake $times $values 4 2 0.01} "*not before the settled span*"
    check_error {measure::wake $times {0 0 1 1 1 2} 1 0.5 0.01} "*never settles*"
}

# WORST CASE

test worst_max {
    check_equal [measure::worst {1 3 2} -max] {1 3.0}
    check_equal [measure::worst {2 3 1} -max] {1 3.0}
    check_equal [measure::worst {3 1 2} -max] {0 3.0}
}

test worst_min {
    check_equal [measure::worst {1 3 2} -min] {0 1.0}
    check_equal [measure::worst {2 3 1} -min] {2 1.0}
}

test worst_ties_take_first {
    check_equal [measure::worst {3 1 3} -max] {0 3.0}
    check_equal [measure::worst {1 3 1} -min] {0 1.0}
    check_equal [measure::worst_abs {-2 1 2}] {0 -2.0}
}

test worst_abs_signed {
    check_equal [measure::worst_abs {0.5 -2 1.5}] {1 -2.0}
    check_equal [measure::worst_abs {-1 2.5 -2}] {1 2.5}
}

test worst_errors {
    check_error {measure::worst {} -max} "*empty*"
    check_error {measure::worst {1 two 3} -min} "*not a number*"
    check_error {measure::worst {1 2 3} -largest} "*-max or -min*"
    check_error {measure::worst_abs {}} "*empty*"
    check_error {measure::worst_abs {1 NaN}} "*not a number*"
}

# RAW FILES

test raw_ascii_last_plot {
    set data [measure::read_raw [case_path good.raw]]
    check_equal [lsort [dict keys $data]] {i(vdd) temp-sweep v(vref)}
    check_equal [dict get $data temp-sweep] {-20.0 27.0 85.0}
    check_equal [dict get $data v(vref)] {0.54987 0.55012 0.54931}
}

test raw_ascii_plot_option {
    set data [measure::read_raw -plot 0 [case_path good.raw]]
    check_equal [lsort [dict keys $data]] {i(vdd) v(vref)}
    check_equal [dict get $data v(vref)] 0.55012
    check_error {measure::read_raw -plot 2 [case_path good.raw]} "*2 plot(s)*no plot 2*"
    check_error {measure::read_raw -plot -1 [case_path good.raw]} "*integer >= 0*"
}

# make_raw.sp: R1 = 1k (1 + 1e-3 (T - 27)), so V(mid) = 1.1 * 1k / (R1 + 1k).
test raw_binary_from_ngspice {
    set data [measure::read_raw [case_path make_raw.raw]]
    check_equal [dict get $data temp-sweep] {-20.0 15.0 50.0 85.0}
    foreach t [dict get $data temp-sweep] v [dict get $data v(mid)] {
        check_near $v [expr {1.1 / (2 + 1e-3 * ($t - 27))}] 1e-12
    }
    set ascii [measure::read_raw [case_path make_raw_ascii.raw]]
    foreach name {temp-sweep v(in) v(mid) i(v1)} {
        foreach binary [dict get $data $name] text [dict get $ascii $name] {
            check_near $binary $text [expr {1e-14 * abs($text)}]
        }
    }
    set op [measure::read_raw -plot 0 [case_path make_raw.raw]]
    check_near [dict get $op v(mid)] 0.55 1e-12
    check {![dict exists $op temp-sweep]}
}

test raw_binary_truncated {
    set data [read_bytes [case_path make_raw.raw]]
    set path [scratch_file [string range $data 0 end-8]]
    check_error {measure::read_raw $path} "*truncated*"
}

test raw_binary_wrong_count {
    set data [read_bytes [case_path make_raw.raw]]
    set last [string last "No. Points: 4" $data]
    check {$last > 0}
    set path [scratch_file [string replace $data $last $last+12 "No. Points: 3"]]
    check_error {measure::read_raw $path} "*does not match*"
    set path [scratch_file [string replace $data $last $last+12 "No. Points: 5"]]
    check_error {measure::read_raw $path} "*truncated*"
}

test raw_binary_missing_section {
    set data [read_bytes [case_path make_raw.raw]]
    set first [string first "Binary:" $data]
    set path [scratch_file [string range $data 0 $first-1]]
    check_error {measure::read_raw $path} "*no Values: or Binary: section*"
}

test raw_missing_file {
    check_error {measure::read_raw [case_path no_such_file.raw]} "*does not exist*"
}

test raw_empty_file {
    check_error {measure::read_raw [case_path empty.raw]} "*empty*"
}

test raw_truncated {
    check_error {measure::read_raw [case_path truncated.raw]} "*truncated*2 of 3 points*"
}

test raw_text_in_number {
    check_error {measure::read_raw [case_path text_in_number.raw]} "*v(vref) at point 1*not a number*"
}

test raw_no_values {
    check_error {measure::read_raw [case_path no_values.raw]} "*no Values: or Binary: section*"
}

test raw_no_variables {
    check_error {measure::read_raw [case_path no_variables.raw]} "*before the Variables: section*"
}

test raw_wrong_count {
    check_error {measure::read_raw [case_path wrong_count.raw]} "*more values than No. Points 2*"
}

test raw_complex_refused {
    check_error {measure::read_raw [case_path complex.raw]} "*complex*not supported*"
}

test raw_not_a_raw_file {
    set path [scratch_file "Hello\nworld\n"]
    check_error {measure::read_raw $path} "*not an ngspice raw file*"
}

# pd drive as time and voltage pairs: asserted to 20 us, released with a 10 ns edge
set single_release {0 1.2 20e-6 1.2 20.01e-6 0}

# The same release, then pd asserted again for 200 ns at 30 us
set glitch {0 1.2 20e-6 1.2 20.01e-6 0 30e-6 0 30.01e-6 1.2 30.2e-6 1.2 30.21e-6 0}

proc drive_at {points t} {
    set previous_t [lindex $points 0]
    set previous_v [lindex $points 1]
    foreach {point_t point_v} $points {
        if {$t <= $point_t} {
            if {$point_t == $previous_t} {
                return $point_v
            }
            return [expr {$previous_v + ($point_v - $previous_v) * ($t - $previous_t) / ($point_t - $previous_t)}]
        }
        set previous_t $point_t
        set previous_v $point_v
    }
    return $previous_v
}

# Writes an ASCII raw file over 0 to 60 us, every 10 ns. VREF is held at 0
# while the drive is above 0. After each release it follows a shape, a
# command that maps the time since the drive reached 0 to a voltage: the
# first shape after the first release and so on, the last shape after any
# further release. The pin follows the drive 0.2 ns late.
proc wake_raw {shapes {drive ""} {names {v(vref) v(pd) v(pds)}}} {
    if {$drive eq ""} {
        set drive $::single_release
    }
    set lines {}
    set released ""
    set count 0
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {$i * 1e-8}]
        set pds [drive_at $drive $t]
        set pd [drive_at $drive [expr {$t - 0.2e-9}]]
        if {$pds > 0} {
            set released ""
            set v 0.0
        } else {
            if {$released eq ""} {
                set released $t
                set shape [lindex $shapes [expr {min($count, [llength $shapes] - 1)}]]
                incr count
            }
            set v [{*}$shape [expr {$t - $released}]]
        }
        lappend lines [format "%d\t%.15e\n\t%.15e\n\t%.15e\n\t%.15e" $i $t $v $pd $pds]
    }
    set header "Title: * wake, synthetic test input\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\nNo. Points: 6001\nVariables:\n\t0\ttime\ttime\n"
    set index 0
    foreach name $names {
        append header "\t[incr index]\t$name\tvoltage\n"
    }
    scratch_file "${header}Values:\n[join $lines \n]\n"
}

proc exponential {after} {
    expr {0.55 * (1 - exp(-$after / 1e-6))}
}

# Damping 0.5 at 1 Mrad/s
proc second_order {after} {
    set x [expr {$after * 1e6}]
    set damped [expr {sqrt(0.75)}]
    expr {0.55 * (1 - exp(-0.5 * $x) * (cos($damped * $x) + 0.5 / $damped * sin($damped * $x)))}
}

proc wake_post {args} {
    set status [catch {exec [info nameofexecutable] [project_path benches wake_post.tcl] {*}$args 2>@1} output]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

# 1 us exponential: within 1 % at ln(100) us after the end of the release
# edge at 20.01 us, no overshoot. Timing from the middle of the edge would
# add 5 ns.
test wake_post_exponential {
    lassign [wake_post [wake_raw exponential]] status figures output
    check_equal $status 0
    check_near [dict get $figures t_wake_us] [expr {log(100)}] 0.001
    check_near [dict get $figures overshoot_pct] 0.0 1e-9
}

# exp(-pi 0.5 / sqrt(0.75)) = 16.303 % overshoot
test wake_post_overshoot {
    lassign [wake_post [wake_raw second_order]] status figures output
    check_equal $status 0
    check_near [dict get $figures overshoot_pct] [expr {100 * exp(-acos(-1) * 0.5 / sqrt(0.75))}] 0.01
}

# The glitch pulls VREF to 0 at 30.01 us. Counted from the first release the
# wake would take 10.2 us longer, and the first wake's 16.3 % overshoot would
# count where the last wake has none.
test wake_post_last_release {
    lassign [wake_post [wake_raw {second_order exponential} $glitch]] status figures output
    check_equal $status 0
    check_near [dict get $figures t_wake_us] [expr {log(100)}] 0.001
    check_near [dict get $figures overshoot_pct] 0.0 1e-9
    lassign [wake_post [wake_raw {exponential second_order} $glitch]] status figures output
    check_equal $status 0
    check_near [dict get $figures overshoot_pct] [expr {100 * exp(-acos(-1) * 0.5 / sqrt(0.75))}] 0.01
}

test wake_post_pd_asserted_at_end {
    lassign [wake_post [wake_raw exponential {0 0 20e-6 0 20.01e-6 1.2}]] status figures output
    check {$status != 0}
    check_equal [dict size $figures] 0
    check {[string match "*still asserted*" $output]} "error \"$output\""
}

test wake_post_pd_never_moves {
    lassign [wake_post [wake_raw exponential {0 0 60e-6 0}]] status figures output
    check {$status != 0}
    check_equal [dict size $figures] 0
    check {[string match "*v(pd)*not above*" $output]} "error \"$output\""
}

test wake_post_missing_raw {
    lassign [wake_post [case_path no_such_wake.raw]] status figures output
    check {$status != 0}
    check_equal [dict size $figures] 0
    check {[string match "*does not exist*" $output]} "error \"$output\""
}

test wake_post_garbled_raw {
    lassign [wake_post [case_path truncated.raw]] status figures output
    check {$status != 0}
    check_equal [dict size $figures] 0
    lassign [wake_post [wake_raw exponential "" {v(out) v(pd) v(pds)}]] status figures output
    check {$status != 0}
    check {[string match "*no v(vref) vector*" $output]} "error \"$output\""
    lassign [wake_post [wake_raw exponential "" {v(vref) v(pd) v(pdsource)}]] status figures output
    check {$status != 0}
    check {[string match "*no v(pds) vector*" $output]} "error \"$output\""
}

# A ramp still rising at the end gives no wake time.
test wake_post_never_settles {
    lassign [wake_post [wake_raw [list {apply {after {expr {0.55 * $after / 40e-6}}}}]]] status figures output
    check {$status != 0}
    check {[string match "*never settles*" $output]} "error \"$output\""
}

set release 20.01e-6

# Writes an ASCII raw file of VREF over 0 to 60 us, every 10 ns, from a
# command that maps the time after release to a voltage.
proc wake_raw {shape {name v(vref)}} {
    set lines {}
    for {set i 0} {$i <= 6000} {incr i} {
        set t [expr {$i * 1e-8}]
        set after [expr {$t - $::release}]
        set v [expr {$after <= 0 ? 0.0 : [{*}$shape $after]}]
        lappend lines [format "%d\t%.15e\n\t%.15e" $i $t $v]
    }
    set header "Title: * wake, synthetic test input\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 6001\nVariables:\n\t0\ttime\ttime\n\t1\t$name\tvoltage\nValues:\n"
    scratch_file "$header[join $lines \n]\n"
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

# 1 us exponential: within 1 % at ln(100) us after release, no overshoot.
test wake_post_exponential {
    lassign [wake_post [wake_raw exponential]] status figures output
    check_equal $status 0
    check_near [dict get $figures t_wake_us] [expr {log(100)}] 0.01
    check_near [dict get $figures overshoot_pct] 0.0 1e-9
}

# exp(-pi 0.5 / sqrt(0.75)) = 16.303 % overshoot
test wake_post_overshoot {
    lassign [wake_post [wake_raw second_order]] status figures output
    check_equal $status 0
    check_near [dict get $figures overshoot_pct] [expr {100 * exp(-acos(-1) * 0.5 / sqrt(0.75))}] 0.01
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
    lassign [wake_post [wake_raw exponential v(out)]] status figures output
    check {$status != 0}
    check {[string match "*no v(vref) vector*" $output]} "error \"$output\""
}

# A ramp still rising at the end gives no wake time.
test wake_post_never_settles {
    lassign [wake_post [wake_raw {apply {after {expr {0.55 * $after / 40e-6}}}}]] status figures output
    check {$status != 0}
    check {[string match "*never settles*" $output]} "error \"$output\""
}

package require Tcl 8.6

namespace eval measure {
    namespace export read_raw box_tc fit_abc inflection fit_slope settling_time window_mean overshoot_pct last_fall_end worst worst_abs

    variable kelvin 273.15
    variable float_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# INPUT CHECKS

proc measure::number {value what} {
    variable float_pattern
    if {![regexp $float_pattern $value]} {
        error "$what \"$value\" is not a number"
    }
    set value [expr {double($value)}]
    if {$value != $value || abs($value) == Inf} {
        error "$what \"$value\" is not finite"
    }
    return $value
}

proc measure::numbers {values what} {
    if {[catch {llength $values}]} {
        error "$what is not a valid list"
    }
    lmap value $values {number $value $what}
}

proc measure::same_length {first second what} {
    if {[llength $first] != [llength $second]} {
        error "$what: [llength $first] and [llength $second] samples, the lists must have equal length"
    }
}

# RAW FILES

# Returns the last plot of the file, or plot N (counted from 0) with -plot N.
# Vector names are lower case. Complex plots are refused.
proc measure::read_raw {args} {
    set plot end
    set paths {}
    while {[llength $args]} {
        set args [lassign $args word]
        if {$word eq "-plot"} {
            if {![llength $args]} {
                error "read_raw: -plot needs a plot index"
            }
            set args [lassign $args plot]
            if {![string is integer -strict $plot] || $plot < 0} {
                error "read_raw: plot index \"$plot\" must be an integer >= 0"
            }
        } else {
            lappend paths $word
        }
    }
    if {[llength $paths] != 1} {
        error "usage: measure::read_raw ?-plot N? path"
    }
    set path [lindex $paths 0]

    if {![file isfile $path]} {
        error "raw file $path does not exist"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    if {[string length $data] == 0} {
        error "raw file $path is empty"
    }

    set plots {}
    set offset 0
    while {$offset < [string length $data]} {
        lassign [parse_plot $data $offset $path [llength $plots]] vectors offset
        lappend plots $vectors
    }

    if {$plot ne "end" && $plot >= [llength $plots]} {
        error "raw file $path holds [llength $plots] plot(s), there is no plot $plot"
    }
    return [lindex $plots $plot]
}

# Reads one plot from byte offset and returns {vectors next_offset}.
proc measure::parse_plot {data offset path index} {
    set where "raw file $path, plot $index"
    set length [string length $data]
    set header {}
    set names {}
    set section ""
    set line_count 0

    # header lines
    while {$section eq "" || $section eq "variables"} {
        if {$offset >= $length} {
            if {$section eq ""} {
                error "$where: no Variables: section"
            }
            error "$where: no Values: or Binary: section"
        }
        set end [string first "\n" $data $offset]
        if {$end < 0} {
            set end $length
        }
        set line [string trimright [string range $data $offset [expr {$end - 1}]] "\r"]
        set offset [expr {$end + 1}]
        incr line_count

        if {$line_count == 1 && ![regexp {^(Title|Plotname):} $line]} {
            if {$index > 0} {
                error "$where: unexpected data after plot [expr {$index - 1}], its No. Points does not match the data"
            }
            error "$where: not an ngspice raw file, it must start with Title: or Plotname:"
        }

        if {[string trim $line] in {Values: Binary:}} {
            set line [string trim $line]
            if {$section ne "variables"} {
                error "$where: $line found before the Variables: section"
            }
            set section [expr {$line eq "Values:" ? "values" : "binary"}]
        } elseif {$section eq "variables"} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] < 3 || [lindex $fields 0] ne [llength $names]} {
                error "$where: bad variable line \"$line\""
            }
            lappend names [string tolower [lindex $fields 1]]
        } elseif {[regexp {^Variables:(.*)$} $line -> rest]} {
            set section variables
            # Some writers put the first variable on the Variables: line itself.
            if {[string trim $rest] ne ""} {
                set fields [regexp -all -inline {\S+} $rest]
                if {[llength $fields] < 3 || [lindex $fields 0] ne "0"} {
                    error "$where: bad variable line \"$line\""
                }
                lappend names [string tolower [lindex $fields 1]]
            }
        } elseif {[regexp {^([A-Za-z][A-Za-z. ]*):(.*)$} $line -> key value]} {
            dict set header $key [string trim $value]
        } else {
            error "$where: unexpected header line \"$line\""
        }
    }

    # counts and flags
    foreach key {{No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            error "$where: no \"$key:\" line"
        }
        set count [dict get $header $key]
        if {![string is integer -strict $count] || $count < 1} {
            error "$where: \"$key: $count\" must be a positive integer"
        }
    }
    set variable_count [dict get $header {No. Variables}]
    set point_count [dict get $header {No. Points}]
    if {[llength $names] != $variable_count} {
        error "$where: No. Variables is $variable_count but [llength $names] variables are listed"
    }
    if {[llength [lsort -unique $names]] != $variable_count} {
        error "$where: a vector name appears twice"
    }
    if {[dict exists $header Flags] && [string match -nocase *complex* [dict get $header Flags]]} {
        error "$where: complex data is not supported"
    }

    # data section
    set total [expr {$variable_count * $point_count}]
    if {$section eq "binary"} {
        set available [expr {($length - $offset) / 8}]
        if {$available < $total} {
            error "$where: binary data is truncated, $available of $total values present"
        }
        binary scan $data @${offset}q$total samples
        set offset [expr {$offset + 8 * $total}]
        set position 0
        foreach sample $samples {
            if {$sample != $sample || abs($sample) == Inf} {
                set point [expr {$position / $variable_count}]
                error "$where: value [lindex $names [expr {$position % $variable_count}]] at point $point is not finite"
            }
            incr position
        }
    } else {
        set end $length
        if {[regexp -indices -start $offset -lineanchor {^(Title|Plotname):} $data match]} {
            set end [lindex $match 0]
        }
        set tokens [regexp -all -inline {\S+} [string range $data $offset [expr {$end - 1}]]]
        set offset $end
        set expected [expr {($variable_count + 1) * $point_count}]
        if {[llength $tokens] < $expected} {
            set complete [expr {[llength $tokens] / ($variable_count + 1)}]
            error "$where: data is truncated, $complete of $point_count points complete"
        }
        if {[llength $tokens] > $expected} {
            error "$where: data holds more values than No. Points $point_count"
        }
        set samples {}
        set position 0
        for {set point 0} {$point < $point_count} {incr point} {
            if {[lindex $tokens $position] ne $point} {
                error "$where: point $point is labelled \"[lindex $tokens $position]\""
            }
            incr position
            foreach name $names {
                lappend samples [number [lindex $tokens $position] "$where: $name at point $point"]
                incr position
            }
        }
    }

    # split into vectors
    set vectors [dict create]
    for {set column 0} {$column < $variable_count} {incr column} {
        set vector {}
        for {set position $column} {$position < $total} {incr position $variable_count} {
            lappend vector [lindex $samples $position]
        }
        dict set vectors [lindex $names $column] $vector
    }
    return [list $vectors $offset]
}

# TEMPERATURE COEFFICIENT

proc measure::box_tc {temps values} {
    set temps [numbers $temps temperature]
    set values [numbers $values value]
    same_length $temps $values box_tc
    if {[llength $temps] < 3} {
        error "box_tc: [llength $temps] points, at least 3 are needed"
    }

    set tmin [tcl::mathfunc::min {*}$temps]
    set tmax [tcl::mathfunc::max {*}$temps]
    if {$tmax == $tmin} {
        error "box_tc: every temperature is $tmin C, the span is zero"
    }
    set vmin [tcl::mathfunc::min {*}$values]
    set vmax [tcl::mathfunc::max {*}$values]
    set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    if {$mean == 0} {
        error "box_tc: the mean value is zero"
    }
    return [expr {($vmax - $vmin) / ($mean * ($tmax - $tmin)) * 1e6}]
}

# CURVATURE FIT

# Least squares through modified Gram-Schmidt on the augmented matrix, which
# stays accurate although the columns 1, T and T ln T are nearly collinear.
proc measure::least_squares {columns rhs} {
    set count [llength $columns]
    set work [concat $columns [list $rhs]]
    set r [lrepeat $count [lrepeat [expr {$count + 1}] 0.0]]

    for {set j 0} {$j < $count} {incr j} {
        set column [lindex $work $j]
        set scale [expr {sqrt([tcl::mathop::+ {*}[lmap x [lindex $columns $j] {expr {$x * $x}}]])}]
        set norm [expr {sqrt([tcl::mathop::+ {*}[lmap x $column {expr {$x * $x}}]])}]
        if {$scale == 0 || $norm <= 1e-12 * $scale} {
            error "fit is singular, the temperatures do not span enough distinct points"
        }
        lset r $j $j $norm
        set q [lmap x $column {expr {$x / $norm}}]
        for {set k [expr {$j + 1}]} {$k <= $count} {incr k} {
            set other [lindex $work $k]
            set dot [tcl::mathop::+ {*}[lmap a $q b $other {expr {$a * $b}}]]
            lset r $j $k $dot
            lset work $k [lmap a $other b $q {expr {$a - $dot * $b}}]
        }
    }

    set solution [lrepeat $count 0.0]
    for {set j [expr {$count - 1}]} {$j >= 0} {incr j -1} {
        set sum [lindex $r $j $count]
        for {set k [expr {$j + 1}]} {$k < $count} {incr k} {
            set sum [expr {$sum - [lindex $r $j $k] * [lindex $solution $k]}]
        }
        lset solution $j [expr {$sum / [lindex $r $j $j]}]
    }
    return $solution
}

# Least-squares fit of a + bT - cT ln T, T in kelvin. Returns a dict of a, b, c.
proc measure::fit_abc {temps_c values} {
    variable kelvin
    set temps_c [numbers $temps_c temperature]
    set values [numbers $values value]
    same_length $temps_c $values fit_abc
    if {[llength $temps_c] < 4} {
        error "fit_abc: [llength $temps_c] points, at least 4 are needed"
    }

    set ones {}
    set linear {}
    set curved {}
    foreach celsius $temps_c {
        set t [expr {$celsius + $kelvin}]
        if {$t <= 0} {
            error "fit_abc: temperature $celsius C is below absolute zero"
        }
        lappend ones 1.0
        lappend linear $t
        lappend curved [expr {-$t * log($t)}]
    }
    lassign [least_squares [list $ones $linear $curved] $values] a b c
    return [dict create a $a b $b c $c]
}

proc measure::inflection {temps_c values} {
    variable kelvin
    set fit [fit_abc $temps_c $values]
    dict with fit {}

    # The stationary point of the fit is the inflection in the sense of the
    # form a + bT - cT ln T: a maximum for c > 0 and a minimum for c < 0.
    if {$c == 0} {
        error "inflection: fit gives c = 0, the curve has no stationary point"
    }
    set exponent [expr {$b / $c - 1}]
    if {abs($exponent) > 700} {
        error "inflection: fit gives b/c = [expr {$b / $c}], the stationary point lies far outside any temperature range"
    }
    set t_inflect [expr {exp($exponent) - $kelvin}]
    set kind [expr {$c > 0 ? "maximum" : "minimum"}]
    return [dict create a $a b $b c $c t_inflect_c $t_inflect kind $kind]
}

# Slope in V/K of a fit from measure::fit_abc or measure::inflection at a temperature in C.
proc measure::fit_slope {fit celsius} {
    variable kelvin
    set t [expr {[number $celsius temperature] + $kelvin}]
    return [expr {[dict get $fit b] - [dict get $fit c] * (1 + log($t))}]
}

# SETTLING

# Returns 0 when the waveform is inside the band from t0 on.
proc measure::settling_time {times values final tol {t0 ""}} {
    set times [numbers $times time]
    set values [numbers $values value]
    same_length $times $values settling_time
    set final [number $final "final value"]
    set tol [number $tol tolerance]
    if {[llength $times] < 2} {
        error "settling_time: [llength $times] samples, at least 2 are needed"
    }
    if {$tol <= 0} {
        error "settling_time: tolerance $tol must be positive"
    }
    if {$final == 0} {
        error "settling_time: final value 0 gives a band of zero width"
    }
    set previous [lindex $times 0]
    foreach t $times {
        if {$t < $previous} {
            error "settling_time: time goes backwards from $previous to $t"
        }
        set previous $t
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t0 eq ""} {
        set t0 $first
    }
    set t0 [number $t0 "start time"]
    if {$t0 < $first || $t0 >= $last} {
        error "settling_time: start time $t0 is outside the waveform, $first to $last"
    }

    # samples from t0
    set start 0
    while {[lindex $times $start] < $t0} {
        incr start
    }
    set window_times [lrange $times $start end]
    set window_values [lrange $values $start end]
    if {[lindex $times $start] > $t0} {
        set t_before [lindex $times $start-1]
        set v_before [lindex $values $start-1]
        set t_after [lindex $times $start]
        set v_after [lindex $values $start]
        set v0 [expr {$v_before + ($v_after - $v_before) * ($t0 - $t_before) / ($t_after - $t_before)}]
        set window_times [linsert $window_times 0 $t0]
        set window_values [linsert $window_values 0 $v0]
    }

    # last exit from the band
    set band [expr {$tol * abs($final)}]
    set v_end [lindex $window_values end]
    if {abs($v_end - $final) > $band} {
        error "settling_time: waveform never settles, last value $v_end is outside $final +/- $band"
    }
    set outside -1
    set index 0
    foreach v $window_values {
        if {abs($v - $final) > $band} {
            set outside $index
        }
        incr index
    }
    if {$outside < 0} {
        return 0.0
    }

    set t_out [lindex $window_times $outside]
    set v_out [lindex $window_values $outside]
    set t_in [lindex $window_times $outside+1]
    set v_in [lindex $window_values $outside+1]
    set edge [expr {$v_out > $final ? $final + $band : $final - $band}]
    set crossing [expr {$t_out + ($edge - $v_out) / ($v_in - $v_out) * ($t_in - $t_out)}]
    return [expr {$crossing - $t0}]
}

# Checks a waveform and returns it as {times values} of numbers.
proc measure::waveform {times values what} {
    set times [numbers $times time]
    set values [numbers $values value]
    same_length $times $values $what
    if {[llength $times] < 2} {
        error "$what: [llength $times] samples, at least 2 are needed"
    }
    set previous [lindex $times 0]
    foreach t $times {
        if {$t < $previous} {
            error "$what: time goes backwards from $previous to $t"
        }
        set previous $t
    }
    if {$previous == [lindex $times 0]} {
        error "$what: every sample is at time $previous"
    }
    return [list $times $values]
}

# Linear interpolation of a checked waveform at time t inside it.
proc measure::value_at {times values t} {
    set index 0
    while {[lindex $times $index+1] < $t} {
        incr index
    }
    set t_before [lindex $times $index]
    set t_after [lindex $times $index+1]
    set v_before [lindex $values $index]
    if {$t_after == $t_before} {
        return [lindex $values $index+1]
    }
    return [expr {$v_before + ([lindex $values $index+1] - $v_before) * ($t - $t_before) / ($t_after - $t_before)}]
}

proc measure::check_span {times t_start t_end what} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t_start < $first || $t_end > $last} {
        error "$what: $t_start to $t_end is outside the waveform, $first to $last"
    }
}

# Time average from t_start to t_end, trapezoidal, as ngspice's meas avg takes it.
proc measure::window_mean {times values t_start t_end} {
    lassign [waveform $times $values window_mean] times values
    set t_start [number $t_start "start time"]
    set t_end [number $t_end "end time"]
    if {$t_end <= $t_start} {
        error "window_mean: end time $t_end is not after start time $t_start"
    }
    check_span $times $t_start $t_end window_mean

    set area 0.0
    foreach t_before [lrange $times 0 end-1] t_after [lrange $times 1 end] \
            v_before [lrange $values 0 end-1] v_after [lrange $values 1 end] {
        set left [expr {max($t_before, $t_start)}]
        set right [expr {min($t_after, $t_end)}]
        if {$right <= $left} {
            continue
        }
        set slope [expr {($v_after - $v_before) / ($t_after - $t_before)}]
        set v_left [expr {$v_before + $slope * ($left - $t_before)}]
        set v_right [expr {$v_before + $slope * ($right - $t_before)}]
        set area [expr {$area + ($v_left + $v_right) / 2 * ($right - $left)}]
    }
    return [expr {$area / ($t_end - $t_start)}]
}

# Peak above final from t0 on, in percent of final. A waveform that never
# rises above final gives 0.
proc measure::overshoot_pct {times values final {t0 ""}} {
    lassign [waveform $times $values overshoot_pct] times values
    set final [number $final "final value"]
    if {$final == 0} {
        error "overshoot_pct: final value 0 gives no scale"
    }
    if {$t0 eq ""} {
        set t0 [lindex $times 0]
    }
    set t0 [number $t0 "start time"]
    check_span $times $t0 $t0 overshoot_pct
    if {$t0 == [lindex $times end]} {
        error "overshoot_pct: start time $t0 is the last sample"
    }

    set peak [value_at $times $values $t0]
    foreach t $times v $values {
        if {$t >= $t0 && $v > $peak} {
            set peak $v
        }
    }
    return [expr {max($peak - $final, 0.0) / abs($final) * 100}]
}

# EDGES

# Time of the last fall of a checked waveform through level, interpolated
# between samples, or "" where it never falls through it.
proc measure::last_fall {times values level} {
    for {set index [expr {[llength $times] - 1}]} {$index > 0} {incr index -1} {
        set v_before [lindex $values $index-1]
        set v_after [lindex $values $index]
        if {$v_before > $level && $v_after <= $level} {
            set t_before [lindex $times $index-1]
            set t_after [lindex $times $index]
            return [expr {$t_before + ($level - $v_before) / ($v_after - $v_before) * ($t_after - $t_before)}]
        }
    }
    return ""
}

# End of the last fall from high to low. The line through the crossings at
# three quarters and one quarter of the swing is carried on to low, so a
# straight edge gives exactly its own end.
proc measure::last_fall_end {times values high low} {
    lassign [waveform $times $values last_fall_end] times values
    set high [number $high "high level"]
    set low [number $low "low level"]
    if {$high <= $low} {
        error "last_fall_end: high level $high is not above low level $low"
    }
    set upper [expr {$low + 0.75 * ($high - $low)}]
    set lower [expr {$low + 0.25 * ($high - $low)}]
    set t_upper [last_fall $times $values $upper]
    if {$t_upper eq ""} {
        error "last_fall_end: the waveform never falls through $upper"
    }
    set t_lower [last_fall $times $values $lower]
    if {$t_lower eq "" || $t_lower < $t_upper} {
        error "last_fall_end: the last fall through $upper never reaches $lower"
    }
    return [expr {$t_lower + ($t_lower - $t_upper) / 2.0}]
}

# WAKE

# Wake figures of a waveform released at t_release: the settled value is the
# time average of the last settled_span up to the last sample, the wake time
# runs from t_release to the last entry into the band tol around it, and the
# overshoot is the peak above it from t_release on, in percent.
proc measure::wake {times values t_release settled_span tol} {
    lassign [waveform $times $values wake] times values
    set settled_span [number $settled_span "settled span"]
    if {$settled_span <= 0} {
        error "wake: settled span $settled_span must be positive"
    }
    set end [lindex $times end]
    set settled [window_mean $times $values [expr {$end - $settled_span}] $end]
    set t_release [number $t_release "release time"]
    if {$t_release >= $end - $settled_span} {
        error "wake: release time $t_release is not before the settled span from [expr {$end - $settled_span}]"
    }
    return [dict create settled $settled \
        wake_s [settling_time $times $values $settled $tol $t_release] \
        overshoot_pct [overshoot_pct $times $values $settled $t_release]]
}

# WORST CASE

proc measure::worst {values mode} {
    set values [numbers $values value]
    if {![llength $values]} {
        error "worst: the list is empty"
    }
    switch -- $mode {
        -max {set sign 1.0}
        -min {set sign -1.0}
        default {error "worst: mode \"$mode\" must be -max or -min"}
    }
    set best 0
    set index 0
    foreach value $values {
        if {$sign * $value > $sign * [lindex $values $best]} {
            set best $index
        }
        incr index
    }
    return [list $best [lindex $values $best]]
}

# Returns {index value} with the value signed.
proc measure::worst_abs {values} {
    set values [numbers $values value]
    if {![llength $values]} {
        error "worst_abs: the list is empty"
    }
    set best 0
    set index 0
    foreach value $values {
        if {abs($value) > abs([lindex $values $best])} {
            set best $index
        }
        incr index
    }
    return [list $best [lindex $values $best]]
}

package provide measure 1.0

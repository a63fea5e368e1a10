#!/usr/bin/env tclsh
# Usage: tclsh tools/datasheet.tcl ?-signoff dir? ?-pd-split dir? ?-loop dir? ?-psrr dir? ?-table path? ?-out dir? ?-work dir?
package require Tcl 8.6
package require json
package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl vrefsim.tcl]
source [file join $root tcl trimtable.tcl]
source [file join $root tcl limits.tcl]

namespace eval datasheet {
    variable root $::root
    variable corners {tt ss_cold ff_hot}
    variable drawn_blocks {vref_core vref_ota vref_startup vref_pdsw}
    variable t_low -20.0
    variable t_high 85.0
    variable mid_code 16
    variable idle_s 2e-6                   ;# idle of the plotted wake_idle runs
    variable release_s [expr {1.01e-6 + $idle_s}]  ;# end of their pd fall in benches/wake_idle.sp
    variable op_tolerance 0.01             ;# hand-run VREF against the table's tt code 16
    variable size "640,400"
    variable colour {tt "#222222" ss_cold "#1f5fbf" ff_hot "#c0392b"}
    variable pale {tt "#b0b0b0" ss_cold "#a9c6ee" ff_hot "#f0b0a8"}
}

# INPUTS

proc datasheet::slurp {path what} {
    if {![file isfile $path]} {
        error "$what $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$what $path is empty"
    }
    return $text
}

# The last value printed as "name = number" in text.
proc datasheet::printed {text name where} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S*)" $text]
    if {![llength $found]} {
        error "$where prints no $name"
    }
    return [measure::number [lindex $found end] "$name in $where"]
}

# POINT lines of a sweep log as {code temperature vref tap}.
proc datasheet::sweep_points {path} {
    set text [slurp $path "sweep log"]
    set points {}
    foreach line [split $text \n] {
        if {![string match "POINT *" $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5 || ![string is integer -strict [lindex $fields 1]]} {
            error "$path: unreadable line \"$line\""
        }
        lappend points [list [lindex $fields 1] {*}[measure::numbers [lrange $fields 2 4] "POINT field in $path"]]
    }
    if {![llength $points]} {
        error "$path holds no POINT lines"
    }
    return $points
}

# One trim run folder: its figures and the temperature sweep at its code.
# benches/trim.tcl sweeps after four points at 27 C (code 16, codes 0 and 31,
# the chosen code).
proc datasheet::trim_run {dir} {
    variable t_low
    variable t_high
    set log [file join $dir command.log]
    set text [slurp $log "trim log"]
    set run [dict create dir $dir]
    foreach name {code vref_v target_v error_pct tc_ppm} {
        dict set run $name [printed $text $name $log]
    }
    set code [dict get $run code]
    if {$code != floor($code) || $code < 0 || $code > 31} {
        error "$log: code $code is not a trim code"
    }
    set code [expr {int($code)}]
    dict set run code $code

    set sweep_log [file join $dir trimmed sweep.log]
    set sweep [lrange [sweep_points $sweep_log] 4 end]
    if {[llength $sweep] < 3} {
        error "$sweep_log holds [llength $sweep] sweep points after the four at 27 C, at least 3 are needed"
    }
    set temps {}
    set values {}
    foreach point $sweep {
        lassign $point point_code celsius vref
        if {$point_code != $code} {
            error "$sweep_log: a sweep point at code $point_code, the run chose code $code"
        }
        if {[llength $temps] && $celsius <= [lindex $temps end]} {
            error "$sweep_log: temperatures do not rise at $celsius C"
        }
        lappend temps $celsius
        lappend values $vref
    }
    if {[lindex $temps 0] != $t_low || [lindex $temps end] != $t_high} {
        error "$sweep_log: the sweep runs from [lindex $temps 0] to [lindex $temps end] C, not $t_low to $t_high C"
    }
    dict set run temps $temps
    dict set run values $values
    return $run
}

# The nominal run and the mismatch samples of one corner, sample numbers in order.
proc datasheet::trim_corner {spec corner} {
    set base [file join $spec trim ${corner}_temp_27]
    set nominal [trim_run $base]
    set numbered {}
    foreach dir [glob -nocomplain -types d ${base}_sample_*] {
        if {![regexp {_sample_([0-9]+)$} $dir -> number]} {
            error "$dir: unexpected folder name"
        }
        lappend numbered [list $number $dir]
    }
    set samples {}
    foreach pair [lsort -integer -index 0 $numbered] {
        set run [trim_run [lindex $pair 1]]
        dict set run sample [lindex $pair 0]
        lappend samples $run
    }
    return [list $nominal $samples]
}

# What a run folder simulated, from the cell comments that signoff writes
# into cells.spice ("* vref_core, extracted by Magic").
proc datasheet::netlist_kind {dir} {
    set path [file join $dir cells.spice]
    set text [slurp $path "cell netlist"]
    set listed {}
    set extracted {}
    foreach {- cell note} [regexp -all -inline -line {^\* (vref_\w+)(, extracted by Magic)?\s*$} $text] {
        lappend listed $cell
        if {$note ne ""} {
            lappend extracted $cell
        }
    }
    if {![llength $listed]} {
        error "$path names no vref cell"
    }
    if {![llength $extracted]} {
        return schematic
    }
    variable drawn_blocks
    if {[lsort $extracted] eq [lsort $drawn_blocks]} {
        return "extracted analog blocks"
    }
    return "extracted [join [lsort $extracted] {, }], the rest schematic"
}

# Every run folder of a bench must have simulated the same netlists.
proc datasheet::bench_netlist {spec bench} {
    set dirs [glob -nocomplain -types d [file join $spec $bench *]]
    if {![llength $dirs]} {
        error "[file join $spec $bench] holds no run folder"
    }
    set kinds [lsort -unique [lmap dir $dirs {netlist_kind $dir}]]
    if {[llength $kinds] != 1} {
        error "the $bench runs differ in their netlists: [join $kinds {; }]"
    }
    return [lindex $kinds 0]
}

proc datasheet::read_values {path} {
    set text [slurp $path "values file"]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: header \"[lindex $lines 0]\" is not row,where,value,unit,netlist"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path, line $number: [llength $fields] fields, expected 5"
        }
        lassign $fields row where value unit netlist
        set value [measure::number $value "$path, line $number, value"]
        lappend rows [dict create row $row where $where value $value unit $unit]
    }
    return $rows
}

proc datasheet::read_report {path} {
    if {[catch {::json::json2dict [slurp $path "sign-off report"]} report]} {
        error "$path: $report"
    }
    foreach key {version name verdict release not_run figures checks inputs} {
        if {![dict exists $report $key]} {
            error "$path has no key $key"
        }
    }
    return $report
}

# Entries {value where} of one row of values.csv.
proc datasheet::row_entries {values row} {
    set entries {}
    foreach entry $values {
        if {[dict get $entry row] eq $row} {
            lappend entries [list [dict get $entry value] [dict get $entry where]]
        }
    }
    if {![llength $entries]} {
        error "the sign-off run's values.csv has no figure of row $row"
    }
    return $entries
}

# The limit of a row as signoff wrote it, "at most 10".
proc datasheet::row_limit {report row} {
    foreach {check body} [dict get $report checks] {
        foreach item [dict get $body items] {
            if {[dict get $item name] eq $row
                    && [regexp {\(((?:at least|at most)[^)]*)\)} [dict get $item text] -> limit]} {
                return $limit
            }
        }
        # Stretch rows stand in the notes alone.
        foreach note [dict get $body notes] {
            if {[regexp "^stretch row $row, \[^(\]*\\((\[^)\]*)\\)" $note -> limit]} {
                return "$limit (stretch)"
            }
        }
    }
    error "report.json gives no limit for row $row"
}

# FORMATTING

proc datasheet::figure {value {digits 3}} {
    if {abs($value) >= 1000 && abs($value) < 1e6} {
        return [format %.0f $value]
    }
    return [format %.${digits}g $value]
}

# Runs whose curve over temperature turns more than once. A fit of
# a + bT - cT ln T turns at most once, so more turns mean steps in the sweep.
proc datasheet::rough_runs {runs} {
    set rough {}
    set index 0
    foreach run $runs {
        set values [dict get $run values]
        set turns 0
        set previous 0
        foreach before [lrange $values 0 end-1] after [lrange $values 1 end] {
            set sign [expr {$after > $before ? 1 : ($after < $before ? -1 : 0)}]
            if {$sign != 0 && $previous != 0 && $sign != $previous} {
                incr turns
            }
            if {$sign != 0} {
                set previous $sign
            }
        }
        if {$turns > 1} {
            lappend rough [list $index $turns]
        }
        incr index
    }
    return $rough
}

# Conditions of a row from its where fields: corners, settings, samples.
proc datasheet::conditions {entries} {
    variable corners
    set seen {}
    set settings [dict create]
    set sampled 0
    foreach entry $entries {
        if {[regexp {sample ([0-9]+)|of ([0-9]+) samples} [lindex $entry 1] -> number count]} {
            set sampled [expr {max($sampled, $number ne "" ? $number : $count)}]
        }
        set words [split [string map {, " "} [lindex $entry 1]] " "]
        set corner [lindex $words 0]
        if {$corner ni $seen} {
            lappend seen $corner
        }
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                if {![dict exists $settings $key] || $value ni [dict get $settings $key]} {
                    dict lappend settings $key $value
                }
            }
        }
    }
    set ordered {}
    foreach corner [concat $corners $seen] {
        if {$corner in $seen && $corner ni $ordered} {
            lappend ordered $corner
        }
    }
    set parts [list [join $ordered ", "]]
    dict for {key list} $settings {
        if {$key eq "temp" && $list eq "27"} {
            continue
        }
        set key [string map {trim_code code temp "temp (C)" ramp "ramp (s)"} $key]
        lappend parts "$key [join [lsort -real $list] {, }]"
    }
    if {$sampled} {
        lappend parts "$sampled mismatch samples a corner"
    }
    return [join $parts "; "]
}

# Least, typical and greatest of a row as table cells. Typical is the tt
# figure without mismatch, or the span of several.
proc datasheet::spread_cells {entries scale digits} {
    set values [lmap value [measure::numbers [lmap entry $entries {lindex $entry 0}] figure] {expr {$value * $scale}}]
    lassign [measure::worst $values -min] low_index low
    lassign [measure::worst $values -max] high_index high
    set typical {}
    foreach entry $entries value $values {
        set where [lindex $entry 1]
        if {[lindex $where 0] eq "tt" && ![regexp {sample [0-9]+} $where]} {
            lappend typical $value
        }
    }
    set typical_cell ""
    if {[llength $typical] == 1} {
        set typical_cell [figure [lindex $typical 0] $digits]
    } elseif {[llength $typical] > 1} {
        set typical_cell "[figure [tcl::mathfunc::min {*}$typical] $digits] to [figure [tcl::mathfunc::max {*}$typical] $digits]"
    }
    set low_corner [lindex [lindex $entries $low_index 1] 0]
    set high_corner [lindex [lindex $entries $high_index 1] 0]
    return [list "[figure $low $digits] ($low_corner)" $typical_cell "[figure $high $digits] ($high_corner)"]
}

proc datasheet::table {header rows} {
    set text "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach row $rows {
        append text "| [join $row { | }] |\n"
    }
    return $text
}

# HAND RUNS
# A plain deck run by ngspice at one corner, every block from build/netlist,
# in its own folder with the kit's OSDI lines.
proc datasheet::hand_run {name deck work corner} {
    variable root
    set dir [file join $work $name]
    file delete -force $dir
    file mkdir $dir
    vrefsim::spiceinit $dir

    set header [file join $dir header.spice]
    set channel [open $header w]
    puts $channel [vrefsim::corner_header $corner]
    puts $channel ".temp [dict get $corner temp]"
    close $channel

    set lines [list "* $name for the datasheet: $deck at [dict get $corner name], schematic" ".include $header"]
    lappend lines ".include $vrefsim::stdcells"
    foreach cell $vrefsim::cells {
        set netlist [file join $root build netlist $cell.spice]
        if {![file isfile $netlist]} {
            error "$netlist does not exist, run make netlists first"
        }
        lappend lines ".include $netlist"
    }
    set body [lrange [split [slurp [file join $root $deck] deck] \n] 1 end]
    set body [string map [list {$ROOT} $root] [join $body \n]]
    lappend lines $body
    set channel [open [file join $dir run.sp] w]
    puts $channel [join $lines \n]
    close $channel

    set ::env(ROOT) $root
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) $vrefsim::pdk_root
    }
    set ::env(PDK) ihp-sg13g2
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b run.sp >run.log 2>run.err} sh $dir} message]
    set log [file join $dir run.log]
    set errors ""
    if {[file isfile [file join $dir run.err]]} {
        set channel [open [file join $dir run.err] r]
        set errors [read $channel]
        close $channel
    }
    if {$status} {
        error "ngspice failed on $deck ([string trim $errors\n$message]), see $log"
    }
    set text [slurp $log "ngspice log"]
    foreach line [split $text\n$errors \n] {
        if {[regexp -nocase {^\s*error} $line] || [string match -nocase "*fatal*" $line]} {
            error "ngspice reported \"[string trim $line]\" on $deck, see $log"
        }
        # A failed operating point silently becomes a transient one.
        if {[string match -nocase "*transient op*" $line]} {
            error "the operating point of $deck converged only through ngspice's transient fallback, see $log"
        }
    }
    return [dict create dir $dir log $text path $log]
}

# A run folder of `signoff sim` with the figures that its log prints. how is
# the command's arguments, for the message where the run is missing.
proc datasheet::sim_run {sim bench case names how} {
    set dirs [glob -nocomplain -types d [file join $sim spec $bench $case]]
    if {[llength $dirs] != 1} {
        error "[file join $sim spec $bench] holds [llength $dirs] run folders named $case, run `signoff sim signoff/subvref.toml $how` first"
    }
    set dir [lindex $dirs 0]
    set log [file join $dir run.log]
    if {![file isfile $log]} {
        error "$log does not exist, run `signoff sim signoff/subvref.toml $how` first"
    }
    set text [slurp $log "$bench log"]
    set figures [dict create]
    foreach name $names {
        dict set figures $name [printed $text $name $log]
    }
    set date [clock format [file mtime $log] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    return [dict create dir $dir figures $figures date $date kind [netlist_kind $dir]]
}

# The operating point of a hand run against the trim table's VREF at the same
# corner and the mid code.
proc datasheet::check_op {run rows corner} {
    variable mid_code
    variable op_tolerance
    set vref [printed [dict get $run log] vref_op_v [dict get $run path]]
    set expected [trimtable::corner_vref $rows $corner $mid_code]
    if {abs($vref - $expected) > $op_tolerance * $expected} {
        error "[dict get $run path]: operating point $vref V is not within [expr {$op_tolerance * 100}] % of the trim table's $expected V at $corner, code $mid_code"
    }
    return $vref
}

proc datasheet::raw_vectors {path names} {
    set vectors [measure::read_raw $path]
    foreach name $names {
        if {![dict exists $vectors $name]} {
            error "$path holds no $name vector (it has [join [dict keys $vectors] {, }])"
        }
    }
    return $vectors
}

# PLOTS

# Plot text in gnuplot's enhanced mode, where an underscore starts a subscript.
proc datasheet::label {text} {
    string map {_ \\_} $text
}

proc datasheet::write_data {path blocks} {
    set channel [open $path w]
    foreach block $blocks {
        foreach row $block {
            puts $channel [join $row " "]
        }
        puts $channel "\n"
    }
    close $channel
}

proc datasheet::plot {work name png commands} {
    variable size
    set script [file join $work $name.gp]
    set channel [open $script w]
    puts $channel "set terminal pngcairo size $size font 'Sans,9'"
    puts $channel "set output '$png'"
    puts $channel "set grid lc rgb '#dddddd'"
    puts $channel "set key box opaque"
    puts $channel $commands
    puts $channel "unset output"
    close $channel
    file delete -force $png
    if {[catch {exec gnuplot $script} message]} {
        error "gnuplot failed on $script: $message"
    }
    set channel [open $png rb]
    set magic [read $channel 8]
    close $channel
    if {$magic ne "\x89PNG\r\n\x1a\n"} {
        error "gnuplot wrote no PNG to $png"
    }
}

# MAIN

proc datasheet::main {arguments} {
    variable root
    variable corners
    variable drawn_blocks
    variable colour
    variable pale
    variable release_s
    variable idle_s
    variable mid_code

    set options [dict create -signoff [file join $root build signoff subvref] \
            -pd-split [file join $root build signoff subvref.sim.pd_split] \
            -loop [file join $root build signoff subvref.sim.loop] \
            -psrr [file join $root build signoff subvref.sim.psrr] \
            -table [file join $root trim trim_table.txt] \
            -out [file join $root doc] -work [file join $root build datasheet]]
    if {[llength $arguments] % 2} {
        error "usage: tclsh tools/datasheet.tcl ?-signoff dir? ?-pd-split dir? ?-loop dir? ?-psrr dir? ?-table path? ?-out dir? ?-work dir?"
    }
    foreach {option value} $arguments {
        if {![dict exists $options $option]} {
            error "unknown option \"$option\", expected one of [join [dict keys $options] {, }]"
        }
        dict set options $option [file normalize $value]
    }
    dict with options {}
    set signoff ${-signoff}
    set spec [file join $signoff spec]
    set out ${-out}
    set work ${-work}
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (apt-get install -y gnuplot-nox)"
    }
    file mkdir $work $out
    set started [clock seconds]

    # LAYOUT PICTURES
    foreach block $drawn_blocks {
        if {![file isfile [file join $root doc ${block}_layout.png]]} {
            error "doc/${block}_layout.png does not exist, run make layout-plots"
        }
    }

    # SIGN-OFF RUN
    set report_path [file join $signoff report.json]
    set report [read_report $report_path]
    set run_date [clock format [file mtime $report_path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set verdict [dict get $report verdict]
    set values [read_values [file join $spec values.csv]]
    set limit_corners [limits::read_corners [file join $root signoff subvref.limits.toml]]
    set corner_of [dict create]
    foreach corner $limit_corners {
        dict set corner_of [dict get $corner name] $corner
    }
    foreach corner $corners {
        if {![dict exists $corner_of $corner]} {
            error "signoff/subvref.limits.toml has no corner $corner"
        }
    }
    lassign [trimtable::read ${-table}] table_rows margin

    # TRIMMED VREF OVER TEMPERATURE
    set trim_runs [dict create]
    foreach corner $corners {
        lassign [trim_corner $spec $corner] nominal samples
        set expected [llength [lsearch -all -inline -glob [lmap entry [row_entries $values vref_trim_mismatch] {lindex $entry 1}] "$corner *"]]
        if {[llength $samples] != $expected} {
            error "[file join $spec trim]: [llength $samples] sample folders at $corner, values.csv has $expected samples"
        }
        dict set trim_runs $corner [list $nominal $samples]
        set sample_blocks [lmap run $samples {lmap t [dict get $run temps] v [dict get $run values] {list $t $v}}]
        write_data [file join $work tc_${corner}_samples.dat] $sample_blocks
        write_data [file join $work tc_${corner}.dat] [list [lmap t [dict get $nominal temps] v [dict get $nominal values] {list $t $v}]]
    }
    set sample_count [llength [lindex [dict get $trim_runs tt] 1]]
    set commands "set multiplot layout 1,3 title 'VREF after trim, nominal and $sample_count mismatch samples a corner'\n"
    foreach corner $corners {
        lassign [dict get $trim_runs $corner] nominal samples
        append commands "set title '[label $corner], code [dict get $nominal code]'\n"
        append commands "set xlabel 'Temperature (C)'\nset ylabel 'VREF (V)'\nset xrange \[-20:85\]\nset xtics -20,35,85\nset format y '%.3f'\nunset key\n"
        append commands "plot '[file join $work tc_${corner}_samples.dat]' using 1:2 with lines lw 1 lc rgb '[dict get $pale $corner]', "
        append commands "'[file join $work tc_${corner}.dat]' using 1:2 with lines lw 2.5 lc rgb '[dict get $colour $corner]'\n"
    }
    append commands "unset multiplot"
    plot $work tc [file join $out datasheet_tc.png] $commands

    # TRIM CURVES
    set text [slurp ${-table} "trim table"]
    if {![regexp -line {^#\s*target_v = (\S+) \+ (\S+) \* vmid_v} $text -> offset slope]} {
        error "${-table} has no target_v line"
    }
    set offset [measure::number $offset "target offset in ${-table}"]
    set slope [measure::number $slope "target slope in ${-table}"]
    set clauses {}
    set index 0
    foreach row $table_rows {
        set name [dict get $row corner]
        set data [file join $work trim_$name.dat]
        set code -1
        write_data $data [list [lmap v [dict get $row curve] {list [incr code] $v}]]
        lappend clauses "'$data' using 1:2 with linespoints pt 7 ps 0.5 lw 1.5 dt [expr {$index < 3 ? 1 : 2}] title '[label $name]'"
        incr index
    }
    set commands "set title 'VREF at 27 C against trim code, rows of the trim table (schematic)'\n"
    append commands "set xlabel 'Trim code'\nset ylabel 'VREF (V)'\nset xrange \[0:31\]\nset xtics 4\nset key left top\n"
    append commands "plot [join $clauses {, }]"
    plot $work trim [file join $out datasheet_trim.png] $commands

    # WAKE
    set stretch_clauses {}
    foreach corner $corners {
        set log [file join $spec wake_pulse ${corner}_pulse_1e-08_trim_code_0 run.log]
        set width [printed [slurp $log "wake_pulse run log"] pds_width_ns $log]
        lappend stretch_clauses "[figure $width] ns at [label $corner]"
    }
    set wake_rows {}
    set clauses {}
    foreach corner $corners {
        set found 0
        foreach dir [lsort [glob -nocomplain -types d [file join $spec wake_idle ${corner}_idle_[format %g $idle_s]_trim_code_*]]] {
            regexp {_trim_code_([0-9.]+)$} $dir -> code
            set code [expr {int($code)}]
            set post [file join $dir post.log]
            set post_text [slurp $post "wake post log"]
            set wake_us [printed $post_text t_wake_us $post]
            set overshoot [printed $post_text overshoot_pct $post]
            set raw [file join $dir wake.raw]
            set vectors [raw_vectors $raw {time v(vref)}]
            set rows {}
            foreach t [dict get $vectors time] v [dict get $vectors v(vref)] {
                set after [expr {($t - $release_s) * 1e6}]
                if {$after >= -3 && $after <= 12} {
                    lappend rows [list $after $v]
                }
            }
            set data [file join $work wake_${corner}_$code.dat]
            write_data $data [list $rows]
            lappend clauses "'$data' using 1:2 with lines lw 1.5 lc rgb '[dict get $colour $corner]' dt [expr {$code == 0 ? 1 : 2}] title '[label $corner], code $code'"
            lappend wake_rows [list $corner $code [figure $wake_us] [figure $overshoot 2]]
            incr found
        }
        if {!$found} {
            error "[file join $spec wake_idle] holds no run at $corner with an idle of [format %g $idle_s] s"
        }
    }
    set commands "set title 'VREF through a 2 us idle from operation, 2 pF load'\n"
    append commands "set xlabel 'Time after pd falls (us)'\nset ylabel 'VREF (V)'\nset xrange \[-3:12\]\nset yrange \[0:0.7\]\nset key right bottom\n"
    append commands "plot [join $clauses {, }]"
    plot $work wake [file join $out datasheet_wake.png] $commands

    # POWER-DOWN CURRENT BY BLOCK
    set pd_names {vref_ctrl ipd_ctrl_na vref_pdsw ipd_pdsw_na vref_ota ipd_ota_na vref_startup ipd_startup_na}
    set pd_run [sim_run ${-pd-split} pd_split ff_hot [dict values $pd_names] "pd_split --corner ff_hot"]
    set pd_dir [dict get $pd_run dir]
    set pd_title [lindex [split [slurp [file join $pd_dir run.sp] "pd_split deck"] \n] 0]
    if {![regexp {^\* run at (.*\S)} $pd_title -> pd_title]} {
        error "[file join $pd_dir run.sp] does not begin with the run's corner"
    }
    set pd_rows {}
    set pd_total 0.0
    foreach {block name} $pd_names {
        set value [dict get $pd_run figures $name]
        set pd_total [expr {$pd_total + $value}]
        lappend pd_rows [list $block [format %.1f $value]]
    }
    lappend pd_rows [list total [format %.1f $pd_total]]
    set pd_kind [dict get $pd_run kind]
    set pd_date [dict get $pd_run date]

    # CHARACTERISTICS
    # parameter, row of values.csv, bench, scale, unit, digits
    set signoff_rows {
        {Trimmed VREF error against the table's target, 27 C} vref_trim trim 1 % 2
        {Trimmed VREF error, with mismatch} vref_trim_mismatch trim 1 % 2
        {Trim range margin beyond the untrimmed spread} trim_range trim 1 % 2
        {Sigma of the untrimmed code-16 reading} vref_mid_sigma trim 1000 mV 3
        {TC after trim, box method, -20 to 85 C} tc trim 1 ppm/C 3
        {TC after trim, with mismatch} tc_mismatch trim 1 ppm/C 3
        {Inflection temperature after trim} inflection trim 1 C 3
        {Wake time to 1 % of settled VREF, 2 pF} wake wake 1 us 3
        {Wake overshoot} wake_overshoot wake 1 % 2
        {Wake after an idle of 0.2 to 20 us that follows operation} wake_idle wake_idle 1 us 3
        {Wake overshoot after such an idle} wake_idle_overshoot wake_idle 1 % 2
        {Wake after a 200 ns pd glitch 1 or 3 us into a wake} wake_glitch wake_glitch 1 us 3
        {Wake overshoot after such a glitch} wake_glitch_overshoot wake_glitch 1 % 2
        {Wake after a pd pulse of 10 to 200 ns} wake_pulse wake_pulse 1 us 3
        {Wake overshoot after such a pulse} wake_pulse_overshoot wake_pulse 1 % 2
        {VREF excursion during 1 us supply ramps, 1.32 to 1.08 V and back} supply_step supply_step 1 % 2
        {Start-up error, 1 us and 1 ms supply ramps} startup startup 1 % 2
        {Line regulation, 1.08 to 1.32 V} line line 1 mV/V 3
        {Net loop phase margin, 2 pF} phase_margin loop 1 deg 3
        {Net loop gain at 1 Hz} loop_gain loop 1 dB 3
        {Active supply current} idd_active current 1 uA 3
        {Power-down supply current} idd_powerdown current 1 nA 3
    }
    set bench_kind [dict create]
    foreach {- - bench - - -} $signoff_rows {
        if {![dict exists $bench_kind $bench]} {
            dict set bench_kind $bench [bench_netlist $spec $bench]
        }
    }
    set character {}

    # VREF itself is no row of the specification; the trim runs print it.
    set vref_entries {}
    foreach corner $corners {
        lassign [dict get $trim_runs $corner] nominal samples
        lappend vref_entries [list [dict get $nominal vref_v] "$corner temp=27"]
    }
    lassign [spread_cells $vref_entries 1 4] low typical high
    lappend character [list "VREF after trim, 27 C" $low $typical $high V "" [conditions $vref_entries] [dict get $bench_kind trim] S]

    foreach {label row bench scale unit digits} $signoff_rows {
        set entries [row_entries $values $row]
        lassign [spread_cells $entries $scale $digits] low typical high
        set limit [row_limit $report $row]
        if {$scale != 1} {
            set limit [regsub {[-+0-9.eE]+$} $limit [figure [expr {[lindex $limit end] * $scale}]]]
        }
        lappend character [list $label $low $typical $high $unit $limit [conditions $entries] [dict get $bench_kind $bench] S]
    }

    # LOOP AND SUPPLY REJECTION
    # signoff sim runs of the loop and psrr benches at the mid code at the
    # three corners, on the netlists of the models configuration.
    set tt [dict get $corner_of tt]
    set loop_how "loop --corner [join $corners ,] --at trim_code=$mid_code -j 3"
    set psrr_how "psrr --corner [join $corners ,] -j 3"
    set loop_runs [dict create]
    set psrr_runs [dict create]
    foreach corner $corners {
        # signoff names the folder after the code as given, 16 or 16.0.
        dict set loop_runs $corner [sim_run ${-loop} loop "${corner}_trim_code_$mid_code{,.0}" \
            {pm_deg pm_vref_deg pm_gate_deg gm_db ugf_hz ugf_gate_hz dc_gain_db zout_peaking} $loop_how]
        dict set psrr_runs $corner [sim_run ${-psrr} psrr $corner \
            {psrr_1hz_db psrr_1khz_db psrr_100khz_db psrr_1mhz_db psrr_min_db psrr_min_hz} $psrr_how]
    }
    set small_kinds [lsort -unique [lmap run [concat [dict values $loop_runs] [dict values $psrr_runs]] {dict get $run kind}]]
    if {[llength $small_kinds] != 1} {
        error "the loop and psrr runs differ in their netlists: [join $small_kinds {; }]"
    }
    set small_kind [lindex $small_kinds 0]
    set small_date [dict get $loop_runs tt date]
    set loop_figures [dict get $loop_runs tt figures]

    set vectors [raw_vectors [file join [dict get $loop_runs tt dir] loop.raw] \
        {frequency_hz loop_gain_db loop_phase_deg gate_gain_db gate_phase_deg}]
    set rows {}
    foreach f [dict get $vectors frequency_hz] gain [dict get $vectors loop_gain_db] phase [dict get $vectors loop_phase_deg] \
            gate_gain [dict get $vectors gate_gain_db] gate_phase [dict get $vectors gate_phase_deg] {
        if {$f <= 1e8} {
            lappend rows [list $f $gain $phase $gate_gain $gate_phase]
        }
    }
    write_data [file join $work loop.dat] [list $rows]
    set commands "set title 'Net loop gain, tt, code $mid_code, $small_kind'\n"
    append commands "set logscale x\nset format x '10^{%L}'\nset xlabel 'Frequency (Hz)'\nset ylabel 'Gain (dB)'\nset y2label 'Phase (deg)'\n"
    append commands "set ytics nomirror\nset y2tics\nset xrange \[1:1e8\]\nset key left bottom\n"
    append commands "plot '[file join $work loop.dat]' using 1:2 axes x1y1 with lines lw 2 lc rgb '#1f5fbf' title 'gain at VREF', "
    append commands "'' using 1:3 axes x1y2 with lines lw 2 lc rgb '#c0392b' title 'phase at VREF', "
    append commands "'' using 1:4 axes x1y1 with lines lw 1.5 dt 2 lc rgb '#1f5fbf' title 'gain at the gate of MO', "
    append commands "'' using 1:5 axes x1y2 with lines lw 1.5 dt 2 lc rgb '#c0392b' title 'phase at the gate of MO'"
    plot $work loop [file join $out datasheet_loop.png] $commands

    set clauses {}
    foreach corner $corners {
        set vectors [raw_vectors [file join [dict get $psrr_runs $corner dir] psrr.raw] {frequency_hz psrr_db}]
        write_data [file join $work psrr_$corner.dat] [list [lmap f [dict get $vectors frequency_hz] p [dict get $vectors psrr_db] {list $f $p}]]
        lappend clauses "'[file join $work psrr_$corner.dat]' using 1:2 with lines lw 2 lc rgb '[dict get $colour $corner]' title '[label $corner]'"
    }
    set commands "set title 'Supply rejection, code $mid_code, $small_kind'\n"
    append commands "set logscale x\nset format x '10^{%L}'\nset xlabel 'Frequency (Hz)'\nset ylabel 'PSRR (dB)'\nset xrange \[1:1e8\]\nset key left bottom\n"
    append commands "plot [join $clauses {, }]"
    plot $work psrr [file join $out datasheet_psrr.png] $commands

    set psrr_rows {}
    foreach corner $corners {
        set figures [dict get $psrr_runs $corner figures]
        lappend psrr_rows [list $corner [figure [dict get $figures psrr_1hz_db]] [figure [dict get $figures psrr_1khz_db]] \
            [figure [dict get $figures psrr_100khz_db]] [figure [dict get $figures psrr_1mhz_db]] \
            [figure [dict get $figures psrr_min_db] 2] [figure [expr {[dict get $figures psrr_min_hz] / 1e6}]]]
    }
    set psrr_least [lindex [lsort -real -index 1 [lmap corner $corners {list $corner [dict get $psrr_runs $corner figures psrr_min_db]}]] 0]

    # HAND RUN AT TT
    set noise [hand_run noise benches/noise.sp $work $tt]
    check_op $noise $table_rows tt
    set hand_date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set hand_where "tt, [dict get $tt vdd] V, [dict get $tt temp] C, code $mid_code"

    # NOISE
    set noise_figures [dict create]
    foreach name {noise_1khz_nv r3_unit_1khz_nv noise_01_10hz_uv noise_10hz_1mhz_uv rppd_ohm nmos_on_ohm rppd_noise_ratio nmos_noise_ratio} {
        dict set noise_figures $name [printed [dict get $noise log] $name [dict get $noise path]]
    }
    # The kit's rppd must make its 4kTR, or every integrated figure is low.
    if {abs([dict get $noise_figures rppd_noise_ratio] - 1) > 0.05} {
        error "rppd alone gives [dict get $noise_figures rppd_noise_ratio] times its 4kTR noise in .noise, see [dict get $noise path]"
    }
    if {[dict get $noise_figures nmos_noise_ratio] < 0.5 || [dict get $noise_figures nmos_noise_ratio] > 2} {
        error "a conducting sg13_lv_nmos gives [dict get $noise_figures nmos_noise_ratio] times 4kT/Ron in .noise, see [dict get $noise path]"
    }
    if {[dict get $noise_figures r3_unit_1khz_nv] <= 0} {
        error "the R3 unit adds no noise at VREF, see [dict get $noise path]"
    }
    if {![string match "*Using SPARSE*" [dict get $noise log]] || [string match "*KLU*" [dict get $noise log]]} {
        error "the noise run did not use the Sparse solver, see [dict get $noise path]"
    }
    set vectors [raw_vectors [file join [dict get $noise dir] noise.raw] {frequency onoise_spectrum r3_unit}]
    write_data [file join $work noise.dat] [list [lmap f [dict get $vectors frequency] total [dict get $vectors onoise_spectrum] unit [dict get $vectors r3_unit] {
        list $f [expr {$total * 1e9}] [expr {$unit * 1e9}]
    }]]
    set commands "set title 'Output noise density at VREF, $hand_where, schematic'\n"
    append commands "set logscale xy\nset format x '10^{%L}'\nset format y '10^{%L}'\nset xlabel 'Frequency (Hz)'\nset ylabel 'Noise density (nV/sqrt(Hz))'\nset xrange \[0.1:1e7\]\nset key right top\n"
    append commands "plot '[file join $work noise.dat]' using 1:2 with lines lw 2 lc rgb '#1f5fbf' title 'VREF', "
    append commands "'' using 1:3 with lines lw 1.5 dt 2 lc rgb '#c0392b' title 'share of one R3 unit (rppd)'"
    plot $work noise [file join $out datasheet_noise.png] $commands

    foreach {label run name scale unit digits} {
            {Net loop phase margin, least of both breaks} loop pm_deg 1 deg 3
            {Net loop unity-gain frequency at VREF} loop ugf_hz 1e-3 kHz 3
            {Net loop gain margin} loop gm_db 1 dB 3
            {Output impedance over that of the 2 pF load, peak} loop zout_peaking 1 "" 3
            {PSRR at 1 Hz} psrr psrr_1hz_db 1 dB 3
            {PSRR at 1 kHz} psrr psrr_1khz_db 1 dB 3
            {PSRR at 100 kHz} psrr psrr_100khz_db 1 dB 3
            {Least PSRR} psrr psrr_min_db 1 dB 3} {
        set runs [expr {$run eq "loop" ? $loop_runs : $psrr_runs}]
        set entries [lmap corner $corners {list [expr {[dict get $runs $corner figures $name] * $scale}] $corner}]
        lassign [spread_cells $entries 1 $digits] low typical high
        lappend character [list $label $low $typical $high $unit "" "[join $corners {, }]; code $mid_code" $small_kind L]
    }
    foreach {label value unit digits} [list \
            "Output noise density at 1 kHz" [expr {[dict get $noise_figures noise_1khz_nv] / 1e3}] uV/sqrt(Hz) 3 \
            "Output noise, 0.1 to 10 Hz" [dict get $noise_figures noise_01_10hz_uv] "uV rms" 3 \
            "Output noise, 10 Hz to 1 MHz" [dict get $noise_figures noise_10hz_1mhz_uv] "uV rms" 3] {
        lappend character [list $label "" [figure $value $digits] "" $unit "" "tt, code $mid_code" schematic H]
    }
    lappend character [list "Power-down current, sum of the blocks" "" "" [format %.1f $pd_total] nA "" "ff_hot, code 16" $pd_kind P]

    # TRIM EXAMPLE
    set tt_row ""
    foreach row $table_rows {
        if {[dict get $row corner] eq "tt"} {
            set tt_row $row
        }
    }
    if {$tt_row eq ""} {
        error "${-table} has no tt row"
    }
    set example [dict get $tt_row vmid]
    set example_code [trimtable::code $table_rows $margin $example]
    set vmids [lmap row $table_rows {dict get $row vmid}]
    set reading_low [expr {[tcl::mathfunc::min {*}$vmids] * (1 - $margin / 100.0)}]
    set reading_high [expr {[tcl::mathfunc::max {*}$vmids] * (1 + $margin / 100.0)}]

    # MISSES
    set misses {}
    foreach {check body} [dict get $report checks] {
        foreach item [dict get $body items] {
            if {[dict get $item status] ne "fail"} {
                continue
            }
            set line "$check [dict get $item name]: [dict get $item text]"
            if {[dict exists $item pending]} {
                append line " (pending: [dict get $item pending])"
            }
            lappend misses $line
        }
        foreach note [dict get $body notes] {
            if {[regexp {^stretch row (\w+), missed (.*)$} $note -> name rest]} {
                lappend misses "stretch row $name, missed $rest"
            }
        }
    }
    set pending_path [file join $root signoff pending]
    foreach line [split [slurp $pending_path "pending list"] \n] {
        if {[regexp {^(\S+)\s+(.*\S)} $line -> key reason] && ![string match *:* $key]} {
            lappend misses "$key: $reason"
        }
    }
    set not_run [dict get $report not_run]

    # DOCUMENT
    set tc_rows {}
    foreach corner $corners {
        lassign [dict get $trim_runs $corner] nominal samples
        set sample_tc [lmap run $samples {dict get $run tc_ppm}]
        lappend tc_rows [list $corner [dict get $nominal code] [format %.4f [dict get $nominal vref_v]] \
                [figure [dict get $nominal tc_ppm]] "[figure [tcl::mathfunc::min {*}$sample_tc]] to [figure [tcl::mathfunc::max {*}$sample_tc]]"]
    }
    set corner_rows {}
    foreach corner $limit_corners {
        set passives [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
        lappend corner_rows [list [dict get $corner name] [dict get $corner process] $passives [dict get $corner vdd] [dict get $corner temp]]
    }

    set kinds [lsort -unique [dict values $bench_kind]]
    if {$kinds eq [list "extracted analog blocks"]} {
        set signoff_netlists "vref_core, vref_ota, vref_startup and vref_pdsw from their extracted layouts (capacitance only) and vref_ctrl from its synthesised netlist"
    } elseif {$kinds eq "schematic"} {
        set signoff_netlists "every block from its schematic"
    } else {
        set signoff_netlists "[join $kinds { or }], bench by bench"
    }

    set doc "Generated by `make datasheet` (tools/datasheet.tcl) from simulations and the last sign-off run ([dict get $report name], report written $run_date, verdict $verdict). Do not edit.\n\n"
    append doc "# quadtrim_subvref datasheet\n\n"
    append doc "The macro is a trimmed 0.55 V reference for IHP SG13G2 on sg13_lv devices only. "
    append doc "It is the subthreshold-MOS form of Kuijk's reference: two diode-connected NMOS stacks in weak inversion (S2 = 4 S1), equal rppd resistors R1 and R2, and R3 in the source of M2 setting the PTAT current. "
    append doc "A two-stage Miller OTA with a folded-cascode first stage holds the two branch nodes equal, a start-up circuit releases the zero-current state, and power-down switches hold VREF at VSS. "
    append doc "R3 holds a 5-bit trim, set once by the tester from one reading at 27 C.\n\n"

    append doc "## Pins\n\n"
    append doc [table {Pin Direction Description} {
        {vdd supply {1.08 to 1.32 V}}
        {vss supply ground}
        {pd input {power-down, active high, CMOS level}}
        {trim[4:0] input {static trim code, mid code 16}}
        {vref output {0.55 V nominal, 2 pF load, held at vss in power-down}}
    }]
    append doc "\n## Operating conditions\n\n"
    append doc "The supply is 1.08 to 1.32 V and the temperature -20 to 85 C, with a 2 pF load on vref. "
    append doc "The figures below come from the specification's three corners.\n\n"
    append doc [table {Corner MOS Passives {Supply (V)} {Temperature (C)}} $corner_rows]

    append doc "\n## Sources of the figures\n\n"
    append doc "Every figure names its run in the tables:\n\n"
    append doc "- S: the sign-off run `signoff run signoff/subvref.toml` whose report.json was written $run_date (verdict $verdict). It simulated $signoff_netlists. signoff's own table calls this run \"on the schematic\"."
    if {[llength $not_run]} {
        append doc " It did not run: [join $not_run {, }]."
    }
    append doc "\n- P: `signoff sim signoff/subvref.toml pd_split --corner ff_hot`, its log written $pd_date, $pd_kind ($pd_title).\n"
    append doc "- L: `signoff sim signoff/subvref.toml $loop_how` and `signoff sim signoff/subvref.toml $psrr_how`, the tt loop log written $small_date, $small_kind. They judge nothing.\n"
    append doc "- H: the hand run of the noise deck by `make datasheet` on $hand_date in build/datasheet, at $hand_where, with every block from its schematic netlist in build/netlist, since the models configuration runs KLU, which breaks .noise. It judges nothing.\n"

    append doc "\n## Electrical characteristics\n\n"
    append doc "Min and max are the least and greatest figure over the conditions listed, with the corner where each was found. Typ is the tt figure, or its span over the codes where a row runs at codes 0 and 31. Limits are the specification's.\n\n"
    append doc [table {Parameter Min Typ Max Unit Limit Conditions Netlist Run} $character]

    append doc "\n## VREF over temperature after trim\n\n"
    append doc "The trim bench reads VREF at code 16 and 27 C, takes the code from the trim table and sweeps -20 to 85 C at that code, in the nominal run and in $sample_count mismatch samples a corner (S). "
    append doc "The bold curve of each panel is the nominal run and the pale ones are the samples.\n\n"
    append doc "!\[VREF over temperature after trim\](datasheet_tc.png)\n\n"
    append doc [table {Corner Code {VREF at 27 C (V)} {TC (ppm/C)} {TC of the samples (ppm/C)}} $tc_rows]
    foreach corner $corners {
        lassign [dict get $trim_runs $corner] nominal samples
        foreach found [rough_runs [concat [list $nominal] $samples]] {
            lassign $found index turns
            set run [lindex [concat [list $nominal] $samples] $index]
            set name [expr {$index == 0 ? "the nominal run" : "sample [dict get $run sample]"}]
            append doc "\nThe sweep of $name at $corner turns $turns times over temperature, where a curve of the form a + bT - cT ln T turns at most once, so it holds steps between neighbouring points. It is plotted as simulated, and its box TC of [figure [dict get $run tc_ppm]] ppm/C includes those steps.\n"
        }
    }

    append doc "\n## Trim\n\n"
    append doc "The tester trims each part once:\n\n"
    append doc "1. Power the part at its supply with pd low and trim\[4:0\] at the mid code 16 (10000), and read vref at 27 C.\n"
    append doc "2. Run `make trim VMEAS=<volts>` with that reading. It prints the 5-bit code.\n"
    append doc "3. Apply that code to trim\[4:0\].\n\n"
    append doc "The code is the one whose VREF at 27 C lies nearest the target, interpolated between the rows of trim/trim_table.txt. "
    append doc "The target is the line fitted in the table, [format %.6f $offset] V + [format %.6f $slope] x reading. "
    append doc "A reading outside [format %.4f $reading_low] to [format %.4f $reading_high] V, or a target beyond codes 0 and 31, stops with a message and no code. "
    append doc "For example, the tt row's reading of [format %.5f $example] V gives code $example_code.\n\n"
    append doc "!\[VREF at 27 C against trim code\](datasheet_trim.png)\n\n"
    append doc "The curves are the rows of the trim table, built by `make trim-table` from schematic sweeps at the specification's corners (solid) and at the MOS corners crossed with the other passive corners (dashed).\n"

    append doc "\n## Wake from power-down\n\n"
    append doc "pd rises from the working point, stays high for [format %g [expr {$idle_s * 1e6}]] us and falls with a 10 ns edge from a 1 kohm source, and the wake time runs from the end of that edge to the last entry into 1 % of the settled VREF (S, wake_idle bench, codes 0 and 31). Every node that holds state is at a rail during the idle, so the wake is the same after any idle, pd pulse or glitch (the wake rows of the characteristics above). "
    append doc "A pd pulse shorter than the minimum power-down is stretched to it inside the macro: [join $stretch_clauses {, }] after a 10 ns pulse (pds_width_ns of the wake_pulse bench, code 0).\n\n"
    append doc "!\[Wake from power-down\](datasheet_wake.png)\n\n"
    append doc [table {Corner Code {Wake (us)} {Overshoot (%)}} $wake_rows]

    append doc "\n## Loop gain\n\n"
    append doc "The net loop gain is taken by Tian's double injection at two points (benches/loop.sp, L): at VREF, between the output stage with its Miller network and the core, and at the gate of MO, which both the Kuijk paths and the Miller loop pass. "
    append doc "At tt, code $mid_code the loop at VREF crosses 0 dB at [figure [expr {[dict get $loop_figures ugf_hz] / 1e3}]] kHz with a phase margin of [figure [dict get $loop_figures pm_vref_deg]] deg, and the loop at the gate of MO at [figure [expr {[dict get $loop_figures ugf_gate_hz] / 1e6}]] MHz with [figure [dict get $loop_figures pm_gate_deg]] deg. "
    append doc "The least gain margin is [figure [dict get $loop_figures gm_db]] dB, the gain at 1 Hz [figure [dict get $loop_figures dc_gain_db]] dB, and the closed macro's output impedance peaks at [figure [dict get $loop_figures zout_peaking]] times that of the 2 pF load. "
    append doc "The characteristics above give the same figures at the three corners, and the sign-off rows the margins at codes 0 and 31 ([dict get $bench_kind loop]).\n\n"
    append doc "!\[Net loop gain and phase\](datasheet_loop.png)\n"

    append doc "\n## Supply rejection and noise\n\n"
    append doc "The supply rejection is a small-signal run at each corner, code $mid_code, 2 pF load, pd low, with the trim straps tied to vdd (benches/psrr.sp, L). "
    append doc "Its least value is [figure [lindex $psrr_least 1] 2] dB, at [lindex $psrr_least 0], and it rises again at higher frequencies.\n\n"
    append doc [table {Corner {1 Hz (dB)} {1 kHz (dB)} {100 kHz (dB)} {1 MHz (dB)} {Least (dB)} {At (MHz)}} $psrr_rows]
    append doc "\n!\[PSRR against frequency\](datasheet_psrr.png)\n\n"
    append doc "The noise is a small-signal run at $hand_where (benches/noise.sp, H). "
    append doc "The integrated output noise is [figure [dict get $noise_figures noise_01_10hz_uv]] uV rms from 0.1 to 10 Hz and [figure [dict get $noise_figures noise_10hz_1mhz_uv]] uV rms from 10 Hz to 1 MHz. "
    append doc "Both are ngspice's own integrated output noise (onoise_total) of a .noise run over exactly that band, with 20 points a decade and the Sparse solver, since KLU gives wrong noise.\n\n"
    append doc "!\[Output noise density\](datasheet_noise.png)\n\n"
    append doc "The deck checks that the kit's devices make noise in .noise, and the generator stops where the rppd unit is more than 5 % off its 4kTR:\n\n"
    append doc "- One R1 unit of rppd (1 um by 24 um, [figure [dict get $noise_figures rppd_ohm] 4] ohm) alone gives [format %.4f [dict get $noise_figures rppd_noise_ratio]] times the 4kTR density of an ideal resistor at 100 kHz.\n"
    append doc "- Inside the macro, the top unit of R3 contributes [figure [dict get $noise_figures r3_unit_1khz_nv]] nV/sqrt(Hz) of the [figure [dict get $noise_figures noise_1khz_nv]] nV/sqrt(Hz) at vref at 1 kHz (dashed curve).\n"
    append doc "- A fully-on sg13_lv_nmos (1 um by 0.5 um, gate at vdd, [figure [dict get $noise_figures nmos_on_ohm] 4] ohm) gives [format %.4f [dict get $noise_figures nmos_noise_ratio]] times 4kT/Ron, a positive thermal noise. Negative thermal noise of a fully-on device was not seen on sg13_lv_nmos, and the design uses no other MOS type.\n"

    append doc "\n## Power-down current by block\n\n"
    append doc "Each block has its own supply source in benches/pd_split.sp, and each current is averaged from 100 to 120 us after pd rises, at $pd_title and code 16, $pd_kind (P). "
    append doc "pd reaches the macro only through its pin and a 1 kohm source, so the stretcher's output drives every block as it does in use. "
    append doc "vref_core has no supply pin, since it hangs from vref, which the switches hold at vss.\n\n"
    append doc [table {Block {Current (nA)}} $pd_rows]

    append doc "\n## Layout\n\n"
    append doc "vref_core, vref_ota, vref_startup and vref_pdsw are drawn with the kit's device generators. The pictures are written by `make layout-plots`.\n"
    foreach block $drawn_blocks {
        append doc "\n!\[$block layout\](${block}_layout.png)\n"
    }

    append doc "\n## Missed and open rows\n\n"
    append doc "These rows fail or stay open in run S, or stand in signoff/pending:\n\n"
    foreach miss $misses {
        append doc "- $miss\n"
    }

    set path [file join $out datasheet.md]
    set channel [open $path w]
    puts -nonewline $channel $doc
    close $channel
    puts "datasheet: wrote $path and [llength [glob [file join $out datasheet_*.png]]] plots in [expr {[clock seconds] - $started}] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}

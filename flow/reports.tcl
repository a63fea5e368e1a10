package require json

namespace eval flowreport {}

proc flowreport::read_text {path} {
    if {![file isfile $path]} {
        error "$path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# TIMING
# Reads a report_checks -format end report and returns a dict of endpoint and
# worst slack. An endpoint that turns up in several path groups keeps its
# smallest slack.
proc flowreport::endpoint_slacks {path} {
    set number {-?[0-9]+(?:\.[0-9]+)?}
    set row "^(\\S+) \\(\[^)\]+\\)\\s+($number)\\s+($number)\\s+($number) \\((MET|VIOLATED)\\)\$"
    set slacks [dict create]
    set index 0
    foreach line [split [read_text $path] "\n"] {
        incr index
        set line [string trimright $line]
        if {[regexp $row $line -> endpoint required arrival slack state]} {
            if {($slack < 0 && $state eq "MET") || ($slack > 0 && $state eq "VIOLATED")} {
                error "$path line $index: slack $slack marked $state"
            }
            if {![dict exists $slacks $endpoint] || $slack < [dict get $slacks $endpoint]} {
                dict set slacks $endpoint $slack
            }
            continue
        }
        if {$line eq "" || [regexp {^-+$} $line]
            || [regexp {^(max|min)_delay/(setup|hold) group \S+$} $line]
            || [regexp {^\s+Required\s+Actual$} $line]
            || [regexp {^Endpoint\s+Delay\s+Delay\s+Slack$} $line]} {
            continue
        }
        if {$line eq "No paths found."} {
            error "$path: no timed path"
        }
        error "$path line $index is not a timing row: \"$line\""
    }
    if {[dict size $slacks] == 0} {
        error "$path: no timed path"
    }
    return $slacks
}

# Returns the worst slack over setup and hold at one corner and the number of
# endpoints timed by both. Every output port must be such an endpoint.
proc flowreport::corner_slack {setup_report hold_report outputs} {
    set setup [endpoint_slacks $setup_report]
    set hold [endpoint_slacks $hold_report]
    if {[llength $outputs] == 0} {
        error "the design has no output port"
    }
    foreach port $outputs {
        foreach {check slacks} [list setup $setup hold $hold] {
            if {![dict exists $slacks $port]} {
                error "output $port has no timed $check path"
            }
        }
    }
    set worst {}
    set endpoints 0
    dict for {endpoint slack} $setup {
        if {![dict exists $hold $endpoint]} {
            continue
        }
        incr endpoints
        foreach value [list $slack [dict get $hold $endpoint]] {
            if {$worst eq "" || $value < $worst} {
                set worst $value
            }
        }
    }
    return [list $worst $endpoints]
}

proc flowreport::output_ports {path} {
    set ports {}
    foreach line [split [read_text $path] "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^[][A-Za-z0-9_$.\\/]+$} $line]} {
            error "$path: \"$line\" is not a port name"
        }
        lappend ports $line
    }
    return $ports
}

# DERATE
# Returns the early and late factors that the SDC sets on every delay.
proc flowreport::derates {path} {
    set factors [dict create]
    foreach line [split [read_text $path] "\n"] {
        if {[regexp {^set_timing_derate -(early|late) ([0-9.]+)\s*$} [string trim $line] -> kind value]} {
            if {![string is double -strict $value]} {
                error "$path: derate \"$value\" is not a number"
            }
            dict set factors $kind $value
        }
    }
    foreach kind {early late} {
        if {![dict exists $factors $kind]} {
            error "$path sets no $kind derate"
        }
    }
    return $factors
}

# ROUTING
# Counts the markers of the detailed router's report. An empty report means a
# clean route, so the caller compares the count with the router's own metric.
proc flowreport::drc_markers {path} {
    set markers 0
    set boxes 0
    set index 0
    foreach line [split [read_text $path] "\n"] {
        incr index
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            if {$boxes != $markers} {
                error "$path line $index: marker $markers has no bbox"
            }
            incr markers
        } elseif {[regexp {^\tbbox = \(\s*-?[0-9.]+,\s*-?[0-9.]+\) - \(\s*-?[0-9.]+,\s*-?[0-9.]+\) on Layer \S+$} $line]} {
            incr boxes
            if {$boxes != $markers} {
                error "$path line $index: bbox outside a marker"
            }
        } elseif {![regexp {^\t(srcs:|comment: )} $line]} {
            error "$path line $index is not part of a marker: \"$line\""
        }
    }
    if {$boxes != $markers} {
        error "$path: marker $markers has no bbox"
    }
    return $markers
}

proc flowreport::metric {path key} {
    set text [read_text $path]
    if {![json::validate $text]} {
        error "$path is not valid JSON"
    }
    set metrics [json::json2dict $text]
    if {![dict exists $metrics $key]} {
        error "$path holds no $key"
    }
    set value [dict get $metrics $key]
    if {![string is integer -strict $value]} {
        error "$path: $key is \"$value\", not a count"
    }
    return $value
}

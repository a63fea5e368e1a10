namespace eval testlib {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable results {}                 ;# name, PASS or FAIL, message
    variable temp_files {}
}

# TEST WRAPPER

proc test {name body} {
    set code [catch {uplevel 1 $body} message options]
    if {$code == 0 || $code == 2} {
        lappend ::testlib::results [list $name PASS ""]
    } elseif {$code == 1 && [lindex [dict get $options -errorcode] 0] eq "CHECK"} {
        lappend ::testlib::results [list $name FAIL $message]
    } else {
        lappend ::testlib::results [list $name FAIL "unexpected error: $message"]
    }
}

# CHECKS

proc fail {message} {
    return -code error -errorcode CHECK $message
}

proc check {condition {message "condition is false"}} {
    if {![uplevel 1 [list expr $condition]]} {
        fail "$message: $condition"
    }
}

proc check_equal {actual expected} {
    if {$actual ne $expected} {
        fail "got \"$actual\", expected \"$expected\""
    }
}

proc check_near {actual expected tolerance} {
    if {![string is double -strict $actual] || !(abs($actual - $expected) <= $tolerance)} {
        fail "got $actual, expected $expected within $tolerance"
    }
}

# Returns the error message, which must match the glob pattern.
proc check_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        fail "no error, the script returned \"$message\""
    }
    if {![string match -nocase $pattern $message]} {
        fail "error \"$message\" does not match \"$pattern\""
    }
    return $message
}

# FILES

proc case_path {name} {
    file join $::testlib::cases $name
}

proc project_path {args} {
    file join $::testlib::root {*}$args
}

proc read_bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# Returns a new scratch file holding the given bytes. The runner removes it.
proc scratch_file {data} {
    set channel [file tempfile path]
    fconfigure $channel -translation binary
    puts -nonewline $channel $data
    close $channel
    lappend ::testlib::temp_files $path
    return $path
}

proc cleanup {} {
    foreach path $::testlib::temp_files {
        file delete -force $path
    }
    set ::testlib::temp_files {}
}

set tests_dir [file dirname [file normalize [info script]]]

# KNOWN MISSES
set known_misses {}
set misses_file [file join $tests_dir known_misses.txt]
if {[file isfile $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend known_misses $line
        }
    }
    close $channel
}

# TEST FILES
set results {}
foreach path [lsort [glob -nocomplain -directory $tests_dir *.test]] {
    set child [interp create]
    $child hide exit
    $child eval [list source [file join $tests_dir lib.tcl]]
    set status [catch {$child eval [list source $path]} message]
    lappend results {*}[$child eval {set ::testlib::results}]
    $child eval cleanup
    interp delete $child
    if {$status} {
        lappend results [list [file tail $path] FAIL "file stopped: $message"]
    }
}

# REPORT
set passed 0
set failed 0
set unexpected 0
set seen {}
foreach result $results {
    lassign $result name status message
    if {$name in $seen} {
        set status FAIL
        set message "test name used twice"
    }
    lappend seen $name
    if {$status eq "PASS"} {
        incr passed
        puts "PASS $name"
        if {$name in $known_misses} {
            puts "NOTE $name passes but is listed in known_misses.txt"
        }
        continue
    }
    incr failed
    if {$name in $known_misses} {
        puts "MISS $name: $message"
    } else {
        incr unexpected
        puts "FAIL $name: $message"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$unexpected > 0}]

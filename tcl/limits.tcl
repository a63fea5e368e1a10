namespace eval limits {
    namespace export read_corners
}

# The [[corner]] tables of a limits file, read line by line, as a list of dicts.
proc limits::read_corners {path} {
    if {![file isfile $path]} {
        error "limits file $path does not exist"
    }
    set channel [open $path r]
    set corners {}
    set inside 0
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {$inside} {
        lappend corners $current
    }
    close $channel
    if {[llength $corners] == 0} {
        error "no \[\[corner\]\] table in $path"
    }
    return $corners
}

package provide limits 1.0

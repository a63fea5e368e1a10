#!/usr/bin/env tclsh

package require Tcl 8.6
package require json

if {[llength $argv] != 4} {
    puts stderr "usage: json2spice.tcl top netlist.json cells.spice out.spice"
    exit 2
}
lassign $argv top json_file cells_file out_file

proc read_text {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc plain_name {name} {
    regsub -all {[\[\]]} $name "" name
    regsub -all {[^A-Za-z0-9_]} $name "_" name
    return $name
}

# KIT PIN ORDER
# Kit lines are not valid Tcl lists, so they are split into words by regexp.
set pin_order [dict create]
set subckt ""
foreach line [split [read_text $cells_file] "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[string equal -nocase [lindex $words 0] ".subckt"]} {
        set subckt [lindex $words 1]
        dict set pin_order $subckt [lrange $words 2 end]
    } elseif {$subckt ne "" && [string index $line 0] eq "+"} {
        dict lappend pin_order $subckt {*}[regexp -all -inline {\S+} [string range $line 1 end]]
    } else {
        set subckt ""
    }
}

# NETLIST
set design [json::json2dict [read_text $json_file]]
if {![dict exists $design modules $top]} {
    puts stderr "json2spice: module $top not found in $json_file"
    exit 1
}
set module [dict get $design modules $top]

# NET NAMES
# Ports claim their bits first so that an alias never renames a pin.
set net_of [dict create]
set used [dict create]
set port_pins {}
set output_pins {}

proc claim {bit name} {
    global net_of used
    if {[dict exists $net_of $bit]} {
        return
    }
    if {[dict exists $used $name]} {
        puts stderr "json2spice: net name $name is not unique"
        exit 1
    }
    dict set net_of $bit $name
    dict set used $name 1
}

dict for {port info} [dict get $module ports] {
    set bits [dict get $info bits]
    set index 0
    foreach bit $bits {
        if {![string is integer -strict $bit]} {
            puts stderr "json2spice: port $port is tied to constant $bit"
            exit 1
        }
        set name [plain_name $port]
        if {[llength $bits] > 1} {
            append name $index
        }
        if {[dict exists $net_of $bit]} {
            puts stderr "json2spice: port $name is shorted to port [dict get $net_of $bit]"
            exit 1
        }
        claim $bit $name
        lappend port_pins $name
        if {[dict get $info direction] eq "output"} {
            lappend output_pins $name $bit
        }
        incr index
    }
}
foreach name {vdd vss} {
    dict set used $name 1
}
lappend port_pins vdd vss

dict for {net info} [dict get $module netnames] {
    if {[dict get $info hide_name]} {
        continue
    }
    set bits [dict get $info bits]
    set index 0
    foreach bit $bits {
        if {[string is integer -strict $bit] && ![dict exists $net_of $bit]} {
            set name [plain_name $net]
            if {[llength $bits] > 1} {
                append name _$index
            }
            claim $bit $name
        }
        incr index
    }
}

# INSTANCES
set instances {}
set drivers [dict create]
set cells [dict get $module cells]
foreach cell [lsort -dictionary [dict keys $cells]] {
    set type [dict get $cells $cell type]
    if {![dict exists $pin_order $type]} {
        puts stderr "json2spice: no .subckt for $type (cell $cell)"
        exit 1
    }
    set connections [dict get $cells $cell connections]
    if {[dict exists $cells $cell port_directions]} {
        dict for {pin direction} [dict get $cells $cell port_directions] {
            if {$direction eq "output"} {
                foreach bit [dict get $connections $pin] {
                    dict lappend drivers $bit $cell
                }
            }
        }
    }
    set nets {}
    foreach pin [dict get $pin_order $type] {
        switch -- [string toupper $pin] {
            VDD { lappend nets vdd; continue }
            VSS { lappend nets vss; continue }
        }
        if {![dict exists $connections $pin]} {
            puts stderr "json2spice: pin $pin of $cell ($type) is unconnected"
            exit 1
        }
        set bit [lindex [dict get $connections $pin] 0]
        if {![string is integer -strict $bit]} {
            puts stderr "json2spice: pin $pin of $cell ($type) is tied to constant $bit"
            exit 1
        }
        if {![dict exists $net_of $bit]} {
            claim $bit net$bit
        }
        lappend nets [dict get $net_of $bit]
    }
    lappend instances "X[plain_name $cell] [join $nets] $type"
}

# OUTPUT DRIVERS
foreach {name bit} $output_pins {
    set count [expr {[dict exists $drivers $bit] ? [llength [dict get $drivers $bit]] : 0}]
    if {$count != 1} {
        puts stderr "json2spice: output $name has $count cell drivers, expected 1"
        exit 1
    }
}

# WRITE
file mkdir [file dirname $out_file]
set chan [open $out_file w]
puts $chan "* $top netlist written by json2spice.tcl from [file tail $json_file]"
puts $chan ".subckt $top [join $port_pins]"
foreach line $instances {
    puts $chan $line
}
puts $chan ".ends $top"
close $chan

# PRIMITIVES
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    paint $layer
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One cut between metal n and n+1 at (x, y), with square landing pads.
proc via {n x y} {
    pad via$n $x $y 0.1
    pad m$n $x $y [expr {$n == 1 ? 0.15 : 0.2}]
    pad m[expr {$n + 1}] $x $y 0.2
}

proc via_stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
    }
}

# Tie strip: diffusion, contacts down the middle, metal 1 over all.
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    label $name c $layer
    select area label
    port make
    select clear
}

proc place_cell {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [on_grid $x] [on_grid $y]
    identify $name
    select clear
}

proc vertical {layer x y1 y2 {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc horizontal {layer y x1 x2 {half 0.2}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# BAND TRACKS
# These read the calling script's track_y, track_x, band_base and tap_w.
proc track {band side net} {
    global track_y
    if {![info exists track_y($band,$side,$net)]} {
        error "band $band has no $side track for $net"
    }
    return $track_y($band,$side,$net)
}

proc touch {band side net x} {
    global track_x
    lappend track_x($band,$side,$net) $x
}

# Metal 1 from (x, y) to the net's track, with the via onto the track.
proc stub {band side net x y {half 0.08}} {
    set ty [track $band $side $net]
    rect m1 [expr {$x - $half}] [expr {min($y, $ty)}] [expr {$x + $half}] [expr {max($y, $ty)}]
    via 1 $x $ty
    touch $band $side $net $x
}

# Ties at both sides of a device and under its tracks, for its bulk net.
proc island_ties {band kind bulk x_left x_right y_top} {
    global band_base tap_w
    set y_base $band_base($band)
    set left [expr {$x_left - $tap_w}]
    tap $kind $left $y_base $x_left $y_top
    tap $kind $x_right $y_base [expr {$x_right + $tap_w}] $y_top
    tap $kind $left $y_base [expr {$x_right + $tap_w}] [expr {$y_base + $tap_w}]
    foreach x [list [expr {$left + $tap_w / 2.0}] [expr {$x_right + $tap_w / 2.0}]] {
        via 1 $x [track $band bottom $bulk]
        touch $band bottom $bulk $x
    }
    if {$kind eq "p"} {
        rect nwell [expr {$left - 0.4}] [expr {$y_base - 0.4}] \
            [expr {$x_right + $tap_w + 0.4}] [expr {$y_top + 0.4}]
    }
}

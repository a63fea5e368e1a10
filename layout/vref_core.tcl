# UNIT SIZES AND COUNTS
set segment_w 60.0          ;# M1 and M2 segment width (um)
set segment_l 0.17
set segments 15             ;# segments in series in one stack
set segment_gap 0.38        ;# diffusion between gates, room for a dummy's contacts
set m2_units 4
set dummy_stacks 1          ;# at each end of the row

set unit_w 1.0              ;# R1, R2 and R3F unit
set unit_l 24.0
set r1_units 36
set r2_units 36
set r3_units 5
set dummy_units 1           ;# at each end of each resistor array

set lsb_w 1.0
set lsb_l 0.7
set lsb_units 31

set switch_w 40.0           ;# total width, split over the fingers
set switch_l 0.13
set switch_fingers 8
# name gate drain source, left to right
set switches {
    MS8C seg8c u31 u23
    MS8B seg8b u23 u15
    MS8A seg8a u15 u7
    MS4  seg4  u7  u3
    MS2  seg2  u3  u1
    MS1  seg1  u1  vss
}

set cap_w 26.0
set cap_l 26.0

# PATHS
set root [file dirname [file dirname [file normalize [info script]]]]
set gds_file [file join $root build gds vref_core.gds]

# HELPERS
source [file join $root layout draw.tcl]

proc tap_ring {x1 y1 x2 y2 width} {
    tap n $x1 $y1 $x2 [expr {$y1 + $width}]
    tap n $x1 [expr {$y2 - $width}] $x2 $y2
    tap n $x1 $y1 [expr {$x1 + $width}] $y2
    tap n [expr {$x2 - $width}] $y1 $x2 $y2
}

# Series chain through array positions: links alternate bottom, top, bottom.
proc chain_links {positions} {
    set links {}
    for {set k 0} {$k < [llength $positions] - 1} {incr k} {
        lappend links [lindex $positions $k] [lindex $positions [expr {$k + 1}]] \
            [expr {$k % 2 == 0 ? "bottom" : "top"}]
    }
    return $links
}

# side of the free end of the last unit in a chain
proc last_end {positions} {
    set count [llength $positions]
    if {$count == 1} {return bottom}
    return [expr {($count - 2) % 2 == 0 ? "top" : "bottom"}]
}

set track_pitch 0.8

cellname create vref_core
load vref_core
select top cell

# MOS ROW
# Each stack is one diffusion strip under its gates; only the end diffusions are
# contacted. A dummy has every diffusion contacted to vss so that LVS drops it.
set gate_pitch [expr {$segment_l + $segment_gap}]
set stack_end 0.34
set stack_length [expr {2 * $stack_end + $segments * $segment_l + ($segments - 1) * $segment_gap}]
set tap_w 0.3
set tap_space 0.4
set stack_pitch [expr {$stack_length + 2 * $tap_space + $tap_w}]

if {$m2_units % 2} {
    error "M2 needs an even unit count to sit in common centroid about M1"
}
set row {}
for {set k 0} {$k < $dummy_stacks} {incr k} {lappend row dummy}
for {set k 0} {$k < $m2_units / 2} {incr k} {lappend row m2}
lappend row m1
for {set k [expr {$m2_units / 2}]} {$k < $m2_units} {incr k} {lappend row m2}
for {set k 0} {$k < $dummy_stacks} {incr k} {lappend row dummy}
set stacks [llength $row]

set bus_y(d) -1.0
set bus_y(b) -1.8
set bus_y(a) -2.6
set mos_bottom -3.5
set mos_top [expr {$segment_w + 1.1}]
set mos_right [expr {$stacks * $stack_pitch + $tap_w}]

for {set j 0} {$j <= $stacks} {incr j} {
    set x [expr {$j * $stack_pitch}]
    tap n $x $mos_bottom [expr {$x + $tap_w}] $mos_top
}
tap n 0 $mos_bottom $mos_right [expr {$mos_bottom + $tap_w}]
tap n 0 [expr {$mos_top - $tap_w}] $mos_right $mos_top

set columns {}
for {set i 0} {$i < $stacks} {incr i} {
    set kind [lindex $row $i]
    set x0 [expr {$i * $stack_pitch + $tap_w + $tap_space}]
    set x1 [expr {$x0 + $stack_length}]
    set top $segment_w
    rect ndiff $x0 0 $x1 $top

    # gates and the poly bar joining them
    for {set k 0} {$k < $segments} {incr k} {
        set gx [expr {$x0 + $stack_end + $k * $gate_pitch}]
        rect poly $gx -0.18 [expr {$gx + $segment_l}] [expr {$top + 0.18}]
        set gc [expr {$gx + $segment_l / 2.0}]
        rect poly [expr {$gc - 0.15}] [expr {$top + 0.18}] [expr {$gc + 0.15}] [expr {$top + 0.48}]
        rect pc [expr {$gc - 0.08}] [expr {$top + 0.25}] [expr {$gc + 0.08}] [expr {$top + 0.41}]
    }
    rect poly [expr {$x0 + $stack_end}] [expr {$top + 0.18}] [expr {$x1 - $stack_end}] [expr {$top + 0.48}]

    # end contacts
    set drain_x [expr {$x0 + 0.15}]
    set source_x [expr {$x1 - 0.15}]
    foreach cx [list $drain_x $source_x] {
        rect ndc [expr {$cx - 0.08}] 0.07 [expr {$cx + 0.08}] [expr {$top - 0.07}]
    }

    if {$kind eq "dummy"} {
        for {set k 0} {$k < $segments - 1} {incr k} {
            set cx [expr {$x0 + $stack_end + $k * $gate_pitch + $segment_l + $segment_gap / 2.0}]
            rect ndc [expr {$cx - 0.08}] 0.07 [expr {$cx + 0.08}] [expr {$top - 0.07}]
            rect m1 [expr {$cx - 0.08}] 0.02 [expr {$cx + 0.08}] [expr {$top + 0.46}]
        }
        rect m1 [expr {$drain_x - 0.08}] 0.02 [expr {$drain_x + 0.08}] [expr {$top + 0.46}]
        rect m1 [expr {$source_x - 0.08}] 0.02 [expr {$source_x + 0.08}] [expr {$top + 0.46}]
        rect m1 [expr {$x0 - $tap_space - $tap_w}] [expr {$top + 0.2}] \
            [expr {$x1 + $tap_space + $tap_w}] [expr {$top + 0.46}]
        continue
    }

    # gate bar tied to the drain (diode-connected stacks)
    rect m1 [expr {$drain_x - 0.08}] 0.02 [expr {$drain_x + 0.08}] [expr {$top + 0.46}]
    rect m1 [expr {$drain_x - 0.08}] [expr {$top + 0.2}] [expr {$x1 - 0.31}] [expr {$top + 0.46}]
    rect m1 [expr {$source_x - 0.08}] 0.02 [expr {$source_x + 0.08}] [expr {$top - 0.02}]

    if {$kind eq "m1"} {
        lappend columns $drain_x a $source_x vss
    } else {
        lappend columns $drain_x b $source_x d
    }
}

# drains and sources down to their buses, sources of M1 to the ring
set bus_left(a) $mos_right
set bus_left(b) $mos_right
set bus_left(d) $mos_right
foreach {x net} $columns {
    if {$net eq "vss"} {
        rect m1 [expr {$x - 0.08}] [expr {$mos_bottom + 0.1}] [expr {$x + 0.08}] 0.02
        continue
    }
    rect m1 [expr {$x - 0.08}] $bus_y($net) [expr {$x + 0.08}] 0.02
    via_stack 1 3 $x $bus_y($net)
    set bus_left($net) [expr {min($bus_left($net), $x)}]
}

# RESISTOR ARRAY
# R1 and R2 in ABBA order, R3F spread symmetrically, so that the sequence is a
# palindrome and every centroid sits at the middle of the row.
if {$r1_units % 2 || $r2_units % 2} {
    error "R1 and R2 need an even unit count to end at the top of the array"
}
if {$r3_units % 2 == 0} {
    error "R3F needs an odd unit count to end at the bottom of the array"
}
set pair_count [expr {$r1_units + $r2_units}]
set abba {}
for {set k 0} {[llength $abba] < $pair_count} {incr k} {
    lappend abba [lindex {r1 r2 r2 r1} [expr {$k % 4}]]
}
set active_count [expr {$pair_count + $r3_units}]
set r3_slots {}
for {set k 0} {$k < $r3_units} {incr k} {
    lappend r3_slots [expr {round(($k + 0.5) * $active_count / double($r3_units) - 0.5)}]
}
set sequence {}
for {set k 0} {$k < $dummy_units} {incr k} {lappend sequence dummy}
set next 0
for {set slot 0} {$slot < $active_count} {incr slot} {
    if {$slot in $r3_slots} {
        lappend sequence r3
    } else {
        lappend sequence [lindex $abba $next]
        incr next
    }
}
for {set k 0} {$k < $dummy_units} {incr k} {lappend sequence dummy}

set res_count [llength $sequence]
set res_pitch [expr {$unit_w + 0.48}]
set res_core [expr {($res_count - 1) * $res_pitch + $unit_w}]
set res_half_x [expr {$res_core / 2.0 + 0.71}]
set res_half_y [expr {$unit_l / 2.0 + 1.14}]
set res_cell [magic::gencell_makecell sg13g2::rppd w $unit_w l $unit_l nx $res_count \
    guard 1 bar 0 doports 0]

set top_tracks {r1 r2 r3 vref d b a}
set first_track [expr {$mos_bottom - 1.0 - ($track_pitch * ([llength $top_tracks] - 1))}]
set res_x $res_half_x
set res_y [expr {$first_track - 0.8 - $res_half_y}]
place_cell $res_cell res_array $res_x $res_y
for {set t 0} {$t < [llength $top_tracks]} {incr t} {
    set track_y(top,[lindex $top_tracks $t]) [expr {$first_track + $t * $track_pitch}]
}
set bottom_tracks {r1 r2 r3}
for {set t 0} {$t < [llength $bottom_tracks]} {incr t} {
    set track_y(bottom,[lindex $bottom_tracks $t]) \
        [expr {$res_y - $res_half_y - 0.8 - $t * $track_pitch}]
}

proc res_x {position} {
    global res_x res_count res_pitch
    return [expr {$res_x + ($position - ($res_count - 1) / 2.0) * $res_pitch}]
}

# pad centre of a unit end, and the ring centre beyond it
set res_pad [expr {$unit_l / 2.0 + 0.24}]
set res_ring [expr {$unit_l / 2.0 + 0.99}]

proc res_to_track {position side net} {
    global res_y res_pad track_y
    set x [res_x $position]
    set sign [expr {$side eq "top" ? 1 : -1}]
    set y [expr {$track_y($side,$net)}]
    set from [expr {$res_y + $sign * ($res_pad - 0.18)}]
    set to [expr {$y + $sign * 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {min($from, $to)}] [expr {$x + 0.2}] [expr {max($from, $to)}]
    via 2 $x $y
    return $x
}

proc res_to_ring {position side} {
    global res_y res_pad res_ring
    set x [res_x $position]
    set sign [expr {$side eq "top" ? 1 : -1}]
    rect m1 [expr {$x - 0.3}] [expr {$res_y + $sign * ($res_pad + 0.04)}] \
        [expr {$x + 0.3}] [expr {$res_y + $sign * $res_ring}]
}

foreach net {r1 r2 r3} {
    set positions($net) {}
}
for {set p 0} {$p < $res_count} {incr p} {
    set kind [lindex $sequence $p]
    if {$kind eq "dummy"} {
        res_to_ring $p top
        res_to_ring $p bottom
    } else {
        lappend positions($kind) $p
    }
}

foreach net {r1 r2 r3} {
    foreach {from to side} [chain_links $positions($net)] {
        set x1 [res_to_track $from $side $net]
        set x2 [res_to_track $to $side $net]
        horizontal m3 $track_y($side,$net) $x1 $x2
    }
}

# chain ends
set riser_x(d) [expr {$mos_right + 1.0}]
set riser_x(b) [expr {$mos_right + 2.0}]
set riser_x(a) [expr {$mos_right + 3.0}]
set vref_left -1.0
set vref_right $vref_left
foreach net {r1 r2} {
    set x [res_to_track [lindex $positions($net) 0] top vref]
    set vref_right [expr {max($vref_right, $x)}]
}
horizontal m3 $track_y(top,vref) $vref_left $vref_right
pin vref m3 [expr {$vref_left - 0.2}] [expr {$track_y(top,vref) - 0.2}] \
    [expr {$vref_left + 0.2}] [expr {$track_y(top,vref) + 0.2}]

foreach {net chain} {a r1 b r2} {
    set x [res_to_track [lindex $positions($chain) end] top $net]
    horizontal m3 $track_y(top,$net) $x $riser_x($net)
}
set x [res_to_track [lindex $positions(r3) 0] top d]
horizontal m3 $track_y(top,d) $x $riser_x(d)

# risers from the array tracks to the MOS buses
foreach net {a b d} {
    vertical m2 $riser_x($net) $track_y(top,$net) $bus_y($net)
    via 2 $riser_x($net) $track_y(top,$net)
    via 2 $riser_x($net) $bus_y($net)
    horizontal m3 $bus_y($net) $bus_left($net) $riser_x($net)
}
pin b m3 [expr {$riser_x(b) - 0.2}] [expr {$bus_y(b) - 0.2}] \
    [expr {$riser_x(b) + 0.2}] [expr {$bus_y(b) + 0.2}]

# TRIM LADDER
# RU[k] sits at position lsb_units + 1 - k, so node u[j] is the link between
# positions lsb_units - j and lsb_units + 1 - j.
set lsb_count [expr {$lsb_units + 2 * $dummy_units}]
set lsb_pitch [expr {$lsb_w + 0.48}]
set lsb_core [expr {($lsb_count - 1) * $lsb_pitch + $lsb_w}]
set lsb_half_x [expr {$lsb_core / 2.0 + 0.71}]
set lsb_half_y [expr {$lsb_l / 2.0 + 1.14}]
set lsb_cell [magic::gencell_makecell sg13g2::rppd w $lsb_w l $lsb_l nx $lsb_count \
    guard 1 bar 0 doports 0]

set trim_nodes {}
foreach {name gate drain source} $switches {
    foreach node [list $drain $source] {
        if {$node ne "vss" && $node ni $trim_nodes} {lappend trim_nodes $node}
    }
}
set first_trim_track [expr {$track_y(bottom,[lindex $bottom_tracks end]) - 1.0}]
for {set t 0} {$t < [llength $trim_nodes]} {incr t} {
    set track_y(trim,[lindex $trim_nodes $t]) [expr {$first_trim_track - $t * $track_pitch}]
}
set trim_top [expr {$first_trim_track - ([llength $trim_nodes] - 1) * $track_pitch - 0.8}]
set lsb_x $lsb_half_x
set lsb_y [expr {$trim_top - $lsb_half_y}]
place_cell $lsb_cell lsb_array $lsb_x $lsb_y

set lsb_pad [expr {$lsb_l / 2.0 + 0.24}]
set lsb_ring [expr {$lsb_l / 2.0 + 0.99}]
proc lsb_x {position} {
    global lsb_x lsb_count lsb_pitch
    return [expr {$lsb_x + ($position - ($lsb_count - 1) / 2.0) * $lsb_pitch}]
}

proc lsb_end_y {side} {
    global lsb_y lsb_pad
    return [expr {$side eq "top" ? $lsb_y + $lsb_pad : $lsb_y - $lsb_pad}]
}

proc lsb_to_ring {position side} {
    global lsb_y lsb_pad lsb_ring
    set x [lsb_x $position]
    set sign [expr {$side eq "top" ? 1 : -1}]
    rect m1 [expr {$x - 0.3}] [expr {$lsb_y + $sign * ($lsb_pad + 0.04)}] \
        [expr {$x + 0.3}] [expr {$lsb_y + $sign * $lsb_ring}]
}

for {set k 0} {$k < $dummy_units} {incr k} {
    foreach p [list $k [expr {$lsb_count - 1 - $k}]] {
        lsb_to_ring $p top
        lsb_to_ring $p bottom
    }
}
set first_lsb $dummy_units
set last_lsb [expr {$dummy_units + $lsb_units - 1}]
set lsb_positions {}
for {set p $first_lsb} {$p <= $last_lsb} {incr p} {lappend lsb_positions $p}
foreach {from to side} [chain_links $lsb_positions] {
    set y [lsb_end_y $side]
    rect m2 [lsb_x $from] [expr {$y - 0.185}] [lsb_x $to] [expr {$y + 0.185}]
}
lsb_to_ring $last_lsb [last_end $lsb_positions]

# tap of node u[j]: the top end of the first unit or a top link
foreach node $trim_nodes {
    set j [string range $node 1 end]
    set i [expr {$lsb_units - $j}]
    if {$i == 0} {
        set x [lsb_x $first_lsb]
        set side top
    } else {
        set x [lsb_x [expr {$first_lsb + $i}]]
        set side [expr {($i - 1) % 2 == 0 ? "bottom" : "top"}]
    }
    if {$side ne "top"} {
        error "trim node $node is a bottom link; the tap tracks run above the ladder"
    }
    rect m2 [expr {$x - 0.2}] [expr {[lsb_end_y top] - 0.18}] [expr {$x + 0.2}] \
        [expr {$track_y(trim,$node) + 0.2}]
    via 2 $x $track_y(trim,$node)
    set trim_span($node) [list $x $x]
}

# R3F end to the top of the ladder
set x [res_to_track [lindex $positions(r3) end] bottom r3]
set u_top u$lsb_units
vertical m2 $x $track_y(bottom,r3) $track_y(trim,$u_top)
via 2 $x $track_y(trim,$u_top)
lset trim_span($u_top) 0 [expr {min([lindex $trim_span($u_top) 0], $x)}]
lset trim_span($u_top) 1 [expr {max([lindex $trim_span($u_top) 1], $x)}]

# TRIM SWITCHES
# Diffusions alternate source, drain, source: the even ones (five for eight
# fingers) are the source toward vss, the odd ones the drain. Drains join in
# metal 2 above the device, sources in metal 1 above that, and the gate leaves
# below in metal 2.
# Offsets are from the generator's origin, which sits 0.095 um below the middle
# of the diffusion when only the bottom gate contact is drawn.
if {$switch_fingers % 2} {
    error "the switches need an even finger count so that both outer diffusions are the source"
}
set finger_w [expr {$switch_w / $switch_fingers}]
set switch_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos w $finger_w l $switch_l \
    nf $switch_fingers guard 0 topc 0 botc 1 conn_gates 1 doports 0]
set finger_pitch [expr {$switch_l + 0.38}]
set column_half [expr {$switch_fingers * $finger_pitch / 2.0}]
set switch_half_x [expr {$column_half + 0.15}]
set switch_top [expr {$finger_w / 2.0 + 0.095}]
set gate_bar [expr {-$finger_w / 2.0 - 0.125}]
set drain_top [expr {$switch_top + 0.6}]
set source_bar [expr {$switch_top + 1.155}]
set ring_top [expr {$switch_top + 1.955}]
set ring_bottom [expr {$gate_bar - 0.725}]
set switch_step [expr {2 * $switch_half_x + 1.2}]
set ring_left [expr {2 * $lsb_half_x + 1.0}]
set switch_y [expr {$trim_top - $ring_top}]

set k 0
foreach {name gate drain source} $switches {
    set sx [expr {$ring_left + 0.8 + $switch_half_x + $k * $switch_step}]
    place_cell $switch_cell $name $sx $switch_y
    set column_bottom [expr {$switch_y + $finger_w / 2.0 - 0.2}]
    set drain_y [expr {$switch_y + $drain_top}]
    set source_y [expr {$switch_y + $source_bar}]
    for {set f 0} {$f <= $switch_fingers} {incr f} {
        set cx [expr {$sx - $column_half + $f * $finger_pitch}]
        if {$f % 2} {
            rect m2 [expr {$cx - 0.1}] $column_bottom [expr {$cx + 0.1}] $drain_y
        } else {
            rect m1 [expr {$cx - 0.13}] $column_bottom [expr {$cx + 0.13}] [expr {$source_y + 0.15}]
        }
    }
    rect m2 [expr {$sx - $column_half + $finger_pitch - 0.1}] [expr {$drain_y - 0.3}] \
        [expr {$sx + $column_half - $finger_pitch + 0.1}] $drain_y
    rect m1 [expr {$sx - $column_half - 0.13}] [expr {$source_y - 0.15}] \
        [expr {$sx + $column_half + 0.13}] [expr {$source_y + 0.15}]

    set drain_x [expr {$sx - $column_half + $finger_pitch}]
    vertical m2 $drain_x [expr {$drain_y - 0.2}] $track_y(trim,$drain)
    via 2 $drain_x $track_y(trim,$drain)
    lset trim_span($drain) 1 [expr {max([lindex $trim_span($drain) 1], $drain_x)}]
    set source_x [expr {$sx + $column_half - 0.2}]
    if {$source eq "vss"} {
        rect m1 [expr {$source_x - 0.2}] $source_y [expr {$source_x + 0.2}] [expr {$switch_y + $ring_top}]
    } else {
        via 1 $source_x $source_y
        vertical m2 $source_x $source_y $track_y(trim,$source)
        via 2 $source_x $track_y(trim,$source)
        lset trim_span($source) 1 [expr {max([lindex $trim_span($source) 1], $source_x)}]
    }

    # gate out under the ring
    set pin_y [expr {$switch_y + $ring_bottom - 0.95}]
    rect m2 [expr {$sx - 0.2}] [expr {$pin_y - 0.2}] [expr {$sx + 0.2}] [expr {$switch_y + $gate_bar}]
    pin $gate m2 [expr {$sx - 0.2}] [expr {$pin_y - 0.2}] [expr {$sx + 0.2}] [expr {$pin_y + 0.2}]
    incr k
}
set ring_right [expr {$ring_left + 0.8 + $k * $switch_step - 1.2 + 0.8}]
tap_ring $ring_left [expr {$switch_y + $ring_bottom}] $ring_right [expr {$switch_y + $ring_top}] $tap_w

foreach node $trim_nodes {
    horizontal m3 $track_y(trim,$node) {*}$trim_span($node)
}

# CA
# The top plate (TopMetal1) is node a and meets the a bus through a via stack
# beside the plate. The bottom plate (Metal5) goes to vss through a tab. The
# generator draws Metal5 0.6 um beyond the MIM and TopMetal1 0.2 um inside it.
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w $cap_w l $cap_l doports 0]
set cap_half_x [expr {$cap_w / 2.0 + 0.6}]
set cap_half_y [expr {$cap_l / 2.0 + 0.6}]
set cap_x [expr {$riser_x(a) + 4.5 + $cap_half_x}]
set cap_y [expr {$bus_y(a) - 0.8 + $cap_half_y}]
place_cell $cap_cell CA $cap_x $cap_y
set link_x [expr {$riser_x(a) + 1.8}]
set plate_bottom [expr {$cap_y - $cap_half_y + 0.8}]
set link_y [expr {$plate_bottom + 1.0}]
horizontal m3 $bus_y(a) $riser_x(a) $link_x
vertical m3 $link_x $bus_y(a) $link_y
via_stack 3 5 $link_x $link_y
pad m5 $link_x $link_y 0.7
pad via5 $link_x $link_y 0.31
rect m6 [expr {$link_x - 1.0}] $plate_bottom [expr {$cap_x - $cap_half_x + 0.8}] [expr {$link_y + 1.0}]
pin a m3 [expr {$riser_x(a) - 0.2}] [expr {$bus_y(a) - 0.2}] \
    [expr {$riser_x(a) + 0.2}] [expr {$bus_y(a) + 0.2}]

# The tab sits right of the plate and above the array tracks, so its via
# stack lands on no track.
set tab_x [expr {$cap_x + $cap_half_x + 1.0}]
set tab_y [expr {$cap_y - $cap_half_y + 2.0}]
rect m5 [expr {$cap_x + $cap_half_x - 0.1}] [expr {$tab_y - 0.5}] [expr {$tab_x + 0.5}] [expr {$tab_y + 0.5}]
via_stack 1 5 $tab_x $tab_y
set res_ring_top [expr {$res_y + $res_ring}]
vertical m1 $tab_x $tab_y $res_ring_top 0.3

# SUBSTRATE
# Every ring is joined in metal 1 at the left edge; the regions between them
# carry only metal 2 and metal 3.
vertical m1 0.15 $mos_bottom [expr {$res_y + $res_ring}] 0.15
vertical m1 0.15 [expr {$res_y - $res_ring}] [expr {$lsb_y + $lsb_ring}] 0.15
horizontal m1 [expr {$trim_top - 0.15}] [expr {2 * $lsb_half_x - 0.15}] $ring_left 0.15
pin vss m1 0 [expr {$mos_bottom + 1.0}] $tap_w [expr {$mos_bottom + 1.4}]

# OUTPUT
select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file
quit -noprompt

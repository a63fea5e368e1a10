# UNIT SIZES AND COUNTS
set rb_w 0.5                ;# RB unit (um)
set rb_l 50.0
set rb_units 45             ;# in series from ntr to ntrs
set ctb_side 20.0

# MIA and MIB are drawn in equal fingers that share their drains in pairs, so
# each needs an even count. 0.5 um fingers give four and six, which sit as
# B A B A B pairs about a common centre.
set drive_w 0.5
set drive_l 4.0
set mia_fingers 4
set mib_fingers 6

set mtb_w 0.5
set mtb_l 5.0
set mlk_w 0.15
set mlk_l 40.0
set switch_w 1.0            ;# MSA and MSB
set switch_l 0.5
set mhv_w 4.0
set mhv_l 0.5
set mbk_w 0.3
set mbk_l 20.0
set itlp_w 0.15
set itlp_l 4.0
set logic_l 0.5             ;# the other timer and boost gates
set timer_n_w 0.3           ;# MTR0 and ITLN
set small_n_w 0.15          ;# ITL2N, NBS1NA, NBS1NB and IBS1N
set small_p_w 0.3           ;# ITL2P and IBS1P
set nor_p_w 0.6             ;# NBS1PA and NBS1PB

# PATHS
set root [file dirname [file dirname [file normalize [info script]]]]
set gds_file [file join $root build gds vref_startup.gds]

# HELPERS
source [file join $root layout draw.tcl]

# BANDS
# Each band is a row of devices with its tie strip at the bottom, metal 2
# tracks for diffusion nets below the devices and for gate nets above them.
# Metal 1 stubs drop from the devices onto the tracks, and every track runs
# right to its net's metal 3 trunk. A net that stays inside one band gets no
# trunk, and its track only joins its own stubs.
set track_pitch 0.8
set tap_w 0.3
set tap_space 0.4

# Places a band's tracks from its base and returns the base of the band above.
proc band {band base bottom top height {pitch 0}} {
    global band_base band_dev band_height band_top_nets track_y tap_w track_pitch
    if {$pitch == 0} {
        set pitch $track_pitch
    }
    set band_base($band) $base
    set band_height($band) $height
    set band_top_nets($band) $top
    set k 0
    foreach net $bottom {
        set track_y($band,bottom,$net) [expr {$base + $tap_w + 0.9 + $k * $pitch}]
        incr k
    }
    set band_dev($band) [expr {$base + $tap_w + 0.9 + ($k - 1) * $pitch + 1.0}]
    set k 0
    foreach net $top {
        set track_y($band,top,$net) [expr {$band_dev($band) + $height + 1.3 + $k * $pitch}]
        incr k
    }
    return [expr {$band_dev($band) + $height + 1.3 + ($k - 1) * $pitch + 1.0}]
}

# RB and CTB share band 1. The timer and boost logic stand in bands 2 and 3
# above CTB and beside RB, so band 1's top track is raised to clear them where
# needed. MLK has band 4 and the drive band 5, both above RB and the logic.
# Band 1 has no tie strip, so the stack starts low enough for its lowest track
# to sit on y = 0.
set band_1_bottom {vss ntrs tb}
set band_1_top {ntr}
set rb_height [expr {$rb_l + 2.6}]
band 1 [expr {-($tap_w + 0.7)}] $band_1_bottom $band_1_top $rb_height
set ctb_bottom [expr {$band_dev(1) + 3.4}]    ;# lower edge of CTB's Metal5

# Band 3 interleaves the timer and boost nets with the supplies and spaces its
# tracks 1.1 um apart, to keep their coupling down. The column beside RB has
# the height to spare.
set y [expr {$ctb_bottom + $ctb_side + 1.2 + 1.0}]
set y [band 2 $y {vss ntr} {bst1} $mbk_w]
set y [band 3 $y {tb vss tlb vdd tlh vg2 bst1 bst1_n} {tlh pds tb bst1_n tlb bst1} $mhv_w 1.1]

set height [expr {max($rb_height, $y - $band_dev(1) - 1.3)}]
set y [band 1 [expr {-($tap_w + 0.7)}] $band_1_bottom $band_1_top $height]
# Node A's tracks keep away from vdd, which a supply step would couple into
# the core through them.
set y [band 4 $y {a vdd} {ntr} $mlk_w 1.1]
set y [band 5 $y {a ia vdd ib b tb} {vdd ntr tb} 1.0 1.1]
set layout_top [expr {$y - 1.0 + 0.6}]

# MOS ROW
# Gap between gates and end diffusion of a strip. A strip narrower than 0.3 um
# cannot hold a contact, so there every contacted diffusion widens to a 0.3 um
# square kept 0.07 um off the gates, and the gates step 0.06 um further apart.
proc strip_ends {w} {
    if {$w < 0.3} {
        return {0.44 0.37}
    }
    return {0.38 0.34}
}

proc island_length {w lengths count} {
    lassign [strip_ends $w] gap end
    if {[llength $lengths] == 1} {
        set lengths [lrepeat $count [lindex $lengths 0]]
    }
    return [expr {2 * $end + [tcl::mathop::+ {*}$lengths] + ($count - 1) * $gap}]
}

# Gates run vertically over one diffusion strip, each with a poly contact
# above the strip. diffs lists the net of every diffusion from left to right
# ("-" leaves it uncontacted), gates and lengths the gate between each pair.
# Returns the right edge of the right tie.
proc mos_island {band kind x0 w lengths diffs gates bulk} {
    global band_dev band_height tap_space
    if {[llength $diffs] != [llength $gates] + 1} {
        error "a row needs one diffusion more than it has gates"
    }
    if {$w > $band_height($band)} {
        error "a $w um device does not fit in band $band"
    }
    if {[llength $lengths] == 1} {
        set lengths [lrepeat [llength $gates] [lindex $lengths 0]]
    }
    if {$kind eq "n"} {
        set diffusion ndiff
        set contact ndc
    } else {
        set diffusion pdiff
        set contact pdc
    }
    set narrow [expr {$w < 0.3}]
    lassign [strip_ends $w] gap end
    set yb $band_dev($band)
    set top [expr {$yb + $w}]
    set middle [expr {$yb + $w / 2.0}]

    set gate_x {}
    set x [expr {$x0 + $end}]
    foreach length $lengths {
        lappend gate_x $x
        set x [expr {$x + $length + $gap}]
    }
    set x1 [expr {$x - $gap + $end}]
    rect $diffusion $x0 $yb $x1 $top

    # diffusion contacts down to the bottom tracks
    for {set i 0} {$i < [llength $diffs]} {incr i} {
        set net [lindex $diffs $i]
        if {$net eq "-"} continue
        if {$i == 0} {
            set cx [expr {$x0 + 0.15}]
        } elseif {$i == [llength $gates]} {
            set cx [expr {$x1 - 0.15}]
        } else {
            set cx [expr {[lindex $gate_x [expr {$i - 1}]] + [lindex $lengths [expr {$i - 1}]] + $gap / 2.0}]
        }
        if {$narrow} {
            pad $diffusion $cx $middle 0.15
            pad $contact $cx $middle 0.08
            stub $band bottom $net $cx [expr {$middle + 0.13}]
            continue
        }
        rect $contact [expr {$cx - 0.08}] [expr {$yb + 0.07}] [expr {$cx + 0.08}] [expr {$top - 0.07}]
        rect m1 [expr {$cx - 0.08}] [expr {$yb + 0.02}] [expr {$cx + 0.08}] [expr {$top - 0.02}]
        stub $band bottom $net $cx [expr {$yb + 0.02}]
    }

    # gates up to the top tracks
    foreach gx $gate_x length $lengths net $gates {
        rect poly $gx [expr {$yb - 0.18}] [expr {$gx + $length}] [expr {$top + 0.48}]
        set gc [expr {$gx + $length / 2.0}]
        rect pc [expr {$gc - 0.08}] [expr {$top + 0.25}] [expr {$gc + 0.08}] [expr {$top + 0.41}]
        rect m1 [expr {$gc - 0.13}] [expr {$top + 0.2}] [expr {$gc + 0.13}] [expr {$top + 0.46}]
        stub $band top $net $gc [expr {$top + 0.46}]
    }

    island_ties $band $kind $bulk [expr {$x0 - $tap_space}] [expr {$x1 + $tap_space}] $top
    return [expr {$x1 + $tap_space + 0.3}]
}

# Islands of one kind side by side, neighbours sharing a tie strip, each
# given as {w lengths diffs gates}. x_left is the outer edge of the first tie;
# returns that of the last.
proc row_length {islands} {
    global tap_space tap_w
    set length $tap_w
    foreach island $islands {
        lassign $island w lengths diffs gates
        set length [expr {$length + [island_length $w $lengths [llength $gates]] + 2 * $tap_space + $tap_w}]
    }
    return $length
}

proc mos_row {band kind bulk x_left islands} {
    global tap_space tap_w
    set x $x_left
    foreach island $islands {
        lassign $island w lengths diffs gates
        set x [mos_island $band $kind [expr {$x + $tap_space + $tap_w}] $w $lengths $diffs $gates $bulk]
        set x [expr {$x - $tap_w}]
    }
    return [expr {$x + $tap_w}]
}

# RESISTOR ARRAY
# Units are joined in series by metal 2 links between their end pads, first
# at the top and then alternating. The first chain end leaves the guard ring
# downwards in metal 2 and meets a metal 1 stub below it. With an odd count
# the last end is at the top of the array, and a metal 2 riser takes it over
# the ring straight onto the band's lowest top track, which must be its net's.
proc resistor_array {band name x0 w l units first_net last_net} {
    global band_dev band_height band_top_nets
    set pitch [expr {$w + 0.48}]
    set half_x [expr {(($units - 1) * $pitch + $w) / 2.0 + 0.71}]
    set xc [expr {$x0 + $half_x}]
    set yc [expr {$band_dev($band) + $l / 2.0 + 1.4}]
    if {$l + 2.6 > $band_height($band)} {
        error "$name does not fit in band $band"
    }
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l nx $units guard 1 bar 0 doports 0]
    place_cell $cell $name $xc $yc

    set end [expr {$l / 2.0 + 0.24}]
    for {set k 0} {$k < $units - 1} {incr k} {
        set xa [expr {$xc + ($k - ($units - 1) / 2.0) * $pitch}]
        set xb [expr {$xa + $pitch}]
        set ye [expr {$k % 2 == 0 ? $yc + $end : $yc - $end}]
        rect m2 $xa [expr {$ye - 0.185}] $xb [expr {$ye + 0.185}]
    }

    set y_exit [expr {$band_dev($band) - 0.2}]
    set x [expr {$xc - ($units - 1) / 2.0 * $pitch}]
    rect m2 [expr {$x - 0.2}] [expr {$y_exit - 0.2}] [expr {$x + 0.2}] [expr {$yc - $end + 0.18}]
    via 1 $x $y_exit
    stub $band bottom $first_net $x $y_exit

    set x [expr {$xc + ($units - 1) / 2.0 * $pitch}]
    if {$units % 2 == 0} {
        rect m2 [expr {$x - 0.2}] [expr {$y_exit - 0.2}] [expr {$x + 0.2}] [expr {$yc - $end + 0.18}]
        via 1 $x $y_exit
        stub $band bottom $last_net $x $y_exit
    } else {
        if {[lindex $band_top_nets($band) 0] ne $last_net} {
            error "$name ends at the top on $last_net, which is not the lowest top track of band $band"
        }
        set ty [track $band top $last_net]
        rect m2 [expr {$x - 0.2}] [expr {$yc + $end - 0.18}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
        touch $band top $last_net $x
    }

    # guard ring to vss from its left side
    set ring_x [expr {$x0 + 0.15}]
    stub $band bottom vss $ring_x [expr {$yc - $l / 2.0 - 0.99}]
    return [expr {$x0 + 2.0 * $half_x}]
}

# MIM CAPACITOR
# The plates leave downwards: the top plate (TopMetal1) through a bar onto a
# via stack below the plate's left corner, the bottom plate (Metal5) through a
# tab below its right corner. The generator draws Metal5 0.6 um beyond the MIM
# and TopMetal1 0.2 um inside it. y is the lower edge of the Metal5. Returns
# the right edge.
proc mim {band name side x y top_net bottom_net} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side doports 0]
    set half [expr {$side / 2.0 + 0.6}]
    set cap_x [expr {$x + $half}]
    set cap_y [expr {$y + $half}]
    place_cell $cell $name $cap_x $cap_y

    set plate_left [expr {$x + 0.8}]
    set plate_bottom [expr {$y + 0.8}]
    set link_x [expr {$plate_left + 1.0}]
    set link_y [expr {$y - 2.7}]
    via_stack 1 5 $link_x $link_y
    pad m5 $link_x $link_y 0.7
    pad via5 $link_x $link_y 0.31
    rect m6 $plate_left [expr {$link_y - 1.0}] [expr {$link_x + 1.0}] $plate_bottom
    stub $band bottom $top_net $link_x $link_y

    set tab_x [expr {$x + 2.0 * $half - 1.5}]
    rect m5 [expr {$tab_x - 0.5}] [expr {$link_y - 0.5}] [expr {$tab_x + 0.5}] [expr {$y + 0.1}]
    via_stack 1 5 $tab_x $link_y
    stub $band bottom $bottom_net $tab_x $link_y
    return [expr {$x + 2.0 * $half}]
}

cellname create vref_startup
load vref_startup
select top cell

# BAND 1: RB AND CTB
set rb_right [resistor_array 1 rb 1.0 $rb_w $rb_l $rb_units ntrs ntr]
set band_right(1) [mim 1 ctb $ctb_side [expr {$rb_right + 1.0}] $ctb_bottom tb vss]

# Every MOS band ends flush with the widest, next to the trunks, and keeps
# 1 um off RB's guard ring.
set logic_n [list \
    [list $timer_n_w $logic_l {tb vss tlb} {pds tb}] \
    [list $small_n_w $logic_l {tlh vss bst1 vss bst1_n} {tlb pds tlh bst1}]]
set logic_p [list \
    [list $itlp_w $itlp_l {tlb vdd} {tb}] \
    [list $small_p_w $logic_l {tlh vdd bst1_n} {tlb bst1}] \
    [list $nor_p_w $logic_l {vdd - bst1} {pds tlh}] \
    [list $mhv_w $mhv_l {vdd vg2} {bst1_n}]]
set boost [list [list $mbk_w $mbk_l {vss ntr} {bst1}]]
set well_gap 1.0            ;# between the NMOS and PMOS ties of band 3
set logic_length [expr {[row_length $logic_n] + $well_gap + [row_length $logic_p]}]
set row_right $band_right(1)
foreach length [list [row_length $boost] $logic_length] {
    set row_right [expr {max($row_right, $rb_right + 1.0 + $length)}]
}

# BAND 2: MBK
# Alone in its band, next to the ntr trunk, so that no logic track runs past it.
set band_right(2) [mos_row 2 n vss [expr {$row_right - [row_length $boost]}] $boost]

# BAND 3: TIMER, BOOST AND VG2 HOLD
# MTR0 beside ITLN, then ITL2N, the NOR's pull-downs and IBS1N on one strip,
# and the PMOS to their right with MHV last, next to the vg2 trunk.
set x [expr {$row_right - [row_length $logic_p]}]
mos_row 3 n vss [expr {$x - $well_gap - [row_length $logic_n]}] $logic_n
set band_right(3) [mos_row 3 p vdd $x $logic_p]

# BAND 4: MLK
set islands [list [list $mlk_w $mlk_l {vdd a} {ntr}]]
set band_right(4) [mos_row 4 p vdd [expr {$row_right - [row_length $islands]}] $islands]

# BAND 5: CORE DRIVE
# MIA and MIB in drain-sharing finger pairs, B A B A B, between a dummy gate
# at each end. Dummies have gate, drain and source on vdd so that LVS drops
# them. MSA and MSB stand at the two ends, MTB beside MSB.
if {$mia_fingers % 2 || $mib_fingers % 2} {
    error "MIA and MIB need even finger counts to share their drains in pairs"
}
set pairs {}
for {set k 0} {$k < ($mia_fingers + $mib_fingers) / 2} {incr k} {
    lappend pairs [expr {$k % 2 ? "ia" : "ib"}]
}
if {[llength [lsearch -all $pairs ia]] != $mia_fingers / 2} {
    error "the B A B A order needs one pair of MIB more than of MIA"
}
set drive_diffs {vdd vdd}
set drive_gates {vdd}
foreach drain $pairs {
    lappend drive_diffs $drain vdd
    lappend drive_gates ntr ntr
}
lappend drive_diffs vdd
lappend drive_gates vdd

set islands [list \
    [list $switch_w $switch_l {a ia} {tb}] \
    [list $drive_w $drive_l $drive_diffs $drive_gates] \
    [list $switch_w $switch_l {ib b} {tb}] \
    [list $mtb_w $mtb_l {vdd tb} {ntr}]]
set band_right(5) [mos_row 5 p vdd [expr {$row_right - [row_length $islands]}] $islands]

# TRUNKS
# Columns of metal 3 trunks right of every band. The ports keep the
# schematic's order and run up to their pins on the top edge. A trunk of the
# logic bands sits under a port that starts above it, or in a column of its
# own between quiet nets, so that no two of them run side by side.
set ports {vdd vss a b vg2 ntr ntrs pds pd_n}
set columns {tb vdd tlb vss {bst1 a} b vg2 ntr ntrs tlh pds {bst1_n pd_n}} ;# each from the bottom up
set order {}
foreach net [concat {*}$columns] {
    if {$net in $ports} {
        lappend order $net
    }
}
if {$order ne $ports} {
    error "the trunk columns must hold the ports in the schematic's order"
}

set spine_left 0.0
foreach band [array names band_right] {
    set spine_left [expr {max($spine_left, $band_right($band) + 1.0)}]
}
set k 0
foreach column $columns {
    foreach net $column {
        set trunk_x($net) [expr {$spine_left + $k * $track_pitch}]
    }
    incr k
}

foreach key [array names track_x] {
    lassign [split $key ,] band side net
    set y [track $band $side $net]
    set xs [lsort -real $track_x($key)]
    if {![info exists trunk_x($net)]} {
        if {[llength [array names track_x *,$net]] > 1} {
            error "net $net has tracks in more than one band but no trunk"
        }
        horizontal m2 $y [lindex $xs 0] [lindex $xs end]
        continue
    }
    horizontal m2 $y [lindex $xs 0] $trunk_x($net)
    via 2 $trunk_x($net) $y
    lappend trunk_y($net) $y
}

# pd_n reaches no device of this block, so its trunk is only the stub under
# its pin.
set trunk_y(pd_n) [list [expr {$layout_top - 1.2}]]

foreach column $columns {
    set above -1e9
    foreach net $column {
        if {![info exists trunk_y($net)]} {
            error "net $net has a trunk but no track"
        }
        set ys [lsort -real $trunk_y($net)]
        set low [lindex $ys 0]
        set high [expr {max([lindex $ys end], $low + 1.0)}]
        if {$net in $ports} {
            set high [expr {$layout_top - 0.2}]
        }
        if {$low < $above + 1.0} {
            error "trunk $net overlaps the one below it in its column"
        }
        set above $high
        vertical m3 $trunk_x($net) $low $high
    }
}

# PINS
foreach net $ports {
    pin $net m3 [expr {$trunk_x($net) - 0.2}] [expr {$layout_top - 0.4}] \
        [expr {$trunk_x($net) + 0.2}] $layout_top
}

# OUTPUT
select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file
quit -noprompt

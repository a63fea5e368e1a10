# UNIT SIZES AND COUNTS
# Reset switches, left to right: name, node, gate, w, l. Each row follows the
# port order of its nodes.
set reset_nmos {
    MPD vref pds  0.5  0.5
    MRA a    pds  0.5  0.5
    MRB b    pds  0.5  0.5
    MSS ntrs pd_n 0.3  2.0
    MRS nsd  pds  0.15 0.5
    MRN vbn  pds  0.15 0.5
    MRZ nz   pds  0.15 0.5
}
set reset_pmos {
    MPU vg2 pd_n 0.5 0.5
    MNU ntr pd_n 0.5 0.5
    MRP vbp pd_n 0.3 0.5
    MRX x   pd_n 0.3 0.5
}

set logic_l 0.5             ;# every stretcher gate but MTMN
set logic_n_w 0.15          ;# MTMR, MTMN, NHNA, NHNB and NQNB
set fast_n_w 0.3            ;# ITMN and NQNA, in the loop that closes the hold
set nh_p_w 1.2              ;# PMOS stack of NH
set nq_p_w 0.6              ;# PMOS stack of NQ
set itmp_w 0.3
set iqp_w 2.0
set iqn_w 0.3
set bleed_l 2.0             ;# MTMN
set ctm_side 16.0

# PATHS
set root [file dirname [file dirname [file normalize [info script]]]]
set gds_file [file join $root build gds vref_pdsw.gds]

# HELPERS
source [file join $root layout draw.tcl]

# BANDS
# Each band is a row of devices with its tie strip at the bottom, metal 2
# tracks for diffusion nets below the devices and for gate nets above them.
# Metal 1 stubs drop from the devices onto the tracks, and every track runs
# to its net's metal 3 trunk. Nets listed together share one track level, each
# in its own short piece between its device and its trunk.
set track_pitch 0.8
set tap_w 0.3
set tap_space 0.4
set kind_space 1.7          ;# NMOS tie to PMOS diffusion, n-well 0.6 um clear of the tie

set reset_nodes {}
foreach {name node gate w l} [concat $reset_nmos $reset_pmos] {
    lappend reset_nodes $node
}

set bands [list \
    1 [list vss vdd $reset_nodes]        {pds pd_n}                    0.6 \
    2 {vss vdd hold_n h2 q_n tm pds}     {tm q_n hold_n pd h2 pd_n}    2.0 \
    3 {pds tm}                           {}                            17.8 \
]

# The first band starts above the n-well margin, so that the outline starts at 0.
set y 0.4
foreach {band bottom top height} $bands {
    set band_base($band) $y
    set band_height($band) $height
    set k 0
    foreach level $bottom {
        foreach net $level {
            set track_y($band,bottom,$net) [expr {$y + $tap_w + 0.9 + $k * $track_pitch}]
        }
        incr k
    }
    set band_dev($band) [expr {$y + $tap_w + 0.9 + ($k - 1) * $track_pitch + 1.0}]
    set k 0
    foreach level $top {
        foreach net $level {
            set track_y($band,top,$net) [expr {$band_dev($band) + $height + 1.3 + $k * $track_pitch}]
        }
        incr k
    }
    set y [expr {$band_dev($band) + $height + 1.3 + ($k - 1) * $track_pitch + 1.0}]
}

# MOS ROW
# Gates run vertically over one diffusion strip, each with a poly contact
# above the strip. diffs lists the net of every diffusion from left to right
# ("-" leaves it uncontacted), gates and lengths the gate between each pair.
# Returns the right edge of the right tie.
# A strip narrower than a contact with its enclosure (0.3 um) widens to 0.3 um
# at each contacted diffusion, 0.07 um clear of the gates, as the kit's own
# generator draws it. Its diffusions between gates are 0.44 um long.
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
    set end [expr {$narrow ? 0.37 : 0.34}]
    set gap [expr {$narrow ? 0.44 : 0.38}]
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
            set left $x0
            set right [expr {$x0 + 0.3}]
        } elseif {$i == [llength $gates]} {
            set cx [expr {$x1 - 0.15}]
            set left [expr {$x1 - 0.3}]
            set right $x1
        } else {
            set gate_end [expr {[lindex $gate_x [expr {$i - 1}]] + [lindex $lengths [expr {$i - 1}]]}]
            set cx [expr {$gate_end + $gap / 2.0}]
            set left [expr {$gate_end + 0.07}]
            set right [expr {$gate_end + $gap - 0.07}]
        }
        if {$narrow} {
            rect $diffusion $left [expr {$middle - 0.15}] $right [expr {$middle + 0.15}]
            set contact_bottom [expr {$middle - 0.08}]
            set contact_top [expr {$middle + 0.08}]
        } else {
            set contact_bottom [expr {$yb + 0.07}]
            set contact_top [expr {$top - 0.07}]
        }
        rect $contact [expr {$cx - 0.08}] $contact_bottom [expr {$cx + 0.08}] $contact_top
        rect m1 [expr {$cx - 0.08}] [expr {$contact_bottom - 0.05}] [expr {$cx + 0.08}] [expr {$contact_top + 0.05}]
        stub $band bottom $net $cx [expr {$contact_bottom - 0.05}]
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

# MIM CAPACITORS
# The top plate (TopMetal1) meets a via stack left of the plate, the bottom
# plate (Metal5) leaves through a tab on the right. The generator draws Metal5
# 0.6 um beyond the MIM and TopMetal1 0.2 um inside it. Returns the right edge.
proc mim {band name side x top_net bottom_net} {
    global band_dev band_height
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side doports 0]
    set half [expr {$side / 2.0 + 0.6}]
    if {0.5 + 2.0 * $half > $band_height($band)} {
        error "$name does not fit in band $band"
    }
    set link_x [expr {$x + 3.0}]
    set cap_x [expr {$link_x + 2.7 + $half}]
    set cap_y [expr {$band_dev($band) + 0.5 + $half}]
    place_cell $cell $name $cap_x $cap_y
    set plate_bottom [expr {$cap_y - $half + 0.8}]
    set link_y [expr {$plate_bottom + 1.0}]
    via_stack 1 5 $link_x $link_y
    pad m5 $link_x $link_y 0.7
    pad via5 $link_x $link_y 0.31
    rect m6 [expr {$link_x - 1.0}] $plate_bottom [expr {$cap_x - $half + 0.8}] [expr {$link_y + 1.0}]
    stub $band bottom $top_net $link_x $link_y

    set tab_x [expr {$cap_x + $half + 1.0}]
    set tab_y [expr {$cap_y - $half + 2.0}]
    rect m5 [expr {$cap_x + $half - 0.1}] [expr {$tab_y - 0.5}] [expr {$tab_x + 0.5}] [expr {$tab_y + 0.5}]
    via_stack 1 5 $tab_x $tab_y
    stub $band bottom $bottom_net $tab_x $tab_y
    return [expr {$tab_x + 0.5}]
}

cellname create vref_pdsw
load vref_pdsw
select top cell

# BAND 1: RESET SWITCHES
# Drains on the left, so that each node's trunk stands on the tie right of its
# own switch and leaves the block at the bottom edge.
set x [expr {1.1 - $tap_space}]
foreach {name node gate w l} $reset_nmos {
    set x [mos_island 1 n [expr {$x + $tap_space}] $w $l [list $node vss] [list $gate] vss]
    set trunk_x($node) [expr {$x - $tap_w / 2.0}]
}
set x [expr {$x + $kind_space - $tap_space}]
foreach {name node gate w l} $reset_pmos {
    set x [mos_island 1 p [expr {$x + $tap_space}] $w $l [list $node vdd] [list $gate] vdd]
    set trunk_x($node) [expr {$x - $tap_w / 2.0}]
}
set band_right(1) $x

# BAND 2: STRETCHER
# ITMN and NQNA on one strip, NHNA, NHNB and NQNB on another, MTMR and the
# diode MTMN on a third, then the PMOS stacks of NH and NQ with their series
# nodes uncontacted.
set x [mos_island 2 n 1.1 $fast_n_w $logic_l {hold_n vss q_n} {tm pd} vss]
set x [mos_island 2 n [expr {$x + $tap_space}] $logic_n_w $logic_l {vss h2 vss q_n} {q_n hold_n h2} vss]
set x [mos_island 2 n [expr {$x + $tap_space}] $logic_n_w [list $logic_l $bleed_l] {vss tm vss} {pd_n tm} vss]
set x [mos_island 2 n [expr {$x + $tap_space}] $iqn_w $logic_l {pds vss} {q_n} vss]
set x [expr {$x + $kind_space - $tap_space}]
set x [mos_island 2 p [expr {$x + $tap_space}] $itmp_w $logic_l {hold_n vdd} {tm} vdd]
set x [mos_island 2 p [expr {$x + $tap_space}] $nh_p_w $logic_l {h2 - vdd} {hold_n q_n} vdd]
set x [mos_island 2 p [expr {$x + $tap_space}] $nq_p_w $logic_l {vdd - q_n} {pd h2} vdd]
set band_right(2) [mos_island 2 p [expr {$x + $tap_space}] $iqp_w $logic_l {pds vdd} {q_n} vdd]

# BAND 3: CTM
# The top plate's link lands on the left edge.
set band_right(3) [mim 3 ctm $ctm_side -2.0 pds tm]

# TRUNKS
set trunks {vss vdd pds pd_n pd hold_n q_n h2 tm}
set ports {vdd vss pd pds pd_n vg2 vref a b ntr ntrs nsd vbn vbp x nz}
set spine_left 0.0
foreach band [array names band_right] {
    set spine_left [expr {max($spine_left, $band_right($band) + 2.0)}]
}
set k 0
foreach net $trunks {
    set trunk_x($net) [expr {$spine_left + $k * $track_pitch}]
    incr k
}

foreach key [array names track_x] {
    lassign [split $key ,] band side net
    if {![info exists trunk_x($net)]} {
        error "net $net has no trunk"
    }
    set y [track $band $side $net]
    set xs [lsort -real [concat $track_x($key) $trunk_x($net)]]
    horizontal m2 $y [lindex $xs 0] [lindex $xs end]
    via 2 $trunk_x($net) $y
    lappend trunk_y($net) $y
}

# Every port's trunk runs down to the bottom edge, where its pin sits.
foreach net [array names trunk_x] {
    if {![info exists trunk_y($net)]} {
        error "net $net has a trunk but no track"
    }
    set ys [lsort -real $trunk_y($net)]
    set low [lindex $ys 0]
    if {$net in $ports} {
        set low 0.2
    }
    set high [expr {max([lindex $ys end], $low + 1.0)}]
    vertical m3 $trunk_x($net) $low $high
}

# PINS
foreach net $ports {
    if {![info exists trunk_x($net)]} {
        error "port $net has no trunk"
    }
    pin $net m3 [expr {$trunk_x($net) - 0.2}] 0.0 [expr {$trunk_x($net) + 0.2}] 0.4
}

# OUTPUT
select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file
quit -noprompt

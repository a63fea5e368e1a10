# UNIT SIZES AND COUNTS
# The kit's PMOS model sets the threshold of a 100 um finger about 0.17 V above
# that of a 25 um one, so the schematic must carry the pair as these fingers
# for its simulation to agree with the extracted layout.
set pair_w 25.0             ;# MPA and MPB finger width
set pair_l 2.0
set pair_fingers 4          ;# fingers to a device, in drain-sharing pairs

set sink_w 4.0              ;# MSA and MSB
set sink_l 30.0
set cascode_n_w 2.0         ;# MCA and MCB over MFA and MFB
set cascode_n_l 2.0
set fold_n_l 9.0
set msd_w 4.0
set msd_l 30.0
set mbp1_w 1.0
set mbp1_l 30.0
set mbn_w 0.6
set mbn_l 32.5

set bias_w 4.0              ;# finger of MTD, MT, MSI and MBI
set bias_l 4.0
set bias_row {ntr 1 tail 2 nsd 2 vbn 1}    ;# drain and fingers of MTD, MT, MSI, MBI
set mirror_w 3.0            ;# MMA and MMB, two fingers each
set mirror_l 12.0
set cascode_p_w 4.0         ;# MKA and MKB, two fingers each
set cascode_p_l 1.0
set mbp2_w 2.0
set mbp2_l 20.0
set mo_w 4.0
set mo_l 1.0

set cc_w 26.5
set ch_w 26.5
set cvg_w 8.0
set cd_w 20.0
set rz_w 0.5
set rz_l 25.0
set rz_units 16             ;# in series, 800 squares
set rd_w 0.5
set rd_l 25.0
set rd_units 30             ;# in series, 1500 squares

# PATHS
set root [file dirname [file dirname [file normalize [info script]]]]
set gds_file [file join $root build gds vref_ota.gds]

# HELPERS
source [file join $root layout draw.tcl]

# BANDS
# Each band is a row of devices with its tie strip at the bottom, metal 2
# tracks for diffusion nets below the devices and for gate nets above them.
# Metal 1 stubs drop from the devices onto the tracks, and every track runs
# right to its net's metal 3 trunk.
set track_pitch 0.8
set tap_w 0.3
set tap_space 0.4

set bands {
    0 {vss vdd mb vg2 nd}                           {}              28.0
    1 {vss vbn}                                     {vbn}           4.0
    2 {vss vg2 ma fa fb mb x}                       {vbn nsd}       4.0
    3 {vss nsd vbp}                                 {nsd}           4.0
    4 {vdd vbn ntr tail nsd ya yb vg2 x vbp vref}   {ntr x vbp vg2 mo_gate} 4.0
    5 {vss vdd tail fa fb ma nz vref vg2}           {inp inn tail}  28.0
}

set y 0.0
foreach {band bottom top height} $bands {
    set band_base($band) $y
    set band_height($band) $height
    set k 0
    foreach net $bottom {
        set track_y($band,bottom,$net) [expr {$y + $tap_w + 0.9 + $k * $track_pitch}]
        incr k
    }
    set band_dev($band) [expr {$y + $tap_w + 0.9 + ($k - 1) * $track_pitch + 1.0}]
    set k 0
    foreach net $top {
        set track_y($band,top,$net) [expr {$band_dev($band) + $height + 1.3 + $k * $track_pitch}]
        incr k
    }
    set y [expr {$band_dev($band) + $height + 1.3 + ($k - 1) * $track_pitch + 1.0}]
}
set layout_top [expr {$y - 1.0 + 0.6}]

# MOS ROW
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
    set yb $band_dev($band)
    set top [expr {$yb + $w}]

    set gate_x {}
    set x [expr {$x0 + 0.34}]
    foreach length $lengths {
        lappend gate_x $x
        set x [expr {$x + $length + 0.38}]
    }
    set x1 [expr {$x - 0.38 + 0.34}]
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
            set cx [expr {[lindex $gate_x [expr {$i - 1}]] + [lindex $lengths [expr {$i - 1}]] + 0.19}]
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

# Diffusions of a row of devices that share their source, each device given as
# its drain and finger count. Only the first and last device can have an odd
# count, since each other one must end on the source again.
proc common_source {source devices} {
    set diffs [list $source]
    set count [expr {[llength $devices] / 2}]
    set k 0
    foreach {drain fingers} $devices {
        if {$fingers % 2 && $k == 0} {
            set diffs [list $drain $source]
            incr fingers -1
        } elseif {$fingers % 2 && $k != $count - 1} {
            error "only the first and last device of a row can have an odd finger count"
        }
        for {set f 0} {$f < $fingers / 2} {incr f} {
            lappend diffs $drain $source
        }
        if {$fingers % 2} {
            lappend diffs $drain
        }
        incr k
    }
    return $diffs
}

# RESISTOR ARRAYS
# Units are joined in series by metal 2 links between their end pads, first
# at the top and then alternating, so that an even count leaves both chain
# ends at the bottom. Each end leaves the guard ring in metal 2 and meets a
# metal 1 stub below it.
proc resistor_array {band name x0 w l units first_net last_net} {
    global band_dev band_height
    if {$units % 2} {
        error "$name needs an even unit count to end at the bottom of the array"
    }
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
    foreach k [list 0 [expr {$units - 1}]] net [list $first_net $last_net] {
        set x [expr {$xc + ($k - ($units - 1) / 2.0) * $pitch}]
        rect m2 [expr {$x - 0.2}] [expr {$y_exit - 0.2}] [expr {$x + 0.2}] [expr {$yc - $end + 0.18}]
        via 1 $x $y_exit
        stub $band bottom $net $x $y_exit
    }

    # guard ring to vss from its left side
    set ring_x [expr {$x0 + 0.15}]
    stub $band bottom vss $ring_x [expr {$yc - $l / 2.0 - 0.99}]
    return [expr {$x0 + 2.0 * $half_x}]
}

cellname create vref_ota
load vref_ota
select top cell

# BAND 1: MBN
set x [mos_island 1 n 1.0 $mbn_w $mbn_l {vbn vss} {vbn} vss]
set band_right(1) $x

# BAND 2: FOLDING SINKS AND CASCODES
# Sinks share vss in the middle, each split-length cascode sits beside its
# own sink with its long half on the folding node. Their middle diffusions
# ma and mb carry CC and CH.
set x [mos_island 2 n 1.0 $cascode_n_w [list $cascode_n_l $fold_n_l] {vg2 ma fa} {vbn vbn} vss]
set x [mos_island 2 n [expr {$x + $tap_space}] $sink_w $sink_l {fa vss fb} {nsd nsd} vss]
set x [mos_island 2 n [expr {$x + $tap_space}] $cascode_n_w [list $fold_n_l $cascode_n_l] {fb mb x} {vbn vbn} vss]
set band_right(2) $x

# BAND 3: NMOS BIAS
set x [mos_island 3 n 1.0 $msd_w $msd_l {nsd vss} {nsd} vss]
set x [mos_island 3 n [expr {$x + $tap_space}] $mbp1_w $mbp1_l {vbp vss} {nsd} vss]
set band_right(3) $x

# BAND 4: PMOS BIAS, MIRROR, CASCODES AND OUTPUT STAGE
set bias_diffs [common_source vdd $bias_row]
set bias_gates [lrepeat [expr {[llength $bias_diffs] - 1}] ntr]
set x [mos_island 4 p 1.0 $bias_w $bias_l $bias_diffs $bias_gates vdd]
set x [mos_island 4 p [expr {$x + $tap_space}] $mirror_w $mirror_l {ya vdd yb vdd ya} \
    {x x x x} vdd]
set x [mos_island 4 p [expr {$x + $tap_space}] $cascode_p_w $cascode_p_l {vg2 ya vg2} {vbp vbp} vdd]
set x [mos_island 4 p [expr {$x + $tap_space}] $cascode_p_w $cascode_p_l {x yb x} {vbp vbp} vdd]
set x [mos_island 4 p [expr {$x + $tap_space}] $mbp2_w $mbp2_l {vbp vdd} {vbp} vdd]
set x [mos_island 4 p [expr {$x + $tap_space}] $mo_w $mo_l {vref vdd} {mo_gate} vdd]
set band_right(4) $x

# BAND 5: INPUT PAIR
# Drain-sharing finger pairs in ABBA order between a dummy gate at each end.
# Dummies have gate, drain and source on tail so that LVS drops them. The
# n-well is tied to vdd, as the pair's bulk is in the schematic.
if {$pair_fingers % 2} {
    error "the pair needs an even finger count to share its drains"
}
set pair_diffs {tail tail}
set pair_gates {tail}
for {set k 0} {$k < $pair_fingers} {incr k} {
    if {[lindex {a b b a} [expr {$k % 4}]] eq "a"} {
        lappend pair_diffs fa tail
        lappend pair_gates inp inp
    } else {
        lappend pair_diffs fb tail
        lappend pair_gates inn inn
    }
}
lappend pair_diffs tail
lappend pair_gates tail
set x [mos_island 5 p 1.0 $pair_w $pair_l $pair_diffs $pair_gates vdd]

# BAND 5: RZ AND CC
set x [resistor_array 5 rz [expr {$x + 2.5}] $rz_w $rz_l $rz_units nz vref]

# MIM CAPACITORS
# The top plate (TopMetal1) meets a via stack left of the plate, the bottom
# plate (Metal5) leaves through a tab on the right. The generator draws Metal5
# 0.6 um beyond the MIM and TopMetal1 0.2 um inside it. Returns the right edge.
proc mim {band name side x top_net bottom_net} {
    global band_dev
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side doports 0]
    set half [expr {$side / 2.0 + 0.6}]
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

# CC carries the Miller current into ma and CVG ties vg2 to vdd.
set x [mim 5 cc $cc_w $x ma nz]
set band_right(5) [mim 5 cvg $cvg_w [expr {$x + 1.0}] vg2 vdd]

# BAND 0: CH, CD AND RD
# Below the devices, so that the pair at the top of the drawing stays next to
# the core once the block is placed mirrored. CH holds mb as CC holds ma, and
# RD with CD damps vg2 to vdd.
set x [mim 0 ch $ch_w 1.0 mb vss]
set x [mim 0 cd $cd_w [expr {$x + 1.0}] nd vdd]
set band_right(0) [resistor_array 0 rd [expr {$x + 2.5}] $rd_w $rd_l $rd_units vg2 nd]

# TRUNKS
set trunks {vss vdd ntr tail nsd vbn vbp fa fb ma mb x ya yb vg2 mo_gate nz nd vref inp inn}
set ports {vdd vss inp inn vref vg2 ntr nsd vbn vbp x nz mo_gate}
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
    set xs [lsort -real $track_x($key)]
    horizontal m2 $y [lindex $xs 0] $trunk_x($net)
    via 2 $trunk_x($net) $y
    lappend trunk_y($net) $y
}

foreach net $trunks {
    if {![info exists trunk_y($net)]} {
        error "net $net has a trunk but no track"
    }
    set ys [lsort -real $trunk_y($net)]
    set low [lindex $ys 0]
    set high [expr {max([lindex $ys end], $low + 1.0)}]
    vertical m3 $trunk_x($net) $low $high
    if {$net in $ports} {
        pin $net m3 [expr {$trunk_x($net) - 0.2}] [expr {$high - 0.2}] \
            [expr {$trunk_x($net) + 0.2}] [expr {$high + 0.2}]
    }
}

# OUTPUT
select top cell
file mkdir [file dirname $gds_file]
gds write $gds_file
quit -noprompt

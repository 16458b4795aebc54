# DEVICE SIZES
# w is per finger, as the generator takes it: a schematic w=2u ng=2 is two 1 um fingers
set sizes {
    XMcn1 sg13_lv_nmos 0.3  0.13 1
    XMcp1 sg13_lv_pmos 0.6  0.13 1
    XMcn2 sg13_lv_nmos 0.3  0.13 1
    XMcp2 sg13_lv_pmos 0.6  0.13 1
    XMmtn sg13_lv_nmos 0.3  0.13 1
    XMmtp sg13_lv_pmos 0.3  0.13 1
    XMmin sg13_lv_nmos 0.3  0.13 1
    XMmip sg13_lv_pmos 0.6  0.13 1
    XMmfn sg13_lv_nmos 0.15 0.13 1
    XMmfp sg13_lv_pmos 0.15 0.13 1
    XMmkn sg13_lv_nmos 0.15 0.13 1
    XMmkp sg13_lv_pmos 0.15 0.13 1
    XNvl  sg13_lv_nmos 0.15 0.13 1
    XPvl  sg13_lv_pmos 0.3  0.13 1
    XMxn  sg13_lv_nmos 0.3  0.13 1
    XMxp  sg13_lv_pmos 0.6  0.13 1
    XMri1n sg13_lv_nmos 0.5  0.13 1
    XMri1p sg13_lv_pmos 1.0  0.13 1
    XMri2n sg13_lv_nmos 1.0  0.13 1
    XMri2p sg13_lv_pmos 2.0  0.13 1
    XMrn1 sg13_lv_nmos 0.6  0.13 1
    XMrp1 sg13_lv_pmos 1.2  0.13 1
    XMrn2 sg13_lv_nmos 1.0  0.13 1
    XMrp2a sg13_lv_pmos 0.91 0.13 1
    XMrp2b sg13_lv_pmos 0.91 0.13 1
    XMrp2c sg13_lv_pmos 0.91 0.13 1
    XMrp2d sg13_lv_pmos 0.91 0.13 1
    XMscn sg13_lv_nmos 3.17 0.13 1
    XMsdn sg13_lv_nmos 3.17 0.13 1
    XMscpa sg13_lv_pmos 1.43 0.13 1
    XMscpb sg13_lv_pmos 1.43 0.13 1
    XMscpc sg13_lv_pmos 1.43 0.13 1
    XMscpd sg13_lv_pmos 1.43 0.13 1
    XMsdpa sg13_lv_pmos 1.43 0.13 1
    XMsdpb sg13_lv_pmos 1.43 0.13 1
    XMsdpc sg13_lv_pmos 1.43 0.13 1
    XMsdpd sg13_lv_pmos 1.43 0.13 1
    XMsin sg13_lv_nmos 0.3  0.13 1
    XMsip sg13_lv_pmos 0.3  0.13 1
    XMsfn sg13_lv_nmos 0.15 0.13 1
    XMsfp sg13_lv_pmos 0.15 0.13 1
    XMskn sg13_lv_nmos 0.15 0.13 1
    XMskp sg13_lv_pmos 0.15 0.13 1
    XMd2n sg13_lv_nmos 2.4  0.13 1
    XMd2pa sg13_lv_pmos 1.13 0.13 1
    XMd2pb sg13_lv_pmos 1.13 0.13 1
    XMd2pc sg13_lv_pmos 1.13 0.13 1
    XMd2pd sg13_lv_pmos 1.13 0.13 1
    XMe1n sg13_lv_nmos 0.3  0.13 1
    XMe1p sg13_lv_pmos 0.6  0.13 1
    XMsln sg13_lv_nmos 0.5  0.13 2
    XMslp sg13_lv_pmos 0.75 0.13 2
    XMswo sg13_lv_nmos 0.3  0.13 1
    XMrlo sg13_lv_nmos 0.3  0.13 1
    XMxlo sg13_lv_nmos 0.3  0.13 1
    XMswn sg13_lv_nmos 0.85 0.13 2
    XMswpa sg13_lv_pmos 0.75 0.13 2
    XMswpb sg13_lv_pmos 0.75 0.13 2
    XMswcn sg13_lv_nmos 0.85 0.13 2
    XMswcpa sg13_lv_pmos 0.75 0.13 2
    XMswcpb sg13_lv_pmos 0.75 0.13 2
    XCt4  cap_cmim     2.2  2.4  1
}

# DAC and leg units
foreach name {XR1 XR2 XR3 XR4 XR5 XR6 XR7 XR8} {
    lappend sizes $name rppd 0.5 14.5 1
}
for {set k 1} {$k <= 16} {incr k} {
    lappend sizes XRl$k rppd 0.5 14.5 1
}

# COLUMNS
# An NMOS below the channel and a PMOS above it, each with the nets of its first contact,
# gate and second contact, and an optional sideways jog (um) of its gate riser. The
# generator puts the drain first, but either order is the same device. With two fingers
# the first net takes the middle contact. "well NET" starts the PMOS of one n-well, and
# "space X" widens the next gap, to make room for a jog or to part two outputs that swing
# against each other.
set columns {
    well vdig
    XMcn1 {clkn clk vss}    XMcp1 {clkn clk vdig}
    XMcn2 {clkp clkn vss}   XMcp2 {clkp clkn vdig}
    XMmtn {bit clkn m1}     XMmtp {bit clkp m1}
    XMmin {m2 m1 vss}       XMmip {m2 m1 vdig}
    XMmfn {m3 m2 vss}       XMmfp {m3 m2 vdig}
    XMmkn {m3 clkp m1}      XMmkp {m3 clkn m1 0.65}
    XNvl  {vlow vref vss}   XPvl  {vlow vref vdig}
    well vdrv
    XMxn  {mr m1 vss}       XMxp  {mr m1 vdrv}
    XMxlo {mr vlow vss}     - {}
    XMri1n {ri1 clk vss}    XMri1p {ri1 clk vdrv}
    XMrlo {ri1 vlow vss}    - {}
    XMri2n {ri2 ri1 vss}    XMri2p {ri2 ri1 vdrv}
    XMrn1 {rclkn ri2 vss}   XMrp1 {rclkn ri2 vdrv}
    XMrn2 {rclkp rclkn vss} XMrp2a {rclkp rclkn vdrv}
    - {}                    XMrp2b {rclkp rclkn vdrv}
    - {}                    XMrp2c {rclkp rclkn vdrv}
    - {}                    XMrp2d {rclkp rclkn vdrv}
    space 0.4
    XMskn {s3 rclkn s1}     XMskp {s3 rclkp s1 -0.65}
    XMscn {s1 rclkp sn}     XMscpa {s1 rclkn spa}
    XMsdn {sn mr vss}       XMsdpa {spa mr vdrv}
    - {}                    XMscpb {s1 rclkn spb}
    - {}                    XMsdpb {spb mr vdrv}
    - {}                    XMscpc {s1 rclkn spc}
    - {}                    XMsdpc {spc mr vdrv}
    - {}                    XMscpd {s1 rclkn spd}
    - {}                    XMsdpd {spd mr vdrv}
    XMsin {s2 s1 vss}       XMsip {s2 s1 vdrv}
    XMsfn {s3 s2 vss}       XMsfp {s3 s2 vdrv}
    XMe1n {d1 s2 vss}       XMe1p {d1 s2 vdrv}
    XMd2n {d2 s1 vss}       XMd2pa {d2 s1 vdrv}
    - {}                    XMd2pb {d2 s1 vdrv}
    - {}                    XMd2pc {d2 s1 vdrv}
    - {}                    XMd2pd {d2 s1 vdrv}
    XMswcn {swc d2 vss}     XMswcpa {swc d2 vdrv}
    - {}                    XMswcpb {swc d2 vdrv}
    well vref
    XMsln {swl d1 vss}      XMslp {swl d1 vref}
    space 1.0
    XMswo {sw vlow vss}     - {}
    XMswn {sw d2 vss}       XMswpa {sw d2 vref}
    - {}                    XMswpb {sw d2 vref}
}

# Nets between neighbouring contacts of one row, joined on metal2 beside the contacts
set local {sn spa spb spc spd}

# CHANNEL TRACKS
# Track 0 is the lowest. Nets that share a track must not overlap in x. rclkp comes from
# the weakest driver, so it takes the shortest run, next to the quiet vlow. d2 takes the
# top track, away from e1 and swc, which swing against it. swl swings against the DAC
# string, so it leaves its column upwards and runs above the rows and the strips to the
# top of the leg string.
set tracks {
    bit 0   m2 0    vlow 0
    clkn 1  ri2 1   rclkp 1 s2 1    sw 1
    clk 2   s1 2    swc 2
    clkp 3  vref 3  ri1 3   s3 3    d1 3
    m1 4    rclkn 4
    m3 5    mr 5    d2 5
    swl top
}

# RESISTOR STRIPS
# Left to right, each unit with its nets at the bottom and top ends. Units that share a
# net at one end are joined there, and a dummy has vss at both ends. Both strings fold
# away from the switches, and a dummy stands between them.
set strips {
    dummy {vss vss}
    XR1 {sw t1}     XR2 {t2 t1}     XR3 {t2 t3}     XR4 {t4 t3}
    XR5 {t4 t5}     XR6 {t6 t5}     XR7 {t6 t7}     XR8 {vg t7}
    dummy {vss vss}
    XRl1 {l1 swl}   XRl2 {l1 l2}    XRl3 {l3 l2}    XRl4 {l3 l4}
    XRl5 {l5 l4}    XRl6 {l5 l6}    XRl7 {l7 l6}    XRl8 {l7 l8}
    XRl9 {l9 l8}    XRl10 {l9 l10}  XRl11 {l11 l10} XRl12 {l11 l12}
    XRl13 {l13 l12} XRl14 {l13 l14} XRl15 {l15 l14} XRl16 {l15 vss}
    dummy {vss vss}
}

# Edge compensation capacitor, top plate first, held over the strips at its tap
set mim {XCt4 t4 swc}

set ports {vdig vss vref vdrv clk bit vg}
set named {m1 m2 m3 s1 s2 s3 sw swl swc t4 clkn clkp d1 d2 mr sn spa spb spc spd rclkp rclkn ri1 ri2 vlow}

set device_gap 0.5
set well_gap 2.6
set pitch 0.5

# GEOMETRY HELPERS
proc snap {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# 0.2 um cut with both metals 0.05 um wider in x and 0.01 um in y
proc via {cut x y} {
    lassign [dict get {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}
        via4 {metal4 metal5}} $cut] below above
    foreach layer [list $below $above] {
        rect $layer [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    }
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via2 and via3 on one spot, with metal2 and metal3 grown away from the channel (side
# -1 is down) to 0.15 um2 for M2.d and M3.d
proc stack {x y side} {
    foreach layer {metal2 metal3} {
        rect $layer [expr {$x - 0.1}] [expr {$y - $side * 0.15}] [expr {$x + 0.1}] [expr {$y + $side * 0.6}]
    }
    cut via2 $x $y
    cut via3 $x $y
}

proc cut {name x y} {
    rect $name [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Nets on the top track run above the rows and the strips
proc track_y {net} {
    global tracks channel pitch over_y
    set track [dict get $tracks $net]
    if {$track eq "top"} {
        return $over_y
    }
    return [expr {$channel + $track * $pitch}]
}

proc label_at {cell name} {
    box values -999 -999 -999 -999
    goto $cell/$name
    set found [box values]
    if {[lindex $found 0] == -999} {
        return {}
    }
    return [lrange $found 0 1]
}

# DEVICES
# The kit's lv generator draws narrow fingers with vias, or with a ring and a one-sided
# gate contact, against the metal and pSD rules. Devices are drawn bare, with one gate
# contact on the channel side, and the rows share tap rails instead of rings.
proc generate {name} {
    global sizes device
    set park [expr {[dict size $device] * 5.0}]
    set row [lsearch -exact $sizes $name]
    lassign [lrange $sizes [expr {$row + 1}] [expr {$row + 4}]] type w l nf
    set nmos [string match *nmos $type]
    box values $park -100 $park -100
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 conn_gates 1 \
        topc $nmos botc [expr {!$nmos}] viasrc 0 viadrn 0 viagate 0
    if {$nf == 1} {
        lassign [label_at $name D] first ymid
        lassign [label_at $name S] second
    } else {
        lassign [label_at $name D0] first ymid
        lassign [label_at $name S1] second
    }
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend contacts [expr {$first + $k * ($second - $first)}]
    }
    # contact metal stops 0.07 um inside the diffusion, or spans one contact
    set half [expr {max(0.08, $w / 2.0 - 0.07)}]
    set edge [expr {$nmos ? $ymid - $half : $ymid + $half}]
    dict set device $name [dict create nmos $nmos nf $nf contacts $contacts edge $edge half $half \
        xg [expr {($first + [lindex $contacts end]) / 2.0}] yg [lindex [label_at $name G] 1] \
        width [expr {[lindex $contacts end] - $first + 0.3}]]
}

# Moves a device so that its contacts centre on x and its gate pad on y
proc place {name x y} {
    global device
    set entry [dict get $device $name]
    set contacts [dict get $entry contacts]
    set dx [snap [expr {$x - ([lindex $contacts 0] + [lindex $contacts end]) / 2.0}]]
    set dy [snap [expr {$y - [dict get $entry yg]}]]
    select cell $name
    lassign [box values] x0 y0
    move to [snap [expr {$x0 + $dx}]] [snap [expr {$y0 + $dy}]]
    select clear
    set moved {}
    foreach contact $contacts {
        lappend moved [expr {$contact + $dx}]
    }
    dict set entry contacts $moved
    foreach {key shift} [list edge $dy xg $dx yg $dy] {
        dict set entry $key [expr {[dict get $entry $key] + $shift}]
    }
    dict set device $name $entry
}

# CELL
drc off
file delete -force rovref_dac.mag
load rovref_dac
box values 0 0 0 0

set device [dict create]
foreach {name nets} $columns {
    if {$name ni {well space -}} {
        generate $name
    }
}

# COLUMNS AND ROWS
set x 2.0
set group ""
set pending {}
set placed {}
foreach {name nets} $columns {
    if {$name eq "well"} {
        if {$group ne ""} {
            dict set gap_x $nets [expr {$x - $device_gap + ($device_gap + $well_gap) / 2.0}]
            set x [expr {$x + $well_gap}]
        }
        set group $nets
        continue
    }
    if {$name eq "space"} {
        set x [expr {$x + $nets}]
        continue
    }
    lappend pending $name $nets
    if {[llength $pending] < 4} {
        continue
    }
    set half 0.0
    foreach {member nets} $pending {
        if {$member ne "-"} {
            set half [expr {max($half, [dict get $device $member width] / 2.0)}]
        }
    }
    lappend placed [snap [expr {$x + $half}]] $group {*}$pending
    set x [expr {$x + 2.0 * $half + $device_gap}]
    set pending {}
}
set right_edge [expr {$x - $device_gap}]

# Gate pads line up along the channel, so that short devices keep short risers, and each
# rail lies beyond the farthest contact edge of its row. Gate pads grow 0.3 um towards the
# channel for M1.d.
set n_reach 0.0
set p_reach 0.0
foreach {xc group nmos nnets pmos pnets} $placed {
    if {$nmos ne "-"} {
        set n_reach [expr {max($n_reach, [dict get $device $nmos yg] - [dict get $device $nmos edge])}]
    }
    if {$pmos ne "-"} {
        set p_reach [expr {max($p_reach, [dict get $device $pmos edge] - [dict get $device $pmos yg])}]
    }
}
set n_edge 1.3
set n_gate [snap [expr {$n_edge + $n_reach}]]
set n_jog [expr {$n_gate + 0.6}]
set channel [expr {$n_gate + 0.3}]
set track_count 0
dict for {net track} $tracks {
    if {[string is integer $track]} {
        set track_count [expr {max($track_count, $track + 1)}]
    }
}
set p_jog [expr {$channel + ($track_count - 1) * $pitch + 0.5}]
set p_gate [snap [expr {$p_jog + 0.6}]]
set p_edge [expr {$p_gate + $p_reach}]
foreach {xc group nmos nnets pmos pnets} $placed {
    if {$nmos ne "-"} {
        place $nmos $xc $n_gate
    }
    if {$pmos ne "-"} {
        place $pmos $xc $p_gate
    }
}

# DEVICE WIRING
# Contacts off the bulk net become via stacks beyond the contacts and metal4 risers to the
# channel. Gates rise on metal2 from their pads. Contacts on the bulk net run straight to
# the rail. With two fingers the outer contacts take the source, so the drain is one strip.
set pins {}
set links [dict create]
set shapes {}
foreach {xc group nmos nnets pmos pnets} $placed {
    foreach name [list $nmos $pmos] nets [list $nnets $pnets] bulk [list vss $group] {
        if {$name eq "-"} {
            continue
        }
        lassign $nets first gate second jog
        if {$jog eq ""} {
            set jog 0
        }
        set entry [dict get $device $name]
        if {[dict get $entry nf] % 2 == 0} {
            lassign [list $second $first] first second
        }
        set sign [expr {[dict get $entry nmos] ? -1 : 1}]
        set rail_edge [expr {[dict get $entry nmos] ? $n_edge : $p_edge}]
        set edge [dict get $entry edge]
        # Contacts of 0.29 um or more take the via on their channel end, shorter ones on a
        # metal1 tongue beyond their far end.
        set half [dict get $entry half]
        set tall [expr {$half >= 0.145}]
        if {$tall} {
            set pin_y [expr {$edge - $sign * (2.0 * $half - 0.145)}]
        } else {
            set pin_y [expr {$edge + $sign * 0.15}]
        }
        set k 0
        foreach contact [dict get $entry contacts] {
            set net [expr {$k % 2 ? $second : $first}]
            if {$net eq $bulk} {
                rect metal1 [expr {$contact - 0.13}] $edge [expr {$contact + 0.13}] [expr {$rail_edge + $sign * 0.6}]
                incr k
                continue
            }
            if {!$tall} {
                rect metal1 [expr {$contact - 0.13}] $edge [expr {$contact + 0.13}] [expr {$edge + $sign * 0.3}]
            }
            cut via1 $contact $pin_y
            if {$net in $local} {
                dict lappend links $net $contact $pin_y
            } else {
                lappend pins $net $contact $pin_y 0
            }
            incr k
        }
        set xg [dict get $entry xg]
        set yg [dict get $entry yg]
        set pad [expr {[dict get $entry width] / 2.0 - 0.15}]
        rect metal1 [expr {$xg - $pad}] [expr {$yg + $sign * 0.08}] [expr {$xg + $pad}] [expr {$yg - $sign * 0.3}]
        # The gate riser leaves beside a contact tied to the rail, away from the output
        # riser, which would otherwise double its coupling by the Miller effect.
        set last [expr {[dict get $entry nf] % 2 ? $second : $first}]
        set lean [expr {$last eq $bulk ? 1 : ($first eq $bulk ? -1 : 0)}]
        set via_x [expr {$xg + $lean * ($pad - 0.15)}]
        set via_y [expr {$yg - $sign * 0.15}]
        via via1 $via_x $via_y
        if {$lean == 0} {
            set xg $via_x
            set left [expr {$xg - 0.3}]
            set right [expr {$xg + 0.3}]
        } else {
            set xg [expr {$xg + $lean * ($pad + 0.25)}]
            set left [expr {min($via_x - 0.15, $xg - 0.1)}]
            set right [expr {max($via_x + 0.15, $xg + 0.1)}]
        }
        rect metal2 $left [expr {$via_y - 0.12}] $right [expr {$via_y + 0.12}]
        lappend shapes $gate metal2 [expr {($left + $right) / 2.0}] [expr {($right - $left) / 2.0}] \
            [expr {$via_y - 0.12}] [expr {$via_y + 0.12}]
        lappend pins $gate $xg [expr {$yg - $sign * 0.15}] \
            [list $jog [expr {[dict get $entry nmos] ? $n_jog : $p_jog}]]
    }
}

dict for {net ends} $links {
    set xs {}
    foreach {x y} $ends {
        lappend xs $x
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    rect metal2 $left [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
    dict set label_box $net [list $left [expr {$y - 0.15}] [expr {$left + 0.3}] [expr {$y + 0.15}] metal2]
}

# RESISTOR ARRAY
# One generator call keeps the strips identical. They sit 0.3 um apart so that the pSD
# and EXTBlock that mark_rppd.py adds over each body merge instead of leaving a slot.
set units {}
foreach {name nets} $strips {
    if {$name ne "dummy"} {
        lappend units $name
    }
}
set row [lsearch -exact $sizes [lindex $units 0]]
lassign [lrange $sizes [expr {$row + 2}] [expr {$row + 3}]] res_w res_l
foreach name $units {
    set row [lsearch -exact $sizes $name]
    if {$row < 0 || [lrange $sizes [expr {$row + 2}] [expr {$row + 3}]] ne [list $res_w $res_l]} {
        error "$name differs from [lindex $units 0], but the strips must be alike"
    }
}
set strip_count [expr {[llength $strips] / 2}]
box values 0 0 0 0
magic::gencell sg13g2::rppd xres w $res_w l $res_l nx $strip_count guard 0 bar 0 res_spacing 0.3
select cell xres
lassign [box values] x0 y0
lassign [label_at xres R2_0] strip_x strip_y
move to [snap [expr {$right_edge + 3.0 + $x0 - $strip_x + $res_w / 2.0}]] \
    [snap [expr {$channel - 0.75 + $y0 - $strip_y}]]
select clear

set vss_y [expr {$n_edge - 0.9}]
set heads [dict create]
set head_x {}
for {set index 0} {$index < $strip_count} {incr index} {
    lassign [label_at xres R2_$index] x bottom_y
    lassign [label_at xres R1_$index] x top_y
    lappend head_x $x
    foreach net [lindex $strips [expr {2 * $index + 1}]] y [list $bottom_y $top_y] {
        dict lappend heads $net $x $y
    }
    if {[lindex $strips [expr {2 * $index}]] eq "dummy"} {
        rect metal2 [expr {$x - 0.18}] $vss_y [expr {$x + 0.18}] [expr {$top_y + 0.18}]
        via via1 $x $vss_y
    }
}
set array_right [expr {$x + 1.0}]
set over_y [expr {max($top_y + 1.2, $p_edge + 2.0)}]

# Neighbouring heads on one net are joined on both of their metals
for {set index 1} {$index < $strip_count} {incr index} {
    set left_nets [lindex $strips [expr {2 * $index - 1}]]
    set right_nets [lindex $strips [expr {2 * $index + 1}]]
    foreach end {0 1} y [list $bottom_y $top_y] {
        if {[lindex $left_nets $end] eq [lindex $right_nets $end]} {
            set x1 [lindex $head_x [expr {$index - 1}]]
            set x2 [lindex $head_x $index]
            rect metal1 [expr {$x1 - 0.23}] [expr {$y - 0.145}] [expr {$x2 + 0.23}] [expr {$y + 0.145}]
            rect metal2 [expr {$x1 - 0.18}] [expr {$y - 0.185}] [expr {$x2 + 0.18}] [expr {$y + 0.185}]
        }
    }
}

# String ends with a track reach it like a device contact
dict for {net ends} $heads {
    if {[dict exists $tracks $net]} {
        lappend pins $net {*}[lrange $ends 0 1] 0
    }
}

# vg leaves on metal2 across the rail at the bottom edge
lassign [dict get $heads vg] x y
set bottom_edge [expr {$n_edge - 1.3}]
rect metal2 [expr {$x - 0.18}] $bottom_edge [expr {$x + 0.18}] $y
dict set label_box vg [list [expr {$x - 0.18}] $bottom_edge [expr {$x + 0.18}] [expr {$bottom_edge + 0.5}] metal2]

# EDGE COMPENSATION
# The MIM sits over the strips just above its tap. The top plate's TopMetal1 comes down
# onto a metal5 island over the joined heads, and a via stack drops from it to their
# metal2. The bottom plate takes its net on metal5 from the gap before the array.
lassign $mim cap top_net bottom_net
set row [lsearch -exact $sizes $cap]
lassign [lrange $sizes [expr {$row + 2}] [expr {$row + 3}]] cap_w cap_l
lassign [dict get $heads $top_net] left_x tap_y right_x
set tap_x [expr {($left_x + $right_x) / 2.0}]
set island_top [expr {$tap_y + 1.4}]
box values 0 0 0 0
magic::gencell sg13g2::cap_cmim xcap w $cap_w l $cap_l
select cell xcap
lassign [box values] x0 y0 x1 y1
set plate_half_w [expr {($x1 - $x0) / 2.0}]
set plate_half_h [expr {($y1 - $y0) / 2.0}]
set cap_y [expr {$island_top + 0.3 + $plate_half_h}]
move to [snap [expr {$tap_x - $plate_half_w}]] [snap [expr {$cap_y - $plate_half_h}]]
select clear
lassign [label_at xcap C1] top_x top_y_plate
if {abs($top_x - $tap_x) > 0.01 || abs($top_y_plate - $cap_y) > 0.01} {
    error "$cap top plate not centred over its tap"
}

foreach cut {via2 via3 via4} {
    via $cut $tap_x $tap_y
}
foreach layer {metal3 metal4} {
    rect $layer [expr {$tap_x - 0.15}] [expr {$tap_y - 0.25}] [expr {$tap_x + 0.15}] [expr {$tap_y + 0.25}]
}
rect metal5 [expr {$tap_x - 0.5}] [expr {$tap_y - 0.4}] [expr {$tap_x + 0.5}] $island_top
rect via5 [expr {$tap_x - 0.31}] [expr {$island_top - 0.81}] [expr {$tap_x + 0.31}] [expr {$island_top - 0.19}]
rect metal6 [expr {$tap_x - 0.82}] [expr {$tap_y - 0.2}] [expr {$tap_x + 0.82}] $cap_y
dict set label_box $top_net [list [expr {$left_x - 0.18}] [expr {$tap_y - 0.185}] \
    [expr {$left_x + 0.18}] [expr {$tap_y + 0.185}] metal2]

set reach [dict create clk 0.3 bit 0.3]
set bottom_x [expr {$right_edge + 1.0}]
dict set reach $bottom_net $bottom_x
set bottom_track [track_y $bottom_net]
via via3 $bottom_x $bottom_track
via via4 $bottom_x $bottom_track
rect metal4 [expr {$bottom_x - 0.15}] [expr {$bottom_track - 0.25}] [expr {$bottom_x + 0.15}] [expr {$bottom_track + 0.25}]
rect metal5 [expr {$bottom_x - 0.15}] [expr {$bottom_track - 0.11}] [expr {$bottom_x + 0.15}] [expr {$cap_y + 0.15}]
rect metal5 [expr {$bottom_x - 0.15}] [expr {$cap_y - 0.15}] [expr {$tap_x - $plate_half_w + 0.3}] [expr {$cap_y + 0.15}]

# RAILS AND WELLS
# Tap strips under metal1 rails, 0.6 um beyond the contact edges. The NMOS rail runs on
# under the resistor array as its substrate tie.
proc rail {net tap x1 x2 y sign} {
    global label_box
    set near [expr {$y + $sign * 0.5}]
    set far [expr {$y + $sign * 1.3}]
    rect metal1 $x1 $near $x2 $far
    rect ${tap}diff [expr {$x1 + 0.2}] [expr {$y + $sign * 0.7}] [expr {$x2 - 0.2}] [expr {$y + $sign * 1.1}]
    rect ${tap}diffcont [expr {$x1 + 0.27}] [expr {$y + $sign * 0.82}] [expr {$x2 - 0.27}] [expr {$y + $sign * 0.98}]
    dict set label_box $net [list [expr {$x1 + 0.1}] [expr {min($near, $far) + 0.1}] \
        [expr {$x1 + 0.7}] [expr {max($near, $far) - 0.1}] metal1]
}

rail vss psub 0 $array_right $n_edge -1
foreach {xc group nmos nnets pmos pnets} $placed {
    if {$pmos eq "-"} {
        continue
    }
    set half [expr {[dict get $device $pmos width] / 2.0}]
    if {![info exists span($group)]} {
        set span($group) [list [expr {$xc - $half}] [expr {$xc + $half}]]
    }
    set span($group) [list [lindex $span($group) 0] [expr {$xc + $half}]]
}
foreach group {vdig vdrv vref} {
    lassign $span($group) left right
    rail $group nsub [expr {$left - 0.2}] [expr {$right + 0.2}] $p_edge 1
    rect nwell [expr {$left - 0.5}] [expr {$p_jog + 0.3}] [expr {$right + 0.5}] [expr {$p_edge + 1.45}]
}

# vref reaches the channel in the gap before the vdrv well, on metal2 over the vdrv rail
set drop_x [dict get $gap_x vdrv]
set run_y [expr {$p_edge + 1.05}]
set vref_left [lindex $span(vref) 0]
rect metal2 [expr {$drop_x - 0.15}] [expr {$run_y - 0.2}] [expr {$vref_left + 0.15}] [expr {$run_y + 0.2}]
via via1 $vref_left $run_y
lappend pins vref $drop_x $run_y 0

# CHANNEL
set spans [dict create]
foreach {net x y jog} $pins {
    if {![dict exists $tracks $net]} {
        error "no track for $net"
    }
    dict lappend spans $net [expr {$x + [lindex $jog 0]}]
}
dict for {net x} $reach {
    dict lappend spans $net $x
}
foreach {net x y jog} $pins {
    set track_y [track_y $net]
    set beyond [expr {$track_y > $y ? 0.145 : -0.145}]
    if {[llength $jog] == 1} {
        stack $x $y [expr {$y > $channel ? 1 : -1}]
        set layer metal4
        set from [expr {$y - $beyond}]
        cut via3 $x $track_y
    } else {
        lassign $jog shift jog_y
        if {$shift == 0} {
            set jog_y $y
        }
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $jog_y
        rect metal2 [expr {min($x, $x + $shift) - 0.1}] [expr {$jog_y - 0.1}] \
            [expr {max($x, $x + $shift) + 0.1}] [expr {$jog_y + 0.1}]
        lappend shapes $net metal2 [expr {$x + $shift / 2.0}] [expr {abs($shift) / 2.0 + 0.1}] \
            [expr {$jog_y - 0.1}] [expr {$jog_y + 0.1}]
        set x [expr {$x + $shift}]
        set layer metal2
        set from [expr {$jog_y - ($beyond > 0 ? 0.1 : -0.1)}]
        cut via2 $x $track_y
    }
    rect $layer [expr {$x - 0.1}] $from [expr {$x + 0.1}] [expr {$track_y + $beyond}]
    lappend shapes $net $layer $x 0.1 [expr {min($from, $track_y + $beyond)}] [expr {max($from, $track_y + $beyond)}]
}

# No two risers or gate pads of different nets may come within 0.21 um of each other
foreach {net layer x half low high} $shapes {
    foreach {other other_layer other_x other_half other_low other_high} $shapes {
        if {$net ne $other && $layer eq $other_layer
                && abs($x - $other_x) - $half - $other_half < 0.21
                && max($low, $other_low) - min($high, $other_high) < 0.21} {
            error "$layer of $net and $other too close at x = $x"
        }
    }
}

dict for {net xs} $spans {
    set track_y [track_y $net]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    dict for {other other_xs} $spans {
        if {$other ne $net && [dict get $tracks $other] eq [dict get $tracks $net]
                && [tcl::mathfunc::min {*}$other_xs] - 0.15 < $right + 0.21
                && [tcl::mathfunc::max {*}$other_xs] + 0.15 > $left - 0.21} {
            error "$net and $other overlap on track [dict get $tracks $net]"
        }
    }
    rect metal3 $left [expr {$track_y - 0.1}] $right [expr {$track_y + 0.1}]
    dict set label_box $net [list $left [expr {$track_y - 0.1}] \
        [expr {$left + 0.3}] [expr {$track_y + 0.1}] metal3]
}

# LABELS
foreach net [concat $ports $named] {
    lassign [dict get $label_box $net] x1 y1 x2 y2 layer
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $net c $layer
    if {$net in $ports} {
        select area label
        port make
        select clear
    }
}

# OUTPUT
select top cell
save rovref_dac
gds write rovref_dac_magic.gds
quit -noprompt

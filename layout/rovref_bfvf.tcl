proc draw_rovref_bfvf {} {
    namespace eval ::rovref_bfvf {
        variable dev [dict create]
    }

    # GEOMETRY HELPERS
    proc ::rovref_bfvf::q {v} {
        format %.3f [expr {round($v * 200.0) / 200.0}]
    }

    proc ::rovref_bfvf::rect {layer x0 y0 x1 y1} {
        box values [q [expr {min($x0, $x1)}]] [q [expr {min($y0, $y1)}]] \
            [q [expr {max($x0, $x1)}]] [q [expr {max($y0, $y1)}]]
        paint $layer
    }

    proc ::rovref_bfvf::hwire {layer x0 x1 y width} {
        set h [expr {$width / 2.0}]
        rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
    }

    proc ::rovref_bfvf::vwire {layer x y0 y1 width} {
        set h [expr {$width / 2.0}]
        rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
    }

    # Via tile over a box, with both metals grown by gx and gy around it.
    proc ::rovref_bfvf::via {n x0 y0 x1 y1 {gx 0.05} {gy 0.01}} {
        set up [expr {$n + 1}]
        foreach layer [list metal$n metal$up] {
            rect $layer [expr {$x0 - $gx}] [expr {$y0 - $gy}] [expr {$x1 + $gx}] [expr {$y1 + $gy}]
        }
        rect via$n $x0 $y0 $x1 $y1
    }

    # Via centred on a point, w x h tile.
    proc ::rovref_bfvf::cvia {n x y {w 0.2} {h 0.2} {gx 0.05} {gy 0.01}} {
        set hw [expr {$w / 2.0}]
        set hh [expr {$h / 2.0}]
        via $n [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}] $gx $gy
    }

    # Via stack from metal lo up to metal hi, with pads that meet the area rule.
    proc ::rovref_bfvf::stack {lo hi x y {w 0.2} {h 0.2}} {
        for {set n $lo} {$n < $hi} {incr n} {
            cvia $n $x $y $w $h
            if {$n > $lo} {
                set pw [expr {max($w / 2.0 + 0.05, 0.2)}]
                set ph [expr {max($h / 2.0 + 0.05, 0.2)}]
                rect metal$n [expr {$x - $pw}] [expr {$y - $ph}] [expr {$x + $pw}] [expr {$y + $ph}]
            }
        }
    }

    # Metal4 riser of width w from y0 to y1, with a via3 at each landing y.
    # A landing is {y h}: the metal3 it meets spans y +- h/2.
    proc ::rovref_bfvf::riser {x y0 y1 w args} {
        vwire metal4 $x $y0 $y1 $w
        foreach landing $args {
            lassign $landing y h
            set tw [expr {max($w - 0.1, 0.2)}]
            set th [expr {max($h - 0.1, 0.2)}]
            cvia 3 $x $y $tw $th 0.05 0.05
        }
    }

    # DEVICES
    # Places a kit MOS with its lower-left corner at x y and records where its
    # contacts, gates, straps and guard ring are.
    proc ::rovref_bfvf::mos {name type w l nf x y} {
        variable dev
        # Shortened source and drain vias leave room for metal2 at the gate rows.
        if {$w < 2} {
            set cover 75
        } else {
            set cover 90
        }
        box values 0 0 0 0
        magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 conn_gates 1 \
            viasrc $cover viadrn $cover
        select cell $name
        move to [q $x] [q $y]
        lassign [box values] x0 y0 x1 y1
        set labels [dict create]
        foreach label {D0 S1 D S} {
            box values -999 -999 -999 -999
            goto $name/$label
            set b [box values]
            if {[lindex $b 0] != -999} {
                dict set labels $label [lrange $b 0 1]
            }
        }
        if {$nf == 1} {
            set d [dict get $labels D]
            set s [dict get $labels S]
        } else {
            set d [dict get $labels D0]
            set s [dict get $labels S1]
        }
        set pitch [expr {[lindex $s 0] - [lindex $d 0]}]
        set xc {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend xc [expr {[lindex $d 0] + $k * $pitch}]
        }
        set xg {}
        for {set k 0} {$k < $nf} {incr k} {
            lappend xg [expr {[lindex $d 0] + ($k + 0.5) * $pitch}]
        }
        set ymid [lindex $d 1]
        if {[string match *pmos $type]} {
            set inset 0.77
        } else {
            set inset 0.46
        }
        # metal2 half length of a source or drain strip, from the generator
        set cvw [expr {$w - 0.15}]
        if {$l < 0.42} {
            set cvw [expr {$w - 0.36}]
        }
        set hs [expr {$cover / 100.0 * $cvw / 2.0 + 0.045}]
        dict set dev $name [dict create w $w l $l nf $nf \
            x0 $x0 y0 $y0 x1 $x1 y1 $y1 xc $xc xg $xg ymid $ymid hs $hs \
            yg [expr {$ymid + $w / 2.0 + 0.22}] \
            rl [expr {$x0 + $inset}] rr [expr {$x1 - $inset}] \
            rb [expr {$y0 + $inset}] rt [expr {$y1 - $inset}]]
    }

    proc ::rovref_bfvf::get {name key} {
        variable dev
        dict get $dev $name $key
    }

    # Places devices left to right from x, bottom-aligned at y.  "well" keeps
    # n-wells of different nets apart, "pshare" merges the wells and thick
    # oxide of neighbours, "nshare" merges the thick oxide of NMOS neighbours.
    proc ::rovref_bfvf::row {x y items} {
        foreach {name type w l nf join} $items {
            switch $join {
                well   {set x [expr {$x + 1.8}]}
                pshare {set x [expr {$x - 0.7}]}
                nshare {set x [expr {$x - 0.08}]}
                default {set x [expr {$x + $join}]}
            }
            mos $name $type $w $l $nf $x $y
            set x [get $name x1]
        }
    }

    # Contacts of one kind: 0 for drains (even), 1 for sources (odd).
    proc ::rovref_bfvf::contacts {name parity} {
        set out {}
        set k 0
        foreach x [get $name xc] {
            if {$k % 2 == $parity} {
                lappend out $x
            }
            incr k
        }
        return $out
    }

    # Metal3 strap over the drains (upper half) or sources (lower half),
    # from xa to xb.  Returns {ycentre height}.
    proc ::rovref_bfvf::strap {name parity xa xb} {
        set ymid [get $name ymid]
        set hs [get $name hs]
        if {[get $name w] < 2} {
            set ta [expr {$ymid - $hs + 0.05}]
            set tb [expr {$ymid + $hs - 0.05}]
        } elseif {$parity == 0} {
            set ta [expr {$ymid + 0.16}]
            set tb [expr {$ymid + $hs - 0.05}]
        } else {
            set ta [expr {$ymid - $hs + 0.05}]
            set tb [expr {$ymid - 0.16}]
        }
        foreach x [contacts $name $parity] {
            via 2 [expr {$x - 0.1}] $ta [expr {$x + 0.1}] $tb 0.05 0.01
        }
        rect metal3 $xa [expr {$ta - 0.01}] $xb [expr {$tb + 0.01}]
        return [list [expr {($ta + $tb) / 2.0}] [expr {$tb - $ta + 0.02}]]
    }

    # Metal3 gate bar on the top gate row, from xa to xb.
    proc ::rovref_bfvf::gatebar {name xa xb} {
        set yg [get $name yg]
        foreach x [get $name xg] {
            rect via2 [expr {$x - 0.1}] [expr {$yg - 0.1}] [expr {$x + 0.1}] [expr {$yg + 0.1}]
        }
        rect metal3 $xa [expr {$yg - 0.145}] $xb [expr {$yg + 0.145}]
        return [list $yg 0.29]
    }

    # Metal3 from a drain strap up to the gate bar, at x.
    proc ::rovref_bfvf::diode {name x} {
        rect metal3 [expr {$x - 0.3}] [expr {[get $name ymid] + 0.3}] \
            [expr {$x + 0.3}] [get $name yg]
    }

    # Source strap tied to the guard ring on the given side through via1 and
    # via2.  The metal2 between them is 0.5 um tall to meet the area rule.
    proc ::rovref_bfvf::tie {name side} {
        set y [expr {[get $name ymid] - [get $name hs] / 2.0}]
        if {[get $name w] < 2} {
            set y [get $name ymid]
        }
        if {$side eq "left"} {
            set xr [get $name rl]
            rect metal1 [expr {$xr - 0.18}] [expr {$y - 0.2}] [expr {$xr + 0.08}] [expr {$y + 0.2}]
            via 1 [expr {$xr - 0.14}] [expr {$y - 0.1}] [expr {$xr + 0.06}] [expr {$y + 0.1}] 0.05 0.05
            via 2 [expr {$xr - 0.14}] [expr {$y - 0.1}] [expr {$xr + 0.06}] [expr {$y + 0.1}] 0.05 0.05
            rect metal2 [expr {$xr - 0.19}] [expr {$y - 0.25}] [expr {$xr + 0.11}] [expr {$y + 0.25}]
        } else {
            set xr [get $name rr]
            rect metal1 [expr {$xr - 0.08}] [expr {$y - 0.2}] [expr {$xr + 0.18}] [expr {$y + 0.2}]
            via 1 [expr {$xr - 0.06}] [expr {$y - 0.1}] [expr {$xr + 0.14}] [expr {$y + 0.1}] 0.05 0.05
            via 2 [expr {$xr - 0.06}] [expr {$y - 0.1}] [expr {$xr + 0.14}] [expr {$y + 0.1}] 0.05 0.05
            rect metal2 [expr {$xr - 0.11}] [expr {$y - 0.25}] [expr {$xr + 0.19}] [expr {$y + 0.25}]
        }
    }

    # Via1 on the top or bottom side of a guard ring, pushed outwards so its
    # metal2 clears the gate row.
    proc ::rovref_bfvf::ringvia {name side x} {
        if {$side eq "bottom"} {
            set yr [get $name rb]
            rect metal1 [expr {$x - 0.2}] [expr {$yr - 0.35}] [expr {$x + 0.2}] [expr {$yr + 0.08}]
            via 1 [expr {$x - 0.15}] [expr {$yr - 0.3}] [expr {$x + 0.15}] [expr {$yr - 0.1}] 0.05 0.05
        } else {
            set yr [get $name rt]
            rect metal1 [expr {$x - 0.2}] [expr {$yr - 0.08}] [expr {$x + 0.2}] [expr {$yr + 0.35}]
            via 1 [expr {$x - 0.15}] [expr {$yr + 0.1}] [expr {$x + 0.15}] [expr {$yr + 0.3}] 0.05 0.05
        }
    }

    # Joins the guard rings of two neighbours with metal1 along their bottom sides.
    proc ::rovref_bfvf::bridge {left right} {
        set y [expr {max([get $left rb], [get $right rb])}]
        rect metal1 [expr {[get $left rr] - 0.08}] [expr {$y - 0.08}] \
            [expr {[get $right rl] + 0.08}] [expr {$y + 0.08}]
    }

    # Metal4 riser from a device landing up to a track in the channel above P2.
    proc ::rovref_bfvf::up {x from y w} {
        riser $x [lindex $from 0] [expr {$y + 0.2}] $w $from [list $y 0.4]
    }

    proc ::rovref_bfvf::build {} {
        # CELL
        load rovref_bfvf

        # RESISTOR ARRAYS
        # One generator call per array keeps its strips identical.  Strips sit
        # 0.3 um apart so that the pSD and EXTBlock later added over each body
        # merge instead of leaving a narrow gap.
        box values 0 0 0 0
        magic::gencell sg13g2::rppd rb_array w 1.0 l 47.5 nx 4 guard 0 bar 0 res_spacing 0.3
        select cell rb_array
        move to 0.4 1.6
        box values 0 0 0 0
        magic::gencell sg13g2::rppd re_array w 1.0 l 71.0 nx 20 guard 0 bar 0 res_spacing 0.3
        select cell re_array
        move to 6.3 1.6

        # MOS ROWS
        set p sg13_hv_pmos
        set n sg13_hv_nmos
        row 42.5 1.4 [list xm4 $n 5 0.5 4 0  xm4b $n 2.5 0.5 1 nshare]
        row 62.11 1.4 [list xmpx $n 1 0.45 1 0  xmpn $n 1 0.45 1 nshare  xmpo $n 4 0.45 1 nshare]
        row 34.0 12.4 [list \
            xmsy  $n 10 1 1 0 \
            xmnr  $n 10 1 2 nshare \
            xmi1r $n 10 1 8 nshare \
            xmi1  $n 10 1 8 nshare \
            xms3  $n 10 1 1 nshare \
            xmsp  $n 10 1 1 nshare \
            xmbn  $n 10 1 1 nshare]
        row 34.0 30.0 [list \
            xmr32 $p 4   1   1 0 \
            xmrp2 $p 4   1   1 well \
            xmr31 $p 2.5 0.5 1 well \
            xmrp1 $p 5   0.5 2 pshare \
            xmib  $p 4   1   1 pshare \
            xmbp  $p 4   1   1 pshare \
            xmi3  $p 4   1   8 pshare \
            xmpg  $p 4   0.4 1 pshare \
            xmpb  $p 1   0.4 1 pshare \
            xmprp $p 1   0.4 1 pshare \
            xmpr3 $p 1   0.4 1 pshare]
        row 34.0 43.5 [list \
            xmc $p 10  0.5 16 0 \
            xmp $p 5   0.5 16 well \
            xm3 $p 2.5 0.5 8  well]

        # GUARD RINGS
        foreach {left right} {xm4 xm4b xmpx xmpn xmpn xmpo xmsy xmnr xmnr xmi1r xmi1r xmi1 xmi1 xms3
                              xms3 xmsp xmsp xmbn xmr31 xmrp1 xmrp1 xmib xmib xmbp
                              xmbp xmi3 xmi3 xmpg xmpg xmpb xmpb xmprp xmprp xmpr3} {
            bridge $left $right
        }

        # VSS RAIL
        # The substrate ties of both NMOS rows and the end of RB meet on metal2
        # along the bottom edge.
        rect metal2 0 0 80.5 1.0
        foreach {name x} {xm4 44.6 xmpn 66.0 xmsy 36.0 xmi1 58.0} {
            ringvia $name bottom $x
            rect metal2 [expr {$x - 0.2}] 0.5 [expr {$x + 0.2}] [expr {[get $name rb] - 0.05}]
        }

        # RESISTOR JUMPERS
        # RE array strips 1 to 8 carry the RR3 chain (vdd at 8), 9 and 10 carry
        # RE, 11 to 18 the RRP chain; 0 and 19 are dummies.  RB runs from strip 3
        # (sb) to strip 0 (vss), both ends at the bottom.
        set rbx {}
        for {set j 0} {$j < 4} {incr j} {lappend rbx [expr {0.9 + 1.3 * $j}]}
        set rex {}
        for {set i 0} {$i < 20} {incr i} {lappend rex [expr {6.8 + 1.3 * $i}]}
        set m1bot {1.645 1.935}
        set m1top_rb {49.625 49.915}
        set m1top_re {73.125 73.415}
        foreach {a b} {3 2 1 0} {
            rect metal1 [expr {[lindex $rbx $b] - 0.48}] [lindex $m1top_rb 0] [expr {[lindex $rbx $a] + 0.48}] [lindex $m1top_rb 1]
        }
        foreach {a b} {1 2} {
            rect metal1 [expr {[lindex $rbx $a] - 0.48}] [lindex $m1bot 0] [expr {[lindex $rbx $b] + 0.48}] [lindex $m1bot 1]
        }
        foreach {a b} {2 3 4 5 6 7 12 13 14 15 16 17} {
            rect metal1 [expr {[lindex $rex $a] - 0.48}] [lindex $m1top_re 0] [expr {[lindex $rex $b] + 0.48}] [lindex $m1top_re 1]
        }
        foreach {a b} {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18} {
            rect metal1 [expr {[lindex $rex $a] - 0.48}] [lindex $m1bot 0] [expr {[lindex $rex $b] + 0.48}] [lindex $m1bot 1]
        }

        # RB ENDS
        set x [lindex $rbx 0]
        rect metal2 [expr {$x - 0.3}] 0.5 [expr {$x + 0.3}] 1.9
        set x [lindex $rbx 3]
        via 2 [expr {$x - 0.3}] 1.69 [expr {$x + 0.3}] 1.89
        rect metal3 [expr {$x - 0.35}] 1.6 50.03 2.1

        # RE ARRAY TOP ENDS
        set tracks [dict create pd_p 63.8 pd 64.6 ibp 65.4 ibn 66.2 vss 67.0 a3 67.8 ap 68.6 y 69.4]
        foreach i {8 9 11} {
            set x [lindex $rex $i]
            via 2 [expr {$x - 0.33}] 73.17 [expr {$x + 0.33}] 73.37
        }
        rect metal3 15.3 71.0 64.0 73.4

        # Dummy strips at both ends of the RE array, every terminal on vss.
        foreach i {0 19} {
            vwire metal2 [lindex $rex $i] 0.5 73.4 0.4
        }
        foreach {i net} {10 y 18 ap 1 a3} {
            set x [lindex $rex $i]
            set y [dict get $tracks $net]
            rect metal2 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] 73.2
            cvia 2 $x $y 0.3 0.3
        }
        hwire metal3 [expr {[lindex $rex 1] - 0.3}] 33.35 [dict get $tracks a3] 0.5
        hwire metal3 [expr {[lindex $rex 18] - 0.3}] 32.35 [dict get $tracks ap] 0.5
        hwire metal3 [expr {[lindex $rex 10] - 0.3}] 76.25 [dict get $tracks y] 0.6

        # LEFT TRUNKS
        riser 30.1 0 [dict get $tracks vss] 1.0 [list [dict get $tracks vss] 0.5]
        stack 2 4 30.1 0.5 0.6 0.6
        hwire metal3 29.6 39.0 [dict get $tracks vss] 0.5
        riser 31.25 5.7 [dict get $tracks y] 0.5 [list [dict get $tracks y] 0.6] {6.1 0.8}
        hwire metal3 31.0 43.6 6.1 0.8
        riser 32.1 40.6 [dict get $tracks ap] 0.5 [list [dict get $tracks ap] 0.5] {40.8 0.4}
        riser 33.1 32.0 [dict get $tracks a3] 0.5 [list [dict get $tracks a3] 0.5] {40.0 0.4}

        # PASS AND CONTROL DEVICES
        set mcs [strap xmc 1 34.5 49.6]
        set mcd [strap xmc 0 35.0 49.6]
        tie xmc left
        set mps [strap xmp 1 53.0 68.0]
        set mpd [strap xmp 0 53.5 69.0]
        tie xmp left
        set mpg [gatebar xmp 53.9 72.25]
        foreach x {55.0 63.0} {
            riser $x [expr {[lindex $mps 0] - 0.9}] 73.4 2.0 $mps {72.2 2.4}
        }
        set m3s [strap xm3 1 71.5 78.5]
        set m3d [strap xm3 0 72.0 80.35]
        tie xm3 left
        set m3g [gatebar xm3 72.4 78.9]
        riser 72.0 [expr {[lindex $m3s 0] - 0.2}] 50.2 0.5 $m3s $mpg
        riser 76.0 [lindex $m3g 0] [dict get $tracks y] 0.5 $m3g [list [dict get $tracks y] 0.6]
        riser 79.9 0 [expr {[lindex $m3d 0] + 0.3}] 0.8 $m3d
        stack 2 4 79.9 0.5 0.5 0.5

        # X NODE
        # Mc drain, both sinks and M4 source on one 2 um metal4 trunk.
        set m4s [strap xm4 1 43.3 47.2]
        set i1d [strap xmi1r 0 42.54 54.84]
        strap xmi1 0 54.74 67.14
        riser 45.0 [expr {[lindex $m4s 0] - 0.9}] [expr {[lindex $mcd 0] + 2.0}] 2.0 $m4s $i1d $mcd

        # N1 ROW
        foreach name {xmsy xmnr xmi1r xmi1 xms3 xmsp xmbn} {
            strap $name 1 [expr {[get $name x0] - 0.1}] [expr {[get $name x1] + 0.1}]
        }
        tie xmsy left
        tie xmbn right
        strap xmnr 0 37.84 41.24
        diode xmnr 38.21
        set nrg [gatebar xmnr 37.54 41.24]
        gatebar xmi1r 41.24 53.44
        set ibpg [gatebar xmi1 56.14 67.0]
        gatebar xms3 67.0 69.86
        gatebar xmsp 69.86 73.36
        gatebar xmbn 73.36 82.65
        set s3d [strap xms3 0 68.36 69.85]
        set spd [strap xmsp 0 71.56 72.16]
        strap xmbn 0 74.81 75.41
        diode xmbn 75.11

        # MSY
        # Msy sits at the row end next to the y trunk, so y gains only a short
        # metal3 stub.  Its gate reaches the ibp bar of Mi1 on a track above
        # the row.
        strap xmsy 0 34.67 35.27
        hwire metal3 31.0 34.67 20.75 0.6
        cvia 3 31.25 20.75 0.4 0.5 0.05 0.05
        set syg [gatebar xmsy 35.3 36.05]
        hwire metal3 35.41 56.67 25.0 0.4
        riser 35.66 [lindex $syg 0] 25.2 0.5 $syg {25.0 0.4}
        riser 56.42 [lindex $ibpg 0] 25.2 0.5 $ibpg {25.0 0.4}

        # P2 ROW
        set r32s [strap xmr32 1 32.85 36.9]
        tie xmr32 left
        riser 33.1 [lindex $r32s 0] 40.0 0.5 $r32s
        set r32d [strap xmr32 0 34.3 41.3]
        set r32g [gatebar xmr32 35.7 36.8]
        set rp2s [strap xmrp2 1 42.2 43.5]
        tie xmrp2 right
        set rp2d [strap xmrp2 0 40.6 41.3]
        set rp2g [gatebar xmrp2 41.4 42.45]
        strap xmr31 1 47.4 48.35
        tie xmr31 right
        set r31d [strap xmr31 0 46.25 46.95]
        set r31g [gatebar xmr31 46.9 48.1]
        strap xmrp1 1 48.8 50.6
        tie xmrp1 left
        set rp1d [strap xmrp1 0 49.3 51.85]
        set rp1g [gatebar xmrp1 49.6 51.0]
        strap xmib 1 54.3 55.2
        tie xmib right
        set ibd [strap xmib 0 52.6 53.4]
        set ibng [gatebar xmib 53.5 55.1]
        gatebar xmbp 55.1 58.7
        gatebar xmi3 58.7 70.1
        strap xmbp 1 57.5 58.45
        tie xmbp right
        strap xmbp 0 56.06 56.66
        diode xmbp 56.36
        strap xmi3 1 58.9 69.5
        tie xmi3 left
        set gd [strap xmi3 0 59.3 72.8]
        strap xmpg 0 72.2 72.8
        strap xmpg 1 73.1 73.98
        tie xmpg right
        set pgg [gatebar xmpg 72.4 73.6]
        set pbd [strap xmpb 0 74.6 75.3]
        strap xmpb 1 75.77 76.62
        tie xmpb right
        set pbg [gatebar xmpb 75.35 76.3]
        set prpd [strap xmprp 0 77.48 78.08]
        strap xmprp 1 78.41 79.26
        tie xmprp right
        gatebar xmprp 76.3 78.5
        set pr3d [strap xmpr3 0 80.12 80.72]
        strap xmpr3 1 81.05 81.9
        tie xmpr3 right
        gatebar xmpr3 78.5 81.1

        # C2 TRACKS
        set c2 [dict create b3 38.4 bp 39.2 a3 40.0 ap 40.8 ibn 41.6 pd_p 42.4]
        foreach {net x0 x1} {b3 36.3 46.8 bp 41.75 51.8 a3 32.85 48.1 ap 31.85 50.1 ibn 69.5 81.65 pd_p 73.1 84.65} {
            hwire metal3 $x0 $x1 [dict get $c2 $net] 0.4
        }
        up 36.55 $r32g [dict get $c2 b3] 0.5
        up 46.55 $r31d [dict get $c2 b3] 0.5
        up 42.0 $rp2g [dict get $c2 bp] 0.5
        up 51.55 $rp1d [dict get $c2 bp] 0.5
        up 47.85 $r31g [dict get $c2 a3] 0.5
        up 43.1 $rp2s [dict get $c2 ap] 0.5
        up 49.85 $rp1g [dict get $c2 ap] 0.5
        up 69.75 $ibng [dict get $c2 ibn] 0.5
        up 74.9 $pbd [dict get $c2 ibn] 0.5
        up 73.35 $pgg [dict get $c2 pd_p] 0.5
        up 76.0 $pbg [dict get $c2 pd_p] 0.5

        # G NODE
        riser 66.0 [lindex $gd 0] [lindex $mpg 0] 0.5 $gd $mpg

        # VDD TO THE P2 WELLS
        foreach {name x} {xmbp 57.0 xmi3 64.0} {
            ringvia $name top $x
            ringvia xmp bottom $x
            rect metal2 [expr {$x - 0.2}] [expr {[get $name rt] + 0.05}] [expr {$x + 0.2}] [expr {[get xmp rb] - 0.05}]
        }

        # NR NODE
        # The drain straps of Mr32 and Mrp2 meet on metal3, so one riser serves both.
        riser 40.9 [lindex $nrg 0] [lindex $rp2d 0] 0.5 $nrg $rp2d

        # C3 TRACKS
        hwire metal3 46.3 80.72 26.0 0.4
        hwire metal3 51.3 78.08 27.0 0.4
        riser 46.55 25.8 [lindex $r31d 0] 0.5 {26.0 0.4} $r31d
        riser 51.55 26.8 [lindex $rp1d 0] 0.5 {27.0 0.4} $rp1d
        riser 69.55 [lindex $s3d 0] 26.2 0.5 $s3d {26.0 0.4}
        riser 71.87 [lindex $spd 0] 27.2 0.5 $spd {27.0 0.4}

        # Pull-up drains drop straight onto the tracks.
        rect metal3 77.48 26.8 78.08 [lindex $prpd 0]
        rect metal3 80.12 25.8 80.72 [lindex $pr3d 0]

        # N2 ROW
        strap xm4 0 43.3 47.2
        set m4g [gatebar xm4 43.7 47.3]
        strap xm4b 0 48.55 49.15
        diode xm4b 48.85
        set m4bg [gatebar xm4b 48.8 49.8]
        strap xm4b 1 49.43 50.03
        rect metal3 49.43 1.6 50.03 3.0
        set pod [strap xmpo 0 68.0 68.8]
        strap xmpo 1 69.1 69.98
        tie xmpo right
        set pog [gatebar xmpo 68.6 69.9]
        set pnd [strap xmpn 0 65.3 66.0]
        strap xmpn 1 66.45 67.3
        tie xmpn right
        set png [gatebar xmpn 65.95 67.1]

        # MPX
        # Mpx shares the pd gate bar of Mpn.  Its drain reaches the Mi1 drain
        # strap on a narrow metal4 branch, which keeps the load on x small.
        set pxd [strap xmpx 0 62.88 63.28]
        strap xmpx 1 63.76 64.61
        tie xmpx right
        gatebar xmpx 63.26 65.95
        riser 63.08 [lindex $pxd 0] 19.2 0.3 $pxd {19.0 0.4}

        # C4 TRACKS
        hwire metal3 46.75 53.15 9.4 0.4
        hwire metal3 66.55 83.65 10.3 0.4
        hwire metal3 65.3 82.65 11.2 0.4
        riser 52.9 9.2 [lindex $ibd 0] 0.5 {9.4 0.4} $ibd
        riser 47.0 [lindex $m4g 0] 9.6 0.5 $m4g {9.4 0.4}
        riser 49.29 [lindex $m4bg 0] 9.6 0.5 $m4bg {9.4 0.4}
        riser 66.8 [lindex $png 0] 10.5 0.5 $png {10.3 0.4}
        riser 69.6 [lindex $pog 0] 10.5 0.5 $pog {10.3 0.4}
        riser 65.55 [lindex $pnd 0] 11.4 0.5 $pnd {11.2 0.4}

        # OUT
        riser 68.5 [lindex $pod 0] [lindex $mpd 0] 1.0 $pod $mpd

        # RIGHT TRUNKS
        riser 81.4 41.4 [dict get $tracks ibn] 0.5 {41.6 0.4} [list [dict get $tracks ibn] 0.5]
        riser 82.4 11.0 [dict get $tracks ibp] 0.5 {11.2 0.4} [list [lindex $ibpg 0] 0.29] [list [dict get $tracks ibp] 0.5]
        riser 83.4 10.1 [dict get $tracks pd] 0.5 {10.3 0.4} [list [dict get $tracks pd] 0.5]
        riser 84.4 42.2 [dict get $tracks pd_p] 0.5 {42.4 0.4} [list [dict get $tracks pd_p] 0.5]

        # PINS
        # Pads on the top edge, each with a metal2 lead down to its net.
        set top 78.5
        set pins [dict create]
        set order {vdd 34.5 2.0 vss 38.0 2.0 vset 41.5 1.0 fb 47.5 2.0 out 60.0 2.0
                   ibn 70.0 1.0 ibp 74.0 1.0 pd 78.0 1.0 pd_p 82.0 1.0}
        foreach {net x w} $order {
            vwire metal2 $x [expr {$top - 1.0}] $top $w
            dict set pins $net [list $x [expr {$top - 0.5}]]
        }
        vwire metal2 34.5 71.2 $top 2.0
        via 2 33.7 71.2 35.3 73.2
        vwire metal2 38.0 66.75 $top 2.0
        via 2 37.1 66.85 38.9 67.15
        vwire metal2 41.5 54.98 $top 1.0
        foreach {net x} {ibn 70.0 ibp 74.0 pd 78.0 pd_p 82.0} {
            set y [dict get $tracks $net]
            vwire metal2 $x [expr {$y - 0.25}] $top 1.0
            cvia 2 $x $y 0.8 0.3
            hwire metal3 [expr {$x - 0.5}] [dict get {ibn 81.65 ibp 82.65 pd 83.65 pd_p 84.65} $net] $y 0.5
        }
        foreach {x from} [list 47.5 $mcs 60.0 $mpd] {
            vwire metal2 $x 57.2 $top 2.0
            via 2 [expr {$x - 0.9}] 57.3 [expr {$x + 0.9}] 57.9
            riser $x [expr {[lindex $from 0] - 0.3}] 58.0 2.0 {57.6 0.8} $from
        }
        foreach {net x w} $order {
            box values [q [expr {$x - $w / 2.0}]] [q [expr {$top - 1.0}]] [q [expr {$x + $w / 2.0}]] [q $top]
            label $net c metal2
            select area label
            port make
        }
        select clear
        return $pins
    }

    return [::rovref_bfvf::build]
}

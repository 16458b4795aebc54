proc draw_rovref_ota {} {
    namespace eval ::rovref_ota_draw {
        variable grid 0.005

        proc snap {value} {
            variable grid
            return [format %.3f [expr {round($value / $grid) * $grid}]]
        }

        proc rect {layer x1 y1 x2 y2} {
            set left [snap [expr {min($x1, $x2)}]]
            set right [snap [expr {max($x1, $x2)}]]
            set bottom [snap [expr {min($y1, $y2)}]]
            set top [snap [expr {max($y1, $y2)}]]
            box values ${left}um ${bottom}um ${right}um ${top}um
            paint $layer
        }

        proc hwire {layer y x1 x2 width} {
            set half [expr {$width / 2.0}]
            rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
                [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
        }

        proc vwire {layer x y1 y2 width} {
            set half [expr {$width / 2.0}]
            rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
                [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
        }

        # One cut with 0.05 um of metal on every side
        proc via {name x y} {
            set metals {via1 {metal1 metal2} via2 {metal2 metal3} \
                via3 {metal3 metal4} via4 {metal4 metal5}}
            foreach metal [dict get $metals $name] {
                rect $metal [expr {$x - 0.15}] [expr {$y - 0.15}] \
                    [expr {$x + 0.15}] [expr {$y + 0.15}]
            }
            rect $name [expr {$x - 0.1}] [expr {$y - 0.1}] \
                [expr {$x + 0.1}] [expr {$y + 0.1}]
        }

        # Metal3 of a stack grows to 0.15 um2 (M3.d)
        proc stack {x y vias} {
            foreach name $vias {via $name $x $y}
            rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] \
                [expr {$x + 0.15}] [expr {$y + 0.25}]
        }

        # Tie a guard ring side (0.16 um metal1) up to metal3
        proc ringtie {x y} {
            rect metal1 [expr {$x - 0.12}] [expr {$y - 0.2}] \
                [expr {$x + 0.12}] [expr {$y + 0.2}]
            rect metal2 [expr {$x - 0.12}] [expr {$y - 0.35}] \
                [expr {$x + 0.12}] [expr {$y + 0.35}]
            rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] \
                [expr {$x + 0.1}] [expr {$y + 0.1}]
            via via2 $x $y
        }

        # TopMetal1 risers join both columns of top plates above the array, the
        # first one lands on a metal5 island and goes down to metal4. The risers
        # keep the width of the generator's plate straps, which clear the MIM.
        proc capexit {x xother ytop} {
            foreach xr [list $x $xother] {
                rect metal6 [expr {$xr - 0.82}] [expr {$ytop - 4.4}] \
                    [expr {$xr + 0.82}] [expr {$ytop + 0.4}]
            }
            rect metal6 $x [expr {$ytop - 1.24}] $xother [expr {$ytop + 0.4}]
            rect metal5 [expr {$x - 0.5}] [expr {$ytop - 1.8}] \
                [expr {$x + 0.5}] $ytop
            rect via5 [expr {$x - 0.31}] [expr {$ytop - 0.81}] \
                [expr {$x + 0.31}] [expr {$ytop - 0.19}]
            via via4 $x [expr {$ytop - 1.4}]
            return [expr {$ytop - 1.4}]
        }

        proc place {name device params x y {angle 0}} {
            box values 0 0 0 0
            magic::gencell sg13g2::$device $name {*}$params
            select cell $name
            if {$angle != 0} {rotate $angle}
            move to [snap $x]um [snap $y]um
            select clear
        }

        proc label_at {name label} {
            box values -1000um -1000um -1000um -1000um
            goto $name/$label
            set found [box values]
            if {[lindex $found 0] <= -999} {
                error "no label $label in $name"
            }
            return [list [snap [lindex $found 0]] [snap [lindex $found 1]]]
        }

        # Source/drain column k and finger i of a multi-finger device
        proc column {name k} {
            lassign [label_at $name D0] x0 y0
            lassign [label_at $name S1] x1 y1
            return [snap [expr {$x0 + $k * ($x1 - $x0)}]]
        }

        proc finger {name i} {
            return [snap [expr {([column $name $i] + [column $name [expr {$i + 1}]]) / 2.0}]]
        }

        proc centre {name} {
            return [lindex [label_at $name D0] 1]
        }

        proc edge {name side} {
            select cell $name
            set found [lindex [box values] [dict get {left 0 right 2} $side]]
            select clear
            return [snap $found]
        }
    }
    return [apply {{} {
        load rovref_ota
        units microns

        set n5 {w 5 l 2 guard 1 conn_gates 1 viasrc 90 viadrn 90}
        set p10 {w 10 l 1 guard 1 conn_gates 1 viasrc 90 viadrn 90}
        set single {guard 1 viasrc 90 viadrn 90}

        # CAPACITORS
        place xcc cap_cmim {w 30 l 30 nx 2 ny 2} 0 0
        place xcs cap_cmim {w 20.5 l 20.5 nx 2 ny 2} 64 19

        # MIRROR LOAD AND SECOND STAGE
        # Rows share their guard ring sides, so the pitch is the cell width less 0.92 um.
        foreach {row y} {b 1.0 a 7.18} {
            place m3$row sg13_hv_nmos [concat $n5 nf 4] 1.0 $y
            place m4$row sg13_hv_nmos [concat $n5 nf 4] 11.54 $y
            place m6$row sg13_hv_nmos [concat $n5 nf 16] 22.08 $y
        }

        # PRECHARGE AND POWER-DOWN NMOS
        # The replica stands between its two followers. Only rings of one height
        # may share a side, since offset ring contacts merge into bars (CntB).
        set follower [concat $single w 4 l 0.45 nf 1]
        set x [expr {[edge m6b right] + 0.9}]
        foreach name {mf mfr mft mcl} params [list $follower $follower $follower \
                [concat $single w 4 l 2 nf 1]] {
            place $name sg13_hv_nmos $params $x 1.0
            set x [expr {[edge $name right] - 0.92}]
        }
        place mpd sg13_hv_nmos [concat $single w 2 l 0.45 nf 1] \
            [expr {[edge mcl right] + 0.53}] 1.0

        # INPUT PAIR
        set pair {w 5 l 2 nf 10 guard 1 conn_gates 0 viasrc 90 viadrn 90}
        place pr1 sg13_hv_pmos $pair 1.0 19.0
        place pr2 sg13_hv_pmos $pair 1.0 26.72

        # BIAS MIRROR
        place mpu sg13_hv_pmos [concat $single w 0.3 l 3 nf 1] 36.5 19.0
        place mpb sg13_hv_pmos [concat $single w 1 l 0.4 nf 1] 42.44 19.0
        place mb sg13_hv_pmos [concat $p10 nf 1] 45.78 19.0
        place mt sg13_hv_pmos [concat $p10 nf 4] 49.72 19.0
        place m7 sg13_hv_pmos [concat $p10 nf 8] 57.8 19.0

        # ZERO RESISTOR
        place rz rppd {w 2 l 30 guard 0 bar 0} 30.63 34.8 90

        # NMOS ROWS
        foreach row {b a} {
            set yc [centre m3$row]
            set ys [expr {$yc - 1.0}]
            set yd [expr {$yc + 1.0}]
            set yg [lindex [label_at m3$row G] 1]
            hwire metal3 $ys 1.46 [column m6$row 15] 0.5
            ringtie 1.46 $ys
            foreach device [list m3$row m4$row m6$row] nf {4 4 16} {
                for {set k 0} {$k <= $nf} {incr k} {
                    if {$k % 2} {
                        via via2 [column $device $k] $ys
                    } else {
                        via via2 [column $device $k] $yd
                    }
                }
                hwire metal3 $yd [column $device 0] [column $device $nf] 0.5
            }
            foreach device [list m3$row m4$row] {
                for {set i 0} {$i < 4} {incr i 2} {
                    via via2 [finger $device $i] $yg
                }
            }
            hwire metal3 $yg [finger m3$row 0] [finger m4$row 3] 0.4
            vwire metal3 8.0 $yd $yg 0.4

            # M4 drains to the M6 gates
            # The M6 gates are joined by their own metal2 strap, so no metal3
            # line runs along the row to add to d2.
            set xjog [column m4$row 4]
            vwire metal3 $xjog $yd $yg 0.3
            hwire metal3 $yg $xjog [finger m6$row 0] 0.4
            via via2 [finger m6$row 0] $yg
            set rows($row) [list $ys $yd $yg]
        }

        # PRECHARGE AND POWER-DOWN WIRING
        lassign $rows(b) ysb ydb ygb
        lassign [label_at mf D] xfd yc
        lassign [label_at mf S] xfs
        lassign [label_at mfr D] xrd
        lassign [label_at mfr S] xrs
        lassign [label_at mft D] xtd
        lassign [label_at mft S] xts
        lassign [label_at mcl D] xcd
        lassign [label_at mcl G] xcg ygate
        set ycl [expr {$yc - 1.45}]
        set yvddlocal [expr {$yc - 0.55}]
        set ytailrise [expr {$yc + 0.35}]
        set yd2drop [expr {$yc + 0.55}]
        set yvr [expr {$yc + 1.25}]

        set xgates {}
        foreach device {mf mfr mft} {
            lassign [label_at $device G] xg
            via via2 $xg $ygate
            lappend xgates $xg
        }
        hwire metal3 $ygate [lindex $xgates 0] [lindex $xgates end] 0.4
        via via2 $xrd $yvr
        vwire metal3 $xrd $yvr $ygate 0.3

        stack $xfs $yd2drop {via2 via3}
        vwire metal4 $xfs $yd2drop $ygb 0.36
        via via3 $xfs $ygb
        via via2 [finger m6b 15] $ygb
        hwire metal3 $ygb [finger m6b 15] $xfs 0.4

        via via2 $xrs $ycl
        via via2 $xcd $ycl
        via via2 $xcg $ygate
        hwire metal3 $ycl $xrs $xcd 0.4
        vwire metal3 $xcd $ycl $ygate 0.3
        hwire metal3 $ygate $xcd $xcg 0.4

        via via2 $xfd $yvddlocal
        via via2 $xtd $yvddlocal
        hwire metal3 $yvddlocal $xfd $xtd 0.4
        stack $xts $ytailrise {via2 via3}

        # Ring bridges and source ties to vss
        foreach {west east} {m6b mf mcl mpd} {
            rect metal1 [expr {[edge $west right] - 0.54}] 1.95 [expr {[edge $east left] + 0.54}] 2.35
        }
        foreach device {mcl mpd} {
            lassign [label_at $device S] xs ys
            rect metal1 [expr {$xs - 0.1}] [expr {$ys - 0.2}] \
                [expr {[edge $device right] - 0.38}] [expr {$ys + 0.2}]
        }
        lassign [label_at mpd G] xpg ypd
        lassign [label_at mpd D] xpd ypdd
        set xpdv [expr {[edge mpd right] - 0.2}]
        via via2 $xpg $ypd
        hwire metal3 $ypd $xpg $xpdv 0.3
        stack $xpd $ypdd {via2 via3}

        # PAIR ROWS
        # Fingers 1-2 and 7-8 of row 1 and 3-6 of row 2 are XM1 (A), the rest XM2 (B); 0 and 9 are dummies.
        set pattern(pr1) {D A A B B B B A A D}
        set pattern(pr2) {D B B A A A A B B D}
        foreach row {pr1 pr2} {
            set yc [centre $row]
            set ytail [expr {$yc - 1.4}]
            set yd2 [expr {$yc + 1.4}]
            set ytop [lindex [label_at $row G0] 1]
            set ybottom [expr {2 * $yc - $ytop}]
            set xring [expr {[column $row 0] - 0.51}]
            hwire metal3 $ytail $xring [column $row 10] 0.5
            hwire metal3 $yc [column $row 0] [column $row 10] 0.5
            ringtie $xring $ytail
            set xd2 17.5
            for {set k 0} {$k <= 10} {incr k} {
                set x [column $row $k]
                if {$k % 2 || $k == 0 || $k == 10} {
                    via via2 $x $ytail
                } elseif {[lindex $pattern($row) $k] eq "A"} {
                    via via2 $x $yc
                } else {
                    via via2 $x $yd2
                    lappend xd2 $x
                }
            }
            hwire metal3 $yd2 [tcl::mathfunc::min {*}$xd2] [tcl::mathfunc::max {*}$xd2] 0.5
            for {set i 0} {$i < 10} {incr i} {
                set kind [lindex $pattern($row) $i]
                set x [finger $row $i]
                if {$kind eq "A"} {
                    via via2 $x $ytop
                } elseif {$kind eq "B"} {
                    via via2 $x $ybottom
                }
            }
            hwire metal3 $ytop [finger $row 1] [finger $row 8] 0.4
            hwire metal3 $ybottom [finger $row 1] [finger $row 8] 0.4
            # Dummy gates go to their outer drain column, which is on tail.
            set x0 [column $row 0]
            set x10 [column $row 10]
            rect metal2 [expr {$x0 - 0.1}] [expr {$yc + 2.05}] [expr {$x0 + 0.42}] [expr {$ytop + 0.145}]
            rect metal2 [expr {$x10 - 0.42}] [expr {$yc + 2.05}] [expr {$x10 + 0.1}] [expr {$ytop + 0.145}]
            set pairs($row) [list $ytail $yc $yd2 $ytop $ybottom]
        }

        # BIAS ROW
        set ybias [centre mt]
        set yvdd [expr {$ybias - 2.0}]
        set ytail [expr {$ybias + 1.0}]
        set yibn [lindex [label_at mt G] 1]
        hwire metal3 $yvdd 41.16 [column m7 8] 0.5
        foreach device {mt m7} nf {4 8} {
            set xring [expr {[column $device 0] - 0.51}]
            ringtie $xring $yvdd
            for {set k 0} {$k <= $nf} {incr k} {
                if {$k % 2} {
                    via via2 [column $device $k] $yvdd
                } else {
                    via via2 [column $device $k] $ytail
                }
            }
            hwire metal3 $ytail [column $device 0] [column $device $nf] 0.5
            for {set i 0} {$i < $nf} {incr i} {
                via via2 [finger $device $i] $yibn
            }
        }
        lassign [label_at mb D] xbd
        lassign [label_at mb S] xbs
        lassign [label_at mb G] xbg
        via via2 $xbs $yvdd
        via via2 $xbg $yibn
        via via2 $xbd [expr {$ytail + 1.6}]
        vwire metal3 $xbd [expr {$ytail + 1.6}] $yibn 0.4
        hwire metal3 $yibn 43.72 [finger m7 7] 0.4

        # Short gate pads grow away from the channel to 0.15 um2 (M2.d)
        foreach device {mpb mf mfr mft mpd} {
            lassign [label_at $device G] xg yg
            lassign [label_at $device D] xd yc
            set yb [expr {2 * $yc - $yg}]
            rect metal2 [expr {$xg - 0.15}] [expr {$yg - 0.15}] [expr {$xg + 0.15}] [expr {$yg + 0.35}]
            rect metal2 [expr {$xg - 0.15}] [expr {$yb - 0.35}] [expr {$xg + 0.15}] [expr {$yb + 0.15}]
        }

        # Well ties of single-finger PMOS through their source
        foreach device {mpb mb} {
            lassign [label_at $device S] xs ys
            rect metal1 [expr {$xs - 0.1}] [expr {$ys - 0.2}] [expr {$xs + 0.61}] [expr {$ys + 0.2}]
        }
        lassign [label_at mpb G] xg ypdp
        via via2 $xg $ypdp
        foreach terminal {S D} {
            lassign [label_at mpb $terminal] x y
            stack $x $y {via2 via3}
        }
        hwire metal3 $ypdp 38.0 44.4 0.5

        # PRECHARGE SWITCH
        # The 0.3 um device has 0.2 um drain and source pads with its gate
        # straps 0.2 um away, so the pads grow outwards and carry the via2 there.
        # Its source is ipre and its ring reaches vdd through the shared n-well.
        lassign [label_at mpu G] xg yg
        lassign [label_at mpu D] xd ypu
        lassign [label_at mpu S] xs
        rect metal1 [expr {$xs - 0.05}] [expr {$ypu - 0.2}] [expr {$xs + 0.2}] [expr {$ypu + 0.2}]
        rect metal1 [expr {$xd - 0.2}] [expr {$ypu - 0.2}] [expr {$xd + 0.05}] [expr {$ypu + 0.2}]
        rect metal2 [expr {$xd - 0.5}] [expr {$ypu - 0.145}] [expr {$xd + 0.1}] [expr {$ypu + 0.145}]
        rect metal2 [expr {$xs - 0.1}] [expr {$ypu - 0.145}] [expr {$xs + 0.5}] [expr {$ypu + 0.145}]
        via via2 $xg $yg
        vwire metal3 $xg $yg $ypdp 0.3
        set xpud [expr {$xd - 0.25}]
        set xpus [expr {$xs + 0.25}]
        via via2 $xpud $ypu
        stack $xpus $ypu {via2 via3}

        # RESISTOR ENDS
        set ends {}
        foreach terminal {R1 R2} {
            lappend ends [label_at rz $terminal]
        }
        set ends [lsort -real -index 0 $ends]
        lassign [lindex $ends 0] xrz1 yrz
        lassign [lindex $ends 1] xrz2
        stack $xrz1 $yrz {via2}
        stack $xrz2 $yrz {via2 via3}
        lassign $pairs(pr2) - - yd22
        hwire metal3 $yd22 [column pr2 8] $xrz1 0.5
        vwire metal3 $xrz1 $yd22 $yrz 0.3

        # CAPACITOR EXITS
        # Bottom plates gain a metal5 strip above the array, the top plates a riser past it.
        rect metal5 0.5 62.8 62.5 64.3
        rect metal5 64.5 62.8 107.5 64.3
        set ycz [capexit 15.6 47.4 67.0]
        set yibncap [capexit 74.85 97.15 67.0]
        via via4 45.0 63.8
        via via4 100.0 63.8

        # TRUNKS AND VERTICALS
        # A vertical is metal4 at x through its points, with a via3 at each point
        # except those tagged via4 (cap straps), and ends on its net's metal3 trunk.
        set trunk {tail 38.5 inp 39.9 inn 41.3 pd 42.7 pd_p 44.1 \
            vss 48.3 vdd 51.1 ibn 52.5 out 53.9 cz 55.3 ipre 56.7}
        set ytaillink 15.5
        set yvrlink 16.5
        lassign $rows(a) ysa yda yga
        lassign $pairs(pr1) yt1 yd11 yd21 yinn1 yinp1
        lassign $pairs(pr2) yt2 yd12 yd22 yinn2 yinp2
        set verticals [list \
            vss [list 2.9 $ysb $ysa] \
            d1 [list 6.0 $ydb $yda $yd11 $yd12] \
            inp [list 9.0 $yinp1 $yinp2] \
            inn [list 11.0 $yinn1 $yinn2] \
            tail [list 13.5 $yt1 $yt2] \
            d2 [list 17.5 $ydb $yda $yd21 $yd22] \
            pd_p [list 38.0 $ypdp] \
            vdd [list 48.0 $yvdd] \
            tail [list 54.0 $ytaillink $ytail] \
            ibn [list 56.0 $yibn] \
            out [list 60.5 $ydb $yda $ytail] \
            cz [list $xrz2 $yrz] \
            pd [list $xpdv $ypd] \
            ipre [list $xpus $ypu] \
            cz [list 15.6 [list $ycz via4]] \
            out [list 45.0 {63.8 via4}] \
            ibn [list 74.85 [list $yibncap via4]] \
            vdd [list 100.0 {63.8 via4}]]
        foreach {net spec} $verticals {
            set x [lindex $spec 0]
            set points {}
            set lands {}
            foreach point [lrange $spec 1 end] {
                lappend points [lindex $point 0]
                if {[llength $point] == 1} {lappend lands [lindex $point 0]}
            }
            if {[dict exists $trunk $net]} {
                lappend points [dict get $trunk $net]
                lappend lands [dict get $trunk $net]
                lappend reach($net) $x
            }
            vwire metal4 $x [tcl::mathfunc::min {*}$points] [tcl::mathfunc::max {*}$points] 0.36
            foreach y $lands {via via3 $x $y}
        }

        # Local stubs to the vdd bus and the ibn line
        foreach {x y} [label_at mpb S] {
            vwire metal4 $x $y $yvdd 0.36
            via via3 $x $yvdd
        }
        lassign [label_at mpb D] xd yd
        vwire metal4 $xd $yd $yibn 0.36
        via via3 $xd $yibn

        # PRECHARGE LINKS
        vwire metal3 $xpud $ypu $yvrlink 0.3
        hwire metal3 $yvrlink $xpud $xrd 0.4
        via via3 $xrd $yvrlink
        vwire metal4 $xrd $ygate $yvrlink 0.36
        via via3 $xrd $ygate

        via via3 $xts $ytaillink
        vwire metal4 $xts $ytailrise $ytaillink 0.36
        hwire metal3 $ytaillink 54.0 $xts 0.4

        set xvdd [snap [expr {($xrs + $xtd) / 2.0}]]
        via via3 $xvdd $yvddlocal
        vwire metal4 $xvdd $yvddlocal $yvdd 0.36
        via via3 $xvdd $yvdd

        vwire metal4 $xpd $ypdd $ytail 0.36
        via via3 $xpd $ytail
        hwire metal3 $ytail [column m7 8] $xpd 0.5

        # PINS
        set top 73.0
        set pads {vdd 5.0 vss 10.0 inp 20.0 inn 25.0 out 30.0 ibn 35.0 ipre 50.0 pd 40.0 pd_p 45.0}
        set pins [dict create]
        set index 1
        dict for {port x} $pads {
            set half [expr {$port in {vdd vss} ? 1.0 : 0.5}]
            rect metal2 [expr {$x - $half}] [expr {$top - 1.0}] [expr {$x + $half}] $top
            set ytrunk [dict get $trunk $port]
            vwire metal2 $x $ytrunk [expr {$top - 0.5}] 0.36
            via via2 $x $ytrunk
            lappend reach($port) $x
            box values [snap [expr {$x - $half}]]um [snap [expr {$top - 1.0}]]um \
                [snap [expr {$x + $half}]]um [snap $top]um
            label $port c metal2
            select area label
            port make $index
            select clear
            dict set pins $port [list [snap $x] [snap [expr {$top - 0.5}]]]
            incr index
        }
        foreach {net ytrunk} $trunk {
            set xs $reach($net)
            hwire metal3 $ytrunk [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.6
        }

        select top cell
        lassign [box values] x0 y0 x1 y1
        if {abs($x0) > 0.001 || abs($y0) > 0.001 || abs($y1 - $top) > 0.001} {
            error "rovref_ota bounding box is $x0 $y0 $x1 $y1"
        }
        return $pins
    } ::rovref_ota_draw}]
}

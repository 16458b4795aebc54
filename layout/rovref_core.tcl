set here [file dirname [file normalize [info script]]]
source [file join $here rovref_ota.tcl]
source [file join $here rovref_bfvf.tcl]

# HALVES
set pins(xota) [draw_rovref_ota]
set pins(xbfvf) [draw_rovref_bfvf]

load rovref_core
box values 0 0 0 0
getcell rovref_ota
identify xota
select cell xota
set ota_box [select bbox]
set gap 10.0
box values [expr {[lindex $ota_box 2] + $gap}] 0 [expr {[lindex $ota_box 2] + $gap}] 0
getcell rovref_bfvf
identify xbfvf
select cell xbfvf
set bfvf_box [select bbox]
set origin(xota) [lrange $ota_box 0 1]
set origin(xbfvf) [lrange $bfvf_box 0 1]
set top_edge [expr {max([lindex $ota_box 3], [lindex $bfvf_box 3])}]
select clear

# BUSES
# One metal3 track per net above both halves, metal2 risers from each pad, and the
# port label on the track. Order: core port, then the half pins on it.
set nets {
    vset     0 {}        {xota out xbfvf vset}
    pd       1 pd        {xota pd xbfvf pd}
    pd_p     1 pd_p      {xota pd_p xbfvf pd_p}
    vdd      2 vdd       {xota vdd xbfvf vdd}
    vss      2 vss       {xota vss xbfvf vss}
    vbg      1 vbg       {xota inp}
    sense    1 sense     {xota inn}
    ibn_ota  1 ibn_ota   {xota ibn}
    fb       2 fb        {xbfvf fb}
    out      2 out       {xbfvf out}
    ibn_bfvf 1 ibn_bfvf  {xbfvf ibn}
    ibp_bfvf 1 ibp_bfvf  {xbfvf ibp}
    ibp_pre  1 ibp_pre   {xota ipre}
}

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

set track [expr {$top_edge + 3.0}]
foreach {net wide port members} $nets {
    set width [expr {$wide == 2 ? 2.0 : 1.0}]
    set xs {}
    foreach {half pin} $members {
        lassign [dict get $pins($half) $pin] px py
        set x [expr {[lindex $origin($half) 0] + $px}]
        set y [expr {[lindex $origin($half) 1] + $py}]
        lappend xs $x

        # riser and via2 onto the track
        set half_width [expr {$width / 2.0}]
        paint_box metal2 [expr {$x - $half_width}] $y [expr {$x + $half_width}] [expr {$track + $width / 2.0}]
        paint_box via2 [expr {$x - $half_width + 0.15}] [expr {$track - $width / 2.0 + 0.15}] \
            [expr {$x + $half_width - 0.15}] [expr {$track + $width / 2.0 - 0.15}]
    }
    set left [expr {min([tcl::mathfunc::min {*}$xs] - $width, [tcl::mathfunc::max {*}$xs] - 3.0)}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + $width}]
    paint_box metal3 $left [expr {$track - $width / 2.0}] $right [expr {$track + $width / 2.0}]
    if {$port ne ""} {
        box values [snap $left] [snap [expr {$track - $width / 2.0}]] [snap [expr {$left + $width}]] [snap [expr {$track + $width / 2.0}]]
        label $port c metal3
        select area label
        port make
        select clear
    }
    set track [expr {$track + $width + 1.5}]
}

# OUTPUT
select top cell
save rovref_core
gds write rovref_core_magic.gds
quit -noprompt

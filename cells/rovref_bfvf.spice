.subckt rovref_bfvf vdd vss vset fb out ibn ibp pd pd_p

* BIAS MIRRORS
XMbp ibn ibn vdd vdd sg13_hv_pmos w=4u l=1u ng=1        ; 5 uA reference, PMOS side
XMbn ibp ibp vss vss sg13_hv_nmos w=10u l=1u ng=1       ; 5 uA reference, NMOS side

* PASS AND CONTROL DEVICES
XMp out g vdd vdd sg13_hv_pmos w=80u l=0.5u ng=16       ; Vsg near threshold keeps Y near 0.7 V at slow_cold
XMc x vset fb fb sg13_hv_pmos w=160u l=0.5u ng=16       ; own n-well, moderate inversion so vset stays above 0.25 V

* GAIN NODE Y
XM4 y vb4 x vss sg13_hv_nmos w=20u l=0.5u ng=4
XMsy y ibp vss vss sg13_hv_nmos w=10u l=1u ng=1          ; 5 uA floor in RE keeps y 0.19 V below vdd, so it cannot overshoot vdd when Mp shuts
XRe1 vdd ye vss rppd w=1u l=71u                         ; 37 kohm in two strips, narrow to keep the Y pole above 100 MHz
XRe2 ye y vss rppd w=1u l=71u

* FOLLOWER TO MP GATE
XM3 vss y g g sg13_hv_pmos w=20u l=0.5u ng=8            ; own n-well
XMi3 g ibn vdd vdd sg13_hv_pmos w=32u l=1u ng=8         ; 40 uA

* M4 GATE BIAS
XMib vb4 ibn vdd vdd sg13_hv_pmos w=4u l=1u ng=1
XM4b vb4 vb4 sb vss sg13_hv_nmos w=2.5u l=0.5u ng=1     ; same current density as M4
XRb1 sb sb1 vss rppd w=1u l=47.5u                       ; 50 kohm in four strips sets X near 0.25 V
XRb2 sb1 sb2 vss rppd w=1u l=47.5u
XRb3 sb2 sb3 vss rppd w=1u l=47.5u
XRb4 sb3 vss vss rppd w=1u l=47.5u

* SINK I1 AT X
XMi1 x ibp vss vss sg13_hv_nmos w=80u l=1u ng=8         ; Mc bias with XMsy, 8x plus 1x because 0.25 V of Vds costs about 10%
XMi1r x nr vss vss sg13_hv_nmos w=80u l=1u ng=8         ; 4x the RE replica current

* RE CURRENT REPLICA
* Each cell forces Vsg of a one-finger copy (Mp or M3 density) across 4 RE in series
* and returns that current through the second PMOS, so the sum tracks (Vsg_p + Vsg_3)/RE.
XMrp1 bp ap vdd vdd sg13_hv_pmos w=10u l=0.5u ng=2      ; two Mp fingers, same density
XMrp2 nr bp ap ap sg13_hv_pmos w=4u l=1u ng=1
XRrp1a vdd ap1m vss rppd w=1u l=71u                     ; each RE copy in two strips, as RE
XRrp1b ap1m ap1 vss rppd w=1u l=71u
XRrp2a ap1 ap2m vss rppd w=1u l=71u
XRrp2b ap2m ap2 vss rppd w=1u l=71u
XRrp3a ap2 ap3m vss rppd w=1u l=71u
XRrp3b ap3m ap3 vss rppd w=1u l=71u
XRrp4a ap3 ap4m vss rppd w=1u l=71u
XRrp4b ap4m ap vss rppd w=1u l=71u
XMsp bp ibp vss vss sg13_hv_nmos w=10u l=1u ng=1
XMr31 b3 a3 vdd vdd sg13_hv_pmos w=2.5u l=0.5u ng=1     ; one M3 finger
XMr32 nr b3 a3 a3 sg13_hv_pmos w=4u l=1u ng=1
XRr31a vdd a31m vss rppd w=1u l=71u
XRr31b a31m a31 vss rppd w=1u l=71u
XRr32a a31 a32m vss rppd w=1u l=71u
XRr32b a32m a32 vss rppd w=1u l=71u
XRr33a a32 a33m vss rppd w=1u l=71u
XRr33b a33m a33 vss rppd w=1u l=71u
XRr34a a33 a34m vss rppd w=1u l=71u
XRr34b a34m a3 vss rppd w=1u l=71u
XMs3 b3 ibp vss vss sg13_hv_nmos w=10u l=1u ng=1
XMnr nr nr vss vss sg13_hv_nmos w=20u l=1u ng=2

* POWER-DOWN
XMpo out pd vss vss sg13_hv_nmos w=4u l=0.45u ng=1      ; discharges vref
XMpg g pd_p vdd vdd sg13_hv_pmos w=4u l=0.4u ng=1       ; holds Mp off
XMpb ibn pd_p vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XMpn ibp pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMpr3 b3 pd_p vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1      ; replica gates held at vdd, left floating they sat 0.3 V above it
XMprp bp pd_p vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
XMpx x pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1        ; empties x with vref, else x drains through Mc's drain junction

.ends rovref_bfvf

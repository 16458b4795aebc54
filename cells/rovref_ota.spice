.subckt rovref_ota vdd vss inp inn out ibn ipre pd pd_p

* BIAS MIRROR
XMb ibn ibn vdd vdd sg13_hv_pmos w=10u l=1u ng=1        ; 5 uA reference diode
XMt tail ibn vdd vdd sg13_hv_pmos w=40u l=1u ng=4       ; 20 uA tail, weak inversion for 0.3 V of Vsd at slow_cold

* SOFT START
* The bias sink takes 0.5 to 1 us to pull this cap from vdd down to the diode voltage, so the
* OTA slews only after vref has reached Vsg_c and Mc conducts. Without it, vset outruns vref
* after a low-supply release (slow_cold ramp, Mp near 150 uA) and vref overshoots to 1.5 V.
* At 0.6 pF the slow_cold ramp peak is already 1.29 V.
XCs1 ibn vdd cap_cmim w=20.5u l=20.5u                   ; 2.5 pF in four units
XCs2 ibn vdd cap_cmim w=20.5u l=20.5u
XCs3 ibn vdd cap_cmim w=20.5u l=20.5u
XCs4 ibn vdd cap_cmim w=20.5u l=20.5u

* INPUT PAIR
XM1 d1 inn tail tail sg13_hv_pmos w=40u l=2u ng=8       ; own n-well, 80 um2 for offset
XM2 d2 inp tail tail sg13_hv_pmos w=40u l=2u ng=8

* MIRROR LOAD
XM3 d1 d1 vss vss sg13_hv_nmos w=40u l=2u ng=8          ; 80 um2 for offset
XM4 d2 d1 vss vss sg13_hv_nmos w=40u l=2u ng=8

* SECOND STAGE
XM6 out d2 vss vss sg13_hv_nmos w=160u l=2u ng=32       ; 4x the load at 4x its current, no systematic offset
XM7 out ibn vdd vdd sg13_hv_pmos w=80u l=1u ng=8        ; 40 uA

* COMPENSATION
XRz d2 cz vss rppd w=2u l=30u                           ; 4 kohm, zero into the left half plane
XCc1 cz out cap_cmim w=30u l=30u                        ; 5.4 pF in four units, 2 MHz with the pair's 70 uS
XCc2 cz out cap_cmim w=30u l=30u
XCc3 cz out cap_cmim w=30u l=30u
XCc4 cz out cap_cmim w=30u l=30u

* POWER-DOWN
XMpd out pd vss vss sg13_hv_nmos w=2u l=0.45u ng=1      ; pd at vdig level parks vset at vss
XMpb ibn pd_p vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1     ; mirror off, the bias already runs during the supply-good hold

* Cc PRECHARGE
* While en is high and the supply-good hold is asserted, two followers from a replica stack
* hold d2 at the second stage's own Vgs and the pair's well just below it. Cc then holds its
* running voltage at release, so vset does not jump by a Vgs, and no drain junction of the
* pair is forward-biased. The stack runs on ipre, a copy of the bias core current, so with en
* low the stack and the followers are off. While on, the followers feed the pair and the
* mirror, because sense is still at 0 V.
XMpu vr pd_p ipre vdd sg13_hv_pmos w=0.3u l=3u ng=1     ; small gate so pd_p kicks vr little
XMfr vr vr cl vss sg13_hv_nmos w=4u l=0.45u ng=1        ; replica of the followers' Vgs
XMcl cl cl vss vss sg13_hv_nmos w=4u l=2u ng=1          ; M6 current density
XMf vdd vr d2 vss sg13_hv_nmos w=4u l=0.45u ng=1
XMft vdd vr tail vss sg13_hv_nmos w=4u l=0.45u ng=1

.ends rovref_ota

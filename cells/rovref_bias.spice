.subckt rovref_bias vdd vss vdig en vbg ibn_ota ibn_bfvf ibp_bfvf ibp_pre pd pd_p ibn_drv

* ENABLE INPUT
XNen1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
XPen1 enb en vdig vdig sg13_lv_pmos w=1u l=0.13u
XNen2 enx enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XPen2 enx enb vdig vdig sg13_lv_pmos w=1u l=0.13u

* BETA MULTIPLIER CORE
XN1 nb nb vss vss sg13_hv_nmos w=4u l=4u
XN2 pb nb ns vss sg13_hv_nmos w=16u l=4u ng=4      ; K = 4
XR ns vss vss rppd w=2u l=52u b=3                   ; about 28 kohm, 5 uA at typical
XP3 pb pb vdd vdd sg13_hv_pmos w=4u l=4u
XP4 nb pb vdd vdd sg13_hv_pmos w=4u l=4u
XNoff nb enb vss vss sg13_hv_nmos w=1u l=0.45u
Xw_nb nb vss cparasitic c=20f
Xw_pb pb vss cparasitic c=40f

* START-UP
* The injector gate lives on vdig, so no hv gate sees more than vdig in any
* state. It sinks a limited current from pb, which the diode XP3 clamps.
* The long pull-up's gate sits at vss and its channel stays formed, and a small
* switch below it connects it. Gated by enb, forming its 3 um2 channel drew charge
* from st and kicked it to -0.45 V at every rising en.
XPst stp vss vdig vdig sg13_lv_pmos w=0.15u l=20u
XPsw st enb stp vdig sg13_lv_pmos w=0.15u l=0.13u
XNst st enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XNsense st nb vss vss sg13_hv_nmos w=4u l=4u       ; matches XN1, so it overpowers XPst at every corner
XNinj pb st vss vss sg13_hv_nmos w=1u l=4u

* SUPPLY-GOOD REPLICA
* The replica current also feeds the output mirrors, so the outputs stay off
* until the OTA input device can conduct.
XPtail tail pb vdd vdd sg13_hv_pmos w=4u l=4u
XPrep nbo vbg tail tail sg13_hv_pmos w=20u l=2u ng=4 ; OTA input density at 5 uA
XNo nbo nbo vss vss sg13_hv_nmos w=4u l=4u
XNooff nbo enb vss vss sg13_hv_nmos w=1u l=0.45u
Xw_nbo nbo vss cparasitic c=40f

* OUTPUT MIRRORS
XNota ibn_ota nbo vss vss sg13_hv_nmos w=4u l=4u
XNbfvf ibn_bfvf nbo vss vss sg13_hv_nmos w=4u l=4u
XNdrv ibn_drv nbo vss vss sg13_hv_nmos w=1u l=4u       ; quarter current, for the driver supply
XNp pbo nbo vss vss sg13_hv_nmos w=2u l=4u          ; half current
XPbo pbo pbo vdd vdd sg13_hv_pmos w=2u l=4u
XPibp ibp_bfvf pbo vdd vdd sg13_hv_pmos w=4u l=4u
XPpc ibp_pre pb vdd vdd sg13_hv_pmos w=4u l=4u      ; Cc precharge, from the core current so it stops with en

* HOLD DETECTOR
* hold is pulled up by a copy of the core current, so the release point is a
* current ratio (replica above half the core current) at every corner.
XNref href nb vss vss sg13_hv_nmos w=1u l=4u        ; quarter of the core current
XPref href href vdig vdig sg13_lv_pmos w=2u l=2u
XPhold1 hold href vdig vdig sg13_lv_pmos w=1u l=2u
XPhold2 hyst href vdig vdig sg13_lv_pmos w=0.5u l=2u
XPhsw hold rel hyst vdig sg13_lv_pmos w=0.5u l=0.13u ; hysteresis, off once released
XPpre hold enx vdig vdig sg13_lv_pmos w=0.5u l=0.13u
XPleak hold vss vdig vdig sg13_lv_pmos w=0.15u l=40u ; keeps the hold with no bias current, as during a supply ramp
XNdet hold nbo vss vss sg13_hv_nmos w=1.5u l=4u     ; 3/8 of the replica current
XChold hold vss cap_cmim w=7u l=7u                  ; filter, also stops the fall of nbo kicking hold below vss
XNrel rel hold vss vss sg13_lv_nmos w=0.5u l=0.13u
XPrel rel hold vdig vdig sg13_lv_pmos w=1u l=0.13u

* POWER-DOWN LOGIC
XNnand1 pdx enx nand vss sg13_lv_nmos w=2u l=0.13u
XNnand2 nand rel vss vss sg13_lv_nmos w=2u l=0.13u
XPnand1 pdx enx vdig vdig sg13_lv_pmos w=2u l=0.13u
XPnand2 pdx rel vdig vdig sg13_lv_pmos w=2u l=0.13u
XNon on pdx vss vss sg13_lv_nmos w=2u l=0.13u
XPon on pdx vdig vdig sg13_lv_pmos w=4u l=0.13u
* The weak pd driver gives 40 to 70 ns edges, which shrink the kicks through the gate-drain
* charge of the core's switches on nodes parked at a rail.
XNpd pd on vss vss sg13_lv_nmos w=0.15u l=4u
XPpd pd on vdig vdig sg13_lv_pmos w=0.15u l=1.5u
Xw_pd pd vss cparasitic c=50f

* SHIFTER FLOOR
* Four diodes below vdd give the clamp gates a floor that falls to vss at low
* supply and keeps pd_p inside max(0, vdd - 2.8 V) to vdd - 1.6 V at 3.6 V.
XPf1 fl1 fl1 vdd vdd sg13_hv_pmos w=1.5u l=2u
XPf2 fl2 fl2 fl1 fl1 sg13_hv_pmos w=1.5u l=2u
XPf3 fl3 fl3 fl2 fl2 sg13_hv_pmos w=1.5u l=2u
XPf4 floor floor fl3 fl3 sg13_hv_pmos w=1.5u l=2u
XNbleed floor vdig vss vss sg13_hv_nmos w=0.3u l=120u      ; 40 nA at typical, the only standing current with en low
XCfloor floor vss cap_cmim w=10u l=10u

* LEVEL SHIFTER
XPla pd_p shb vdd vdd sg13_hv_pmos w=0.5u l=1u
XPlb shb pd_p vdd vdd sg13_hv_pmos w=0.5u l=1u
XPca pd_p floor dna pd_p sg13_hv_pmos w=2u l=0.4u
XPcb shb floor dnb shb sg13_hv_pmos w=2u l=0.4u
* The pull-downs sit below cascodes on vdig. Their drains then rest near vdig - Vtn, so the
* Miller kick of a rising gate no longer lifts a node at vdd above it.
XNca dna vdig dia vss sg13_hv_nmos w=4u l=0.45u
XNcb dnb vdig dib vss sg13_hv_nmos w=4u l=0.45u
XNla dia pd vss vss sg13_hv_nmos w=4u l=0.45u
XNlb dib on vss vss sg13_hv_nmos w=4u l=0.45u
XCdia dia vss cap_cmim w=5u l=5u                    ; 37 fF, holds the pull-down drain when its gate falls
XCdib dib vss cap_cmim w=5u l=5u
Xw_pdp pd_p vss cparasitic c=50f

* LOW-SIDE KEEPERS
* A cut-off clamp leaves the low latch node to leakage, which can drag it
* below 0.3 V after a long off time. These followers hold it near fl2 - Vtn.
XNka vdd fl2 pd_p vss sg13_hv_nmos w=0.3u l=10u
XNkb vdd fl2 shb vss sg13_hv_nmos w=0.3u l=10u

.ends rovref_bias

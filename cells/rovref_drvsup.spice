.subckt rovref_drvsup vdd vss vdig vref vdrv ibn pd pd_p

* CURRENT SOURCES
XPd ibn ibn vdd vdd sg13_hv_pmos w=1u l=4u
XPf vdrv ibn vdd vdd sg13_hv_pmos w=10u l=4u ng=10   ; follower current, ten times ibn
XPr ng ibn vdd vdd sg13_hv_pmos w=1u l=4u
* hv for their low output conductance, since vrep sits up to 0.5 V above ng
XNd ng ng vss vss sg13_hv_nmos w=2u l=4u
XNr vrep ng vss vss sg13_hv_nmos w=2u l=4u

* REPLICA AND FOLLOWER
* Mf is nine of Mr's fingers at ten times its current. The drivers take about a tenth of
* that current on average, so vdrv sits within a few mV of vref both parked and switching.
XMr vrep vrep vref vref sg13_lv_pmos w=2u l=0.5u
XRf vrep vgate vss rppd w=0.5u l=38.5u
XCf vgate vss cap_cmim w=14u l=14u
XMf vss vgate vdrv vdrv sg13_lv_pmos w=18u l=0.5u ng=9
XC1 vdrv vss cap_cmim w=25u l=25u
XC2 vdrv vss cap_cmim w=25u l=25u

* START-UP TIE
* vref steps by about 0.7 V within 10 ns when the core is released, faster than the follower
* can charge vdrv, and the switch gate in the DAC slice then floats above vdrv. vdrv is
* therefore tied to vref while pd is high and for about 0.5 us after it falls.
XPrel rel vss vdig vdig sg13_lv_pmos w=0.15u l=20u
XNrel rel pd vss vss sg13_lv_nmos w=0.3u l=0.13u
XCrel rel vss cap_cmim w=10u l=10u
XNinv reln rel vss vss sg13_lv_nmos w=0.3u l=0.13u
XPinv reln rel vdig vdig sg13_lv_pmos w=0.6u l=0.13u
XMtp vdrv rel vref vref sg13_lv_pmos w=8u l=0.3u ng=2
XMtn vdrv reln vref vss sg13_lv_nmos w=4u l=0.3u ng=2

* POWER-DOWN
* vrep would hold its charge as vref falls and forward bias Mr's drain junction, so it is
* emptied. Mf then discharges vdrv, and vref through the tie.
XPpg ibn pd_p vdd vdd sg13_hv_pmos w=1u l=0.4u
XNpr vrep pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* WIRE LOADS
Xw_ng ng vss cparasitic c=10f
Xw_vrep vrep vss cparasitic c=10f
Xw_rel rel vss cparasitic c=5f

.ends rovref_drvsup

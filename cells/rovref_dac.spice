.subckt rovref_dac vdig vss vref vdrv clk bit vg

* CLOCK BUFFERS ON VDIG
XMcn1 clkn clk vss vss sg13_lv_nmos w=0.3u l=0.13u
XMcp1 clkn clk vdig vdig sg13_lv_pmos w=0.6u l=0.13u
XMcn2 clkp clkn vss vss sg13_lv_nmos w=0.3u l=0.13u
XMcp2 clkp clkn vdig vdig sg13_lv_pmos w=0.6u l=0.13u

* MASTER LATCH
* open while clk is low
XMmtn bit clkn m1 vss sg13_lv_nmos w=0.3u l=0.13u
XMmtp bit clkp m1 vdig sg13_lv_pmos w=0.3u l=0.13u
XMmin m2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMmip m2 m1 vdig vdig sg13_lv_pmos w=0.6u l=0.13u
XMmfn m3 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ; weak keeper
XMmfp m3 m2 vdig vdig sg13_lv_pmos w=0.15u l=0.13u
XMmkn m3 clkp m1 vss sg13_lv_nmos w=0.15u l=0.13u
XMmkp m3 clkn m1 vdig sg13_lv_pmos w=0.15u l=0.13u

* DATA INTO THE DRIVER DOMAIN
* The master settles half a cycle before the edge, so this crossing sets no edge time
XMxn mr m1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMxp mr m1 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u

* CLOCK ON VDRV
* Every stage from the clock edge to the switch gates runs on vdrv, a copy of the reference
* level from its own follower, so both DAC edges are launched by one edge and scale alike with
* the level, while vref carries only the switches and resistors. rclkn takes two stages and rclkp one
* stage sized for its drawn wire (about 3.4 fF), so the slave's PMOS and NMOS clock devices
* open together.
XMrn1 ri1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u
XMrp1 ri1 clk vdrv vdrv sg13_lv_pmos w=1u l=0.13u
XMrn2 rclkp ri1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMrp2 rclkp ri1 vdrv vdrv sg13_lv_pmos w=0.7u l=0.13u      ; its rise opens the slave's NMOS side, so it sets the skew
XMrn3 ri2 ri1 vss vss sg13_lv_nmos w=0.6u l=0.13u
XMrp3 ri2 ri1 vdrv vdrv sg13_lv_pmos w=2u l=0.13u
XMrn4 rclkn ri2 vss vss sg13_lv_nmos w=1.2u l=0.13u
XMrp4 rclkn ri2 vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u

* SLAVE LATCH ON VDRV
* Clocked inverter rather than a transmission gate, which passes a rising edge on its PMOS
* alone above vdrv - Vtn and so skews the edges at the 0.9 V level.
XMsdn s1 mr sn vss sg13_lv_nmos w=0.6u l=0.13u
XMscn sn rclkp vss vss sg13_lv_nmos w=0.6u l=0.13u
XMsdp s1 mr sp vdrv sg13_lv_pmos w=1.2u l=0.13u
XMscp sp rclkn vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u
XMsin s2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsip s2 s1 vdrv vdrv sg13_lv_pmos w=1u l=0.13u
XMsfn s3 s2 vss vss sg13_lv_nmos w=0.15u l=0.13u ; weak keeper
XMsfp s3 s2 vdrv vdrv sg13_lv_pmos w=0.15u l=0.13u
XMskn s3 rclkn s1 vss sg13_lv_nmos w=0.15u l=0.13u
XMskp s3 rclkp s1 vdrv sg13_lv_pmos w=0.15u l=0.13u

* DRIVER ON VDRV
XMd1n d1 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMd1p d1 s2 vdrv vdrv sg13_lv_pmos w=1u l=0.13u
XMd2n d2 d1 vss vss sg13_lv_nmos w=1u l=0.13u
XMd2p d2 d1 vdrv vdrv sg13_lv_pmos w=2u l=0.13u

* SWITCH
XMswn sw d2 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XMswp sw d2 vref vref sg13_lv_pmos w=3u l=0.13u ng=2

* COMPLEMENTARY LEG
* Its own driver from s2 keeps its load off d1 and d2. A switch of half the width has twice
* the on-resistance, so the leg draws what the DAC resistor draws with vg at half the level.
XMe1n e1 s2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMe1p e1 s2 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMsln swl e1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
XMslp swl e1 vref vref sg13_lv_pmos w=1.5u l=0.13u ng=2

* LOW-REFERENCE CLAMP
* While vref is below about 0.5 V the switch PMOS cannot hold sw, and vg pulls it
* up through the resistor until its drain junction into the vref well conducts.
* This clamp holds sw at vss until vref has risen, in every mode.
* The vdrv nodes driven from vdig gates (ri1 from clk, mr from m1) float while vdrv is low,
* and a clock edge then kicks ri1 above the vdrv well. Two more clamps hold them at vss.
XNvl vlow vref vss vss sg13_lv_nmos w=0.15u l=0.13u
XPvl vlow vref vdig vdig sg13_lv_pmos w=0.3u l=0.13u
XMswo sw vlow vss vss sg13_lv_nmos w=0.3u l=0.13u
XMrlo ri1 vlow vss vss sg13_lv_nmos w=0.3u l=0.13u
XMxlo mr vlow vss vss sg13_lv_nmos w=0.3u l=0.13u

* DAC RESISTOR AND LEG RESISTOR
* 60 kohm at 0.5 um width puts 5.6 fF on the switch node, against 16 fF at 1 um. Its
* absolute value is a gain error that the ADC calibrates. The leg is two units of the same
* strip in series, so the two match by ratio.
XR sw vg vss rppd w=0.5u l=117.9u
XRl1 swl leg vss rppd w=0.5u l=117.9u
XRl2 leg vss vss rppd w=0.5u l=117.9u

.ends rovref_dac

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
* Three stages make rclkn, so its edge comes from a vdrv stage with a sharp input and
* scales with the process rather than following the 200 ps clock ramp.
XMri1n ri1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u
XMri1p ri1 clk vdrv vdrv sg13_lv_pmos w=1u l=0.13u
XMri2n ri2 ri1 vss vss sg13_lv_nmos w=1u l=0.13u
XMri2p ri2 ri1 vdrv vdrv sg13_lv_pmos w=2u l=0.13u
XMrn1 rclkn ri2 vss vss sg13_lv_nmos w=0.6u l=0.13u
XMrp1 rclkn ri2 vdrv vdrv sg13_lv_pmos w=1.2u l=0.13u
XMrn2 rclkp rclkn vss vss sg13_lv_nmos w=1u l=0.13u
XMrp2a rclkp rclkn vdrv vdrv sg13_lv_pmos w=0.91u l=0.13u
XMrp2b rclkp rclkn vdrv vdrv sg13_lv_pmos w=0.91u l=0.13u
XMrp2c rclkp rclkn vdrv vdrv sg13_lv_pmos w=0.91u l=0.13u
XMrp2d rclkp rclkn vdrv vdrv sg13_lv_pmos w=0.91u l=0.13u

* SLAVE LATCH ON VDRV
* The DAC's rising edge runs through the slave PMOS (opened by rclkn), the d2 NMOS and the
* switch PMOS; its falling edge through rclkp, the slave NMOS, the d2 PMOS and the switch
* NMOS. The rising path has one stage fewer, and PMOS and NMOS slow apart as the level falls,
* so no sizing holds the two sums equal at both levels; the switch NMOS sets the balance.
* A PMOS of 0.13 um length moves its current by about 2% for 2 nm of length, a mismatch
* that width does not reduce, so every PMOS on the edge paths is four separate devices
* whose length errors average. Draw them as separate devices, not as fingers of one. The
* slave PMOS side is four stacks, each with its own middle node, so that each joins its two
* devices on a short metal2 link in the layout.
XMscn s1 rclkp sn vss sg13_lv_nmos w=3.17u l=0.13u
XMsdn sn mr vss vss sg13_lv_nmos w=3.17u l=0.13u
XMscpa s1 rclkn spa vdrv sg13_lv_pmos w=1.43u l=0.13u
XMscpb s1 rclkn spb vdrv sg13_lv_pmos w=1.43u l=0.13u
XMscpc s1 rclkn spc vdrv sg13_lv_pmos w=1.43u l=0.13u
XMscpd s1 rclkn spd vdrv sg13_lv_pmos w=1.43u l=0.13u
XMsdpa spa mr vdrv vdrv sg13_lv_pmos w=1.43u l=0.13u
XMsdpb spb mr vdrv vdrv sg13_lv_pmos w=1.43u l=0.13u
XMsdpc spc mr vdrv vdrv sg13_lv_pmos w=1.43u l=0.13u
XMsdpd spd mr vdrv vdrv sg13_lv_pmos w=1.43u l=0.13u
XMsin s2 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsip s2 s1 vdrv vdrv sg13_lv_pmos w=0.3u l=0.13u
XMsfn s3 s2 vss vss sg13_lv_nmos w=0.15u l=0.13u ; weak keeper
XMsfp s3 s2 vdrv vdrv sg13_lv_pmos w=0.15u l=0.13u
XMskn s3 rclkn s1 vss sg13_lv_nmos w=0.15u l=0.13u
XMskp s3 rclkp s1 vdrv sg13_lv_pmos w=0.15u l=0.13u

* DRIVER ON VDRV
XMd2n d2 s1 vss vss sg13_lv_nmos w=2.4u l=0.13u
XMd2pa d2 s1 vdrv vdrv sg13_lv_pmos w=1.13u l=0.13u
XMd2pb d2 s1 vdrv vdrv sg13_lv_pmos w=1.13u l=0.13u
XMd2pc d2 s1 vdrv vdrv sg13_lv_pmos w=1.13u l=0.13u
XMd2pd d2 s1 vdrv vdrv sg13_lv_pmos w=1.13u l=0.13u

* SWITCH
* The PMOS pair sets the on-resistance with vref; the NMOS width trims the fall against the
* rise: 1.7 um puts the extracted slice at +3.6 ps at 1.2 V and -2.8 ps at 0.9 V, typical
* (sign-off run, 50 ps step), so that the two levels miss by about the same.
XMswn sw d2 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=2
XMswpa sw d2 vref vref sg13_lv_pmos w=1.5u l=0.13u ng=2
XMswpb sw d2 vref vref sg13_lv_pmos w=1.5u l=0.13u ng=2

* COMPLEMENTARY LEG
* Its own driver from s2 keeps its load off s1 and d2. A switch of half the width has twice
* the on-resistance, so the leg draws what the DAC resistor draws with vg at half the level.
XMe1n d1 s2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMe1p d1 s2 vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMsln swl d1 vss vss sg13_lv_nmos w=1u l=0.13u ng=2
XMslp swl d1 vref vref sg13_lv_pmos w=1.5u l=0.13u ng=2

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
* The 60 kohm strip at rppd's minimum width is a distributed RC line of about 0.66 ns, and the
* kit's model lumps a strip's body at its ends, so each resistor is a string of 14.5 um units.
* Their heads bring the DAC string back to 60 kohm. Its absolute value is a gain error that the
* ADC calibrates. The leg is twice the DAC string in the same unit, so the two match by ratio.
XR1 sw t1 vss rppd w=0.5u l=14.5u
XR2 t1 t2 vss rppd w=0.5u l=14.5u
XR3 t2 t3 vss rppd w=0.5u l=14.5u
XR4 t3 t4 vss rppd w=0.5u l=14.5u
XR5 t4 t5 vss rppd w=0.5u l=14.5u
XR6 t5 t6 vss rppd w=0.5u l=14.5u
XR7 t6 t7 vss rppd w=0.5u l=14.5u
XR8 t7 vg vss rppd w=0.5u l=14.5u

XRl1 swl l1 vss rppd w=0.5u l=14.5u
XRl2 l1 l2 vss rppd w=0.5u l=14.5u
XRl3 l2 l3 vss rppd w=0.5u l=14.5u
XRl4 l3 l4 vss rppd w=0.5u l=14.5u
XRl5 l4 l5 vss rppd w=0.5u l=14.5u
XRl6 l5 l6 vss rppd w=0.5u l=14.5u
XRl7 l6 l7 vss rppd w=0.5u l=14.5u
XRl8 l7 l8 vss rppd w=0.5u l=14.5u
XRl9 l8 l9 vss rppd w=0.5u l=14.5u
XRl10 l9 l10 vss rppd w=0.5u l=14.5u
XRl11 l10 l11 vss rppd w=0.5u l=14.5u
XRl12 l11 l12 vss rppd w=0.5u l=14.5u
XRl13 l12 l13 vss rppd w=0.5u l=14.5u
XRl14 l13 l14 vss rppd w=0.5u l=14.5u
XRl15 l14 l15 vss rppd w=0.5u l=14.5u
XRl16 l15 vss vss rppd w=0.5u l=14.5u

* DAC EDGE COMPENSATION
* Left alone, the line delivers its charge into vg over a tail of several hundred ps that spills
* into the next cycle. One MIM unit from swc, which switches with sw, kicks the middle tap at the
* switching instant. It is several times the value that would make t4 a compensated divider,
* so the current's edge puts after the cycle boundary as much charge as it lacks before it. Its
* size was set on the drawn slice, whose tap wiring adds about 0.5 fF to each tap and 1.6 fF to t4.
XCt4 t4 swc cap_cmim w=2.2u l=2.4u

* COMPENSATION DRIVER ON VDRV
* A copy of the switch inverter from the same gate node keeps swc in step with sw at every
* corner and level, and draws the kick's charge from vdrv rather than from vref.
XMswcn swc d2 vss vss sg13_lv_nmos w=1.7u l=0.13u ng=2
XMswcpa swc d2 vdrv vdrv sg13_lv_pmos w=1.5u l=0.13u ng=2
XMswcpb swc d2 vdrv vdrv sg13_lv_pmos w=1.5u l=0.13u ng=2

.ends rovref_dac

.subckt rovref_dac vdig vss vref clk bit vg

* CLOCK BUFFERS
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
XMmfn m3 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u    ; weak keeper
XMmfp m3 m2 vdig vdig sg13_lv_pmos w=0.15u l=0.13u
XMmkn m3 clkp m1 vss sg13_lv_nmos w=0.15u l=0.13u
XMmkp m3 clkn m1 vdig sg13_lv_pmos w=0.15u l=0.13u

* SLAVE LATCH
* The slave sets the skew between rising and falling DAC edges. A wide
* gate PMOS and a narrow output NMOS (s2 falls slower) cancel the opposite
* skew of the switch inverter, which tracks the corners with it.
XMstn m2 clkp s1 vss sg13_lv_nmos w=0.3u l=0.13u
XMstp m2 clkn s1 vdig sg13_lv_pmos w=0.6u l=0.13u
XMsin s2 s1 vss vss sg13_lv_nmos w=0.25u l=0.13u
XMsip s2 s1 vdig vdig sg13_lv_pmos w=0.6u l=0.13u
XMsfn s3 s2 vss vss sg13_lv_nmos w=0.15u l=0.13u    ; weak keeper
XMsfp s3 s2 vdig vdig sg13_lv_pmos w=0.15u l=0.13u
XMskn s3 clkn s1 vss sg13_lv_nmos w=0.15u l=0.13u
XMskp s3 clkp s1 vdig sg13_lv_pmos w=0.15u l=0.13u

* DRIVER
* fan-out of about 2 per stage into the switch gates
XMd1n d1 s2 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMd1p d1 s2 vdig vdig sg13_lv_pmos w=0.6u l=0.13u
XMd2n d2 d1 vss vss sg13_lv_nmos w=0.6u l=0.13u
XMd2p d2 d1 vdig vdig sg13_lv_pmos w=1.2u l=0.13u
XMd3n d3 d2 vss vss sg13_lv_nmos w=1.2u l=0.13u
XMd3p d3 d2 vdig vdig sg13_lv_pmos w=2.4u l=0.13u
Xw_d3 d3 vss cparasitic c=2f

* SWITCH INVERTER
* Sized for 20 to 30 ps edges on about 14 fF, so a rising edge draws
* under 20 fC from vref. The NMOS gate only reaches vdig (1.08 V at
* slow_cold), hence the N/P ratio of 2/3.
XMswn sw d3 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XMswp sw d3 vref vref sg13_lv_pmos w=3u l=0.13u ng=2

* LOW-REFERENCE CLAMP
* While vref is below about 0.5 V the switch PMOS cannot hold sw, and vg pulls it
* up through the resistor until its drain junction into the vref well conducts.
* This clamp holds sw at vss until vref has risen, in every mode.
XNvl vlow vref vss vss sg13_lv_nmos w=0.15u l=0.13u
XPvl vlow vref vdig vdig sg13_lv_pmos w=0.3u l=0.13u
XMswo sw vlow vss vss sg13_lv_nmos w=0.3u l=0.13u
Xw_sw sw vss cparasitic c=2f

* DAC RESISTOR
* 60 kohm at 0.5 um width puts 5.6 fF on the switch node, against 16 fF
* at 1 um and 54 fF at 2 um. Its absolute value is a gain error that
* the ADC calibrates, so matching width is not needed here.
XR sw vg vss rppd w=0.5u l=117.9u

.ends rovref_dac

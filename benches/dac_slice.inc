* The DAC slice's bench circuit, shared by the dac and skew decks: supplies, a reference
* from a bench source, the PRBS9 bitstream, the slice with its driver supply, and the
* slice's starting state. The deck that includes it includes the decap, the driver supply
* and the bitstream first, and sets the run's length.

* SUPPLIES, REFERENCE AND VIRTUAL GROUND
* The source's 100 ohm stands for the buffer's closed-loop output impedance near 10 MHz.
* The buffer passes the reference's current from the main supply, so Fmain draws it from vdd.
.param level=1.2
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdig}
Vref_src vref_src 0 {level}
Rref vref_src vref 100
Fmain vdd 0 Vref_src -1
Vvg vg 0 {level/2}

* CLOCK AND BITSTREAM
Vclk_src clk_src 0 PULSE(0 {vdig} 5n 200p 200p 12.3n 25n)
Rclk clk_src clk 1k
Rbit bit_src bit 1k

* What the slice and its driver supply draw from vref is read through Vref_pin
Vref_pin vref vref_pin 0
Xdac vdig 0 vref_pin vdrv clk bit vg rovref_dac
* Ibn_drv stands for the bias block's output mirror, and pd and pd_p hold the follower on
Xdrvsup vdd 0 vdig vref_pin vdrv ibn_drv 0 vdd rovref_drvsup
Ibn_drv ibn_drv 0 1.25u
Xdecap vref 0 rovref_decap
* vref runs from the core across the decap bank to the DAC slice, about 400 um
Xw_vref vref 0 cparasitic c=80f
Xw_vdrv vdrv 0 cparasitic c=80f

* the bitstream starts with a 0
.nodeset v(vref)={level} v(vdrv)={level}
.nodeset v(xdac.m1)=0 v(xdac.m2)={vdig} v(xdac.m3)=0 v(xdac.s1)=0 v(xdac.s2)={level} v(xdac.s3)=0
.nodeset v(xdac.sw)=0 v(xdac.swl)={level} v(xdac.clkn)={vdig} v(xdac.clkp)=0

Rovref model parameters: DAC slice on a PRBS9 bitstream, reference held by a bench source
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/prbs9.inc

* SUPPLIES AND REFERENCE
* vref sits at the settled reference of the impedance run, so the edge terms are taken
* at the voltage the core delivers
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdig}
Vref_src vref 0 $VREF
Vvg vg 0 0.6

* CLOCK AND BITSTREAM
Vclk_src clk_src 0 PULSE(0 {vdig} 5n 200p 200p 12.3n 25n)
Rclk clk_src clk 1k
Rbit bit_src bit 1k

Xdac vdig 0 vref vdrv clk bit vg rovref_dac
* Ibn_drv stands for the bias block's output mirror, and pd and pd_p hold the follower on.
* The replica's steady draw from vref is the same for both bit values.
Xdrvsup vdd 0 vdig vref vdrv ibn_drv 0 vdd rovref_drvsup
Ibn_drv ibn_drv 0 1.25u
* vref runs from the core across the decap bank to the DAC slice, about 400 um
Xw_vref vref 0 cparasitic c=80f
Xw_vdrv vdrv 0 cparasitic c=80f

* the bitstream starts with a 0
.nodeset v(vdrv)=$VREF
.nodeset v(xdac.m1)=0 v(xdac.m2)={vdig} v(xdac.m3)=0 v(xdac.s1)=0 v(xdac.s2)=$VREF v(xdac.s3)=0
.nodeset v(xdac.d1)=0 v(xdac.d2)=$VREF v(xdac.sw)=0 v(xdac.swl)=$VREF v(xdac.clkn)={vdig} v(xdac.clkp)=0

.option reltol=1e-4 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) i(vvg) i(vref_src)
* Largest step 50 ps, as in benches/dac.sp, which gives the reason
tran 5p $STOP 0 50p
let idac = i(vvg)
let iref = -i(vref_src)
let clk = v(clk)
wrdata model_dac.txt clk idac iref
.endc
.end

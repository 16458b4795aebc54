Rovref DAC slice skew: 8 warm-up and 32 measured cycles of a PRBS9 bitstream, reference from a bench source
.include $ROOT/cells/rovref_decap.spice
.include $ROOT/benches/prbs9.inc

* SUPPLIES, REFERENCE AND VIRTUAL GROUND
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

Xdac vdig 0 vref vdrv clk bit vg rovref_dac
* INTERIM driver supply
Vdrv_src vdrv_src 0 {level}
Rdrv vdrv_src vdrv 2k
Cdrv vdrv 0 2p
Xdecap vref 0 rovref_decap
Xw_vref vref 0 cparasitic c=80f

* the bitstream starts with a 0
.nodeset v(vref)={level}
.nodeset v(xdac.m1)=0 v(xdac.m2)={vdig} v(xdac.m3)=0 v(xdac.s1)=0 v(xdac.s2)={level} v(xdac.s3)=0
.nodeset v(xdac.sw)=0 v(xdac.swl)={level} v(xdac.clkn)={vdig} v(xdac.clkp)=0

.option reltol=1e-4 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vref) v(vref_src) v(vg) i(vvg) i(vdd) i(vdig)
tran 5p 1015n 0 20p
let idac = i(vvg)
let idd = -i(vdd)
let idig = -i(vdig)
let vref = v(vref)
let vbg = v(vref_src)
let clk = v(clk)
let vg = v(vg)
wrdata skew.txt clk idac vref vbg idd idig vg
.endc
.end

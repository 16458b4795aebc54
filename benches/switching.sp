Rovref switching: 40 warm-up and 200 measured DAC cycles of a PRBS9 bitstream
.include $ROOT/cells/rovref_core.spice
.include $ROOT/cells/rovref.spice
.include $ROOT/benches/prbs9.inc

* SUPPLIES
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdig}

* BANDGAP AND VIRTUAL GROUND
Vbg_src vbg_src 0 1.2
Rbg vbg_src vbg 10k
Vvg vg 0 0.6

* CLOCK, BITSTREAM AND ENABLE
Vclk_src clk_src 0 PULSE(0 {vdig} 5n 200p 200p 12.3n 25n)
Rclk clk_src clk 1k
Rbit bit_src bit 1k
Ven_src en_src 0 {vdig}
Ren en_src en 1k

Xdut vdd 0 vdig en vbg vref clk bit vg rovref

* OPERATING-POINT HINTS
.param hint=0
.include $ROOT/benches/nodeset_top.inc
.nodeset v(vref)=1.2
* the bitstream starts with a 0
.nodeset v(xdut.xdac.m1)=0 v(xdut.xdac.m2)={vdig} v(xdut.xdac.m3)=0 v(xdut.xdac.s1)=0 v(xdut.xdac.s2)=1.2 v(xdut.xdac.s3)=0
.nodeset v(xdut.xdac.d1)=0 v(xdut.xdac.d2)=1.2 v(xdut.xdac.sw)=0 v(xdut.xdac.swl)=1.2 v(xdut.xdac.clkn)={vdig} v(xdut.xdac.clkp)=0

.option reltol=1e-4 method=gear itl1=2000
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vref) v(vbg_src) i(vvg) i(vdd) i(vdig)
* 241 rising edges close the last window; the tail leaves room for the switching delay.
* A 100 ps largest step moves the per-cycle error by 0.003 mV against 20 ps, since the
* step control shortens the steps at each edge anyway, and takes 10 instead of 26 minutes.
tran 5p 6040n 0 100p
let idac = i(vvg)
let idd = -i(vdd)
let idig = -i(vdig)
let vref = v(vref)
let vbg = v(vbg_src)
let clk = v(clk)
wrdata switching.txt clk idac vref vbg idd idig
rusage totcputime
.endc
.end

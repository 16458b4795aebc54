Rovref DAC slice skew: 8 warm-up and 32 measured cycles of a PRBS9 bitstream, reference from a bench source
.include $ROOT/cells/rovref_decap.spice
.include $ROOT/cells/rovref_drvsup.spice
.include $ROOT/benches/prbs9.inc

.include $ROOT/benches/dac_slice.inc

.option reltol=1e-4 method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vref) v(vref_src) v(vg) i(vvg) i(vdd) i(vdig)
* Largest step 50 ps, as in benches/dac.sp, which gives the reason
tran 5p 1015n 0 50p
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

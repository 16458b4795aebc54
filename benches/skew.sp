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
save v(clk) v(vref) v(vref_src) v(vg) i(vvg) i(vdd) i(vdig) i(vref_pin)
* Largest step 50 ps: the skew bench at the 0.9 V level reads -2.76 ps with it, -4.07 at 20 ps,
* -3.32 at 10 ps and -3.23 at 5 ps, so it is within 0.5 ps of the converged skew at a quarter
* of the time that 10 ps takes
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

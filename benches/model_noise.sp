Rovref model parameters: noise density at vref from 100 Hz to 1 GHz, DAC parked
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/rovref.spice

* SUPPLIES, BANDGAP, VIRTUAL GROUND
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdig}
Vbg_src vbg_src 0 1.2 ac 1
Rbg vbg_src vbg 10k
Vvg vg 0 0.6

* PARKED DAC INPUTS
.param load=$LOAD
Vclk_src clk_src 0 0
Rclk clk_src clk 1k
Vbit_src bit_src 0 {load*vdig}
Rbit bit_src bit 1k
Ven_src en_src 0 {vdig}
Ren en_src en 1k

Xdut vdd 0 vdig en vbg vref clk bit vg rovref

* OPERATING-POINT HINTS
.param hint=0
.include $ROOT/benches/nodeset_top.inc
.nodeset v(vref)=1.2

* The slave latch holds its state at DC. The hints below set the flip-flop, and a bench
* resistor on the slave's held node keeps it there if ngspice falls back to gmin stepping,
* which drops every hint.
.nodeset v(xdut.xdac.m1)={load*vdig} v(xdut.xdac.m2)={(1-load)*vdig} v(xdut.xdac.m3)={load*vdig} v(xdut.xdac.s1)={load*1.2} v(xdut.xdac.s2)={(1-load)*1.2} v(xdut.xdac.s3)={load*1.2}
.nodeset v(xdut.xdac.d1)={load*1.2} v(xdut.xdac.d2)={(1-load)*1.2} v(xdut.xdac.sw)={load*1.2} v(xdut.xdac.swl)={(1-load)*1.2} v(xdut.xdac.clkn)={vdig} v(xdut.xdac.clkp)=0
Vpark park 0 {load*1.2}
Rpark xdut.xdac.s1 park 5k

* KLU stays off, since it breaks .noise
.option reltol=1e-4 method=gear itl1=2000
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(xdut.xdac.sw) i(vvg) v(bit_src) v(vdig)

* PARKED STATE
* from a short transient, since a failed operating point would pass unseen
tran 10n 3u
meas tran vref_end avg v(vref) from=2.5u to=3u
meas tran switch_end avg v(xdut.xdac.sw) from=2.5u to=3u
meas tran dac_end avg i(vvg) from=2.5u to=3u
let rail = v(bit_src)[0]/v(vdig)[0]*vref_end
if abs(switch_end - rail) > 0.05*abs(rail - 0.6)
  echo "model_noise: DAC current not at its parked value"
  quit 1
end
let dac_ua = dac_end*1e6
print vref_end dac_ua

* NOISE DENSITY
op
if abs(v(vref) - tran1.vref_end) > 1e-3
  echo "model_noise: operating point differs from the settled transient"
  quit 1
end
delete all
noise v(vref) Vbg_src dec 40 100 1g
setplot noise1
let density = onoise_spectrum
wrdata model_noise_$LOAD.txt density
setplot noise2
let noise_total_uv = onoise_total*1e6
print noise_total_uv
.endc
.end

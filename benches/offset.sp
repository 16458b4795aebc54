Rovref untrimmed offset, reference less bandgap input, DAC parked with bit low
.include $ROOT/cells/rovref_core.spice
.include $ROOT/cells/rovref.spice

Vdd vdd 0 {vdd}
Vdig vdig 0 {vdig}
Vbg_src vbg_src 0 1.2
Rbg vbg_src vbg 10k
Vvg vg 0 0.6
Vclk_src clk_src 0 0
Rclk clk_src clk 1k
Vbit_src bit_src 0 0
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
.nodeset v(xdut.xdac.m1)=0 v(xdut.xdac.m2)={vdig} v(xdut.xdac.m3)=0 v(xdut.xdac.s1)=0 v(xdut.xdac.s2)=1.2 v(xdut.xdac.s3)=0
.nodeset v(xdut.xdac.d1)=0 v(xdut.xdac.d2)=1.2 v(xdut.xdac.sw)=0 v(xdut.xdac.swl)=1.2 v(xdut.xdac.clkn)={vdig} v(xdut.xdac.clkp)=0
Rpark xdut.xdac.s1 0 5k

* rshunt (1 Tohm from every node) lets the operating point converge at slow_cold
.option reltol=1e-4 method=gear rshunt=1e12 itl1=2000
.control
set num_threads=1
save v(vref) v(vbg_src) v(xdut.xdac.sw) i(vvg)
* A short transient from the operating point, since a failed one would pass unseen
tran 10n 3u
meas tran vref_end avg v(vref) from=2.5u to=3u
meas tran switch_end avg v(xdut.xdac.sw) from=2.5u to=3u
meas tran dac_end avg i(vvg) from=2.5u to=3u
* The DAC current is within 5% of its parked value when the switch node is within 5% of
* the parked rail, measured from vg.
let dac_ua = dac_end*1e6
if abs(switch_end) > 0.05*0.6
  echo "offset: DAC current not at its parked value"
  print dac_ua
  quit 1
end
let offset_mv = (vref_end - 1.2)*1e3
print offset_mv dac_ua
.endc
.end

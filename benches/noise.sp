Rovref output noise from 100 Hz to 200 kHz, a .noise estimate with the DAC parked at full load
.include $ROOT/cells/rovref_core.spice
.include $ROOT/cells/rovref.spice

Vdd vdd 0 {vdd}
Vdig vdig 0 {vdig}
Vbg_src vbg_src 0 1.2 ac 1
Rbg vbg_src vbg 10k
Vvg vg 0 0.6
Vclk_src clk_src 0 0
Rclk clk_src clk 1k
Vbit_src bit_src 0 {vdig}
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
.nodeset v(xdut.xdac.m1)={vdig} v(xdut.xdac.m2)=0 v(xdut.xdac.m3)={vdig} v(xdut.xdac.s1)=1.2 v(xdut.xdac.s2)=0 v(xdut.xdac.s3)=1.2
.nodeset v(xdut.xdac.d1)=1.2 v(xdut.xdac.d2)=0 v(xdut.xdac.sw)=1.2 v(xdut.xdac.swl)=0 v(xdut.xdac.clkn)={vdig} v(xdut.xdac.clkp)=0
Rpark xdut.xdac.s1 xdut.vdrv 5k

* rshunt (1 Tohm from every node) lets the operating point converge at slow_cold
.option reltol=1e-4 rshunt=1e12 itl1=2000
.control
set num_threads=1
op
if abs(v(vref) - 1.2) > 0.05
  echo "noise: operating point has vref far from the bandgap input"
  print v(vref)
  quit 1
end
* The DAC current is within 5% of its parked value when the switch node is within 5% of
* the parked rail, measured from vg.
let dac_ua = i(vvg)*1e6
let rail = v(vref)
if abs(v(xdut.xdac.sw) - rail) > 0.05*abs(rail - 0.6)
  echo "noise: DAC current not at its parked value"
  print dac_ua
  quit 1
end
print dac_ua
noise v(vref) Vbg_src dec 50 100 200k
setplot noise2
let noise_uv = onoise_total*1e6
print noise_uv
.endc
.end

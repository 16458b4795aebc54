Rovref loop gain of the BFVF and error-amplifier loops by Tian's method, DAC parked at load
.include $ROOT/cells/rovref_core.spice
* The neighbours stay schematic; a configuration that lists them supplies its own copies
.include $ROOT/cells/rovref_bias.spice
.include $ROOT/cells/rovref_dac.spice
.include $ROOT/cells/rovref_drvsup.spice
.include $ROOT/cells/rovref_decap.spice

* SUPPLIES, BANDGAP, VIRTUAL GROUND
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdig}
Vbg_src vbg_src 0 1.2
Rbg vbg_src vbg 10k
* bit stays high. With the complementary leg, bit low draws the same 10 uA through the leg, so
* no load (load = 0) is vg at the reference level, where neither the DAC resistor nor the leg
* draws current, and full load (load = 1) is vg at 0.6 V.
Vvg vg 0 {1.2 - 0.6*load}

* PARKED DAC INPUTS
Vclk_src clk_src 0 0
Rclk clk_src clk 1k
Vbit_src bit_src 0 {vdig}
Rbit bit_src bit 1k
Ven_src en_src 0 {vdig}
Ren en_src en 1k

* CORE AND NEIGHBOURS
Xbias vdd 0 vdig en vbg ibn_ota ibn_bfvf ibp_bfvf ibp_pre pd pd_p ibn_drv rovref_bias
Xcore vdd 0 vbg sense fb vref ibn_ota ibn_bfvf ibp_bfvf ibp_pre pd pd_p rovref_core
Xdrvsup vdd 0 vdig vref vdrv ibn_drv pd pd_p rovref_drvsup
Xdac vdig 0 vref vdrv clk bit vg rovref_dac
Xdecap vref 0 rovref_decap

* LOOP BREAKS
* The error-amplifier loop is broken between vref and sense with fb closed. For the BFVF
* loop, broken between vref and fb, Ldc and Cdc are then altered so that they close the
* outer loop at DC only. An inductor keeps the DC circuit of the two operating points the
* same; a 1 Gohm resistor there left Newton without a solution at some corners, and the
* transient fallback then settled with sense held at 0 V by the 1 F capacitor.
Vprobe_bfvf vref fb dc 0 ac 0
Iprobe_bfvf 0 fb dc 0 ac 0
Ldc vref sense_dc 1e-15
Vprobe_ea sense_dc sense dc 0 ac 0
Iprobe_ea 0 sense dc 0 ac 0
Cdc sense 0 1e-18

* OPERATING-POINT HINTS
.param hint=0
.include $ROOT/benches/nodeset_loop.inc
.nodeset v(vref)=1.2 v(sense)=1.2 v(fb)=1.2 v(vdrv)=1.2

* The slave latch holds its state at DC. The hints below set the flip-flop, and a bench
* resistor on the slave's held node keeps it there if ngspice falls back to gmin stepping,
* which drops every hint.
.nodeset v(xdac.m1)={vdig} v(xdac.m2)=0 v(xdac.m3)={vdig} v(xdac.s1)=1.2 v(xdac.s2)=0 v(xdac.s3)=1.2
.nodeset v(xdac.d1)=1.2 v(xdac.d2)=0 v(xdac.sw)=1.2 v(xdac.swl)=0 v(xdac.clkn)={vdig} v(xdac.clkp)=0
Rpark xdac.s1 vdrv 5k

* rshunt (1 Tohm from every node) lets the operating point converge at slow_cold, and with
* itl1 the extracted slice's operating point converges by Newton without the transient fallback
.option reltol=1e-4 rshunt=1e12 itl1=2000
.control
set num_threads=1
op
if abs(v(vref) - 1.2) > 0.05
  echo "loop: operating point has vref far from the bandgap input"
  print v(vref)
  quit 1
end
* The switch holds the DAC resistor at vref when the switch node is within 10 mV of it,
* against 600 mV across the resistor at full load.
let dac_ua = i(vvg)*1e6
if abs(v(xdac.sw) - v(vref)) > 0.01
  echo "loop: DAC current not at its parked value"
  print dac_ua
  quit 1
end
print dac_ua

* ERROR-AMPLIFIER LOOP
alter Vprobe_ea ac = 1
ac dec 40 1k 1g
alter Vprobe_ea ac = 0
alter Iprobe_ea ac = 1
ac dec 40 1k 1g
alter Iprobe_ea ac = 0

* BFVF LOOP
alter Ldc inductance = 1e6
alter Cdc capacitance = 1
op
if abs(v(vref) - 1.2) > 0.05 | abs(v(xdac.sw) - v(vref)) > 0.01
  echo "loop: operating point of the BFVF run differs"
  print v(vref) v(xdac.sw)
  quit 1
end
alter Vprobe_bfvf ac = 1
ac dec 40 1k 1g
alter Vprobe_bfvf ac = 0
alter Iprobe_bfvf ac = 1
ac dec 40 1k 1g

* Double injection: Tv from the voltage run, Ti from the current run
let tv = -(ac1.v(sense)+1)/ac1.v(sense)
let ti = -ac2.i(vprobe_ea)/(1+ac2.i(vprobe_ea))
let loop_ea = (tv*ti-1)/(tv+ti+2)
let tv = -(ac3.v(fb)+1)/ac3.v(fb)
let ti = -ac4.i(vprobe_bfvf)/(1+ac4.i(vprobe_bfvf))
let loop_bfvf = (tv*ti-1)/(tv+ti+2)
let mag_bfvf = db(loop_bfvf)
let mag_ea = db(loop_ea)
let phase_bfvf = 180/PI*cph(loop_bfvf)
let phase_ea = 180/PI*cph(loop_ea)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt mag_bfvf phase_bfvf mag_ea phase_ea

* A loop that crosses 0 dB more than once gets no margin
let points = length(mag_bfvf)
let cross_bfvf = 0
let cross_ea = 0
let k = 1
while k < points
  if (mag_bfvf[k] gt 0) ne (mag_bfvf[k-1] gt 0)
    let cross_bfvf = cross_bfvf + 1
  end
  if (mag_ea[k] gt 0) ne (mag_ea[k-1] gt 0)
    let cross_ea = cross_ea + 1
  end
  let k = k + 1
end
if cross_bfvf ne 1 | cross_ea ne 1
  echo "loop: 0 dB crossings, BFVF $&cross_bfvf, error amplifier $&cross_ea (one each expected)"
  quit 1
end

meas ac ugf_bfvf when mag_bfvf=0
meas ac ugf_ea when mag_ea=0
meas ac phase_bfvf_ugf find phase_bfvf at=ugf_bfvf
meas ac phase_ea_ugf find phase_ea at=ugf_ea
meas ac gain_bfvf_db find mag_bfvf at=1k
meas ac gain_ea_db find mag_ea at=1k
let pm_bfvf_deg = 180 + phase_bfvf_ugf
let pm_ea_deg = 180 + phase_ea_ugf
let ugf_bfvf_mhz = ugf_bfvf/1e6
let ugf_ea_mhz = ugf_ea/1e6
print pm_bfvf_deg ugf_bfvf_mhz pm_ea_deg ugf_ea_mhz gain_bfvf_db gain_ea_db
.endc
.end

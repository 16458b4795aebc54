Rovref model parameters: closed-loop output impedance, supply rejection and offset at vref, DAC parked
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/rovref.spice

* SUPPLIES, BANDGAP, VIRTUAL GROUND
Vdd vdd 0 {vdd} ac 0
Vdig vdig 0 {vdig}
Vbg_src vbg_src 0 1.2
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

* OUTPUT-IMPEDANCE PROBE
Iprobe 0 vref dc 0 ac 0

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

.option reltol=1e-4 method=gear itl1=2000
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref) v(vbg_src) v(xdut.xdac.sw) i(vvg) v(bit_src) v(vdig)

* OFFSET
* from a short transient, since a failed operating point would pass unseen
tran 10n 3u
meas tran vref_end avg v(vref) from=2.5u to=3u
meas tran switch_end avg v(xdut.xdac.sw) from=2.5u to=3u
meas tran dac_end avg i(vvg) from=2.5u to=3u
let rail = v(bit_src)[0]/v(vdig)[0]*vref_end
if abs(switch_end - rail) > 0.05*abs(rail - 0.6)
  echo "model_impedance: DAC current not at its parked value"
  quit 1
end
let offset_mv = (vref_end - 1.2)*1e3
let dac_ua = dac_end*1e6
print vref_end offset_mv dac_ua

* IMPEDANCE AND SUPPLY REJECTION
op
if abs(v(vref) - tran1.vref_end) > 1e-3
  echo "model_impedance: operating point differs from the settled transient"
  quit 1
end
alter Iprobe ac = 1
ac dec 40 1k 10g
let zre = real(v(vref))
let zim = imag(v(vref))
wrdata model_impedance_$LOAD.txt zre zim
alter Iprobe ac = 0
alter Vdd ac = 1
ac dec 40 1k 10g
let sre = real(v(vref))
let sim = imag(v(vref))
wrdata model_supply_$LOAD.txt sre sim
.endc
.end

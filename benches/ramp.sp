Rovref supply ramp: vdd rises from 0 in 100 us with en high and the DAC parked with bit low
.include $ROOT/cells/rovref_core.spice
.include $ROOT/cells/rovref.spice

Vdd vdd 0 PWL(0 0 {ramp_us*1u} {vdd} {ramp_us*1u+30u} {vdd})
Vdig vdig 0 {vdig}
Vbg_src vbg_src 0 1.2
Rbg vbg_src vbg 10k
Vvg vg 0 0.6

* bit = 0: once the slave holds it, the complementary leg draws about 10 uA from vref, as
* bit = 1 would through the DAC resistor. Before that, the low-reference clamp holds the
* switch node at vss. The slave latch runs on vdrv, so it takes its state only from a clock
* edge after vref has risen, and the clock gives one edge every 5 us.
Vclk_src clk_src 0 PULSE(0 {vdig} 5n 200p 200p 12.3n 5u)
Rclk clk_src clk 1k
Vbit_src bit_src 0 0
Rbit bit_src bit 1k
Ven_src en_src 0 {vdig}
Ren en_src en 1k

Xdut vdd 0 vdig en vbg vref clk bit vg rovref

.param ramp_us=100
.csparam ramp_us={ramp_us}
* rshunt (1 Tohm from every node) carried the 10 us ramp at slow_cold through the hold
* release, where it had stopped with 'timestep too small'
.option reltol=1e-4 method=gear rshunt=1e12
.control
set num_threads=1
let tstop = ramp_us*1e-6 + 30e-6
* A 10 ns step limit: with 50 ns, then 20 ns, the hold release stopped a 10 us ramp on a
* step that would not converge (ss with bcs passives, then ff, -40 C, 2.5 V)
tran 10n $&tstop 0 10n
write ramp.raw
.endc
.end

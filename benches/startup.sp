Rovref start-up: en rises at full supply, falls and rises again, with the DAC parked at full load
.include $ROOT/cells/rovref_core.spice
.include $ROOT/cells/rovref.spice

Vdd vdd 0 {vdd}
Vdig vdig 0 {vdig}
Vbg_src vbg_src 0 1.2
Rbg vbg_src vbg 10k
Vvg vg 0 0.6

* Four clock edges load bit = 1 into the flip-flop, then clk parks low
Vclk_src clk_src 0 PULSE(0 {vdig} 5n 200p 200p 12.3n 25n 4)
Rclk clk_src clk 1k
Vbit_src bit_src 0 {vdig}
Rbit bit_src bit 1k
* en falls at 16 us and rises again 4 us later, so the second start is from a core just turned off
Ven_src en_src 0 PWL(0 0 1u 0 1.0002u {vdig} 16u {vdig} 16.0002u 0 20u 0 20.0002u {vdig})
Ren en_src en 1k

Xdut vdd 0 vdig en vbg vref clk bit vg rovref

.option reltol=1e-4 method=gear
.control
set num_threads=1
tran 1n 35u 0 5n
write startup.raw
.endc
.end

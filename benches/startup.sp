Rovref start-up: en rises at full supply, falls and rises again, with the DAC parked at full load
.include $ROOT/cells/rovref_core.spice
.include $ROOT/cells/rovref.spice

Vdd vdd 0 {vdd}
Vdig vdig 0 {vdig}
Vbg_src vbg_src 0 1.2
Rbg vbg_src vbg 10k
Vvg vg 0 0.6

* One clock edge every 5 us loads bit = 1. The slave latch runs on vdrv and loses its state
* while en is low, so a single burst at the start would leave the second start unloaded.
Vclk_src clk_src 0 PULSE(0 {vdig} 5n 200p 200p 12.3n 5u)
Rclk clk_src clk 1k
Vbit_src bit_src 0 {vdig}
Rbit bit_src bit 1k
* en falls at 10 us and rises again 10 us later, so the second start is from a core just turned
* off and the supply current with en low has settled before it
Ven_src en_src 0 PWL(0 0 1u 0 1.0002u {vdig} 10u {vdig} 10.0002u 0 20u 0 20.0002u {vdig})
Ren en_src en 1k

Xdut vdd 0 vdig en vbg vref clk bit vg rovref

* With en low at ss, -40 C and vdig at 1.32 V the operating point ended in NaN without
* rshunt. Its 1 Tohm from every node adds picoamperes to the off current.
.option reltol=1e-4 method=gear rshunt=1e12
.control
set num_threads=1
* A 2 ns step limit: with 5 ns the first release stopped at ss, -40 C with bcs passives on a
* step that would not converge
tran 1n 35u 0 2n
write startup.raw
.endc
.end

Rovref
======

Rovref is the reference buffer and 1-bit resistive feedback DAC of the baseband delta-sigma
ADC in a sub-GHz IoT radio, on IHP SG13G2. It buffers a 1.2 V bandgap voltage into a 1.2 V
reference with a buffered flipped voltage follower (BFVF) inside a two-stage Miller OTA
loop, and the DAC slice switches a 60 kohm rppd resistor between the reference and ground
into the integrator's virtual ground on every 40 MHz clock cycle. A complementary leg draws
the same current from the reference in the 0 cycles, so the reference's load does not
depend on the data. The slice's latches and drivers run on vdrv, a copy of the reference
level from a follower of its own, so that only the switches and resistors load vref. Each
resistor is a string of short units, so that simulation sees the strip's distributed RC,
and a small capacitor kicks the DAC string's middle tap to keep each cycle's charge in its
own cycle. The OTA and BFVF core and the DAC slice are drawn in Magic from the kit's device
generators and simulated as extracted. A per-cycle Python model, whose parameters come
from block runs at each corner, agrees with the transistors on the per-cycle reference
error and carries it through an ideal second-order modulator to an SNDR figure.

```
 vdd 2.5-3.6 V ───┬───────────────┬──────────────────────┐
                  │               │                      │
 en ──►[level shifter, supply-good hold, beta-multiplier bias]   rovref_bias
 (vdig)                 │ 5 uA references, pd, pd_p
                        ▼                                ▼
 vbg ─(10k)─► + [two-stage Miller OTA] ─vset─► [BFVF: Mc, M4, RE, M3, Mp] ─out─┬── vref ──► decap, 16 x cap_cmim (101 pF)
            ┌─► −   rovref_ota                    rovref_bfvf       fb ◄──────┤
            └───────────── sense ◄─────────────────────────────────────────────┤
                                                                              ├─► [retiming FF ─ driver ─ switch inverter ─ 8 x 7.5k rppd] ──► vg (0.6 V)
                                                                              ├─► [leg driver ─ half-width switch ─ 16 x 7.5k rppd] ──► vss
                                                                              └─► [replica-biased PMOS follower] ──► vdrv   rovref_drvsup
 clk, bit (vdig) ────────────────────────────────────────────────────────────────► rovref_dac (master on vdig, slave and drivers on vdrv, switches on vref)
```

Results
-------

Every row of the specification (locked) and the project's own rows, from transistors except
the two `model` rows. Every bench runs the OTA and BFVF core and the DAC slice as extracted
from their layouts (`build/layout/rovref_core.gds`, `build/layout/rovref_dac.gds`,
capacitance only) and the bias and decoupling capacitor as schematics, which the
specification keeps for the capacitor. signoff words such a row "on the schematic", because
part of the bench is a schematic (see `signoff/pending`). The `model` rows come from the
per-cycle model, whose parameters are block runs on the same netlists, against the model
bench's own transistor run. The figures and the status words come from the `signoff run
signoff/rovref.toml` run of this revision, and the table was written by `python3 doc/results.py build/signoff/rovref`
from the files that run leaves. Two values in a cell are the two loads of `loop`
(`load` = 0, 1) or the mean less and plus three sigma of the offset's 50 samples, and the
ramp rows give the worst of the 1, 10 and 100 us ramps. A dash marks a corner that the row
does not judge.

| Row | Kind | Limit | typical | slow_cold | fast_hot | Status (signoff) |
|---|---|---|---|---|---|---|
| `function_typical` (switching.vref_error_mv) | locked | >= -10 and <= 10 mV | 0.01778 | - | - | met on the schematic |
| `function` (switching.vref_error_mv) | locked | >= -10 and <= 10 mV | 0.01778 | 0.02787 | 0.006863 | met on the schematic |
| `ref_error` (switching.ref_error_rms_mv) | locked | <= 0.5 mV | 0.2253 | 0.2837 | 0.3946 | met on the schematic |
| `peak_deviation` (switching.peak_dev_mv) | locked | <= 15 mV | 0.1403 | 0.1216 | 0.1687 | met on the schematic |
| `supply_current` (switching.idd_ua) | locked | <= 400 uA | 273.1 | - | - | met on the schematic |
| `offset` (offset.offset_mv) | locked | >= -10 and <= 10 mV | -6.035, 6.778 | - | - | met on the schematic |
| `psrr_dc` (psrr.psrr_dc_db) | locked | >= 50 dB | 114.6 | 104.1 | 131.8 | met on the schematic |
| `psrr_200k` (psrr.psrr_200k_db) | locked | >= 40 dB | 61.49 | 54.91 | 63.64 | met on the schematic |
| `pm_bfvf` (loop.pm_bfvf_deg; error-amplifier loop open for AC, closed at DC) | locked | >= 45 deg | 66.06, 62.88 | 74.23, 70.35 | 58.47, 55.92 | met on the schematic |
| `pm_ea` (loop.pm_ea_deg) | locked | >= 45 deg | 86.04, 87.09 | 83.52, 85.43 | 86.76, 87.39 | met on the schematic |
| `settle` (startup.settle_us) | locked | <= 10 us | 0.9914 | 1.412 | 0.7092 | met on the schematic |
| `ramp_start` (ramp.vref_error_pct) | locked | <= 1 % | 0.001327 | 0.002175 | 0.0003855 | met on the schematic |
| `noise` (noise.noise_uv) | locked | <= 40 uV (stretch) | 20.5 | - | - | met on the schematic (stretch) |
| `model_agreement` (model.agreement_pct) | locked | <= 20 % | 0.9198 | 0.002399 | 9.815 | met on the schematic |
| `sndr` (model.sndr_db) | locked | >= 78 dB (stretch) | 78.69 | 78.83 | 78.24 | met on the schematic (stretch) |
| `startup_peak` (startup.vref_peak_v) | own | <= 1.32 V | 1.2 | 1.2 | 1.2 | met on the schematic |
| `ramp_peak` (ramp.vref_peak_v) | own | <= 1.32 V | 1.201 (worst of 3) | 1.201 (worst of 3) | 1.202 (worst of 3) | met on the schematic |
| `off_ua` (startup.off_ua) | own | <= 0.1 uA | 0.04932 | 0.004215 | 0.08489 | met on the schematic |
| `startup_gate_stress` (startup.hv_vgs_max_v) | own | <= 3.3 V | 2.579 | 2.503 | 2.244 | met on the schematic |
| `ramp_gate_stress` (ramp.hv_vgs_max_v) | own | <= 3.3 V | 2.897 (worst of 3) | 2.497 (worst of 3) | 2.914 (worst of 3) | met on the schematic |
| `startup_hv_gate_drain` (startup.hv_vgd_max_v) | own | <= 3.6 V | 3.011 | 2.546 | 3.608 | missed on the schematic |
| `startup_hv_drain_source` (startup.hv_vds_max_v) | own | <= 3.6 V | 3.03 | 2.557 | 3.609 | missed on the schematic |
| `startup_lv_gate_source` (startup.lv_vgs_max_v) | own | <= 1.65 V | 1.319 | 1.274 | 1.448 | met on the schematic |
| `startup_lv_gate_drain` (startup.lv_vgd_max_v) | own | <= 1.65 V | 1.319 | 1.274 | 1.448 | met on the schematic |
| `startup_lv_drain_source` (startup.lv_vds_max_v) | own | <= 1.65 V | 1.358 | 1.276 | 1.449 | met on the schematic |
| `startup_junction` (startup.junction_fwd_max_v) | own | <= 0.3 V | 0.2389 | 0.2648 | 0.1415 | met on the schematic |
| `ramp_hv_gate_drain` (ramp.hv_vgd_max_v) | own | <= 3.6 V | 2.897 (worst of 3) | 2.5 (worst of 3) | 3.502 (worst of 3) | met on the schematic |
| `ramp_hv_drain_source` (ramp.hv_vds_max_v) | own | <= 3.6 V | 3 (worst of 3) | 2.542 (worst of 3) | 3.502 (worst of 3) | met on the schematic |
| `ramp_lv_gate_source` (ramp.lv_vgs_max_v) | own | <= 1.65 V | 1.311 (worst of 3) | 1.35 (worst of 3) | 1.361 (worst of 3) | met on the schematic |
| `ramp_lv_gate_drain` (ramp.lv_vgd_max_v) | own | <= 1.65 V | 1.31 (worst of 3) | 1.317 (worst of 3) | 1.356 (worst of 3) | met on the schematic |
| `ramp_lv_drain_source` (ramp.lv_vds_max_v) | own | <= 1.65 V | 1.311 (worst of 3) | 1.35 (worst of 3) | 1.373 (worst of 3) | met on the schematic |
| `ramp_junction` (ramp.junction_fwd_max_v) | own | <= 0.3 V | 0.2137 (worst of 3) | 0.207 (worst of 3) | 0.0956 (worst of 3) | met on the schematic |
| `reference_part` (switching.ref_error_spill_removed_mv) | own | <= 0.25 mV | 0.05393 | 0.08052 | 0.06217 | met on the schematic |

The drawn DAC slice alone is signed off by `signoff run signoff/dac.toml` (table written
by `python3 doc/results.py build/signoff/dac` from that run of this revision):

| Row | Kind | Limit | typical | slow_cold | fast_hot | Status (signoff) |
|---|---|---|---|---|---|---|
| `ref_error` (dac.ref_error_rms_mv) | locked | <= 0.5 mV | 0.2261 | 0.2967 | 0.4332 | met |
| `skew` (dac.rise_minus_fall_ps) | own | >= -1.5 and <= 1.5 ps | 3.599 | 3.795 | 0.4633 | missed |
| `skew_low_level` (skew.rise_minus_fall_ps) | own | >= -1.5 and <= 1.5 ps | -2.763 | -6.216 | -3.455 | missed |
| `edge_charge` (dac.edge_charge_fc) | own | <= 10 fC | 14.79 | 14.23 | 16.51 | missed |
| `skew_mismatch` (skew.rise_minus_fall_ps) | own | >= -4.5 and <= 4.5 ps | -3.027, 9.329 | - | - | missed |

That run ended SIGNOFF OPEN: KLayout DRC with no violation, an LVS match, and `ref_error`
of 0.23 to 0.43 mV on the extracted slice at every corner, with the DAC resistor and the
leg as strings of 14.5 um units so that the simulation sees the strips' distributed RC.
Its own rows for the skew at both levels, the skew under mismatch (3 sigma over 30
samples) and the charge drawn from vref per transition are missed and stay in
`signoff/pending` with their best figures. The drawn core alone is signed off by `signoff
run signoff/core.toml`, which ended SIGNOFF PASS in this revision: DRC with no violation,
an LVS match, `pm_bfvf` of 55.9 to 74.2 deg on the extracted core at every corner and
load (error-amplifier loop open for AC), and the planted layout fault caught by LVS.

In the whole circuit every locked row is met with the core and DAC slice extracted. The
model agrees with the transistors within 0.002 to 9.8%. The stretch SNDR row, the mean of
eight seeded records, is met at every corner (78.24 to 78.83 dB, where the ideal modulator
alone reaches 78.50 dB); with the reference's folded wideband noise the model gives 77.0
to 77.9 dB. The own row on the per-cycle error with the linear spill also removed
(`reference_part`, 0.25 mV) reads 0.05 to 0.08 mV. With `en` low Rovref draws 0.05 uA at
typical. The hv gate-drain and drain-source start-up rows are missed by 8 mV at fast_hot.
The two planted circuit faults (a decap bank cut to 4 of 16 units, an open start-up
injector) are caught by `pm_bfvf` and `ramp_start`. Open items stand in `signoff/pending`
with their reasons.

Getting started
---------------

The project needs ngspice 45, Magic, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3.11
or later with venv (`make setup` installs the pinned numpy, scipy, matplotlib and pytest of
`requirements.txt`), a Python with the klayout module in `$PYTHON_EXE`, and the `signoff` command, which is the project's sign-off tool. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the
pending list.

Set up, draw the core and the DAC slice, and run the whole circuit at typical (240 DAC
cycles on transistors and the measure's figures):

```
make setup && make layout && PATH=$PWD/build/venv/bin:$PATH make typical
```

Run the tests of the project's own measures:

```
PATH=$PWD/build/venv/bin:$PATH make test
```

Two cases stay in as listed misses (marked xfail, so they do not fail the run): a white
per-cycle error of 0.25 mV rms costs 0.74 of its in-band share over the eight records,
not the share itself (`tests/test_reference_noise.py`), and a skew of 1.5e-4 of the
half-swing (3.75 ps) costs about 0.2 dB in the project's modulator, not the 2 dB that an earlier version of the
kit notes gave (`tests/test_sndr.py`), which was wrong. A case for the corrected figure stands beside it.

`make sim BENCH=loop CORNER=slow_cold` runs one bench at one corner, and `make signoff`
runs the whole sign-off of `signoff/rovref.toml` (all benches at all corners). `make
layout` draws the core and the DAC slice into `build/layout/`. `.ci/run` installs what it
uses, runs the tests, draws both and runs the sign-off of the three configurations. `make nodesets` renews the operating-point hints of the parked
benches after a change to the bias or core (it draws nothing, so run `make layout` first),
`make crossings` runs the benches at the crossings of the specification's ranges
(`doc/crossings.rst`), `make plots` the datasheet curves from the sign-off run's folders,
and `make long-record` the model through the modulator for 2^18 cycles at each corner,
with its spectrum in `doc/sndr_spectrum.png`.

Ports
-----

| Port | Direction | Level | Use |
|---|---|---|---|
| `vdd` | supply | 2.5 to 3.6 V | Main supply of every sg13_hv device |
| `vss` | ground | 0 V | Substrate and ground |
| `vdig` | supply | 1.08 to 1.32 V | DAC clock buffers and master latch, level shifter input. Settled before vdd starts to rise, and present whenever vdd is |
| `en` | input | vdig CMOS | High turns Rovref on |
| `vbg` | input | 1.2 V | Bandgap voltage, from a 10 kohm source |
| `vref` | output | 1.2 V | Reference, decap, and supply of the DAC's switches and leg |
| `clk` | input | vdig CMOS | 40 MHz clock; the DAC retimes on its rising edge |
| `bit` | input | vdig CMOS | Bitstream, changes 1 ns after the falling clock edge; 1 connects the resistor to vref |
| `vg` | output | 0.6 V | Integrator virtual ground, the DAC current's destination |

Layout of the tree
------------------

| Folder | Contents |
|---|---|
| `cells/` | One hand-written SPICE subcircuit per block, and the top `rovref` |
| `benches/` | ngspice decks, one per bench of `signoff/rovref.toml`, and the model bench's block decks `model_*.sp`; `prbs9.inc` is generated by `rovref/prbs.py`, `nodeset_*.inc` by `rovref/nodeset.py` |
| `layout/` | Magic Tcl scripts of the core (`rovref_core.tcl` places the two halves) and of the DAC slice, and the rppd marking step |
| `rovref/` | The per-cycle measure, the start-up and ramp figures, the PRBS9 source, the per-cycle model (`model.py`), the ideal modulator (`modulator.py`), the model bench (`modelbench.py`) and its long record (`longrecord.py`) |
| `tests/` | Tests of the measures and the model; own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | The three sign-off configurations (whole circuit, drawn core, drawn DAC slice), the locked limits and the pending list |
| `sweeps/` | The crossings and their configurations, run outside CI |
| `doc/` | Datasheet, design review, failure notes |

Run time
--------

With the extracted core and DAC slice, one 240-cycle `switching` run takes about 10 minutes
of CPU at its 100 ps step (26 minutes at the former 20 ps, timed with `time` on one run).
The `model` bench repeats that run at each corner after its block runs, which take about 3
minutes more. A `dac` run takes about 5 minutes, a `skew` sample about 1 minute, and the
other benches 10 s to 3 minutes each. `.ci/run` took 30 min 45 s on 8 cores and 174 minutes
of CPU (user and system) on a clean clone of the revision before this paragraph, with an
empty HOME, 45 s over the 30 minutes planned for 8 cores, so a machine with 2 cores needs
about an hour and a half (an estimate from the CPU time, not run). Earlier clean-clone runs
of the same benches took 22 min 28 s with 117 minutes of CPU and 25 min 41 s with 143, so
the machine moves the figures by up to half. The three sign-offs run side by
side, the two block sign-offs at a lower priority: at one priority the same run took
34 min 24 s and 161 minutes of CPU, since the model's runs start only once every deck run
has started and then waited for cores.

The largest time step of `switching` is 100 ps. Against the 20 ps of the earlier
revisions, the per-cycle error at typical moved from 0.228 to 0.225 mV, the peak deviation
from 0.138 to 0.140 mV and the printed skew from +3.65 to +3.27 ps, and the run took 10
instead of 26 minutes of CPU; at 50 ps it read 0.225 mV in 15 minutes (the deck run by
ngspice at each step on the extracted netlists of one `signoff sim signoff/rovref.toml switching --corner typical` run of this revision). The
printed skew was +3.65 ps at 50 ps as at 20 ps. The DAC slice's own benches, which judge
the skew, take 50 ps: at the 0.9 V level the skew bench (extracted slice, typical) read
-2.76 ps at 50 ps, -4.07 at 20 ps, -3.32 at 10 ps and -3.23 at 5 ps, so the skew figures
carry about 0.5 ps of numerical error at 50 ps and carried 0.8 ps at the 20 ps of the
earlier runs.

The numerical floor of `switching` was checked by running the same deck once more at
`reltol=1e-5`. The per-cycle errors of the two runs differ by 0.010 mV rms, well under the
0.05 mV that the error budget allows for it, and the row's figure moved from 0.213 to
0.207 mV.

The numerical floor was measured on the schematic core of the first cut and not repeated
on the extracted one.

The datasheet is `doc/datasheet.rst`, the review of the plan `doc/design_review.rst`, the
crossings `doc/crossings.rst` and the design failures met so far `doc/failures.rst`.

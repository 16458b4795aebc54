Crossings
=========

The three sign-off corners leave out the combinations of process, supply, temperature and
passives that the specification's ranges allow. The short benches of the whole circuit
and the DAC slice's own bench were run once at twelve crossings, with ``make crossings``
(``sweeps/crossings.toml`` and ``sweeps/dac_crossings.toml``, which add the corners of
``sweeps/corners.toml`` to ``signoff/rovref.toml`` and ``signoff/dac.toml``), and
``switching`` of the whole circuit at sf and fs, where the DAC's edges follow the N/P skew,
and at the two crossings with vdig set against the process. CI does not run them.

Every figure below is from those ``signoff sim`` runs of the previous revision, before the
DAC slice's resistor strings, its driver supply (``rovref_drvsup``) and its resized slave
and drivers; they were not repeated for this revision, except the DAC slice at the two
passive crossings, whose figures are in the datasheet's DAC slice section. The runs had the core and
the DAC slice extracted from their layouts and the bias and decoupling capacitor as
schematics. The start-up figures are from the start-up runs of ``make nodesets``, which
runs the same bench at every crossing.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Name
     - MOS
     - rppd, MIM
     - vdd
     - vdig
     - Temperature
   * - ss_cold_high
     - ss
     - wcs
     - 3.6 V
     - 1.08 V
     - -40 C
   * - ss_hot_low
     - ss
     - wcs
     - 2.5 V
     - 1.08 V
     - 105 C
   * - ff_cold_low
     - ff
     - bcs
     - 2.5 V
     - 1.32 V
     - -40 C
   * - ff_hot_low
     - ff
     - bcs
     - 2.5 V
     - 1.32 V
     - 105 C
   * - sf, fs
     - sf, fs
     - typical
     - 3.0 V
     - 1.2 V
     - 27 C
   * - ss_passives_low
     - ss
     - bcs
     - 2.5 V
     - 1.08 V
     - -40 C
   * - ff_passives_high
     - ff
     - wcs
     - 3.6 V
     - 1.32 V
     - 105 C
   * - ss_cold_low_vdig_high
     - ss
     - wcs
     - 2.5 V
     - 1.32 V
     - -40 C
   * - ff_hot_high_vdig_low
     - ff
     - bcs
     - 3.6 V
     - 1.08 V
     - 105 C
   * - ff_cold_high
     - ff
     - bcs
     - 3.6 V
     - 1.32 V
     - -40 C
   * - ss_hot_high
     - ss
     - wcs
     - 3.6 V
     - 1.08 V
     - 105 C

Whole circuit
-------------

Settling is the slower of the two starts of ``startup``, and the off current is taken
with ``en`` low. The ramp peak is the largest over the 1, 10 and 100 us ramps, and each
margin is the lower of the two DAC loads. The stress and junction columns give start-up /
ramps.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Settle (us)
     - Off (uA)
     - Ramp peak (V)
     - BFVF PM (deg)
     - EA PM (deg)
     - PSRR DC (dB)
     - PSRR 200 kHz (dB)
     - hv gate-drain or drain-source (V)
     - Junction (V)
   * - ss_cold_high
     - 1.36
     - 0.019
     - 1.201
     - 66.9
     - 86.2
     - 119
     - 60.1
     - 3.670 / 3.600
     - 0.29 / 0.25
   * - ss_hot_low
     - 1.19
     - 0.034
     - 1.202
     - 66.0
     - 86.0
     - 101
     - 47.0
     - 2.510 / 2.503
     - 0.14 / 0.14
   * - ff_cold_low
     - 0.83
     - 0.019
     - 1.201
     - 61.6
     - 83.8
     - 105
     - 61.3
     - 2.547 / 2.545
     - 0.23 / 0.23
   * - ff_hot_low
     - 0.72
     - 0.091
     - 1.202
     - 58.4
     - 85.4
     - 101
     - 52.3
     - 2.510 / 2.502
     - 0.13 / 0.12
   * - sf
     - 0.98
     - 0.043
     - 1.201
     - 62.1
     - 86.2
     - 115
     - 61.8
     - 3.032 / 3.000
     - 0.25 / 0.25
   * - fs
     - 1.00
     - 0.056
     - 1.201
     - 64.1
     - 85.5
     - 114
     - 61.1
     - 3.029 / 3.000
     - 0.22 / 0.17
   * - ss_passives_low
     - 0.99
     - 0.004
     - 1.202
     - 65.1
     - 82.5
     - 105
     - 49.8
     - 2.556 / 2.532
     - 0.29 / 0.22
   * - ff_passives_high
     - 1.01
     - 0.084
     - 1.201
     - 62.2
     - 87.8
     - 138
     - 59.2
     - 3.608 / 3.581
     - 0.13 / 0.12
   * - ss_cold_low_vdig_high
     - 1.28
     - 0.004
     - 1.201
     - 70.5
     - 83.3
     - 104
     - 54.9
     - 2.552 / 2.544
     - 0.31 / 0.20
   * - ff_hot_high_vdig_low
     - 0.78
     - 0.049
     - 1.202
     - 56.2
     - 86.7
     - 132
     - 63.7
     - 3.606 / 3.502
     - 0.12 / 0.12
   * - ff_cold_high
     - 0.81
     - 0.073
     - 1.201
     - 58.4
     - 85.9
     - 124
     - 64.8
     - 3.651 / 3.597
     - 0.25 / 0.25
   * - ss_hot_high
     - 1.16
     - 0.032
     - 1.202
     - 63.8
     - 87.5
     - 133
     - 59.1
     - 3.611 / 3.586
     - 0.14 / 0.14

Every locked row holds at every crossing, and the loop bench runs at ff_cold_high at both
loads. The lv device voltages stay at or below 1.52 V and the start-up peak at 1.201 V.

``switching`` at the skewed corners and the two vdig crossings:

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference error (mV rms)
     - Peak deviation (mV)
     - Rise minus fall (ps)
     - Supply current (uA)
   * - sf
     - 0.342
     - 0.65
     - -4.8
     - 261
   * - fs
     - 0.372
     - 0.65
     - +7.5
     - 259
   * - ss_cold_low_vdig_high
     - 0.404
     - 0.59
     - +5.4
     - 204
   * - ff_hot_high_vdig_low
     - 0.311
     - 0.73
     - -6.4
     - 349

DAC slice
---------

The ``dac`` bench runs the extracted slice alone, at the 1.2 V level and at 0.9 V with
``vg`` at half the level. vdd does not reach the slice, so crossings that differ only in
vdd give the same figures.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Reference error, 1.2 V (mV rms)
     - Reference error, 0.9 V (mV rms)
     - Rise minus fall, 1.2 V (ps)
     - Rise minus fall, 0.9 V (ps)
   * - ss_cold_high
     - 0.390
     - 0.469
     - +2.9
     - -17.2
   * - ss_hot_low
     - 0.425
     - 0.456
     - +1.8
     - -8.5
   * - ff_cold_low
     - 0.311
     - 0.317
     - -3.0
     - -11.8
   * - ff_hot_low
     - 0.340
     - 0.328
     - -5.1
     - -11.4
   * - sf
     - 0.358
     - 0.431
     - -5.0
     - -29.2
   * - fs
     - 0.385
     - 0.408
     - +7.6
     - +13.1
   * - ss_passives_low
     - 0.364
     - 0.454
     - +2.9
     - -17.4
   * - ff_passives_high
     - 0.368
     - 0.348
     - -5.1
     - -11.3
   * - ss_cold_low_vdig_high
     - 0.396
     - 0.470
     - +5.5
     - -17.7
   * - ff_hot_high_vdig_low
     - 0.342
     - 0.328
     - -6.4
     - -10.6
   * - ff_cold_high
     - 0.311
     - 0.317
     - -3.0
     - -11.8
   * - ss_hot_high
     - 0.425
     - 0.456
     - +1.8
     - -8.5

``ref_error`` (0.5 mV) holds at every crossing at both levels. The skew rows are missed
everywhere, as at the sign-off corners.

Misses and failures
-------------------

- ``ramp_gate_stress`` is missed at ss_cold_high in the 1 us ramp: 3.47 V on XPca, whose
  gate is the shifter floor, against 3.3 V (3.27 V in the previous revision). The floor
  diodes were made smaller for the off current, and at -40 C they charge the floor's
  150 fF too slowly when vdd rises in 1 us. Two attempts at that crossing, not kept: the
  floor capacitor to vdd instead of vss (2.95 V, but a junction forward by 0.67 V there and
  3.6015 V drain-source at fast_hot), and a quarter of the capacitor (3.36 V). In the same
  ramp ``ramp_hv_drain_source`` reads 3.6001 V.
- The hv gate-drain and drain-source start-up rows are missed at ss_cold_high (3.657 and
  3.670 V), ff_cold_high (3.651 V drain-source), ss_hot_high, ff_passives_high and
  ff_hot_high_vdig_low (3.606 to 3.611 V), as at fast_hot. These are the kicks listed in
  ``signoff/pending``. The slower ``pd`` edges that helped at fast_hot made ss_cold_high
  worse (3.649 V in the previous revision).
- ``startup_junction`` is missed at ss_cold_low_vdig_high (0.308 V against 0.3 V). The
  DAC's ``ri2`` keeps the charge it held when vref fell and is lifted by the next clock
  edge while Rovref is off (``doc/failures.rst``).
- The skew rows of the DAC slice are missed at every crossing.
- Before the step limits and ``rshunt`` of this revision, ``startup`` at
  ss_cold_low_vdig_high and ss_passives_low and the 10 us ramp at ff_cold_low and
  ss_cold_low_vdig_high stopped without a value (``doc/failures.rst``, Benches).

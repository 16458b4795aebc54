Crossings
=========

The three sign-off corners leave out the combinations of process, supply, temperature and
passives that the specification's ranges allow. We ran each block's short benches once at
eight crossings, with ``make crossings`` (configuration ``sweeps/crossings.toml``, which
adds these corners to ``signoff/rovref.toml``), and ``switching`` of the whole circuit at
sf and fs, since the DAC's rising and falling edges follow the N/P skew. CI does not run
them.

Every figure below is from those ``signoff sim`` runs of this revision, with the core
extracted from its layout and the bias, DAC and decoupling capacitor as schematics. The
start-up and ramp runs were repeated after the stress figures were changed to orient
source and drain by potential, and after the ramp bench's step limit went to 20 ns.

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

Figures
-------

Settling is the slower of the two starts of ``startup``. The ramp peak is the largest over
the 1, 10 and 100 us ramps, and each margin is the lower of the two DAC loads.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Settle (us)
     - Ramp peak (V)
     - BFVF PM (deg)
     - EA PM (deg)
     - PSRR DC (dB)
     - PSRR 200 kHz (dB)
     - hv gate-drain (V)
     - Junction (V)
   * - ss_cold_high
     - 1.40
     - 1.201
     - 67.0
     - 86.2
     - 119
     - 60.1
     - 3.613
     - 0.22
   * - ss_hot_low
     - 1.21
     - 1.202
     - 66.1
     - 86.0
     - 101
     - 47.0
     - 2.511
     - 0.14
   * - ff_cold_low
     - 0.85
     - 1.201
     - 61.7
     - 83.8
     - 105
     - 61.3
     - 2.528
     - 0.21
   * - ff_hot_low
     - 0.73
     - 1.203
     - 58.5
     - 85.4
     - 101
     - 52.3
     - 2.513
     - 0.13
   * - sf
     - 0.99
     - 1.201
     - 62.1
     - 86.3
     - 115
     - 61.8
     - 3.013
     - 0.17
   * - fs
     - 1.02
     - 1.201
     - 64.2
     - 85.5
     - 114
     - 61.1
     - 3.016
     - 0.15
   * - ss_passives_low
     - 0.98
     - 1.204
     - 65.2
     - 82.5
     - 105
     - 49.8
     - 2.528
     - 0.18
   * - ff_passives_high
     - 1.04
     - 1.201
     - 62.3
     - 87.8
     - 138
     - 59.1
     - 3.616
     - 0.13

Every locked row holds at every crossing. The hv gate-source voltage stays at or below
3.27 V (the 1 us ramp at ss_cold_high), lv device voltages at or below 1.50 V, and the
start-up peak at 1.200 V.

``switching`` at the skewed corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference error (mV rms)
     - Peak deviation (mV)
     - Rise minus fall (ps)
     - Supply current (uA)
   * - sf
     - 0.238
     - 0.88
     - 1.8
     - 253
   * - fs
     - 0.257
     - 0.92
     - 5.4
     - 251

Misses and failures
-------------------

- The own rows on hv gate-drain and drain-source voltage (at most 3.6 V) are missed at
  ss_cold_high and ff_passives_high by 13 to 47 mV in ``startup`` and by 0.7 mV in
  ``ramp``, as at fast_hot. These are the Miller kicks listed in ``signoff/pending``.
- A first run of this set stopped the 10 us ramp at ss_passives_low with 'timestep too
  small' at the hold release. The ramp bench now limits its step to 20 ns, and the
  repeated run completed every ramp.
- Before the hints were generated for each crossing, the loop bench could not run at
  ss_cold_high or ff_hot_low (design review, case 13).

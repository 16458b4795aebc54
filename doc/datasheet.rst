Rovref datasheet
================

Rovref buffers a 1.2 V bandgap voltage into the reference of a 1-bit resistive feedback
DAC and contains that DAC slice. A buffered flipped voltage follower (BFVF) holds vref
against the DAC's 10 uA steps with a local loop of 9.5 to 22 MHz, and a two-stage Miller
OTA around it sets the level with a loop of 2.4 to 3.3 MHz. A beta-multiplier bias with a
supply-good hold feeds both. The DAC retimes the bitstream on the rising clock edge and
switches a 60 kohm rppd resistor between vref and ground into the integrator's virtual
ground, so each cycle delivers about +250 fC for a 1 and -250 fC for a 0.

Every figure below is from transistors with the OTA and BFVF core extracted from its
layout (Magic, capacitance only) and the bias, DAC slice and decoupling capacitor as
schematics with the kit's junction areas and estimated wire loads (``cparasitic``). There
is no per-cycle model yet. The runs are the ``signoff run signoff/rovref.toml`` of this
revision and, where marked, ``signoff sim`` runs of the same benches outside the sign-off.
The crossings outside the three corners are in ``doc/crossings.rst``.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - rppd, MIM
     - vdd
     - vdig
     - Temperature
   * - typical
     - tt
     - typical
     - 3.0 V
     - 1.2 V
     - 27 C
   * - slow_cold
     - ss
     - wcs
     - 2.5 V
     - 1.08 V
     - -40 C
   * - fast_hot
     - ff
     - bcs
     - 3.6 V
     - 1.32 V
     - 105 C

Main figures
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - Per-cycle reference error, means removed, 200 cycles (mV rms)
     - 0.246
     - 0.251
     - 0.256
     - 0.5
   * - Same with the linear pulse spill also removed (mV rms, information)
     - 0.162
     - 0.130
     - 0.204
     -
   * - Peak reference deviation during switching (mV)
     - 0.90
     - 0.99
     - 0.87
     - 15
   * - Mean reference less bandgap input during switching (mV)
     - 0.014
     - 0.024
     - 0.004
     - +-10
   * - Supply current, DAC load included (uA)
     - 252
     - 197 (1)
     - 340 (1)
     - 400 at typical
   * - Untrimmed offset, mean +- 3 sigma of 50 samples (mV)
     - -5.66 / +5.18
     -
     -
     - +-10
   * - PSRR at DC / 200 kHz (dB)
     - 115 / 61
     - 104 / 55
     - 132 / 64
     - 50 / 40
   * - BFVF loop, unity gain (MHz) and margin, no load / full load
     - 14.6, 66 deg / 16.4, 63 deg
     - 9.5, 74 deg / 11.3, 71 deg
     - 20.4, 59 deg / 22.1, 56 deg
     - 45 deg
   * - Error-amplifier loop, unity gain (MHz) and margin, no load / full load
     - 2.80, 86 deg / 2.80, 87 deg
     - 2.42, 83 deg / 2.43, 85 deg
     - 3.34, 87 deg / 3.34, 87 deg
     - 45 deg
   * - Enable to vref within 1%, slower of two starts (us)
     - 1.01
     - 1.40
     - 0.71
     - 10
   * - Reference error after a 100 us supply ramp (%)
     - 0.001
     - 0.002
     - 0.0004
     - 1
   * - Largest vref, start-up / supply ramps of 1, 10 and 100 us (V)
     - 1.200 / 1.201
     - 1.200 / 1.202
     - 1.200 / 1.202
     - 1.32
   * - Largest hv gate-source voltage, start-up / ramps (V)
     - 2.61 / 2.74
     - 2.54 / 2.50
     - 2.35 / 2.34
     - 3.3
   * - Largest hv gate-drain voltage, start-up / ramps (V)
     - 3.015 / 3.000
     - 2.525 / 2.507
     - 3.612 / 3.601 (2)
     - 3.6
   * - Largest hv drain-source voltage, start-up / ramps (V)
     - 3.026 / 3.001
     - 2.530 / 2.516
     - 3.624 / 3.601 (2)
     - 3.6
   * - Largest lv voltage, any pair of terminals, start-up / ramps (V)
     - 1.36 / 1.28
     - 1.28 / 1.24
     - 1.45 / 1.39
     - 1.65
   * - Largest forward junction voltage, start-up / ramps (V)
     - 0.16 / 0.11
     - 0.20 / 0.16
     - 0.13 / 0.10
     - 0.3
   * - Output noise, 100 Hz to 200 kHz, .noise estimate (uV rms)
     - 20.5
     -
     -
     - 40 (stretch, typical)

(1) Printed by the switching bench of the sign-off run, which judges the supply current at
typical only.

(2) Missed. Nodes that sit at vdd while Rovref is off rise above it for a moment when the
NMOS below them turns on, or when a 1 us supply ramp ends (``signoff/pending``).

The stress figures cover every MOS of the top. Source and drain are taken by potential at
each instant, since the extraction names either diffusion of a device as its source.

The per-cycle error splits into the DAC's own linear pulse spill, which the row counts
because it removes only the two means, and the rest. At typical the spill is
sqrt(0.246^2 - 0.162^2) = 0.19 mV and the rest (recovery of vref between cycles, edge
asymmetry, outer-loop wander and the run's numerical floor) 0.16 mV, both from the same
switching run. With the schematic core of the first cut the two were 0.17 and 0.13 mV.

The DAC's rising and falling switching instants differ by +3.2 ps at typical, -4.1 ps at
slow_cold and +6.1 ps at fast_hot (``rise_minus_fall_ps`` of ``switching``), and its
switch node edges are 15 to 30 ps. The mean charge of a 1 is 247 fC at typical, 227 fC at
slow_cold and 270 fC at fast_hot, following the rppd sheet resistance. That is a gain
error, which the ADC calibrates.

Layout
------

.. image:: layout.png

The core is 23001 um2 (OTA half 108 x 73 um on the left, BFVF half 84.65 x 78.5 um on the
right, joined by metal3 buses above them). The input pair is drawn as two rows of eight
5 um fingers, AABBBBAA over BBAAAABB with a dummy at each end, in one n-well on ``tail``. The red
cross marks the common centroid of XM1 and XM2. RE and its eight replica resistors, each
two 71 um strips, are one array of 1 um wide rppd strips with a dummy at each end.
``signoff run signoff/core.toml`` of this revision reports no DRC violation, an LVS match and
``pm_bfvf`` of 56.3 to 74.5 deg on the extracted core. The picture is written by
``doc/layout_plot.py`` from ``build/layout/rovref_core.gds``.

Curves
------

.. image:: switching_typical.png

vref and the DAC current over ten cycles of the PRBS9 bitstream at typical (switching
bench, extracted core).

.. image:: startup.png

vref after ``en`` rises at full supply, falls and rises again, with the DAC parked at full
load (startup bench, extracted core).

.. image:: ramp.png

vref during a 100 us supply ramp with ``en`` high and the DAC parked with ``bit`` low
(ramp bench, extracted core).

The plots are written by ``doc/plots.py`` from a sign-off run's folders (``make plots``).

Not covered yet
---------------

- No per-cycle model, so no agreement figure and no SNDR.
- The rows run with the extracted core, but the bias, DAC slice and decoupling capacitor
  stay schematics, so signoff words every row "on the schematic".
- The noise is a ``.noise`` estimate at a parked DAC state. ngspice has no periodic noise
  analysis and its devices are silent in transient.

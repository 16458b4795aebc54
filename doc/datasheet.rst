Rovref datasheet
================

Rovref buffers a 1.2 V bandgap voltage into the reference of a 1-bit resistive feedback
DAC and contains that DAC slice. A buffered flipped voltage follower (BFVF) holds vref
against the DAC's 10 uA steps with a local loop of 9.5 to 22 MHz, and a two-stage Miller
OTA around it sets the level with a loop of 2.4 to 3.3 MHz. A beta-multiplier bias with a
supply-good hold feeds both. The DAC retimes the bitstream on the rising clock edge and
switches a 60 kohm rppd resistor between vref and ground into the integrator's virtual
ground, so each cycle delivers about +250 fC for a 1 and -250 fC for a 0.

Each figure below names its source. "Extracted core" means transistors with the OTA and
BFVF core extracted from its layout (Magic, capacitance only) and the bias, DAC slice and
decoupling capacitor as schematics with the kit's junction areas and estimated wire loads
(``cparasitic``). "Model" means the per-cycle model of the section below, whose parameters
come from block runs on the same netlists at the same corner. The runs are the
``signoff run signoff/rovref.toml`` of this revision and, where marked, ``make
long-record`` and ``signoff sim`` runs of the same benches outside the sign-off. The
crossings outside the three corners are in ``doc/crossings.rst``.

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
   * - Per-cycle reference error, means removed, 200 cycles (mV rms, extracted core)
     - 0.246
     - 0.251
     - 0.256
     - 0.5
   * - Same error from the model, on the same bits (mV rms, model)
     - 0.230
     - 0.240
     - 0.247
     -
   * - Model against transistors on that error (%, model and extracted core)
     - 6.4
     - 4.5
     - 3.4
     - 20
   * - SNDR at -6 dBFS, OSR 100, 2^16 cycles, ideal modulator baseline 78.5 dB (dB, model)
     - 75.3
     - 77.1
     - 74.3
     - 78 (stretch)
   * - Same with the linear pulse spill also removed (mV rms, information, extracted core)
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
   * - Main-supply current, DAC load included (uA)
     - 252
     - 197 (1)
     - 340 (1)
     - 400 at typical
   * - vdig supply current, DAC slice and the bias's vdig logic (uA)
     - 3.10
     - 2.46 (1)
     - 4.33 (1)
     -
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

Every figure of this table but the model's three rows is from the extracted core.

(1) Printed by the switching bench of the sign-off run, which judges the main-supply
current at typical only. The vdig current has no limit and is printed beside it
(``idig_ua``).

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

Per-cycle model
---------------

The model (``rovref/model.py``) gives the DAC charge of each cycle from the bit before,
the bit itself and the bit after:

.. code-block:: text

   Q[n]  = Qe(b[n-1], b[n]) + S(b[n], b[n+1]) + b[n] * G * T * dv[n]
   dv(t) = -(Z * iload)(t) + (H * dvdd)(t)

Qe is the charge of a cycle holding b[n] after b[n-1] with the reference held by a bench
source, so it carries the DAC's rise and fall delays and its own pulse shape. S is the
spill of the next edge into the window, G the DAC's conductance, T the 25 ns period and
dv[n] the mean over the window of the reference's deviation. Z is the closed-loop output
impedance at vref, decap and wire load included, and H the supply rejection, each a
rational function fitted to an AC run by relaxed vector fitting (order 6 for Z over 1 kHz
to 10 GHz, order 10 for H up to 20 MHz, where the supply is sampled once a cycle).
iload is what the DAC draws from vref: a steady current in each 1 cycle and a charge at
each edge. The offset sits in the settled reference at which the DAC is run, so it adds
the same to every 1 cycle, which the means take out. Window means are exact for the
fitted Z, because the state and its integral go from window to window by one matrix
exponential.

The command bench ``model`` (``rovref/modelbench.py``) makes every parameter at its
corner from the netlists that signoff hands it, with the core extracted: the impedance
deck (``benches/model_impedance.sp``, AC of Z and H and a 3 us transient for the settled
reference, at each parked DAC state, averaged because a bitstream spends half its cycles
in each) and 100 cycles of the DAC slice alone (``benches/model_dac.sp``). It then runs
its own 240 cycles of the whole circuit (the ``switching`` deck) and the model on the same
PRBS9 bits, at the DAC's own latency. No parameter is taken from the transistor run that
the model is compared with. The bench's supplies are ideal sources, so H carries nothing
in either comparison. It is fitted and kept for runs with a supply disturbance.

.. list-table:: Model parameters (sign-off run)
   :header-rows: 1

   * - Parameter
     - typical
     - slow_cold
     - fast_hot
   * - Largest |Z|, at (ohm, MHz)
     - 112.9, 17.8
     - 132.4, 10.0
     - 109.8, 25.1
   * - Worst error of the Z fit (%)
     - 0.57
     - 0.16
     - 0.90
   * - Least damped closed-loop pole pair (MHz, Q)
     - 27.0, 1.19
     - 22.1, 0.79
     - 31.6, 1.47
   * - H fit: PSRR at DC / 200 kHz (dB), worst error relative to the largest value (%)
     - 114.6 / 61.5, 6.1
     - 104.1 / 55.0, 12.5
     - 132.2 / 63.5, 11.9
   * - Settled reference less bandgap input (mV)
     - 0.016
     - 0.026
     - 0.005
   * - DAC conductance (uS)
     - 16.53
     - 15.17
     - 18.08
   * - Clock edge to switching instant, rise less fall (ps)
     - 315, +3.2
     - 492, -4.1
     - 229, +6.1
   * - Charge drawn from vref at a rising / falling edge (fC)
     - 7.39 / -1.62
     - 6.32 / -1.56
     - 8.32 / -1.67

.. list-table:: Model against transistors, same corner and bits (sign-off run)
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Per-cycle error, extracted core (mV rms)
     - 0.246
     - 0.251
     - 0.256
   * - Per-cycle error, model (mV rms)
     - 0.230
     - 0.240
     - 0.247
   * - ``agreement_pct``, limit 20
     - 6.4
     - 4.5
     - 3.4
   * - Cycle-by-cycle difference, rms over the 200 cycles, of the transistors' rms (%)
     - 8.0
     - 10.3
     - 3.8

The cycle-by-cycle difference shows that the model matches the error cycle by cycle and
not only its rms. The histogram below overlays the two sets of 200 cycles.

For ``sndr_db`` the same model, stepped one bit at a time, gives the charge fed back in
an ideal 1-bit modulator with NTF (1 - z^-1)^2 at OSR 100: a -6 dBFS tone near 67 kHz,
2^16 cycles, a periodic Hann window and a fixed-seed dither of 1e-3 at the quantizer.
Each edge's spill into the window before it is counted in the edge's own cycle, so the
loop stays causal. The ideal modulator reaches only 78.5 dB on the same input, which
leaves 0.5 dB for the reference under the stretch row's 78 dB, and the reference costs
1.3 to 4.2 dB. The stretch row is missed at every corner and gates nothing.

A 1-bit modulator's bit pattern changes wholesale with the last digits of its feedback, so
the SNDR of one record is an estimate with a spread of about 0.1 dB. A clean-clone run
with numpy 2.5.5 and scipy 1.18.1, whose fits differ from those of numpy 2.4.6 and
scipy 1.17.1 in the sixth digit, gave 75.31, 77.03 and 74.35 dB at the three corners.
``requirements.txt`` therefore pins the versions.

``make long-record`` repeats this with 2^18 cycles from the parameters that the model
bench saved. Its run on the parameters of ``signoff sim signoff/rovref.toml model``
(the same code and netlists as the sign-off run) gave 78.35 dB for the ideal modulator,
75.38 dB at typical, 77.57 dB at slow_cold and 74.53 dB at fast_hot, within 0.5 dB of
the 2^16 figures.

.. image:: sndr_spectrum.png

The reference error shows as a floor near -125 dBFS in band and a second harmonic, where
the ideal modulator's noise falls away below 100 kHz.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that signoff applies to a copy of the project,
and each is caught when its row, run alone at every corner, fails where it passes without
the fault.

.. list-table::
   :header-rows: 1

   * - Fault
     - Block
     - Caught by
   * - ``decap_first_row_only``: the decap bank keeps 4 of its 16 units (25 pF)
     - decap, whose capacitance sets Z
     - ``pm_bfvf``, 14 to 40 deg at the three corners (``signoff/rovref.toml``)
   * - ``startup_injector_open``: the start-up injector's drain on a node of its own
     - bias
     - ``ramp_start``: after the 100 us supply ramp vref stays at 0 V at slow_cold, a
       100% error (``signoff/rovref.toml``)
   * - ``pair_finger_wrong_side``: one input-pair finger drawn on the other side
     - core layout
     - LVS (``signoff/core.toml``)

The decap fault moves the model's parameters. ``signoff sim signoff/rovref.toml model
--corner typical`` on a copy with the patch applied gave the figures below, beside those
of the design.

.. list-table:: Model figures at typical, with and without the decap fault
   :header-rows: 1

   * - Figure
     - Design
     - Decap fault
   * - Largest |Z| (ohm), at (MHz)
     - 112.9, 17.8
     - 530.2, 44.7
   * - Least damped closed-loop pole pair (MHz, Q)
     - 27.0, 1.19
     - 45.7, 5.14
   * - Per-cycle error, model / transistors (mV rms)
     - 0.230 / 0.246
     - 0.236 / 0.248
   * - ``agreement_pct``
     - 6.4
     - 4.6
   * - ``sndr_db``
     - 75.3
     - 75.4

With the start-up injector open, the bias still starts during a supply ramp at typical
and fast_hot, but never after ``en`` rises. The start-up figure then fails at every corner
with no value, because each start must end at the bandgap input. signoff counts a row
with no value as an error and not as a caught fault, so the fault is aimed at
``ramp_start``, whose figure reads 100%.

The ringing that the fault leaves near 45 MHz is faster than a cycle, so the window means
and the per-cycle error barely move, and the model follows the transistors there too. The
phase margin row, not the per-cycle error, is what catches a missing decap.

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

.. image:: loop.png

Loop gain and phase of the BFVF and error-amplifier loops at typical, at no load and full
load (loop bench, extracted core).

.. image:: psrr.png

Rejection from vdd to vref with the DAC at full load (psrr bench, extracted core).

.. image:: impedance.png

Closed-loop output impedance at vref, decap included, the mean of the two parked DAC
states, with the model's fit dotted (model bench, extracted core and model).

.. image:: model_histogram.png

Per-cycle error of the 200 measured cycles, transistors and model (model bench).

.. image:: startup.png

vref after ``en`` rises at full supply, falls and rises again, with the DAC parked at full
load (startup bench, extracted core).

.. image:: ramp.png

vref during the 1 us and the 100 us supply ramp with ``en`` high and the DAC parked with
``bit`` low (ramp bench, extracted core).

The plots are written by ``doc/plots.py`` from the sign-off run's folders (``make
plots``), and the spectrum by ``make long-record``.

Not covered yet
---------------

- The stretch SNDR row is missed at every corner (74.3 to 77.1 dB against 78 dB, with the
  ideal modulator at 78.5 dB).
- The rows run with the extracted core, but the bias, DAC slice and decoupling capacitor
  stay schematics, so signoff words every row "on the schematic".
- The noise is a ``.noise`` estimate at a parked DAC state. ngspice has no periodic noise
  analysis and its devices are silent in transient.

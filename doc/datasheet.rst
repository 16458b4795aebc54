Rovref datasheet
================

Rovref buffers a 1.2 V bandgap voltage into the reference of a 1-bit resistive feedback
DAC and contains that DAC slice. A buffered flipped voltage follower (BFVF) holds vref
against the DAC's 10 uA steps with a local loop of 9.7 to 22 MHz, and a two-stage Miller
OTA around it sets the level with a loop of 2.4 to 3.3 MHz. A beta-multiplier bias with a
supply-good hold feeds both. The DAC retimes the bitstream on the rising clock edge and
switches a 60 kohm rppd resistor between vref and ground into the integrator's virtual
ground, so each cycle delivers about +250 fC for a 1 and -250 fC for a 0. In the 0 cycles a
complementary leg draws the same 10 uA from vref through twice the same resistor, so the
reference's load does not depend on the data. The DAC's latches and drivers run on vdrv, a
copy of the reference level from a follower of its own, so only the switches and the
resistor strings load vref. With ``en`` low Rovref draws only leakage.

Each figure below names its source. "Extracted" means transistors with the OTA and BFVF
core and the DAC slice extracted from their layouts (Magic, capacitance only) and the bias,
the driver supply and the decoupling capacitor as schematics with the kit's junction areas and estimated wire
loads (``cparasitic``). "Model" means the per-cycle model of the section below, whose parameters
come from block runs on the same netlists at the same corner. The runs are the sign-off
runs of this revision's clean-clone CI run and, where marked, ``make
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
   * - Per-cycle reference error, means removed, 200 cycles (mV rms, extracted)
     - 0.225
     - 0.284
     - 0.395
     - 0.5
   * - Same error from the model, on the same bits (mV rms, model)
     - 0.227
     - 0.284
     - 0.433
     -
   * - Model against transistors on that error (%, model and extracted)
     - 0.9
     - 0.002
     - 9.8
     - 20
   * - SNDR at -6 dBFS, OSR 100, mean noise power of 8 records of 2^16 cycles, ideal modulator 78.50 dB (dB, model)
     - 78.69
     - 78.83
     - 78.24
     - 78 (stretch)
   * - Same with the reference's folded wideband noise, a .noise estimate (dB, model)
     - 77.78
     - 77.86
     - 77.01
     -
   * - Same error with the linear pulse spill also removed (mV rms, extracted)
     - 0.054
     - 0.081
     - 0.062
     - 0.25 (own)
   * - Peak reference deviation during switching (mV)
     - 0.14
     - 0.12
     - 0.17
     - 15
   * - Mean reference less bandgap input during switching (mV)
     - 0.018
     - 0.028
     - 0.007
     - +-10
   * - Main-supply current, DAC load, leg and driver supply included (uA)
     - 273
     - 214 (1)
     - 369 (1)
     - 400 at typical
   * - vdig supply current, DAC clock and master and the bias's vdig logic (uA)
     - 3.18
     - 2.56 (1)
     - 4.29 (1)
     -
   * - Main-supply current with ``en`` low, settled (uA)
     - 0.049
     - 0.004
     - 0.085
     - 0.1 (own)
   * - Untrimmed offset, mean +- 3 sigma of 50 samples (mV)
     - -6.04 / +6.78
     -
     -
     - +-10
   * - PSRR at DC / 200 kHz (dB)
     - 115 / 61
     - 104 / 55
     - 132 / 64
     - 50 / 40
   * - BFVF loop, error-amplifier loop open for AC (closed at DC), unity gain (MHz) and margin, no load / full load
     - 14.8, 66 deg / 16.6, 63 deg
     - 9.7, 74 deg / 11.4, 70 deg
     - 20.7, 58 deg / 22.4, 56 deg
     - 45 deg
   * - Error-amplifier loop, unity gain (MHz) and margin, no load / full load
     - 2.80, 86 deg / 2.80, 87 deg
     - 2.42, 84 deg / 2.43, 85 deg
     - 3.34, 87 deg / 3.34, 87 deg
     - 45 deg
   * - Enable to vref within 1%, slower of two starts (us)
     - 0.99
     - 1.41
     - 0.71
     - 10
   * - Reference error after a 100 us supply ramp (%)
     - 0.001
     - 0.002
     - 0.0004
     - 1
   * - Largest vref, start-up (3) / supply ramps of 1, 10 and 100 us, vdig settled before the ramp (V)
     - 1.200 / 1.201
     - 1.200 / 1.201
     - 1.200 / 1.202
     - 1.32
   * - Largest hv gate-source voltage, start-up (3) / ramps, vdig settled before the ramp (V)
     - 2.58 / 2.90
     - 2.50 / 2.50
     - 2.24 / 2.91
     - 3.3
   * - Largest hv gate-drain voltage, start-up (3) / ramps, vdig settled before the ramp (V)
     - 3.011 / 2.897
     - 2.546 / 2.500
     - 3.608 (2) / 3.502
     - 3.6
   * - Largest hv drain-source voltage, start-up (3) / ramps, vdig settled before the ramp (V)
     - 3.030 / 3.000
     - 2.557 / 2.542
     - 3.609 (2) / 3.502
     - 3.6
   * - Largest lv voltage, any pair of terminals, start-up (3) / ramps, vdig settled before the ramp (V)
     - 1.36 / 1.31
     - 1.28 / 1.35
     - 1.45 / 1.37
     - 1.65
   * - Largest forward junction voltage, start-up (3) / ramps, vdig settled before the ramp (V)
     - 0.24 / 0.21
     - 0.26 / 0.21
     - 0.14 / 0.10
     - 0.3
   * - Output noise, 100 Hz to 200 kHz, .noise estimate (uV rms)
     - 20.5
     -
     -
     - 40 (stretch, typical)

Every figure of this table but the model's rows is from transistors, with the core and the
DAC slice extracted, in the ``signoff run signoff/rovref.toml`` of this revision's
clean-clone CI run.

(1) Printed by the switching bench of the sign-off run, which judges the main-supply
current at typical only. The vdig current has no limit and is printed beside it
(``idig_ua``).

(2) Missed. Nodes parked at vdd or vss while Rovref is off are kicked past the rail for a
moment when ``en`` rises or falls (``signoff/pending``).

(3) With vdd and vdig up before ``en`` rises. While vdig powers up with ``en`` low, XPst
and XPsw of the bias's start-up branch exceed the own 1.65 V lv limit at ff and 105 C,
which fails (``signoff/pending``); no bench of this project powers vdig up.

The ramps raise vdd alone, with vdig settled before the ramp, as the port table requires
(README, Ports). With vdig rising together with vdd the reference overshoots past the own
``ramp_peak`` limit of 1.32 V, which fails; no bench of this project runs that case.

The BFVF loop is broken at ``fb`` with the error-amplifier loop closed at DC only (design
review, case 4). With that loop closed, as in use, the gain at ``fb`` crosses 0 dB twice,
and the upper, inner crossing has less margin than the BFVF row gives. The impedance fit
of the per-cycle model, taken with both loops closed, gives the damping in use: its least
damped pole pair has a Q of 1.22 at typical and 1.52 at fast_hot (section Per-cycle model).

The stress figures cover every MOS of the top. Source and drain are taken by potential at
each instant, since the extraction names either diffusion of a device as its source.

Against the previous revision, the DAC resistor is now simulated as the line it is (8
units, with the leg's 16), and the MIM kick on the string's middle tap puts each pulse's
charge in its own window: the per-cycle error went from 0.349 to 0.225 mV at typical and
from 0.399 to 0.284 mV at slow_cold, and rose from 0.309 to 0.395 mV at fast_hot. The peak deviation fell
from 0.65 to 0.14 mV at typical, since the pre-drivers no longer draw their charge from
vref. The driver supply's follower adds 13.5 uA to the main supply (259.6 to 273.1 uA at
typical).

The DAC's rising and falling switching instants differ by +3.3 ps at typical, +3.2 ps at
slow_cold and +0.9 ps at fast_hot in the whole circuit (``rise_minus_fall_ps`` of
``switching``; 0.4 ps of it moved between its former 20 ps step and its 100 ps step). The mean
charge of a 1 is 247 fC at typical, 227 fC at slow_cold and 270 fC at fast_hot, following
the rppd sheet resistance. That is a gain error, which the ADC calibrates.

DAC slice
---------

The slice retimes ``bit`` in a master latch on vdig and a slave latch on vdrv. vdrv is a
copy of the reference level from a replica-biased PMOS follower of its own
(``rovref_drvsup``), so the slave, the drivers and the compensation driver draw nothing
from vref; only the two switches and their resistor strings load it. The data cross into
vdrv half a cycle before the clock edge. The switch drives the 60 kohm DAC resistor into
``vg``. In the 0 cycles the complementary leg, driven in opposition from the slave through
its own driver, draws the same current through a half-width switch and twice the DAC
resistor to vss, so its load stays off the driver that sets the DAC's edges.

The DAC resistor is a distributed RC line: 118 um of 0.5 um rppd with about 0.66 ns of
delay, which the kit's model, lumping each strip's body at its ends, does not show. Every
resistor of the slice is therefore a string of 14.5 um units, 8 for the DAC and 16 for
the leg, in the schematic and the layout alike. Left alone, the line's slow tail puts part
of each pulse's charge into the next cycle: the schematic slice read 0.998 mV at typical
with 8 units and no compensation, 1.035 mV with 16 units (+3.7%, so 8 units represent the
line) and 0.289 mV with the lumped strip (``dac`` bench, ``--schematic``, trial netlists
of the earlier slice). One 2.2 x 2.4 um MIM unit from ``swc``, a copy of the switch
inverter on vdrv driven from the same gate node, kicks the string's middle tap ``t4`` at
each edge, so that the current's edge puts after the cycle boundary as much charge as it
lacks before it. The MIM was sized on the extracted slice, whose tap wiring adds about
1.6 fF to ``t4`` (``doc/failures.rst``).

The ``dac`` bench runs the slice alone for 240 cycles of the PRBS9, with vref from a bench
source through 100 ohm and the decap's schematic, vdrv from the driver supply's schematic,
and ``vg`` at half the level. The 1.2 V rows below are from the ``signoff run
signoff/dac.toml`` of this revision's clean-clone CI run (largest step 50 ps), the 0.9 V
skew from the short ``skew`` bench of that run, and the other 0.9 V rows from ``signoff sim
signoff/dac.toml dac --corner typical,slow_cold,fast_hot`` of this revision at the former
20 ps step (marked 20 ps). All are on the extracted slice.

.. list-table::
   :header-rows: 1

   * - Figure (extracted slice)
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - Per-cycle reference error, 1.2 V level (mV rms)
     - 0.226
     - 0.297
     - 0.433
     - 0.5
   * - Same with the linear spill also removed, 1.2 V level (mV rms)
     - 0.053
     - 0.054
     - 0.072
     -
   * - Per-cycle reference error, 0.9 V level, 20 ps (mV rms)
     - 0.222
     - 0.370
     - 0.328
     -
   * - Same with the linear spill also removed, 0.9 V level, 20 ps (mV rms)
     - 0.148
     - 0.203
     - 0.133
     -
   * - Rise less fall, 1.2 V level (ps)
     - +3.6
     - +3.8
     - +0.5
     - +-1.5 (own, missed)
   * - Rise less fall, 0.9 V level, ``skew`` bench (ps)
     - -2.8
     - -6.2
     - -3.5
     - +-1.5 (own, missed)
   * - Clock edge to switching instant, 1.2 / 0.9 V (ps)
     - 384 / 681
     - 494 / 1030
     - 308 / 472
     -
   * - Charge drawn from vref per transition beyond the steady load, larger of rise and fall, 1.2 V level (fC)
     - 14.8
     - 14.2
     - 16.5
     - 10 (own, missed)
   * - Same, 0.9 V level, 20 ps (fC)
     - 10.0
     - 10.2
     - 10.7
     -
   * - Mean charge of a 1, 1.2 V level (fC)
     - 247
     - 227
     - 270
     -
   * - Main-supply current of the slice and its driver supply, 1.2 V level (uA)
     - 26.4
     - 25.6
     - 27.5
     -

The slice holds ``ref_error`` at both levels and at every corner. At the passive crossings,
where the MIM and the strips' own capacitance move apart (``sweeps/dac_crossings.toml``,
same bench, extracted, 1.2 V level, 20 ps), it reads 0.352 mV at ss_passives_low and 0.249 mV at
ff_passives_high, with skews of +4.2 and +0.9 ps and edge charges of 13.9 and 16.8 fC.

The schematic slice (``--schematic``, the same ``signoff sim`` command at 20 ps) reads
higher, since its taps carry no wiring and the MIM was sized with the wiring:

.. list-table::
   :header-rows: 1

   * - Figure (schematic slice)
     - typical
     - slow_cold
     - fast_hot
   * - Per-cycle reference error, 1.2 / 0.9 V level (mV rms)
     - 0.536 / 0.436
     - 0.903 / 0.736
     - 0.227 / 0.201
   * - Rise less fall, 1.2 / 0.9 V level (ps)
     - +8.9 / +13.1
     - +10.5 / +21.6
     - +6.3 / +8.4
   * - Clock edge to switching instant, 1.2 / 0.9 V (ps)
     - 305 / 515
     - 388 / 762
     - 244 / 362
   * - Edge charge, 1.2 V level (fC)
     - 9.6
     - 9.5
     - 10.4

The rise-fall skew rows are missed. The DAC's rising edge runs through the slave PMOS, the
driver NMOS and the switch PMOS; its falling edge through the inverted slave clock, the
slave NMOS, the driver PMOS and the switch NMOS. The rising path has one stage fewer, and
PMOS and NMOS slow apart as the level falls, so every sizing knob moves the 0.9 V figure
about twice as far as the 1.2 V one. The switch NMOS (1.7 um) is set so that the extracted
slice misses at the two levels by about the same, 6.2 ps at worst. The skew figures carry
about 0.5 ps of numerical error at the 50 ps step (README, Run time). The schematic reads 5
to 17 ps later on the rise: the extracted wiring on ``s1`` (12.7 fF), ``rclkn`` (10.7 fF),
``mr`` and ``d2`` (about 8 fF each) slows the drawn slice by 80 to 270 ps, and the two
paths do not carry it alike. The attempts are in ``doc/failures.rst``.

The edge-charge row is missed. The pre-drivers on vdrv took the charge drawn from vref at a
transition from about 50 fC to 14 to 17 fC. What is left is what the rising string stores from
vref: the DAC string at a rise, the leg string at a fall. The schematic reads 9.5 to
10.4 fC, as its taps carry no wiring.

The short ``skew`` bench runs the same circuit for 8 warm-up and 32 measured cycles. Over 30
mismatch samples at typical (the sign-off run's ``skew_mismatch``, fixed seeds, extracted
slice) the skew's mean is +3.15 ps and its sigma 2.06 ps (-3.0 to +7.6 ps), so mean + 3
sigma is 9.3 ps against the own row's 4.5 ps, a miss (at the 20 ps step, ``signoff sim``:
mean +3.2 ps, sigma 1.93 ps). The review's slice had a
sigma of 5.64 ps. Every PMOS on the two edge paths is now four separate devices, whose
length errors average, and the slave and driver devices are wider; a single-ended launch
leaves a sigma near 2 ps, and 1.5 ps needs a slave whose launch both edges share. The model's
SNDR at the measured skew is in the section below. At the 0.9 V level and the 20 ps step the
skew bench read -4.1 ps at typical, against -3.4 ps from the 200 cycles of the ``dac``
bench.

RE, the BFVF's degeneration (two 71 um strips of 1 um rppd), carries the inner loop's
signal and is a line too. With RE cut into 8 units, the loop bench gave ``pm_bfvf`` of
72.47 / 69.65 deg (no load / full load) at typical and 79.24 / 75.88 deg at slow_cold,
against 72.33 / 69.49 and 79.10 / 75.73 deg with RE lumped (schematic core, trial
netlist); the line moves the margin by 0.15 deg, so RE stays lumped.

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
   * - Largest \|Z\|, at (ohm, MHz)
     - 110.3, 20.0
     - 124.3, 11.9
     - 109.2, 26.6
   * - Worst error of the Z fit (%)
     - 0.47
     - 0.18
     - 0.88
   * - Least damped closed-loop pole pair (MHz, Q)
     - 27.3, 1.22
     - 22.8, 0.88
     - 32.1, 1.52
   * - H fit: PSRR at DC / 200 kHz (dB), worst error relative to the largest value (%)
     - 114.6 / 61.5, 7.6
     - 104.1 / 54.9, 10.4
     - 132.3 / 63.5, 8.5
   * - Settled reference less bandgap input (mV)
     - 0.016
     - 0.026
     - 0.005
   * - DAC conductance (uS)
     - 16.51
     - 15.17
     - 18.05
   * - Clock edge to switching instant, rise less fall (ps)
     - 384, +3.8
     - 493, +4.0
     - 307, +0.5
   * - Charge drawn from vref at a rising / falling edge, leg included (fC)
     - 13.15 / 14.90
     - 12.87 / 14.29
     - 14.51 / 16.57
   * - Reference noise averaged over a cycle, per cycle / in band (uV rms)
     - 154.0 / 19.4
     - 142.7 / 17.0
     - 165.8 / 22.0

Each edge charge is taken over one period centred on its switching instant, so the charge
that the pre-drivers drew between the clock edge and that instant counts to its
transition. With the pre-drivers on vdrv it is what the rising resistor string stores:
the DAC string at a rising edge, the leg's at a falling edge.

.. list-table:: Model against transistors, same corner and bits (sign-off run)
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Per-cycle error, extracted (mV rms)
     - 0.225
     - 0.284
     - 0.395
   * - Per-cycle error, model (mV rms)
     - 0.227
     - 0.284
     - 0.433
   * - ``agreement_pct``, limit 20
     - 0.9
     - 0.002
     - 9.8
   * - Cycle-by-cycle difference, rms over the 200 cycles, of the transistors' rms (%)
     - 15.6
     - 24.3
     - 11.5

The cycle-by-cycle difference shows that the model follows the error cycle by cycle, to
within 12 to 24% of its rms, and not only in rms. The histogram below overlays the two sets of 200 cycles.

For ``sndr_db`` the same model, stepped one bit at a time, gives the charge fed back in
an ideal 1-bit modulator with NTF (1 - z^-1)^2 at OSR 100: a -6 dBFS tone near 67 kHz,
2^16 cycles, a periodic Hann window and a fixed-seed dither of 1e-3 at the quantizer.
Each edge's spill into the window before it is counted in the edge's own cycle, so the
loop stays causal. A record's SNDR moves by about 1 dB with the dither seed once the
feedback is not ideal, so each figure is the mean noise power of eight records with fixed,
distinct seeds (powers averaged, not dB), and the ideal baseline is taken the same way.

.. list-table:: SNDR terms (sign-off run)
   :header-rows: 1

   * - SNDR, mean noise power of 8 records (dB)
     - typical
     - slow_cold
     - fast_hot
   * - Ideal modulator (``sndr_ideal_db``)
     - 78.50
     - 78.50
     - 78.50
   * - Slice before the resistor strings and the driver supply, previous revision's sign-off run
     - 78.52
     - 78.14
     - 77.99
   * - Model, droop only, no edge terms (``sndr_droop_db``)
     - 78.34
     - 78.35
     - 78.18
   * - Model (``sndr_db``, the stretch row)
     - 78.69
     - 78.83
     - 78.24
   * - Lowest to highest record of ``sndr_db``
     - 77.95 to 79.62
     - 77.83 to 79.85
     - 77.27 to 79.03
   * - Model with the folded reference noise (``sndr_noise_db``)
     - 77.78
     - 77.86
     - 77.01

Below about 0.8 dB the eight-record mean cannot tell terms apart: the full model lands above
the ideal modulator at typical and slow_cold, although its in-band error power adds to the
ideal's. The stretch row is met at every corner, by 0.24 dB at fast_hot, within that spread.

The reference's wideband noise is multiplied by the bitstream and folds into the band. The
model adds it as a seeded per-cycle term on the 1 cycles, sized from a ``.noise`` run of
vref with the DAC parked at each state from 100 Hz to 1 GHz, averaged over the cycle's
window (``benches/model_noise.sp``). ``sndr_noise_db`` is therefore an estimate from
``.noise``. It costs 0.9 to 1.2 dB.

The model's SNDR against a rise-fall skew added to the DAC's own (+3.8 ps at typical in its
DAC run), from the typical run's saved parameters of the clean-clone CI run (``python3 -m
rovref.model build/signoff/rovref/spec/model/typical/model_parameters.json
--skew-ps=-17,-11,-6.2,6.2,11,17``):

.. list-table::
   :header-rows: 1

   * - Added skew (ps)
     - -17
     - -11
     - -6.2
     - 0
     - +6.2
     - +11
     - +17
   * - ``sndr_db`` (dB, model)
     - 74.1
     - 76.3
     - 77.5
     - 78.7
     - 78.1
     - 76.0
     - 74.2

The measured 3 sigma of the skew under mismatch, 6.2 ps about its mean (section DAC slice),
costs 0.6 to 1.2 dB at typical (78.1 and 77.5 dB), against 4.0 to 4.9 dB for the 17 ps of
the review's slice. At +6.2 ps the model still meets the 78 dB stretch row; at -6.2 ps it
misses it by 0.5 dB.

``make long-record`` repeats the model through the modulator with 2^18 cycles from the
parameters that a model-bench run saved. The spectrum below is from the previous
revision's run and was not repeated.

.. image:: sndr_spectrum.png

In that spectrum the reference error shows as a floor near -125 dBFS in band and a second harmonic, where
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
     - ``pm_bfvf``, 13.7 to 39.8 deg at the three corners (``signoff/rovref.toml``)
   * - ``startup_injector_open``: the start-up injector's drain on a node of its own
     - bias
     - ``ramp_start``: after the 100 us supply ramp vref stays at 0 V at slow_cold, a
       100% error (``signoff/rovref.toml``)
   * - ``pair_finger_wrong_side``: one input-pair finger drawn on the other side
     - core layout
     - LVS (``signoff/core.toml``)

The decap fault moves the model's parameters. ``signoff sim signoff/rovref.toml model
--corner typical`` on a copy with the patch applied gave the figures below, beside those
of the design. Both columns are from the previous revision, with the DAC slice as a
schematic and single-record SNDR, and were not repeated.

.. list-table:: Model figures at typical, with and without the decap fault
   :header-rows: 1

   * - Figure
     - Design
     - Decap fault
   * - Largest \|Z\| (ohm), at (MHz)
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

The core is 23507 um2 (OTA half 108 x 73 um on the left, BFVF half 84.65 x 78.5 um on the
right, joined by metal3 buses above them). The input pair is drawn as two rows of eight
5 um fingers, AABBBBAA over BBAAAABB with a dummy at each end, in one n-well on ``tail``. The red
cross marks the common centroid of XM1 and XM2. RE and its eight replica resistors, each
two 71 um strips, are one array of 1 um wide rppd strips with a dummy at each end.
``signoff run signoff/core.toml`` of this revision reports no DRC violation, an LVS match and
``pm_bfvf`` of 55.9 to 74.2 deg on the extracted core (error-amplifier loop open for AC).

.. image:: layout_dac.png

The DAC slice is 86.84 x 20.43 um, 1774 um2, drawn by ``layout/rovref_dac.tcl`` (the
slice before the strings was 45.8 x 121.7 um, 5571 um2). The picture shows it whole at the
top and its device rows enlarged below. The devices stand in one row, each NMOS under its
PMOS, in three n-wells: vdig for the clock buffers and the master, vdrv for the slave,
drivers and compensation driver, and vref for the two switches. Straight metal2 tracks in
the channel join them. The resistors are 27 strips of 0.5 um rppd, 14.5 um each, in one
orientation: the DAC's 8 units, the leg's 16, a shorted dummy at each end and one between
the DAC string and the leg. Each string folds away from its switch. ``swl`` leaves its
column upwards and runs above the rows and the strips, away from ``sw``. The MIM stands
over the strips at its tap ``t4``. ``signoff run signoff/dac.toml`` of this revision
reports no DRC violation and an LVS match.

The pictures are written by ``doc/layout_plot.py`` (``make plots``) from
``build/layout/rovref_core.gds`` and ``build/layout/rovref_dac.gds``.

Curves
------

.. image:: switching_typical.png

vref and the DAC current over ten cycles of the PRBS9 bitstream at typical (switching
bench, extracted core and DAC).

.. image:: loop.png

Loop gain and phase of the BFVF loop (error-amplifier loop open for AC) and of the
error-amplifier loop at typical, at no load and full load (loop bench, extracted core and
DAC).

.. image:: psrr.png

Rejection from vdd to vref with the DAC at full load (psrr bench, extracted core and DAC).

.. image:: impedance.png

Closed-loop output impedance at vref, decap included, the mean of the two parked DAC
states, with the model's fit dotted (model bench, extracted core and DAC, and model).

.. image:: model_histogram.png

Per-cycle error of the 200 measured cycles, transistors and model (model bench).

.. image:: startup.png

vref after ``en`` rises at full supply, falls and rises again, with the DAC parked at full
load (startup bench, extracted core and DAC).

.. image:: ramp.png

vref during the 1 us and the 100 us supply ramp with ``en`` high, vdig settled before the
ramp and the DAC parked with ``bit`` low (ramp bench, extracted core and DAC).

The plots are written by ``doc/plots.py`` from the sign-off run's folders (``make
plots``), and the spectrum by ``make long-record``.

Not covered yet
---------------

- The DAC's rise-fall skew rows (own, +-1.5 ps at 1.2 and 0.9 V) are missed at every
  corner but fast_hot at 1.2 V, by up to 4.7 ps, and the skew under mismatch (sigma
  2.06 ps, mean + 3 sigma 9.3 ps against 4.5 ps) is missed. Both need a slave whose launch
  both edges share.
- The charge drawn from vref per transition (own, 10 fC) is 14 to 17 fC on the extracted
  slice.
- The hv gate-drain and drain-source start-up rows are missed by 8 mV at fast_hot.
- While vdig powers up with ``en`` low, XPst and XPsw of the bias's start-up branch exceed
  the own 1.65 V lv limit at ff and 105 C. No bench runs vdig's power-up.
- The rows run with the extracted core and DAC slice, but the bias, the driver supply and
  the decoupling capacitor stay schematics, so signoff words every row "on the schematic".
- The crossings of ``doc/crossings.rst`` are of the previous revision; of this revision only
  the DAC slice at the two passive crossings and the start-up runs of ``make nodesets`` were
  run.
- The noise is a ``.noise`` estimate at a parked DAC state. ngspice has no periodic noise
  analysis and its devices are silent in transient. The folded wideband noise enters the
  model's ``sndr_noise_db`` the same way.
- The standby mode and the programmable reference level are not built. The DAC benches
  already run at the 0.9 V level.

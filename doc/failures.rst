Design failures
===============

Each note gives what failed, the cause and the fix. Block failures were met on the block
benches with ideal neighbours, the others on the project's benches.

Core (OTA and BFVF)
-------------------

- Start-up overshoot to 1.49 V at typical. Cc held 0 V while the core was off, so at
  release ``vset`` rose by the second stage's Vgs (about 0.7 V) in 40 ns before Miller
  slewing took over, and vref followed. Fixed by precharging the second-stage gate to a
  replica of its Vgs while off, which needs ``pd_p`` on the OTA.
- The first precharge still overshot at slow_cold. Its pass NMOS, gated by ``pd`` at
  1.08 V, stayed in weak inversion. Fixed by a ``pd_p`` PMOS directly on the gate node and
  a ``pd`` NMOS that switches the clamp diode's source.
- Mc ran at 34 uA instead of 40 uA. I1 has only 0.23 V of Vds, which costs about 8%
  against its diode through channel-length modulation. Fixed with a 9x Mc-bias mirror in
  place of 8x.
- Inner unity-gain frequency of 11 MHz at typical with a 40 um Mp. gm of Mp was too low,
  so Mp was widened to 80 um (15.9 MHz).
- A hard Cc precharge from vdig, enabled while the supply-good hold was asserted, mended
  the 1 us ramp peak but forward-biased two junctions. With vdd still near 0 V it held
  ``d2`` 0.88 V above the vdd n-well of the weak precharge PMOS, and while off ``d2``
  sat 0.55 V above ``tail``, the input pair's well, which XM1 pulls down to a Vsg because
  vref is at 0 V. The first cut already had 0.39 V there. Replaced by two NMOS followers
  from a replica stack on vdd, one on ``d2`` and one on ``tail``, which also took the vdig
  supply and the precharge request off the core.
- A 5 uA pull-up on ``tail`` alone, in place of the second follower, left 0.34 V across
  the pair's drain junction during the 1 us ramp, because it charged the well slower than
  the follower charged ``d2``.
- The followers' stack PMOS (1/10 um) kicked its own drain ``vr`` to -0.27 V when ``pd_p``
  fell, and the follower then saw 3.87 V gate to drain. The forming channel of 10 um2 of
  gate drew its charge from ``vr``. Fixed with a 0.3/3 um PMOS, which keeps the ratio.
- The replica nodes ``b3`` and ``bp`` of the BFVF float while off, and the operating point
  put them 0.29 V above vdd at slow_cold, forward-biasing the replica PMOS drains. Fixed
  with ``pd_p`` pull-ups to vdd.
- At release vref starts from 0 V with ``vset`` at 0 V, so Mc is off, all of I1 flows in
  M4 and ``y`` falls to 0.3 V. When Mc takes over, RE pulls ``y`` back while ``g`` rises,
  and ``y`` overshot vdd by 0.15 V at fast_hot (3.75 V across M3's gate and drain). Fixed
  with a 5 uA floor current in RE (``XMsy``), which keeps ``y`` 0.19 V below vdd, and
  one finger less in I1's Mc-bias mirror so that Mc's current stays near 40 uA. The BFVF
  margin at fast_hot, full load, went from 65.9 to 63.0 deg on the schematic.
- When ``en`` falls, ``XMpo`` empties vref in tens of ns while node ``x`` has no path of
  its own, so it emptied through Mc's drain junction into the ``fb`` well (0.36 V forward
  at slow_cold). Fixed with a ``pd`` switch from ``x`` to vss.

Bias
----

- A shifter low node sat at 0.07 V after the operating point at ss, -40 C, 3.6 V, putting
  3.53 V on a latch PMOS gate. The cut-off clamp had left the node to leakage. Fixed with
  NMOS keepers from the second diode node of the clamp floor.
- The start-up pull-up's 3 um2 gate, switched by ``enb``, pulled ``st`` to -0.45 V at
  every rising ``en``, as its channel formed and drew charge from ``st``. A small switch
  above a pull-up whose gate sits at vss moved nothing, because the long channel still
  formed at the switching instant. Fixed with the long device on vdig, gate at vss and
  channel always formed, and the small switch between it and ``st``.
- Seen in a run outside the project's benches: while vdig powers up with ``en`` low, the
  channel of XPst forms and pulls ``stp`` below vss, so XPst and XPsw pass the own 1.65 V
  lv limit at ff, 105 C. The cause is the same channel charge as the ``st`` kick above,
  now drawn as vdig rises. Not fixed; no bench powers vdig up (``signoff/pending``).
- The level-shifter pull-down drains ``dna`` and ``dnb`` float while their NMOS turns off,
  and the falling gate kicked ``dna`` to -0.32 V. Fixed with 37 fF of MIM on each.
- Swapping the inputs of the power-down NAND, tried against the 1.45 V across
  ``XNnand1`` when ``en`` falls, made the 100 us ramp stop at the hold release with
  'timestep too small'. The NAND was left as it was, since 1.45 V is within the lv limit.
- ``pd_p`` sat at 2.1 to 2.3 V when off at fast_hot, so the PMOS switches had only 1.3 V of
  drive, and the clamp reached 3.22 V at the shifter crossing. Fixed with a floor of four
  diodes and the clamp's bulk tied to its source.
- The hold never released at tt, -40 C. A fixed lv PMOS pull-up spread 0.9 to 1.9 uA
  over the corners against about 1.1 uA from the detector. Fixed by mirroring the pull-up
  from the core current, so the release is a current ratio.
- An lv gate saw 1.57 V because ``hold`` was kicked below vss through the detector's
  gate-drain capacitance when ``en`` fell. Fixed with a 73 fF cap_cmim on ``hold``.
- The hold released late, at 2.42 V at slow_cold, with a 1/4 detector ratio. Fixed with a
  3/8 ratio against the mirrored pull-up.
- The output currents spread from -26% to +42% over the corners, against about 10% that
  the receiving blocks were designed for. A plain rppd beta multiplier cannot do better
  (rppd corners alone move it -14% to +18%). Not fixed in the first cut; the loop and
  switching figures are taken with this spread.
- With ``en`` low the design drew 11 to 25 uA. The Cc precharge followers and their
  replica stack ran from a pull-up on vdd and, with ``sense`` at 0 V, fed the pair and the
  mirror. Fixed by running the stack from a copy of the bias core current (``ibp_pre``),
  which stops with ``en``. The bias's own floor diodes were made smaller and its bleed
  longer (40 nA), which leaves 0.05 uA at typical.
- The hv gate-drain and drain-source rows missed at fast_hot by 12 and 24 mV in start-up
  and by 1.2 mV after a 1 us ramp. Every failing device has one terminal parked at vdd
  and one at vss while off, and the node at vdd is lifted by the Miller charge of a gate
  that rises, or the node at vss pulled down. Three attempts at fast_hot:

  - Cascodes on vdig above the shifter pull-downs, with the 37 fF moved to their inner
    nodes, so the shifter drains no longer sit at vdd below a moving gate. Start-up
    3.613 / 3.616 V, ramps 3.457 V (met). Kept.
  - On top of that, a fast ``pd`` copy for the shifter and a weak ``pd`` driver for the
    core. ``pd_p`` then released the BFVF replica gates about 50 ns before ``pd`` let
    ``ibp_bfvf`` up, which lifted ``b3`` to 3.662 V. Dropped.
  - The cascodes and a weak ``pd`` driver for both (40 to 70 ns edges). Start-up 3.608 /
    3.608 V, now from ``nb`` and ``nbo`` pulled 8 mV below vss by the ``enb`` edge
    through XNoff and XNooff, and ``g`` 6.8 mV above vdd when ``en`` falls. Kept. The
    start-up rows stay missed by 8 mV.
- With the smaller floor diodes of the off-current fix, a 1 us supply ramp at ss, -40 C,
  3.6 V put 3.47 V on the gate of the shifter cascode XPca, because the diodes charge the
  floor's 150 fF too slowly. The floor capacitor to vdd gave 2.95 V but forward-biased a
  junction by 0.67 V, and a quarter of the capacitor gave 3.36 V. Not fixed; it is a miss
  at one crossing (``doc/crossings.rst``).

DAC
---

- Rise-minus-fall skew of -12 ps at typical and -38 ps at slow_cold in the first cut.
  The switch node fell slowly because the switch NMOS gate reaches only vdig, and the
  slave latch output fell slowly too. Fixed with a 2 um switch NMOS, a 0.6 um slave
  input PMOS, a 0.25 um slave output NMOS and a 0.5 um wide resistor.
- While vref is below about 0.5 V the switch PMOS cannot hold ``sw``, so ``vg`` pulled it
  up through the resistor and forward-biased the PMOS drain into the vref well by up to
  0.6 V, while off and for the first 100 ns after release. Fixed with a clamp NMOS on
  ``sw`` driven by a vdig inverter of vref, so the DAC needs no power-down input.
- The operating point can leave the flip-flop inconsistent with ``bit`` at slow_cold and
  fast_hot. Every bench therefore sets the state before it reads the DAC current.
- The reference's droop depended on the data, because the DAC resistor loaded vref only
  in the 1 cycles. Fixed with the complementary leg, which draws the same 10 uA in the
  0 cycles through a half-width switch and two resistor units in series.
- Skew of +2.9 ps at the 1.2 V level and +26.9 ps at 0.9 V (typical, schematic) in the
  slice as first landed. The switch PMOS's edge ran on vref and its NMOS's on vdig, so
  the two edges scaled differently with the level. Every stage from the clock edge to
  the switch was moved onto vref, with data crossing from the vdig master half a cycle
  before the edge.
- A cross-coupled level-shifting pair into vref gave +8.5 / -36 ps (1.2 / 0.9 V, typical,
  schematic). Its two edges take different paths through the pair.
- A transmission-gate slave on vref gave -0.2 / +9.2 ps. The gate passes a rising edge on
  its PMOS alone above vref - Vtn, which slows it at the lower level.
- A clocked-inverter slave gave -5.5 / -27.9 ps. Its PMOS clock came one inverter after
  its NMOS clock, and that inverter's delay grows as the level falls.
- Matching the two slave clocks with a weak one-stage rclkp path gave +4.1 / -4.0 ps at
  typical on the schematic, +2.6 / -20.1 ps at slow_cold and +0.2 / -0.7 ps at fast_hot.
  Drawn, the 3.4 fF of wire on rclkp slowed the weak stage, and the extracted slice gave
  -67 ps and 0.85 mV of ``ref_error`` at typical. Fixed by sizing the rclkp stage for its
  wire (0.5 / 0.7 um), which gave 0.36 mV at typical.
- ``ri1`` rose 0.32 V above the vref well at ss, -40 C with vdig at 1.32 V, while
  Rovref was off. It kept the charge it held when vref fell, and the next clock edge
  lifted it through the gate-drain charge of its inverter. Fixed with vlow clamps on
  ``ri1`` and ``mr``, the two vref nodes driven from vdig gates. ``ri2``, which is left
  charged the same way, still reaches 0.307 V there (startup_junction, a crossing).
- With that sizing, and the two low-reference clamps added later on ``ri1`` and ``mr``,
  the extracted skew is +0.9, +2.9 and -5.1 ps at the 1.2 V level and -8.5, -17.2 and
  -11.4 ps at 0.9 V (typical, slow_cold, fast_hot). Not fixed. An
  inverter's rising output is made by a PMOS and its falling output by an NMOS, and the
  two slave clocks differ by one inversion, so the DAC's rising path has one more PMOS
  transition than its falling path. Their ratio moves with the level, temperature and
  process, and the skew with it.
- The per-cycle row was met only on a lumped resistor. The kit's rppd puts half of a
  strip's body at each end, so the 117.9 um DAC strip (RC 0.66 ns) simulated with no
  delay. Cut into 8 series units of 14.5 um, the schematic slice read 0.998 mV at
  typical (0.289 mV lumped), with 0.272 mV once the linear spill is removed: the line's
  slow tail puts part of each pulse's charge into the next window. 16 units read 1.035 mV,
  so 8 units represent the line. Every resistor of the slice is now a string of units.
- Exact compensated-divider capacitors on the first three taps only (ideal elements, a
  trial) gave 0.930 mV. The current into ``vg`` is set by the far end of the line, which
  those taps barely move. Capacitors on the far taps alone made it worse (1.1 to 2.1 mV in
  a linear RC model of the line).
- One MIM unit (2 x 2.2 um) from ``sw`` into the middle tap ``t4``, about four times the
  compensated-divider value, balanced the charge before and after the window boundary and
  gave 0.267 mV at typical, but it drew its charge from vref: 12.8 fC per rising edge,
  14.0 fC at ss with low passives. Not kept.
- The same MIM driven by a half-size inverter on vdrv gave 0.312 mV. Its edge came later
  than ``sw``'s and over-compensated. Fixed by a full-size copy of the switch inverter on
  vdrv from the same gate node, which keeps ``swc`` in step with ``sw`` (0.256 mV at
  typical, 0.412 mV at slow_cold on the schematic) and takes the kick's charge from vdrv.
- With a first driver-supply follower (``rovref_drvsup``) and no start-up path, vdrv rose
  behind vref, and the vdrv nodes driven from vdig gates forward-biased into the vdrv well
  by 0.319 V. Fixed by tying vdrv to vref while ``pd`` is high and for 0.5 us after it
  falls.
- The follower's replica node kept 0.65 V while Rovref was off, so the follower turned on
  before its bias at the next enable. ``pd`` now empties the replica node.
- A first cut with a lv NMOS current sink left vdrv 12 mV below vref. The follower's
  current now comes from a hv PMOS source (``XPf``, ten times the bias input).
- A 40 / 1 um follower and 30 x 30 um vdrv capacitors spread vdrv against vref by 5 mV
  and more over the corners, since the follower's gate-source voltage no longer matched
  its replica's. The follower is 9 units of the replica, and vdrv holds two 25 x 25 um
  MIM units. vdrv stays within -6.0 and +2.3 mV of vref over the 15 corners and crossings
  at both levels (supply block bench, schematic).
- The charge drawn from vref at each data transition (own row ``edge_charge``, 10 fC)
  stays above its limit after three attempts. Moving the pre-drivers onto vdrv took it
  from about 50 fC to 12.9 and 11.1 fC (rise and fall, schematic slice with the lumped
  resistor). Driving the compensation MIM from vdrv instead of from ``sw`` kept its
  12.8 fC off vref. Halving both switches took the extracted slice from 17.45 to
  16.16 fC and was not kept, since the switches' own gate charge is a small part. Most
  of what is left is the leg's 16-unit string, which stores about 13.6 fC at each ``swl``
  rise, less what its far end still lags. The redrawn slice with the resized drivers and
  the 1.7 um switch NMOS reads 15.0 fC at typical (14.5 to 16.6 fC over the three
  corners) on the extracted slice and 9.6 fC (9.5 to 10.4 fC) on the schematic, whose
  taps carry no wiring.
- The first drawing of the string slice (27 strips, MIM over ``t4``) read 0.567 mV of
  ``ref_error`` at typical, extracted, with the MIM sized on the schematic (2.0 x 2.2 um).
  The tap wiring adds about 0.5 fF to each tap and 1.6 fF to ``t4``, so the kick
  overshot. Sized on the extracted slice: 2.2 x 2.4 um gave 0.245 mV, 2.4 x 2.6 um
  0.482 mV and 2.6 x 2.8 um 1.008 mV at typical, so the figure follows the MIM closely
  and the MIM corners move it by about half of one step.
- With the DAC resistor as a string, the switch node's edge speed became part of the
  skew, and a balance made on the lumped resistor (+-1.8 ps) no longer held. The resized
  slave and drivers with a 2 um switch NMOS gave +7.1 / +3.1 ps at 1.2 / 0.9 V (typical,
  extracted) and +11.3 / +17.7 ps on the schematic. Trials on the schematic at typical
  (1.2 / 0.9 V): both switch PMOS at 2 x 2.25 um, +4.9 / +6.3 ps; a 1.34 um switch NMOS,
  +5.1 / +6.0 ps; a 1.0 um one, +0.3 / -3.6 ps; 1.34 um with a 3.2 um d2 NMOS, -2.8 /
  -9.6 ps. vg moved by -1 mV left the skew at +11.2 ps, so the skew is timing and not
  an amplitude error. Every knob moves the 0.9 V figure about twice as far as the 1.2 V
  one, so at one corner both levels fit +-1.5 ps only within about 0.2 ps at 1.2 V, and
  the corners spread more than that. Extracted, the 1.34 um NMOS gave -2.0 / -13.7 ps:
  wiring of 12.7 fF on ``s1``, 10.7 fF on ``rclkn`` and about 8 fF on ``mr`` and ``d2``
  slows the drawn slice (clock edge to switching 387 against 304 ps at 1.2 V, 685
  against 515 ps at 0.9 V), so schematic and layout balance at different widths. Kept
  1.7 um, which puts the extracted slice's worst at either level near the same size:
  +0.9 to +4.3 ps at 1.2 V and -5.1 to -3.4 ps at 0.9 V over the three corners. Not
  fixed; the rows need a launch that both edges share.
- Skew under mismatch (own row ``skew_mismatch``, 3 sigma within +-4.5 ps) is missed.
  The review's slice had a sigma of 5.64 ps. Four separate PMOS on each edge path and
  wider slave and driver devices took it to 2.06 ps on the lumped resistor (3 sigma
  6.19 ps about the mean), 2.25 ps on the extracted string slice with a 2 um switch NMOS,
  and 1.93 ps with 1.7 um (30 samples, typical, mean +3.2 ps, so mean + 3 sigma is
  8.9 ps; 2.06 ps and 9.3 ps at the later 50 ps step). The single-ended launch sets a
  floor near 2 ps, as the review found.

Benches
-------

- ngspice dropped the ``.nodeset`` on the flip-flop because the operating point fell
  back to gmin stepping, so the DAC parked at the wrong state. A weak resistor on the
  slave's output node could not overdrive its inverter. Fixed with a 5 kohm bench
  resistor on the slave's held node (the keeper side).
- The operating point of the whole circuit failed direct Newton, gmin and source stepping
  at most corners and fell back to ngspice's transient solution. That solution was NaN
  with the DAC at full load, and in the loop bench it landed in a false state with vref at
  2.4 V whenever a large capacitor closed the outer loop at DC only, because the transient
  fallback charges it with a time constant of seconds. Fixed with operating-point hints
  for every node of the bias and core, generated by ``rovref/nodeset.py`` from the settled
  end of the startup bench at each corner, and hints for the flip-flop. Every parked bench
  also refuses to print figures when vref is more than 50 mV from the bandgap input.
- A large inductor from vref to ``sense`` in the loop bench gave a false operating point
  in the same transient fallback. The bench closes the outer loop at DC through 1 Gohm and
  1 F in its place.
- At a crossing whose hints came from another corner, the BFVF run's operating point in
  the loop bench fell back to the transient solution and landed at vref = 3.51 V. An
  inductor in place of the 1 Gohm did not help, since any change of the two elements
  changes the transient fallback. Fixed with hints for every crossing.
- With the driver supply and the string slice, the BFVF run's operating point in the loop
  bench failed Newton again at typical and slow_cold, even with hints renewed from this
  revision's startup runs, and the transient fallback settled at vref = 2.48 to 2.98 V
  with ``sense`` held by the 1 F capacitor. The outer loop's DC path is now an inductor,
  1 fH in the error-amplifier run and altered to 1 MH in the BFVF run, so both operating
  points solve the same DC circuit; both runs now converge by Newton at the three corners.
- In the first clean-clone run with the string slice, the ``dac`` runs and 21 of the 30
  skew samples passed their time-outs (10 and 3 minutes), since the three sign-offs run
  side by side and a run then gets about a third of a core. Every time-out is now about
  three times a run's CPU time or more.
- In a clean-clone CI run the core sign-off failed: both ``loop`` runs at fast_hot had not
  finished after their 15 minutes, where one takes 2.6 minutes of CPU alone (``signoff sim
  signoff/core.toml loop --corner fast_hot``). The block sign-offs run at a lower priority
  than the whole circuit's, and while its runs fill every core a run of theirs gets about a
  tenth of one (the core's ``loop`` at typical took 168 s there and 16 s in the whole
  circuit's sign-off). The block benches' time-outs are now about twenty times a run's CPU
  time or more.
- The DAC benches' skew depended on the largest time step by more than a ps: at the 0.9 V
  level, typical, extracted, the skew bench read -4.07 ps at 20 ps, -2.76 at 50 ps, -3.32
  at 10 ps and -3.23 at 5 ps. The figures before this note were taken at 20 ps and carry
  about 0.8 ps of numerical error. The DAC benches now take 50 ps (about 0.5 ps of error),
  and the whole-circuit ``switching`` deck, which judges no skew, 100 ps.
- A skew bench of 4 warm-up and 24 measured cycles read -1.42 ps at the 0.9 V level,
  typical, against -4.07 ps with 32 cycles and -3.45 ps from the ``dac`` bench's 200 (20 ps
  step), since the skew of a short record depends on which edges it holds. Not kept; the
  bench keeps 32 cycles.
- The 10 us ramp at ss with bcs passives stopped at the hold release with 'timestep too
  small' on a 50 ns step limit. A 20 ns limit runs it.
- ``signoff sim`` exits non-zero when a row is missed, which stopped ``make nodesets``
  before it wrote any hint. The target now goes on, and ``rovref/nodeset.py`` fails on a
  missing raw file instead.
- The model's impedance deck compared the operating point with the transient's settled
  vref, but the ``op`` had made its own plot current, so the transient's vector was not
  found and the check was skipped with only a warning. The check now names the vector
  with its plot (``tran1.vref_end``), and a run was seen to trip it at a tighter bound.

Measures and model
------------------

- The start-up figure passed a bias that never started. With the start-up injector's
  drain left open (the planted fault ``startup_injector_open``), vref stayed at 0 V, and
  at fast_hot the settling time, taken against the run's own final value, came out as
  1 ns. Each start's final value must now lie within 1% of the bandgap input, or the
  figure fails.
- The first vector fit (plain pole relocation) left the supply-rejection fit 160% off at
  worst below 20 MHz, around its notch near 15 MHz, and the impedance fit 1.2% off. With
  relaxed vector fitting (the sigma function's constant left free) they are 6% of the
  largest value and 0.6% at typical.

Whole circuit
-------------

- vref overshot to 1.71 V at typical and 2.03 V at slow_cold during the supply ramp. The
  bias mirrors already run during the supply-good hold, so the OTA drove ``vset`` to about
  1.2 V before vref could rise. At a release near 2.25 V the OTA's slew also outran what
  Mp could charge, so Mc never conducted until vref passed the bandgap voltage. Fixed in
  ``rovref_ota`` by parking its mirror with ``pd_p`` and soft-starting it with 2.5 pF to
  vdd. The ramp peak is now 1.201 to 1.202 V at every corner.
- Seen in a run outside the project's benches: with vdig rising together with vdd, vref
  overshoots past the own ``ramp_peak`` limit. Not fixed in the circuit: the port table
  requires vdig settled before vdd rises, as the ramp bench has it.
- The untrimmed offset came out at 10.4 mV (3 sigma about the mean of 50 samples, sigma
  3.46 mV) against the 10 mV limit, with 40 um2 input devices and mirror. The input pair,
  the mirror load and the second stage were doubled in width (80 um2 devices), and the
  supply-good replica with them to keep its current density.
- Gate-drain voltages reached 3.79 V on the bias start-up injector and 3.6 V on a
  level-shifter pull-down while Rovref is off at 3.6 V. The injector's was the ``st``
  kick (see Bias). Nodes that sit at vdd while off still rise 1 to 20 mV above it for a
  moment when the NMOS below them turns on (the gate's own Miller kick) or when a
  1 us supply ramp ends, so the hv rows at 3.6 V are missed by that much at fast_hot.
  See Bias for the three attempts that followed.
- With the extracted DAC slice and the new bias, several parked benches stopped at
  slow_cold and two crossings: the operating point of ``psrr`` and of ``startup`` (with
  ``en`` low at ss, -40 C, vdig 1.32 V) ended in NaN, and 10 us ramps stopped at the hold
  release with 'timestep too small'. Every parked bench now sets ``rshunt`` to 1 Tohm,
  ``startup`` limits its step to 2 ns and ``ramp`` to 10 ns.

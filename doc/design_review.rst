Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. Each
finding below came with a failing case worked by hand, and the plan was fixed before the
circuits were drawn. A second review of the plan added cases 9 and 10, and a review of the
first cut, by simulation of the landed design, added cases 11 to 13. A review of the drawn
core and the model added cases 14 to 17, and a review of the amended plan cases 18 to 23,
of which 18, 20 and 22 belong to the standby and level modes that are not built yet. A
review of the drawn DAC slice added cases 24 to 29, and a review of the datasheet, by
simulation outside the project's benches, case 30. The last column names the run or test
of this project that covers each case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Slow vdd ramp with ``en`` high. Below about 2.2 V the OTA's vbg-side input cannot
       conduct, ``vset`` rises to vdd and Mp drives vref up behind vdd, so the lv DAC
       devices see 2 V or more while ``ramp_start`` still passes.
     - high
     - A supply-good hold in ``rovref_bias`` keeps the off state until a replica of the
       OTA's vbg-side input device conducts.
     - ``ramp`` and ``startup`` print ``vref_peak_v``, held to 1.32 V by the own rows
       ``ramp_peak`` and ``startup_peak``.
   * - 2
     - Run time. At about 1 s of CPU per clocked cycle a ramp with the clock running
       would take hours.
     - high
     - Only ``switching`` runs the clock. The other benches park the flip-flop and work
       from an operating point or an unclocked transient. Every bench sets ``minutes``.
     - The CPU time of the 240-cycle run is recorded in the README.
   * - 3
     - Inner-loop phase margin with a 20 uA Y branch and a fixed I1 (Y pole at or below
       the crossover, Mc current spread 20 to 70 uA).
     - high
     - RE of 37 kohm, I1 built as a mirror of Mc's bias plus a replica of the RE current.
     - ``loop`` prints ``pm_bfvf_deg`` and ``ugf_bfvf_mhz`` at both loads (row ``pm_bfvf``).
   * - 4
     - Tian's method at ``fb`` with the outer loop closed measures the inner loop divided by
       one plus the outer loop, which crosses 0 dB twice.
     - high
     - The BFVF loop is measured with the outer loop closed at DC only, the
       error-amplifier loop at ``sense`` with ``fb`` closed. A loop with more than one
       0 dB crossing prints no margin.
     - ``loop`` (rows ``pm_bfvf`` and ``pm_ea``).
   * - 5
     - The flip-flop state at an operating point is undefined, so a parked bench can run at
       another DAC load than its row names.
     - medium
     - Every parked bench sets the flip-flop (clock edges in transients, a bench resistor on
       the slave's held node at DC) and refuses to print figures unless the DAC current is
       within 5% of its parked value.
     - ``loop``, ``psrr``, ``noise``, ``offset``, ``startup``, ``ramp``.
   * - 6
     - The measure passes a DAC that never switches, an inverted DAC or one that drops bits.
     - medium
     - Bits are recovered from the sign of each cycle's charge and compared with the PRBS9
       at the one latency that fits. Any mismatch, too few switching instants, a mean
       charge more than 20% from 250 fC or a value that is not finite fails the run.
     - ``tests/test_measure.py``: stuck at 1, inverted, dropped bit, low current, NaN,
       missing file, garbled line, too few cycles.
   * - 7
     - hv gate voltage above 3.3 V at vdd = 3.6 V from rail-to-rail switches and shifter.
     - medium
     - Pull-downs are hv NMOS driven at vdig levels, and ``pd_p`` has a limited swing.
       The shifter was sized at ss, -40 C, 3.6 V, vdig 1.08 V.
     - ``startup`` and ``ramp`` print ``hv_vgs_max_v`` (own rows ``startup_gate_stress``
       and ``ramp_gate_stress``). The shifter crossing was run on the bias block alone.
   * - 8
     - Removing only the two means counts the DAC's own linear edge shape as reference
       error (0.41 mV for a symmetric 100 ps edge).
     - high
     - Superseded by case 9. The spill-corrected figure is still printed beside the row's
       figure.
     - ``tests/test_measure.py``: a symmetric 100 ps edge reads its known 0.41 mV with the
       means removed and zero with the spill removed.
   * - 9
     - The locked row removes the mean of each bit value and nothing else, but the plan's
       figure also removed a fitted spill. A DAC with 100 ps edges would read 0.44 mV by the
       plan and 0.60 mV by the row.
     - high
     - ``ref_error_rms_mv`` is now the means-only figure of the row, and the spill-corrected
       figure is printed as ``ref_error_spill_removed_mv`` for information. The DAC edges
       are 15 to 30 ps, so the edge shape costs under 0.1 mV.
     - ``switching`` at every corner; ``tests/test_measure.py`` (symmetric edge and
       asymmetry cases).
   * - 10
     - ``hv_vgs_max_v`` covered only the switch devices, so a start-up device with its gate
       at vdd and source at vss while disabled at 3.6 V would pass.
     - medium
     - ``hv_vgs_max_v`` is the largest gate-source voltage of every hv transistor of the
       top, over the whole run from before ``en`` rises until settled, found in the
       deck that was simulated, so an extracted core is covered too. ``ramp`` prints it too.
     - ``startup`` and ``ramp`` (own rows); ``tests/test_transient.py``.
   * - 11
     - Supply ramp of 1 us with ``en`` high. The supply-good hold released before the weak
       Cc precharge (a 1/10 um PMOS) had lifted ``d2`` to the second stage's Vgs (0.06 V
       instead of 0.75 V), so ``vset`` jumped by a Vgs and vref peaked at 1.46 V at
       slow_cold and 1.48 V at ss, -40 C, 3.6 V, vdig 1.08 V. Widening the PMOS mends the
       peak but raises the off-state current from 3 uA to 22 to 30 uA.
     - high
     - Two NMOS followers from a replica stack (Vgs of a follower plus the M6-density
       diode) precharge ``d2`` and the input pair's well while off. They carry no
       standing current and charge Cc within tens of ns once vdd passes about 1.6 V.
     - ``ramp`` at 1, 10 and 100 us at every corner (own rows ``ramp_peak`` and
       ``ramp_gate_stress`` and the stress rows); crossings in ``doc/crossings.rst``.
   * - 12
     - Nodes kicked outside the rails at enable. Forming the channel of the start-up
       pull-up (3 um2 of lv gate, switched by ``enb``) pulled node ``st`` to -0.44 V, put
       1.65 V across that lv PMOS and 3.79 V gate to drain on the hv injector. When
       ``en`` falls, the NAND stack node puts 1.45 V across ``XNnand1`` at fast_hot.
     - high
     - The long pull-up keeps its gate at vss and its channel formed, and a minimum
       switch below it connects it to ``st``. The start-up bench now toggles ``en``
       (rise, fall, rise). The 1.45 V of the NAND is within the lv rows' 1.65 V and was
       left as it is.
     - ``startup`` and ``ramp`` print the largest gate-source, gate-drain and drain-source
       voltage of every hv and lv device and the largest forward junction voltage, each
       with its worst device. Own rows: hv gate-drain and drain-source at most 3.6 V, lv
       at most 1.65 V, junctions at most 0.3 V.
   * - 13
     - The loop bench could not run at ss, -40 C, 3.6 V. Its operating-point hints were
       chosen by vdd alone, so that crossing took fast_hot's hints and the BFVF run's
       operating point landed at vref = 3.51 V.
     - medium
     - Hints are generated for every corner and crossing. A crossing picks its own by the
       ``hint`` parameter of its corner, and the sign-off corners by vdig.
     - ``make nodesets``; ``loop`` at every crossing (``doc/crossings.rst``);
       ``tests/test_nodeset.py``.
   * - 14
     - Data-dependent droop. The closed-loop output impedance is 60 to 110 ohm from 1 to
       20 MHz, so the outer loop removes each 10 uA step over two to three cycles and a
       1 cycle's charge depends on the bits before it. The model lost 2.8 dB of SNDR at
       typical and 4 dB at fast_hot.
     - medium
     - A complementary leg in ``rovref_dac`` draws the DAC resistor's current from vref in
       the 0 cycles, through a half-width switch and two resistor units in series.
     - ``switching`` (``ref_error``, ``peak_deviation``, ``idd``) and ``model`` on the
       extracted core and DAC; ``dac`` on the extracted slice (``ref_error``).
   * - 15
     - Rise-fall skew of the DAC. +3.2 ps at typical and +6.1 ps at fast_hot cost 1.3 and
       2.5 dB of SNDR, and a mismatch sigma of about 5 ps spreads the typical SNDR from
       78.0 to 73.1 dB. The per-cycle row barely sees it.
     - medium
     - Every stage from the clock edge to the switch runs on vref. The skew rows are not
       met (see doc/failures.rst), and the datasheet gives the SNDR at the mismatch run's
       3-sigma skew.
     - Own rows ``skew`` and ``skew_low_level`` of the ``dac`` bench (pending, out of
       reach), the ``dac`` mismatch run and the model's SNDR against skew in the datasheet.
   * - 16
     - Crossings not run. At ff, -40 C, 3.6 V the loop bench at full load found no
       operating point, and start-up gave the worst stress seen.
     - low
     - Four crossings added, two of them with vdig against the process.
     - ``make crossings``, with ``dac`` at every crossing (``doc/crossings.rst``).
   * - 17
     - Budget premise. A white per-cycle error of 0.25 mV rms already costs 2 dB in the
       project's modulator, so the per-cycle row does not protect the SNDR row, and the
       reference's wideband noise, folded into the band by the bitstream, escapes the
       noise row's 200 kHz band.
     - low
     - The model's SNDR averages eight seeded records and adds a per-cycle noise term
       sized from .noise of vref up to 200 MHz.
     - ``model`` prints ``sndr_db``, ``sndr_ideal_db`` and ``sndr_noise_db`` at every
       corner; ``tests/test_reference_noise.py``.
   * - 19
     - Off current. With ``en`` low the design drew 11 to 25 uA, because the Cc
       precharge followers ran and fed the pair and the mirror while ``sense`` sat at
       0 V.
     - high
     - The precharge stack runs from a copy of the bias core current, so it stops with
       ``en``.
     - Own row ``off_ua`` of ``startup`` (0.1 uA at every corner).
   * - 21
     - DAC skew against the level. +2.9 ps at 1.2 V went to +26.9 ps at 0.9 V, because the
       switch PMOS's edge ran on vref and its NMOS's on vdig.
     - medium
     - The switch's drivers and the slave latch run on vref, so both edges scale with the
       level.
     - ``dac`` at 1.2 and 0.9 V (``skew``, ``skew_low_level``).
   * - 23
     - No-load point with the leg. ``bit`` low draws 10 uA through the leg, so the loop
       bench's load = 0 point had a load.
     - low
     - At load = 0 the loop bench holds ``bit`` high with ``vg`` at the reference level.
     - ``loop`` prints ``dac_ua`` (0 at load = 0).
   * - 24
     - The per-cycle row rests on a lumped resistor. The kit's rppd puts half of a strip's
       body at each end, so the 118 um DAC strip, a distributed RC line of 0.66 ns,
       simulated with no delay. Cut into 8 series units the extracted slice read 1.12 mV at
       typical against the 0.5 mV limit.
     - high
     - Every resistor of the slice is a string of 14.5 um units in the schematic and the
       layout (8 for the DAC, 16 for the leg). One MIM unit, driven from a copy of the
       switch inverter on vdrv, kicks the DAC string's middle tap so that each pulse's
       charge lands in its own window.
     - ``dac`` (locked row ``ref_error`` at every corner, on the extracted slice) and
       ``switching``; the 16-unit run and the passive crossings in the datasheet.
   * - 25
     - The drawn slice raised the per-cycle error from 0.246 to 0.364 mV. The switch node's
       wiring coupled 1.56 fF to ``swl``, which swings the other way, and the DAC strip lay
       between two leg strips.
     - medium
     - The slice was drawn again with a dummy strip between the DAC string and the leg and
       ``swl`` routed away from ``sw``.
     - ``dac`` on the extracted slice (``ref_error``); the wiring capacitances in the
       datasheet.
   * - 26
     - Every data transition drew about 50 fC from vref, because the slave, both drivers
       and both switches ran on vref. The model put 0.5 to 0.7 dB of SNDR on it.
     - medium
     - The pre-drivers run on vdrv, a copy of the reference level from a replica-biased
       follower (``rovref_drvsup``), so only the switches and resistors load vref.
     - Own row ``edge_charge`` of ``dac`` (10 fC at every corner);
       ``tests/test_measure.py`` (edge charge of known size before and after the switching
       instant, both orders).
   * - 27
     - Skew mismatch. The skew's sigma was 5.64 ps over 20 samples, and 3 sigma costs 4 to
       5 dB of SNDR. The schematic slice gave +23 ps against +0.9 ps extracted, so the
       balance rested on wiring capacitance.
     - high
     - Partly fixed. Every PMOS on the two edge paths is four separate devices, the slave
       and driver devices are wider, and the switch NMOS is set on the extracted string
       slice. The sigma fell to 2.06 ps (30 samples, mean + 3 sigma 9.3 ps, still missed,
       ``signoff/pending``), and the schematic still reads 5 to 17 ps above the extracted
       slice, from the wiring on ``s1``, ``rclkn``, ``mr`` and ``d2``.
     - Own row ``skew_mismatch`` of the short ``skew`` bench (30 samples, 3 sigma within
       4.5 ps at typical); ``skew`` of ``dac`` and ``skew_low_level`` of ``skew``; a
       ``--schematic`` run of the skew at the three corners in the datasheet.
   * - 28
     - A note gave 2 dB of SNDR for a skew of 3.75 ps. The project's modulator gives 0.1 to
       0.3 dB there, about 1 dB at 6 ps and 4 to 5 dB at 17 ps.
     - low
     - The note was corrected. The test that encoded it stays as a listed miss.
     - ``tests/test_sndr.py``: the listed miss and a case for the corrected figures.
   * - 29
     - The model undercounted the edge charge. Its windows started at the switching
       instant, while the pre-drivers drew most of a transition's charge between the clock
       edge and that instant, so it landed in the window before.
     - medium
     - The charge of each transition is taken over one period centred on its switching
       instant.
     - ``tests/test_modelbench.py`` (a charge drawn 1.5 ns before the switching instant
       counts to its transition, both orders); ``model`` prints the edge charges.
   * - 30
     - vdig powering up with ``en`` low forms the channel of XPst and pulls ``stp`` below
       vss, so XPst and XPsw pass the 1.65 V lv limit at ff, 105 C.
     - medium
     - None yet (``signoff/pending``).
     - None: no bench powers vdig up.

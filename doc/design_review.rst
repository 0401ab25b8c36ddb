Design review of the plan
=========================

The plan of the channel was reviewed against the product specification before any circuit was drawn.
Every case below was worked by hand from the kit's thresholds, mismatch coefficients and resistor corners,
and the plan was changed for each. A later pass added case S1 on the start-up rows. The first cut was then
read and run at the crossings of the specification's ranges, which gave cases V1 to V11. The regulator's
revision for V1 changed its architecture, so the revised plan was reviewed again before it was
designed, which gave cases W1 to W5. The signed-off channel's netlists, benches and waveforms were then read,
and the channel was run at points beyond its corners, which gave cases X1 to X10, Y1 and Y5. The drawn threshold path was then read, run in a fresh clone as CI runs it and run beyond its rows, which gave cases Z1 to Z9. Of these, Z1, Z3, Z5, Z7 and Z9 are closed in this revision, and the others wait for the self-test's timing and the trimmed threshold. The last column
says where each case stands in this revision. Its figures come from ``signoff run signoff/kregfront.toml`` at the five corners
(tt, slow, fast, ``slow_lowrc`` and ``fast_highrc``) with the six drawn blocks extracted and the regulator as a schematic, or from the own
benches named in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R1
     - Three stage poles at 2 GHz with a loop gain of 5, 1.2 kOhm and 0.71 pF at the input leave 43 degrees
       and 5 dB of peaking. A loop gain of 8 leaves about 18 degrees, and the fast corner and the replica's
       smaller input are worse.
     - serious
     - C_F of 50 to 100 fF across R_F in both loops, loop gain 5 or less and stage poles at 2 GHz or more
       on every corner.
     - Row ``tia_pm`` (bench ``tia_loop``, main and replica, with the loop gain printed) at every corner, and
       once at ff, 70 C, 1.62 V.
     - Met. ``tia_pm`` worst 59.96 degrees at ``slow_lowrc``, every drawn block extracted, loop gain 1.9 to 3.1.
   * - R2
     - At ss and 0 C the nfet_01v8_lvt and pfet_01v8 thresholds add up to more than the 1.40 V rail, so the
       inverters idle near threshold, the stage poles fall to 0.5 to 0.7 GHz and the loop keeps 5 to 10 degrees.
     - serious
     - TIA sized at ss, 1.62 V, 0 C first, NMOS length from a threshold sweep, PMOS wells forward-biased
       about 0.3 V from a divider of ``vreg``, current at ff, 70 C checked against the regulator's range.
     - Own bench ``tia_op`` at slow, rows ``bandwidth`` and ``tia_pm`` at slow.
     - Met. ``tia_op`` at slow: NMOS 18 mV and PMOS 23 mV over threshold; bandwidth 469.8 MHz at slow (``signoff run``, extracted).
   * - R3
     - The pass gate and the FVF node X leave their window (about 0.15 to 1.25 V) at 5 mA on the slow corner
       and at 0.1 mA on the fast corner, so I5 or M10 drops out of saturation and the fast loop loses its gain.
     - serious
     - I5 and M10 saturated with 50 mV to spare at each phase-margin condition and at the ripple row's,
       M7 in weak inversion, the pass device at moderate overdrive, a light-load clamp where needed.
     - Own bench ``ldo_op`` at the three conditions, rows ``ldo_fast_pm_light``, ``ldo_fast_pm_heavy``,
       ``ripple_100k``.
     - Met after the regulator's revision (V3). Every device of the fast loop keeps at least 142 mV over its Vdsat from 0.1 to 8 mA at the five corners (``ldo_op``), and the fast loop's gain at 0.1 mA is 417 or more.
   * - R4
     - With ``vset`` present from the start, the error amplifier winds ``vctl`` up during the 1 us ramp and
       ``vreg`` overshoots by about 175 mV at fast and 70 C.
     - serious
     - ``vctl`` held low until the bias is up, then released with a limited slew.
     - Rows ``ldo_start_overshoot`` and ``ldo_start_settle`` at every corner, once more with the fastest
       error-amplifier bias.
     - Met. No overshoot and 6.37 us at worst (slow, ``signoff run``, drawn blocks extracted). The fast corner, with the low resistor and the largest bias current, is the run with the fastest error amplifier.
   * - R5
     - An NMOS-input StrongARM at the 0.6 V common mode of the buffer decides in 1.2 ns or more on the slow
       corner, twice the time available.
     - serious
     - PMOS-input StrongARM (pfet_01v8_lvt pair) on ``vdd``, decision and SR latch within 0.5 ns at slow.
     - Own bench ``cmp_delay`` at ss, 1.62 V, 0 C, common mode 0.50 to 0.75 V, +-10 mV; row ``prbs`` at slow.
     - Met on the schematic (480 ps at slow), missed drawn. The drawn comparator, with its clock gate, gives 549 ps at slow and 570 ps at ``slow_lowrc`` from +-10 mV in ``cmp_delay``, and 583.5 ps from 5 mV into the self-test's flip-flop (``signoff/comparator.toml``), listed as pending. ``prbs`` counts 0 errors at every corner.
   * - R6
     - A 4 um^2 NMOS pair and a quarter-scale first inverter use up a 7 mV sigma budget against a 30 mV
       half-swing before the buffers and the current copy are counted.
     - serious
     - Transimpedance raised to 63.5 dBOhm so the half-swing is 37 mV or more, comparator pair of 10 um^2
       or more, 5.6 mV sigma budgeted in total.
     - Row ``decision_mismatch`` (20 samples, margin of each printed), a 200-sample make target.
     - Met for 20 samples (``decision_mismatch``, 0 errors, worst margin 36.2 mV at tt) and 20 samples at each slow corner (``decision_mismatch_slow``). The 200-sample screens are in ``doc/mismatch.md`` (Y5).
   * - R7
     - A sent 1 lowers ``out``. With ``out`` on ``inp`` the self-test reads every 1 as 0 and counts 127 errors.
     - moderate
     - ``out`` on ``inn`` and the replica on ``inp``, so ``dout`` is 1 for a sent 1.
     - Row ``prbs_typical``; the comparator model of the logic bench.
     - Met. ``prbs_typical`` counts 0 errors, and the logic bench's model of the channel returns the sent bit as ``dout`` (row ``logic_bench``).
   * - R8
     - The injector steps 0.2 to 0.8 ns after the clock, so a 2.5 ns sampling lag leaves a lone 1 up to
       7 mV short on the slow corner.
     - moderate
     - ``clk_cmp`` 3.0 ns behind the logic clock, ISI budgeted at 3 mV.
     - Bench ``prbs`` at slow prints the worst 1 and the worst 0 against the replica at the sampling instant.
     - Met. ``prbs`` gives worst one and worst zero of 51.1/51.0 mV at slow and 41.9/33.5 mV at ``slow_lowrc``, extracted.
   * - R9
     - A 610 ns run ends before the 127th bit is counted, and a stuck or unknown ``dout`` can read as no error.
     - moderate
     - Run until ``done`` plus two cycles, print 127 errors unless ``done`` is 1, count an unknown ``dout``
       as an error.
     - Logic bench cases with ``dout`` at 0, 1 and X; a ``prbs`` fault with ``clk_cmp`` stopped.
     - Met. The logic bench (row ``logic_bench``) runs ``dout`` stuck at 0, at 1 and at X, inverted and one bit late, and predicts 64, 63, 127, 127 and 63 errors, which the block counts. The planted fault ``prbs_clock_stopped`` holds ``clk_cmp`` at DC in the PRBS testbench and fails ``prbs_typical``.
   * - R10
     - The plan credited the pass stage's gain. Ripple is rejected only by A10 (1 + T_slow), and the error
       amplifier's PMOS mirror carries ``vdd`` to ``vctl``.
     - moderate
     - A10 (1 + T_slow) of 30 dB or more at 100 kHz on the slow corner, error-amplifier gain of 36 dB or more.
     - Row ``ripple_100k`` at every corner; the ``.ac`` from ``vdd`` to ``vctl`` in ``ldo_op``.
     - Met. ``ripple_100k`` is 39.0 dB or more at every corner (``signoff run``, extracted), and the regulator alone gives 32.9 dB or more at 100 kHz (``ldo_op``).
   * - R11
     - Arithmetic slips: the ``iref`` source loses 0.6% (0.8% cold), 1 dB low is -10.9%, ``vreg`` may carry
       6 nV/sqrt(Hz), and the PRBS run was 2 ns short.
     - moderate
     - Corrected in the plan. R_F is p+ poly (-8.7% at the low corner, +2.2% at 70 C).
     - Rows ``injector_error``, ``injector_error_mismatch``, ``noise``, ``transimpedance`` at fast.
     - Met. Injector 0.065 dB, mismatch 0.344 dB, noise 5.93 pA/rtHz, transimpedance 62.04 dBOhm at fast, every drawn block extracted.
   * - S1
     - Both start-up rows judged ``vreg`` against its own final value. A regulator whose bias stays in its
       zero-current state, or whose ``vctl`` is never released, rests at 0 V or at M10's VSG (about 0.6 V),
       passes both rows, and no other bench would see it.
     - serious
     - Both start-up figures are taken against the regulated target 2 x ``vset`` (1.40 V). A run that ends
       outside 2% of it gets a settling time past the end of the run.
     - Bench ``ldo_start`` (rows ``ldo_start_settle``, ``ldo_start_overshoot``); the known-answer test of a
       start-up that rests at 0.6 V in ``tests/test_figures.py``.
     - Fixed. Both figures are taken against 2 x ``vset``.
   * - V1
     - ``ldo`` alone at tt, load stepping from 0.1 to 5 mA in 100 ns: ``vreg`` fell by 1.31 V and took 5 us to settle, because X carried 128 pF that only I5's 25 uA pulled down.
     - serious
     - Mirrored FVF: M10's current returns to X through a 1:8 mirror, X carries 9 pF, two current comparators on a copy of M10's current pull X (and VG) with the droop or the rise, output capacitor 180 pF. Reviewed as a plan (W1 to W5) before it was designed.
     - Own bench ``ldo_step``, 100 ns and 1 ns edges, five corners.
     - Improved, aim missed. 92 to 121 mV of undershoot and 95 to 116 mV of overshoot, settling in 0.82 to 1.78 us, against 100 mV and 1 us (``ldo_step``, schematic, with the follower's damping). Listed as pending. 1 ns edges: 223 to 247 mV, recorded.
   * - V2
     - The regulator alone rejected 16 dB at 100 kHz at slow (9.2 dB at ``slow_lowrc``), and ``ripple_100k`` was 29.2 dB at ff, 70 C, 1.62 V with high R and C.
     - serious
     - The error amplifier was not the cause (its own transfer is -22 to -27 dB). M7 sat in triode and VG followed X by 0.66; M8 is now lvt and M7 a wide lvt device in its own well on VG.
     - Row ``ripple_100k`` at five corners; ``ldo_op`` prints the error amplifier's ``vdd``-to-``vctl`` figure beside the regulator's.
     - Met. Regulator alone 32.9 dB or more, ``ripple_100k`` 39.0 dB or more. The stretch row ``ripple_10m`` gives 11.1 dB at fast and stays listed.
   * - V3
     - At ff, 1.98 V, 70 C, 0.1 mA, M10 was 228 to 349 mV out of saturation and the fast loop's DC gain was 2.3, so ``ldo_fast_pm_light`` passed only because the loop had no gain.
     - serious
     - The mirrored FVF gives X the whole supply as its window and keeps M10 far from its edge. The light-load clamp is removed.
     - ``ldo_loop`` prints the DC loop gain beside each margin; project row ``ldo_fast_gain_light`` (10 or more).
     - Met. Fast loop's gain at 0.1 mA is 417 to 1010 at the five corners.
   * - V4
     - At ss, 1.62 V, 0 C with low R and C the TIA loop kept 43.2 degrees with 5.1 dB of peaking, and the worst zero at the comparator fell to 25 mV.
     - serious
     - C_F alone traded margin for bandwidth on the extracted core. Stage 2's load is a third wider, which lowers the loop gain at ss from 4.0 to 3.0, and C_F is 160 fF.
     - Corner ``slow_lowrc``; rows ``tia_pm``, ``prbs``.
     - Met. 59.96 degrees at ``slow_lowrc``, 276.6 MHz at ``fast_highrc``, 62.04 dBOhm at fast, every drawn block extracted.
   * - V5
     - The channel draws 5.9 mA from ``vreg`` at fast (6.3 mA after the replica fix), over the 5 mA of the margin row.
     - moderate
     - The fast loop's margin is printed at 8 mA too.
     - ``ldo_loop``, five corners.
     - Met. 56.2 degrees or more at 8 mA, and 108.3 degrees or more on the channel's own load in test mode, 7.84 mA at fast (``ldo_loop``, schematic regulator).
   * - V6
     - The replica sat 10 to 18 mV toward the idle level, so at slow the worst one kept 75 mV and the worst zero 38 mV.
     - moderate
     - The replica's third stage carries R_F's current, half of the core's, at a quarter of the core's widths, so it was starved at ss. It is now at half scale, with the core's R_F.
     - ``prbs`` worst one and worst zero at five corners.
     - Met. The smaller is 0.80 of the larger or more at every corner (41.9/33.5 mV at ``slow_lowrc``, ``prbs``, extracted).
   * - V7
     - The injector's off side dumped into ``vdd``, and ``out`` moved the wrong way by up to 110 mV at each rising bit at fast.
     - moderate
     - Off current into a node ``dump`` held at the level of ``in`` by a small OTA and a native follower; narrower steering switches.
     - Own bench ``glitch``; ``prbs`` prints the glitch at five corners.
     - Met. 1.0 to 4.8 mV in ``glitch`` (schematic injector), the level a photodiode step of the same size gives. In ``prbs`` with the drawn injector the wrong-way excursion at a rising bit is 1.5 to 11.6 mV (``slow_lowrc``).
   * - V8
     - The comparator decided in 620 ps at slow against 0.5 ns.
     - moderate
     - lvt latch PMOS, stronger tail and reset, a faster output latch.
     - ``cmp_delay``; slack to the capture edge at ss, 70 C, 1.62 V.
     - Met on the schematic (480 ps at slow, 484 ps at ``slow_lowrc``). Drawn, 583.5 ps at slow from 5 mV, pending (R5).
   * - V9
     - Start-up at ff, 1.98 V, 70 C with high R and C settled in 9.0 us against 10 us.
     - moderate
     - X was pinned at the top of its window. The revised regulator releases it.
     - Corner ``fast_highrc``; row ``ldo_start_settle``.
     - Met. 5.74 us at ``fast_highrc``, 6.37 us worst at slow (``ldo_start``, drawn blocks extracted).
   * - V10
     - Once ``tia_core`` is extracted, the subcircuits between which ``tia_loop`` opened the loop no longer exist.
     - serious
     - A fifth port ``fb`` on the core (and the replica), tied to ``out`` at the channel top.
     - Row ``tia_pm`` on the extracted core.
     - Met.
   * - V11
     - The kit's Magic generators draw res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um; R_F was 2 um and the dividers 1 um wide.
     - moderate
     - R_F at 2.85 um, dividers at 1.41 um, drawn in equal segments.
     - LVS of the drawn core and buffer; ``transimpedance`` at fast.
     - Met. Both configurations pass DRC and LVS; 62.04 dBOhm at fast.
   * - W1
     - The revised plan's Rz of 2.7 kOhm with 0.6 of a ``vreg`` step coupled to X puts the heavy-load crossing near 0.6 gm_pass/(2 pi C_out), above the Rz pole; the fast loop is unstable at 5 and 8 mA and keeps 17 to 23 degrees at 0.1 mA.
     - serious
     - Rz about 200 Ohm; 0.45 coupling and a 180 pF output capacitor put the 8 mA crossing at 22 to 30 MHz, under the follower's resonance.
     - ``ldo_loop`` at 0.1, 5 and 8 mA, five corners; ``ldo_step`` with 1 ns edges.
     - Met. 52.2 degrees or more at 0.1 mA, 66.5 at 5 mA and 56.2 at 8 mA with the follower's wire estimates and damping (X5). The 1 ns step at 8 mA was not run.
   * - W2
     - M7's VSG at ff, 70 C is 0.15 V, so X reaches 1.64 V at 0.1 mA and 1.98 V, and a mirror at 0.4 V of overdrive puts MP2 in triode.
     - serious
     - MP2 is a long, wide pfet_01v8_lvt with a small Vdsat.
     - ``ldo_op`` at ``fast_highrc`` and with ``--at vdd=1.62``.
     - Met. MP2 keeps 142 mV, and 181 mV at 1.62 V.
   * - W3
     - The plan did not name MP1's device. As a pfet_01v8 at 0.4 V of overdrive its VSG is 1.46 V at ss, 0 C, and MN2 falls into triode.
     - serious
     - MP1 and MP2 are pfet_01v8_lvt; VSG(MP1) is about 0.72 V at ss, 0 C.
     - ``ldo_op`` at slow and ``slow_lowrc``.
     - Met. MN2 keeps 537 mV or more.
   * - W4
     - The mirrored path's in-band noise is about 21 nV/rtHz, not 12, and raising the mirrors' overdrive to cut it conflicts with the X window.
     - moderate
     - A 1:8 mirror cuts the mirror's noise current at X.
     - Row ``noise`` at slow, 70 C.
     - Met. 5.93 pA/rtHz, extracted. The ``vreg`` noise by itself was not measured.
   * - W5
     - At slow and ``slow_lowrc`` with 8 mA, I5's margin depends on M7's bulk, which the plan left open (60 mV with the bulk on ``vdd``).
     - moderate
     - M7 sits in its own n-well tied to VG.
     - ``ldo_op`` at ``slow_lowrc``, 8 mA.
     - Met. I5 keeps 204 mV. No mismatch run of it was made.
   * - X1
     - A 53-sample mismatch run of ``decision`` at slow found a sample with 4 wrong decisions. Its threshold sat 34 mV toward the idle level, and a zero that crossed it 0.5 ns before the clock edge was still decided as one, because the preamp held the last bit. The threshold sigma was 8.4 mV at slow and 7.35 mV at ``slow_lowrc``, and ``decision_mismatch`` ran at tt only, with a 1010 pattern.
     - serious
     - The causes are fixed under X2 to X4 and Y1. ``decision`` sends the worst runs of PRBS-7 (seven ones, a lone zero, one, six zeros, a lone one), and the own row ``decision_mismatch_slow`` holds it at slow and ``slow_lowrc``.
     - Rows ``decision_mismatch_slow`` (20 samples at slow and ``slow_lowrc``), ``decision_mismatch`` (20 at tt), ``decision_nominal`` (every corner).
     - Met. ``decision_mismatch_slow``: 0 wrong decisions over 40 samples, worst margin 22.4 mV at ``slow_lowrc``; ``decision_mismatch`` 0 over 20 at tt (worst 33.8 mV); ``decision_nominal`` 0 at every corner. The threshold sigma by operating points is 6.7 to 7.4 mV (``make mismatch``), over the 5.6 mV budget (Y1).
   * - X2
     - The 0.8 pF band limit on ``out`` took the bandwidth at slow from 469 to 281 MHz and the self-test's worst zero at slow from 50 to 27 mV, for a stretch figure.
     - serious
     - The MIM is off ``out``. The post-amplifier will set the receiver's noise bandwidth, and until then the stretch row ``sensitivity`` is printed as it falls and listed as pending.
     - Rows ``bandwidth``, ``prbs``, ``sensitivity``.
     - Met. ``bandwidth`` 469.8 MHz at slow and 276.6 MHz at ``fast_highrc``; ``prbs`` worst zero at slow 51.1 mV (``signoff run signoff/kregfront.toml``, extracted). The stretch row ``sensitivity`` gives 3.90 to 5.62 uApp (model) and is pending.
   * - X3
     - The replicas were schematics of multi-finger devices while the core is drawn one device a finger, so the kit's width-dependent corner shifts put the threshold 10 to 12 mV off the eye's centre at sf and 2 to 3 mV the other way at fs.
     - serious
     - ``tia_replica`` and ``buffer_replica`` are drawn with the core's and buffer's finger widths and style, with the MIM dummy on the input, and every channel row runs them extracted.
     - ``prbs`` prints ``threshold_offset_mv`` at the five corners, and ``make crossings`` at sf (1.62 V, 0 C) and fs (1.98 V, 70 C); own configuration ``signoff/replica.toml``.
     - Met. ``threshold_offset_mv`` -1.7, -0.1 and -2.1 mV at tt, slow and fast (``signoff run``), -2.1 mV at sf and -1.7 mV at fs (``make crossings``), all from the merged extractions. Outside the named points the offset reaches +3.7 mV at ``slow_lowrc``, -4.6 mV at ``fast_highrc`` and -4.7 mV at ss, 1.62 V, 70 C.
   * - X4
     - The comparator's preamp held the last bit: after a run of ones a zero needed about 9 mV of overdrive at slow.
     - serious
     - Either latch output, once high, shorts the preamp outputs until the latch resets, so each decision starts from zero.
     - Own bench ``cmp_delay`` prints ``memory_mv``, the smallest overdrive decided right after seven bits of the other sign, at slow and ``slow_lowrc``.
     - Improved, aim missed. ``memory_mv`` 2 mV at slow and 1 mV at ``slow_lowrc`` with the comparator drawn and its clock gated, about 9 mV before the equaliser, and 5 and 6 mV at ``fast_highrc`` and at ``fast_highrc`` with 1.62 V (``cmp_delay``). Listed as pending. The drawn comparator's delay at slow, 583.5 ps from 5 mV against 500 ps, is pending too.
   * - X5
     - At 8 mA (tt) the regulator's fast loop had 6 dB of gain margin at the super-source follower's resonance near 79 MHz, and ``vg``, ``x`` and ``y`` carried no wire estimate.
     - serious
     - Wire estimates of 60, 15 and 10 fF on ``vg``, ``x`` and ``y``, and a 4 kOhm poly resistor with a 4 pF MIM from ``y`` to ``vss`` that damps the resonance. ``ldo_loop`` prints the gain margin, and both margins at the channel's own load in test mode.
     - Own row ``ldo_gain_margin`` (10 dB or more, worst of 0.1, 5 and 8 mA, every corner); planted fault ``ldo_damping_left_out``.
     - Met on the schematic regulator. ``ldo_gain_margin`` 12.5 dB at tt (8 mA) and 12.5 to 14.3 dB over the corners; phase margin at 8 mA 56.2 degrees or more. On the channel's own load in test mode 107.5 degrees and 18.2 dB or more. ``ldo_damping_left_out`` is caught at 5.0 dB.
   * - X6
     - ``prbs`` took 9 min 56 s on an idle core at tt, a third of its time-out, and every run passed the time-out on a machine loaded twice over.
     - moderate
     - reltol 1e-3 with a 100 ps step (the margins move by under 0.02 mV against 1e-4 and 20 ps), the KLU solver, and the replicas' rail headers in 20 um fingers, which took a third of the extracted devices out.
     - ``prbs`` at tt on one core, timed.
     - Met. 85.5 s of CPU at tt on one core of an idle machine with the drawn blocks from their merged extractions (Z1), against 55.2 s on the schematics; with Magic's one-device-a-finger extraction it had taken 4 min 11 s (251 s of CPU) on a half-loaded machine. Margins within 0.01 mV of the default solver's.
   * - X7
     - ``prbs`` and ``decision`` never ran at ss, 1.62 V, 70 C or ff, 1.62 V, 0 C, nor at sf and fs.
     - moderate
     - ``make crossings`` runs both benches, and the sf and fs points, after this revision.
     - ``make crossings`` (``doc/crossings.md``).
     - Run. ``doc/crossings.md`` was made again for this revision with ``prbs`` and ``decision`` at every crossing, and no run made a wrong decision.
   * - X8
     - ``tia_loop`` loaded the TIA with 100 fF only, not the channel's wire estimates and comparator input on ``out``.
     - moderate
     - The loops are opened at the ``fb`` ports inside the channel's own fixture, in test mode, so the margin belongs to the load that ships.
     - Row ``tia_pm``.
     - Met. ``tia_pm`` 59.96 degrees at ``slow_lowrc`` on the channel's own load, every drawn block extracted.
   * - X9
     - Figures in this table and in the design notes no longer held (R2, R4, R8, V6, the noise, the buffer's gain).
     - minor
     - Each figure names its run and is taken from this revision's runs.
     - This table, the README and the design notes.
     - Fixed in this revision.
   * - X10
     - Supply current spreads about 10 to 1 from slow to fast because the inverters sit on a fixed rail, and only the typical power was given.
     - minor
     - The datasheet gives supply power at every corner, and the design notes say what the fast corner's current costs the regulator.
     - Own stretch row ``power_corners`` (every corner, in use).
     - Fixed. Power in use 1.36 mW at slow, 3.83 mW at tt and 10.50 mW at fast (``power_corners``, extracted); the datasheet gives all five corners, and the design notes (Current at fast) the regulator's load.
   * - Y1
     - With the comparator's and the copy's shares taken out, the replica chain against the main one gave 6 to 8 mV of threshold sigma, what a quarter-scale replica's gate area gives. The replicas and the comparator also drew current in use.
     - serious
     - The replicas' devices grew to about three times the gate area. A ``test`` input powers the replicas, the comparator and the injector's reference down in use.
     - ``make mismatch`` (threshold sigma per corner); own bench ``test_entry`` (entering test mode settles before ``enable``); row ``power`` with ``test`` low.
     - Partly met. ``test`` powers the three blocks down (power in use 3.83 mW at tt), and entering test mode settles within 2 us (``test_entry``, 57.5 mV step at ``fast_highrc``). The replicas have three quarters of the core's fingers in stages 1 and 2, but the sigma by operating points stays at 6.7 to 7.4 mV and the eye half over sigma at ``slow_lowrc`` is 4.36 against 6. The trim on ``rin`` is not built. Listed as pending.
   * - Y5
     - A transient sample of ``decision`` costs over a minute, so 200 samples at four corners would take about 12 core-hours.
     - moderate
     - ``decision`` first takes three operating points (no current, a sent zero, a sent one) and runs its transient only below a screen level. ``make mismatch`` screens 200 samples at tt, slow, ``slow_lowrc`` and sf and runs the transient on the worst three of each.
     - ``make mismatch`` (``doc/mismatch.md``).
     - Partly met. The screen ran 200 samples at tt, slow and ``slow_lowrc`` with the transient on the worst 38 to 57 of each: no wrong decision, eye half over sigma 7.42, 7.00 and 4.36 (the last pending). The sf screen was stopped after 92 samples and is not recorded (pending).

   * - Z1
     - CI in a fresh clone on a busy machine failed, because every ``prbs`` run passed signoff's 30-minute time-out. The extracted channel held 1,276 transistors against the schematics' 240, one for each drawn finger, and ``prbs`` at tt took 5.3 times the schematic's CPU time.
     - serious
     - ``make merged`` extracts each drawn block flat with every capacitance and merges its parallel fingers into one device of the summed width with ``nf`` fingers, as the schematic has it. Every configuration simulates the drawn cells from those netlists (``extracted``), which signoff matches against the schematic and its own extraction.
     - ``prbs`` at tt timed against the schematic in one session; ``.ci/run``'s CPU time; the mismatch rows on both netlists.
     - Partly met. ``prbs`` at tt took 85.5 s of CPU against 55.2 s on the schematics (1.55 to 1) on an idle machine, where Magic's own extraction had taken 275 s. The mismatch rows agree with Magic's own extraction within their sampling error (design notes, Simulation from merged extractions). ``.ci/run`` took 29.8 and 37.8 core-minutes in two runs on the machine where the schematic ``prbs`` took 57.2 and 65.6 s right after each, and 129.2 core-minutes on a slower machine where it took 258 s, about 60 to 69 core-minutes scaled to a 2-minute machine against the aim of 60 (pending). CI was not run on a busy machine.
   * - Z3
     - In use the comparator's clock still ran: only the preamp's bias stopped, the preamp outputs swung with no bias, and 2.03 mV pp of clock kick reached ``out`` every period at tt.
     - serious
     - The clock enters the comparator through a NAND with ``test``, so in use ``clkb`` stays high, the tail switch is off and the latch outputs are held in reset. A PMOS on ``test`` holds ``clkb`` against the clock's gate coupling. Drawn, with DRC and LVS passed.
     - Own bench ``in_use`` and own row ``in_use`` (at most 0.1 mV pp at every corner).
     - Met. 9.3 to 10.8 uV pp over the five corners (extracted). The comparator's delay at slow fell from 617 to 583.5 ps, still pending.
   * - Z5
     - Leaving test mode was never simulated, and the datasheet's procedure gave no wait before the first light.
     - moderate
     - Benched at the five corners. The step settles in 1.6 us at worst, so the regulator was left as it is and the datasheet gives a wait of 2 us after lowering ``test``.
     - Own bench ``test_exit`` at every corner (``signoff sim``, recorded); datasheet.
     - Recorded. ``vreg`` rises by up to 69.9 mV and ``out`` moves by up to 31.8 mV at ``fast_highrc``, and ``out`` is back within 1 mV in 1.51 us (``vreg`` within 2 mV in 1.58 us).
   * - Z7
     - A trial mismatch record was committed, the README and datasheet still called the replica quarter-scale, and the injector's copy row shares the main row's horizontal centre but not its vertical one.
     - minor
     - The trial record is removed and ignored, the texts corrected. The copy row stays 14.08 um above the main row, because a gradient costs at most 12 uV of ``ref`` for each uV/um, and using the copy's 2 mV share would take 160 uV/um.
     - Reading; design notes, Injector.
     - Fixed.
   * - Z9
     - The datasheet's production test named code 1 as error-free and gave ``clk_cmp``'s phase no tolerance.
     - minor
     - Datasheet and pending row corrected.
     - ``prbs`` at code 1, tt and fast.
     - Fixed. 21 errors at each, every one a one after a one.

Design review of the plan
=========================

The plan of the channel was reviewed against the product specification before any circuit was drawn.
Every case below was worked by hand from the kit's thresholds, mismatch coefficients and resistor corners,
and the plan was changed for each. A later pass added case S1 on the start-up rows. The last column says
where each case stands in this revision. Its figures are schematic results, from
``signoff run signoff/kregfront.toml`` or from the own benches named in the design notes.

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
     - Met on the schematic. ``tia_pm`` worst 54.3 degrees at slow, 101.8 at fast with 1.62 V; T0 2.5 to 3.9.
   * - R2
     - At ss and 0 C the nfet_01v8_lvt and pfet_01v8 thresholds add up to more than the 1.40 V rail, so the
       inverters idle near threshold, the stage poles fall to 0.5 to 0.7 GHz and the loop keeps 5 to 10 degrees.
     - serious
     - TIA sized at ss, 1.62 V, 0 C first, NMOS length from a threshold sweep, PMOS wells forward-biased
       about 0.3 V from a divider of ``vreg``, current at ff, 70 C checked against the regulator's range.
     - Own bench ``tia_op`` at slow, rows ``bandwidth`` and ``tia_pm`` at slow.
     - Met on the schematic. ``tia_op`` at slow: NMOS 18 mV and PMOS 23 mV over threshold, fT 6.0 and 2.8 GHz; bandwidth 600 MHz at slow.
   * - R3
     - The pass gate and the FVF node X leave their window (about 0.15 to 1.25 V) at 5 mA on the slow corner
       and at 0.1 mA on the fast corner, so I5 or M10 drops out of saturation and the fast loop loses its gain.
     - serious
     - I5 and M10 saturated with 50 mV to spare at each phase-margin condition and at the ripple row's,
       M7 in weak inversion, the pass device at moderate overdrive, a light-load clamp where needed.
     - Own bench ``ldo_op`` at the three conditions, rows ``ldo_fast_pm_light``, ``ldo_fast_pm_heavy``,
       ``ripple_100k``.
     - Open. At fast, 1.98 V, 0.1 mA M10 is 228 mV out of saturation and the fast loop's T0 is 2.4, although the clamp draws 381 uA. Other conditions hold. Listed as pending.
   * - R4
     - With ``vset`` present from the start, the error amplifier winds ``vctl`` up during the 1 us ramp and
       ``vreg`` overshoots by about 175 mV at fast and 70 C.
     - serious
     - ``vctl`` held low until the bias is up, then released with a limited slew.
     - Rows ``ldo_start_overshoot`` and ``ldo_start_settle`` at every corner, once more with the fastest
       error-amplifier bias.
     - Met on the schematic. No overshoot and 6.45 us at worst. The fast corner, with the low resistor and the largest bias current, is the run with the fastest error amplifier.
   * - R5
     - An NMOS-input StrongARM at the 0.6 V common mode of the buffer decides in 1.2 ns or more on the slow
       corner, twice the time available.
     - serious
     - PMOS-input StrongARM (pfet_01v8_lvt pair) on ``vdd``, decision and SR latch within 0.5 ns at slow.
     - Own bench ``cmp_delay`` at ss, 1.62 V, 0 C, common mode 0.50 to 0.75 V, +-10 mV; row ``prbs`` at slow.
     - Open. 620 ps at slow against 0.5 ns. ``prbs`` passes at slow. Listed as pending.
   * - R6
     - A 4 um^2 NMOS pair and a quarter-scale first inverter use up a 7 mV sigma budget against a 30 mV
       half-swing before the buffers and the current copy are counted.
     - serious
     - Transimpedance raised to 63.5 dBOhm so the half-swing is 37 mV or more, comparator pair of 10 um^2
       or more, 5.6 mV sigma budgeted in total.
     - Row ``decision_mismatch`` (20 samples, margin of each printed), a 200-sample make target.
     - Met on the schematic for 20 samples, worst margin 34.8 mV. The 200-sample target is pending.
   * - R7
     - A sent 1 lowers ``out``. With ``out`` on ``inp`` the self-test reads every 1 as 0 and counts 127 errors.
     - moderate
     - ``out`` on ``inn`` and the replica on ``inp``, so ``dout`` is 1 for a sent 1.
     - Row ``prbs_typical``; the comparator model of the logic bench.
     - Met. ``prbs_typical`` counts 0 errors. The logic bench is pending.
   * - R8
     - The injector steps 0.2 to 0.8 ns after the clock, so a 2.5 ns sampling lag leaves a lone 1 up to
       7 mV short on the slow corner.
     - moderate
     - ``clk_cmp`` 3.0 ns behind the logic clock, ISI budgeted at 3 mV.
     - Bench ``prbs`` at slow prints the worst 1 and the worst 0 against the replica at the sampling instant.
     - Met on the schematic. Worst one 75 mV and worst zero 39 mV at slow.
   * - R9
     - A 610 ns run ends before the 127th bit is counted, and a stuck or unknown ``dout`` can read as no error.
     - moderate
     - Run until ``done`` plus two cycles, print 127 errors unless ``done`` is 1, count an unknown ``dout``
       as an error.
     - Logic bench cases with ``dout`` at 0, 1 and X; a ``prbs`` fault with ``clk_cmp`` stopped.
     - Run length and the unknown ``dout`` are in the bench and the logic. The logic bench cases and the stopped-clock fault are pending.
   * - R10
     - The plan credited the pass stage's gain. Ripple is rejected only by A10 (1 + T_slow), and the error
       amplifier's PMOS mirror carries ``vdd`` to ``vctl``.
     - moderate
     - A10 (1 + T_slow) of 30 dB or more at 100 kHz on the slow corner, error-amplifier gain of 36 dB or more.
     - Row ``ripple_100k`` at every corner; the ``.ac`` from ``vdd`` to ``vctl`` in ``ldo_op``.
     - Met on the schematic, 30.8 dB at slow and error-amplifier gain 37.5 dB. The regulator alone gives 16 dB at slow, listed as pending.
   * - R11
     - Arithmetic slips: the ``iref`` source loses 0.6% (0.8% cold), 1 dB low is -10.9%, ``vreg`` may carry
       6 nV/sqrt(Hz), and the PRBS run was 2 ns short.
     - moderate
     - Corrected in the plan. R_F is p+ poly (-8.7% at the low corner, +2.2% at 70 C).
     - Rows ``injector_error``, ``injector_error_mismatch``, ``noise``, ``transimpedance`` at fast.
     - Met on the schematic. Injector 0.063 dB, mismatch 0.395 dB, noise 6.85 pA/rtHz, transimpedance 62.9 dBOhm at fast.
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

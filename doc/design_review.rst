Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by reading and calculation, and reported only faults that they could show. Every
fix below is in the design. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - A 7-bit offset bank with 9 fF steps spans only 9.0 to 9.8 % FS above mid code at
       ff_1v98_85c (MIM density low), and area-scaled bits give a 0.30 % FS step.
     - serious
     - 8-bit bank of 255 unit cells of about 6 fF, mid code 128.
     - ``trim_range`` bench, rows offset_trim_range and offset_trim_step at every corner.
   * - 2
     - A linear gain DAC from -16 % to +20 % puts code 128 at +2.07 %, so code 255 moves FS by
       only 14.94 %.
     - serious
     - Code 128 exactly nominal, 0.15 % of nominal current per code.
     - ``trim_range`` bench, rows gain_trim_range and gain_trim_step at every corner.
   * - 3
     - The offset after a model trim is (4 d1 - d4)/3, so d1 = +0.5 % and d4 = -0.4 % pass the
       agreement row yet give 0.80 % offset. The model lacked the loop latencies.
     - serious
     - Loop timing characterised from a block run, noise-free model search, model error budget
       of 0.1 count, and a project row on (4 d1 - d4)/3 of at most 0.2 % FS.
     - Pending with the model (signoff/pending, key ``model``). Until then ``make trim-transistors``
       searches on transistors at tt and prints the trimmed offset.
   * - 4
     - One store and playback per unit mixes the unit's own T_off (1.3 to 2 % mismatch) into the
       stored-time error.
     - serious
     - Error defined as (T_play(0) - T_play(T_s)) - T_s for the same seed and unit, in % of T_off
       at 1.62 V.
     - ``gdb`` bench, rows gdb1_sigma to gdb3_sigma over 30 seeds (schematic until the drawn
       group lands, key ``gdb_layout``).
   * - 5
     - About 1,900 whole-circuit cycles per CI at 10 to 40 CPU-s a cycle overrun the CI time.
     - serious (estimated)
     - A 5-cycle run at 4.5 pF is timed first, with a budget of 5 CPU-s a cycle.
     - CPU seconds per cycle and CI wall time in the README, with the run that gave them. The
       budget is missed, so CI runs the whole-circuit benches at tt only (signoff/pending).
   * - 6
     - D(0) of 10 gives T_in(0) of 34 ns at tt, below T_g,max + T_Qm,max.
     - minor
     - D(0) of at least 16, T_in(0) of at least 40 ns at trimmed codes.
     - ``function`` prints D(0) and T_in(0). ``ctc`` prints T_in(0) (project row ctc_zero_time),
       and ``trim`` prints T_in(0) at the trimmed codes.
   * - 7
     - With TIN held to the clock fall and T_H = 4 ns the count reaches about 126 and wraps to 0.
     - minor
     - The counter holds at 127.
     - ``overrange`` bench: 10 pF and a shorted electrode give 127, recovery within 10 cycles.
   * - 8
     - Node voltages set before a supply ramp clamp near 0.6 V, and a buffer cleared only at its
       OUT edge can stall.
     - minor
     - gdb_ctrl reads OUT as a level. A second start-up run sets random states at full supply.
     - ``startup`` bench, both runs.
   * - 9
     - At GAIN 0 and OFS 255 the 5 pF input time reaches 530 ns, past the 500 ns clock high phase.
     - minor
     - T_in(5 pF) of at most 375 ns at mid codes, 22 uA charging current.
     - ``ctc`` bench prints the input time at the slowest codes (project row ctc_slowest_codes).

The reviewers found the loop equation, the noise transfer -z (1 - z^-1)^2 (1 + z^-1), the
cancellation of T_0 in the gate time, the gate time range and the power estimate sound. They did
not check hold droop at ff 85 C, ripple settling at ss against the capture at CLK + 4 ns, or
in-band flicker noise.

A later review ran the first landed circuit at the locked corners by hand. Its findings R1 to R3 and R5 to
R7 and the second review of the plan (P1 to P5) are not yet built and stand in ``signoff/pending``. The
finding fixed so far is below.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R4
     - The captured code lines are dynamic. At tt a line that should read 1 was set only to 0.79 of the
       supply, and lines sat at -0.24 V and 1.98 V after the capture.
     - serious
     - A static latch per bit loads the count during a load pulse and drives its code line. The counter
       reset follows the load and is gated by it.
     - ``function``, ``startup`` and ``overrange`` benches, which stop on any code bit between 20 % and 80 %
       of the supply. The window rows at every corner come with the loop work (``signoff/pending``).

R4 is fixed only in part. With the static register, CI run ``ci-264c4d0`` still shows four wrong codes
in the averaged function cycles and one in the shorted over-range run. Reruns with the counter saved trace
three of the four looked at to closed latches that flip in the one simulation step in which the load ends
and the counter reset starts one NOR delay later, and one to a ring edge that completes after the freeze
and ripples into the open load. The order of the frozen window that P4 asks for (ripple settled, capture,
then reset, with about 1 ns between load end and reset start) is not built yet (``signoff/pending``, key
capture_order; ``doc/failures/counter-capture-glitches.md``).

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

Review of the first landed circuit
----------------------------------

A later review ran the first landed circuit at the locked corners by hand, outside CI, and reported
the seven findings below. The figures of the failing cases are the review's. The tests and runs are
this design's.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - The conversion gain does not track over corners. The fast ring period is 4.93 ns at tt,
       7.35 ns at ss_1v62_0c and 2.80 ns at ff_1v98_85c, while the input time moves less than 4 %.
     - critical
     - A ramp-and-clear ring: each stage is charged by an l=2 copy of the bias unit and its load is
       gate oxide, which moves about 4 % over corners against 15 to 20 % for a small MIM capacitor.
       T_H itself is not proportional to VDD: the ring alone reads 5.41, 5.87 and 5.15 ns at tt, ss and
       ff (hand runs ``rc_*``) against 5.0, 4.5 and 5.5 ns (signoff/pending, ``ring_tracking``).
     - Rows gain_spread and offset_spread from the ``function`` bench's mid-code runs at every corner:
       -9.0 % and -3.3 % FS at ss_1v62_0c, -2.1 % and -2.4 % FS at ff_1v98_85c in CI run ``ci-98fa50e``
       (0 at tt by construction), inside the ±12 % and ±8 % of the rows.
   * - R2
     - At ff_1v98_85c the outputs of GDB1 and GDB3 stay high 20 to 32 ns after playback, and the
       loop fit reads slopes of -0.47 to -2.4.
     - critical
     - Every buffer reset is a fixed pulse timed from the buffer's own phase latch. At the CLK fall a
       buffer whose OUT is high is reset too.
     - Row stuck. ``benches/sequencer.sp`` at the three corners: no output high past its reset in
       cycles 3 to 20.
   * - R3
     - QE splits into two pulses when the first ring rise follows the release within about 2 ns.
     - serious
     - Two static master-slave flip-flops clocked by RO, cleared while GATE is high, with the first
       master kept set when the ring is frozen low. They were rebuilt as four ratioed latches with long
       pull-ups after the earlier ones still gave short pulses at ff_1v98_85c in a ring-driven hand deck
       (``doc/failures/qegen-ring-driven-flips.md``).
     - Rows qe_least and qe_span at every corner. ``benches/qegen.sp`` at tt, ss, ff and ff 1.62 V:
       least 1.04 to 1.15 T_H with either integration method.
   * - R4
     - The captured code lines are dynamic, and closed capture latches flipped in simulation.
     - serious
     - Static capture bits whose feedback inverter never switches. Ripple settles, then the load,
       then a gap of about 1 ns, then the counter reset, each timed by a weak NMOS on a gate
       capacitor so that the delays follow the transistor corner.
     - Rows undecided and window at every corner (0 bits; 5.67, 10.62 and 5.49 ns at tt, ss and ff in
       CI run ``ci-98fa50e``). ``benches/counter.sp`` with its 2 ns clear case: every code right at tt,
       ss, ff and ss with passives low with either rule, reset over by CLK + 9.6 ns at the slowest.
   * - R5
     - Whole-circuit runs cost about 28 CPU-s a cycle on a quiet machine, and T_H came out 0.7 % long
       against a converged reference.
     - serious
     - ``make converge`` compares the bench settings, and any others named on its command line, with a
       0.1 ns reference. The whole circuit integrates with the trapezoidal rule at trtol 7 again, now
       that the counter's clear is safe under it. No setting passes: against the reference of run
       ``converge1`` the trapezoidal rule reads T_H +1.7 % and T_L +4.7 %, Gear's rule T_H -2.7 % and the
       mean code +1.2. Neither the convergence limits nor the cost of 12 CPU-s a cycle are met
       (signoff/pending, ``sim_settings``).
     - ``make converge`` and the cost table, both in ``doc/verification.md``.
   * - R6
     - The whole-circuit benches never ran outside tt.
     - serious
     - The switch is gone. function and startup run at every corner in CI, power and over-range at tt.
     - CI run ``ci-98fa50e``.
   * - R7
     - The whole-circuit decks were Python strings.
     - minor
     - One plain deck, ``benches/ragtimecap.sp``, with parameters for capacitance, trim codes, supply
       ramp, electrode events and simulator settings. The benches write its parameters and run it.
     - None needed.

Review of the revised plan
--------------------------

A second reviewer read the specification and the revised plan, by reading and calculation only.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - P1
     - A buffer that starts above its trip point is never reset, so it counts as done at once in every
       cycle.
     - serious
     - At the CLK fall any buffer whose OUT is high is reset.
     - ``startup`` bench, run ``tripped`` (every buffer charged past its trip point), and the stuck
       count over its last 10 cycles.
   * - P2
     - The QE row and the T_0 margin leave out the detector's own delay, and short stores of about
       1.5 ns were never tested.
     - serious
     - QE is judged by its least value and its span. T_0 ends in a replica of the ring's RO taps and
       the detector's flip-flop.
     - Rows qe_least and qe_span. ``benches/sequencer.sp``: T_0 - T_Qm,max of 0.87, 0.93 and 0.87 T_H at
       tt, ss and ff (hand runs ``seq_unit_*``). ``gdb`` bench: a store of 0.15 T_off, rows gdb1_short to
       gdb3_short.
   * - P3
     - The CI budget does not close, and equal counts per cycle are the wrong convergence test.
     - serious
     - The convergence check compares T_H, T_L, T_in, the loop fit and the mean code. The project rows
       come from the function runs.
     - ``make converge``. CPU-s a cycle and CI wall time in the README.
   * - P4
     - A ±10 % band on T_H is impossible, and the frozen window is shortest at ss 1.62 V 0 C with
       passives low.
     - serious
     - The gain is judged as a ratio (gain_spread). The wait t_d is about one ring period longer, from a
       ramp stage with six ring-stage loads.
     - Row window at every corner. ``benches/counter.sp``: reset over by CLK + 7.2, 9.6 and 6.4 ns at tt,
       ss and ff, and at ss with passives low as at ss. ``benches/sequencer.sp``: earliest release 16.7,
       21.8, 14.2 and 17.6 ns after the CLK rise at tt, ss, ff and ss with passives low (``seq_unit_*``).
   * - P5
     - The model error budget does not close against the (4 d1 - d4)/3 row.
     - minor
     - Not built yet: the model comes later (signoff/pending, ``model``).
     - Trim bench with the model.

Cases of a second review of the plan
------------------------------------

Two more cases were found by reading. Both held.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C1
     - If GDB1 and GDB3 never store, the gate is constant at the mean of the correct gate and the
       converter is only first order, yet every locked row passes.
     - serious
     - The loop row fits each gate on the last two QE pulses and needs a slope of 1 ± 0.05.
     - Row loop from the ``function`` runs. It reads 0.890 at tt (hand run ``val_loop``), so the
       loop is not yet good enough for the planted fault that ties the store window shut, nor for the
       mismatch run (signoff/pending, ``loop``, ``loop_mismatch``).
   * - C2
     - The noise budget averages flicker noise as if it were white, so a part can miss 56 dB while the
       model reports about 62 dB.
     - serious
     - Not built yet. Each .noise density is to be integrated below and above 2 kHz, the low part
       given to the model as slow correlated noise, and the in-band total budgeted below 0.1 ns rms
       at T_H = 4 ns.
     - signoff/pending, ``model``.

Review of the second landing
----------------------------

A review read the rebuilt blocks, the whole-circuit deck, its drivers and signoff/, and ran the landed
circuit by hand at tt, ss_1v62_0c and ff_1v98_85c with ``rusage all``. It found that the cost of a
whole-circuit cycle lies in the structure of the circuit, not in the simulator settings.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - A whole-circuit cycle costs 44 CPU-s at 4.5 pF on a quiet machine against a budget of 12. Of 664
       MOSFETs, 130 sit in 13 ring-stage copies of gdb_ctrl and 177 in the counter, whose floating nodes
       force Gear's rule (72 % more time, T_H 3.2 % short).
     - critical
     - T_0 and the wait are one gated ramp stage each with a gate-oxide load (gdb_ctrl 273 to 172 MOSFETs),
       qegen is four ratioed latches (48 to 38 MOSFETs), and the 15 MIM capacitors that only steered the
       time step are gone. The counter clears its Y nodes through weak devices with the precharge cut
       off, so the trapezoidal rule at trtol 7 no longer starts counts wrong (177 to 179 MOSFETs). Three
       static counters were tried and each needed more devices. A 4.5 pF cycle now takes 8.0 M MOSFET
       evaluations against 14.8 M (28.3 against 57.2 CPU-s with seven runs on the machine), against a
       budget of about 4.5 M (signoff/pending, ``sim_settings``).
     - Cost table in ``doc/verification.md`` (hand runs ``q_*``) and the CI table of run ``ci-98fa50e``.
   * - S2
     - Function runs at mid codes and trim runs at trim codes double the whole-circuit cycles of a CI.
     - serious
     - One function bench a corner applies the corner's trim codes and gives function, tracking and
       offset from the same five runs. Until the model's search exists, the codes come from 30-cycle
       mid-code runs at 0, 1 and 4 pF and the CTC's trim slopes, and the untrimmed offset and spreads
       come from those runs.
     - ``function`` bench at every corner in CI; it prints the codes and where they came from.
   * - S3
     - A ring-stage copy in gdb_ctrl draws 7.9 uA while its input is low; gdb_ctrl draws 54.9 uA of the
       core's 111.7 uA.
     - serious
     - The ramp stage takes its inverted input on its output switch, so both sources are off while it
       waits. gdb_ctrl draws 1.1 uA at tt and 2.6 uA at ff in the sequencer bench (hand runs ``n3_*``).
     - ``power`` bench; ``benches/sequencer.sp`` with its supply probe.
   * - S4
     - The loop row sits inside its own fit noise (slope 0.85 to 0.92, standard error 0.025 to 0.07).
     - serious
     - The loop row fits the two buffer paths as two coefficients pooled over the averaged cycles of the
       five function runs, each run with its own intercept, and prints their standard errors, the single
       slope with its reverse fit, and the fit against the stored windows. The low slope had a cause:
       the old T_0 chain gave up gate charge into VBP while GDB1 and GDB3 stored, so they stored at a
       lower current than they played back with (``doc/failures/ctrl-bias-pumping.md``). Each buffer now
       also mirrors IREF into a gate line of its own. In CI run ``ci-98fa50e`` the two paths read 1.03 and
       1.13 at tt, 1.05 and 1.10 at ss and 1.03 and 1.12 at ff, with standard errors of 0.025 to 0.054:
       the slope is now above 1 and still misses the row (signoff/pending, ``loop``).
     - Row loop from the ``function`` runs at every corner.
   * - S5
     - The README reads as a run log.
     - minor
     - The README is a product page; settings, convergence, cost and CI time are in
       ``doc/verification.md``. The whole-circuit benches log each run's progress and cost as it ends.
     - None needed.

Review of the revised plan, second round
----------------------------------------

A reviewer read the specification, the revised lock and plan, and S1 to S5, by reading and calculation
only.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - Q1
     - Trim codes seeded from transistor runs at 1 and 4 pF set d1 = d4 = 0 by construction, so the
       model's error never shows in tracking or offset.
     - serious
     - The function bench prints the codes and their source. Until the model's search supplies them,
       the tracking and offset rows stay open; the figures against the seeded codes are printed as
       ``seed_track_pct`` and ``seed_offset_pct``. No table of codes is committed.
     - ``function`` bench; signoff/pending, rows tracking, offset and agreement.
   * - Q2
     - A loop row on the sequencer bench can pass while the whole circuit fails it.
     - serious
     - The loop row is the whole-circuit fit pooled over the five function runs. The sequencer bench
       stays for diagnosis.
     - Row loop at every corner.
   * - Q3
     - 60 sequencer cycles cannot resolve a slope to 0.01, and the CI count left out the block benches.
     - serious
     - The pooled fit covers 200 cycles and prints its standard errors. The CI table in
       ``doc/verification.md`` counts every bench.
     - CI run ``ci-98fa50e``.
   * - Q4
     - A rule that no node floats collides with the storage nodes.
     - serious
     - The rule covers logic nodes. HOLD in ``spice/gdb_group.spice`` and the bank plates in
       ``spice/ctc_capbank.spice`` float by design, on their large capacitors, and say so.
     - ``gdb`` bench at every corner.
   * - Q5
     - A one-stage T_0 with a MIM load stops tracking T_H at ff with cap low.
     - moderate
     - The T_0 stage's load is gate oxide at the ring's channel length. T_0 - T_Qm,max is 0.87, 0.93,
       0.87 and 0.89 T_H at tt, ss_1v62_0c, ff_1v98_85c and ss with passives low (20-cycle sequencer
       runs ``seq_unit_*``, Gear's rule).
     - ``benches/sequencer.sp``.

# ragtimecap datasheet

ragtimecap measures the capacitance of a grounded electrode of 0 to 5 pF and gives a 7-bit count every
cycle of its 1 MHz clock. The electrode, the pin and a trimmable capacitor bank are charged by a
cascoded PMOS current of about 22 uA from the rising clock edge until a Schmitt trigger trips. That
input time runs a three-stage ring oscillator fast, and the rest of the period runs it about 35 times
slower. Each ring stage holds its output low until its input crosses an inverter threshold and then
charges it with a copy of the bias unit, so the ring period follows the charging current. A ripple counter counts the ring's rising edges. The ring's phase left at the
end of a cycle is the quantization residue. Three gated-delay buffers store the last two residues as
capacitor voltages and play them back as the length of the next cycle's gate, during which the ring is
frozen, so the count is shaped to second order. The code is a second-order noise-shaped measure of
the input time, and its mean over many cycles is linear in capacitance.

## Operating conditions

| quantity | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 85 C |
| reference current IREF | 20 uA into an NMOS diode |
| clock | 1 MHz, 50 % duty |
| electrode | 0 to 5 pF to VSS |

## Timing of a cycle

| event | time after the clock rise |
|---|---|
| ring frozen (GATE high), charging starts (TIN high) | about 1 ns |
| last ring edge has rippled through the counter | 2.8 to 4 ns |
| count loaded into the static capture register | 2.9 to 6.4 ns |
| counter cleared | 4.8 to 9.6 ns |
| ring released (GATE low) | 14 to 30 ns, set by the stored residues |
| input time ends (TIN low) | 65 ns at 0 pF to 290 ns at 5 pF (tt, mid codes) |
| CODE valid | from 30 ns to 3 ns after the next clock rise |

TIN is a latch that the clock sets and the threshold crossing clears. An electrode that never reaches
the threshold within the high phase (more than about 9 pF, or a short to VSS) keeps the ring fast for
the whole period, and the counter then holds at 127.

## Trim pins

| pin | effect | step |
|---|---|---|
| GAIN[7:0] | charging current, exactly nominal at 128 | 0.15 % of nominal per code (-19.2 % at 0, +19.0 % at 255) |
| OFS[7:0] | capacitor bank of unit MIM cells on the node | one unit cell per code, about 6 fF at tt |

The trim procedure is in `doc/trim_procedure.md`.

## Results

All figures come from the schematic (hand-written SPICE with junction areas and estimated wire
loads) in ngspice on the sky130A models. No figure comes from an extracted layout or from the
behavioural model, which are not built yet. Corners are tt (1.8 V, 27 C), ss (ss_1v62_0c, res and cap
high) and ff (ff_1v98_85c, res and cap low). The tt figures and the block rows at tt are CI run `ci-67b2550`, `bash .ci/run` with an empty HOME
on a clean clone of commit 67b2550 on 2026-12-21. It took 65 minutes of wall time on 8 cores (3,823 s
in the spec check) and ended SIGNOFF OPEN: every row that it did not meet stands in `signoff/pending`.
The previous run, `ci-910ff64`, had missed function_tt (4.83 % FS) and overrange_10p (44) through
single codes far from their neighbours, which the trapezoidal rule caused; the whole circuit now
integrates with Gear's rule (`doc/failures/counter-flips-whole-circuit.md`).
The gdb rows at ss and ff are `signoff sim` runs of the same files (`val_gdb_*`); the CTC blocks did not
change since CI run `ci-264c4d0`, whose ctc and trim_range figures at ss and ff are repeated. The
whole-circuit benches run at tt only in CI.
The ss figures of the whole circuit come from the hand run `fn_ss_1v62_0c` (`signoff sim ... function
--corner ss_1v62_0c` on commit ee2f936 with RAGTIMECAP_ALL_CORNERS=1, 50 cycles a capacitance, Gear's rule,
gain_spread and offset_spread against A1 = 22.35 and A4 = 49.375), and the ff figures from the same
run at ff_1v98_85c on commit 88bdf09 (`fn_ff_1v98_85c`); CI does not repeat either.

| row | limit | tt | ss | ff | state |
|---|---|---|---|---|---|
| function_tt, function: tracking at 0.5 and 4.5 pF | 2 % FS | 0.324 % | 0.433 % | 0.180 % | met at every corner; ss and ff not in CI, pending |
| offset_untrimmed (stretch): 0 pF, mid codes | 10 % FS | 0.07 % against the earlier A1 and A4, 0.31 % against the new ones (same means, computed) | 0.81 % | 3.81 % | |
| ctc_time: 5 pF input time, mid codes | 400 ns | 291.0 ns | 290.5 ns | 278.7 ns | met |
| ctc_slowest_codes (project): 5 pF, GAIN 0, OFS 255 | 470 ns | 399.0 ns | 408.1 ns | 374.5 ns | met |
| ctc_zero_time (project): 0 pF, mid codes | at least 40 ns | 65.1 ns | 70.6 ns | 57.4 ns | met |
| offset_trim_range | at least 10 % FS | 14.10 % | 17.37 % | 11.02 % | met |
| offset_trim_step | 0.25 % FS | 0.117 % | 0.142 % | 0.088 % | met |
| gain_trim_range | at least 15 % FS | 16.10 % | 16.24 % | 16.10 % | met |
| gain_trim_step | 0.25 % FS | 0.231 % | 0.232 % | 0.230 % | met |
| gdb1_sigma, gdb2_sigma, gdb3_sigma: 30 seeds at 1.62 V | 1 % of T_off | 0.131, 0.132, 0.109 % | 0.154, 0.183, 0.150 % | 0.091, 0.088, 0.130 % | met on the schematic, extracted core pending |
| gdb1_short to gdb3_short (project): store of 0.15 T_off | 1 % of T_off | 0.100, 0.111, 0.104 % | 0.112, 0.124, 0.110 % | 0.101, 0.107, 0.111 % | met on the schematic |
| power: 5 pF, 40 cycles | 340 uW | 203.3 uW | | | met |
| startup: ramp, random state, every buffer tripped | 10 cycles | 2 cycles | not run | not run | met at tt; ss and ff pending |
| overrange (project): 10 pF and short give 127, recovery | 127, 10 cycles | 127 at 10 pF, 127 shorted, 0 cycles | | | met |
| loop (project): slope of the gate on the QE pulses | 1 ± 0.05 | 0.892 at 0.5 pF, 0.850 at 4.5 pF | 0.912, 0.918 | 0.820, 0.839 | missed, pending |
| loop_residual (project) | 0.5 ns | 0.324 ns | 0.448 ns | 0.316 ns | met; ss and ff not in CI, pending |
| qe_least, qe_span (project) | at least 0.9, at most 1.1 T_H | 1.039, 0.846 T_H | 1.184, 0.799 T_H | 0.513, 1.293 T_H | missed at ff; pending |
| stuck, undecided (project) | 0 | 0, 0 | 0, 0 | 0, 0 | met; ss and ff not in CI, pending |
| window (project) | at least 1 ns | 5.95 ns | 10.46 ns | 6.33 ns | met; ss and ff not in CI, pending |
| gain_spread, offset_spread (project) | ±12 %, ±8 % FS | +5.98 %, +1.60 % FS against the earlier A1 and A4 | -12.40 %, -3.22 % FS | +2.87 %, -4.44 % FS | gain_spread missed at ss; pending |
| tracking, offset (after trim) | 2 %, 0.5 % FS | not run | not run | not run | pending: trim bench not in CI |
| agreement, sndr, drift, linearity | | | | | pending: no model yet |
| decimator and flow rows | | | | | pending: no decimator yet |

The converter was rebuilt block by block since CI run `ci-264c4d0`, so the A1 and A4 targets are set
again from the function runs of CI run `ci-67b2550` at tt (mean codes over cycles 10 to 49): A1 = 22.35
and A4 = 49.375. Until then they were 21.67 and 47.17, from 7-cycle hand runs, which is what the
gain_spread and offset_spread figures of that CI run are measured against; against the new targets
both are 0 at tt by construction. At 4.5 pF the function run reads T_H = 5.771 ns and T_L = 191.8 ns.

- The ring is a ramp-and-clear ring. Each stage holds its output at VSS while its input is low and
  charges it with an l=2 copy of the bias unit once the input crosses the inverter threshold. The load
  is gate oxide, which moves about 4 % over corners. In 7-cycle whole-circuit hand runs at 1 and 4 pF
  (`all_tt`, `all_ss`, `all_ff`), D(4 pF) - D(1 pF) is 25.5 at tt, 23.5 at ss (-7.8 %) and 25.7 at ff
  (+0.7 %), against a gain trim of -16 to +24 %. T_H is not proportional to VDD, and in the whole
  circuit it is 6.46 ns at tt against 5.03 ns for the ring alone.
- QE comes from two static flip-flops clocked by RO and cleared while GATE is high. Every buffer reset
  is a fixed pulse timed from the buffer's own phase latch, and at the CLK fall a buffer whose output is
  high is reset. The T_0 chain and one ring period of the wait t_d are copies of the ring stage.
- The counter loads its static capture register after the ripple has settled, then leaves about 1 ns
  before the counter reset. Its delays are weak NMOS devices on gate capacitors, so they follow the
  transistor corner.
- The second-order loop fit reads a slope of 0.890 at 4.5 pF and tt in a 20-cycle run (`val_loop`), and
  0.747 to 0.907 over four mismatch seeds, below the 1 ± 0.05 of the loop row. The sequencer bench `benches/sequencer.sp` reads 0.85, 0.80 and 0.89 at tt, ss and
  ff (20 cycles each, hand runs `seq_*`), so the cause lies in the ring, QE and buffer blocks and not in
  the CTC. It is not found yet (`doc/failures/ctrl-loop-fit-slope.md`).

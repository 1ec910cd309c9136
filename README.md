# ragtimecap

ragtimecap is a hard macro for a wearable patch chip on SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 85 C).
It converts the capacitance of a grounded 0 to 5 pF electrode into a 7-bit count per 1 MHz clock
cycle, as a second-order delta-sigma time-to-digital converter built around one gated switched-ring
oscillator. The electrode is charged by a trimmed current, the charging time gates the ring, and three
gated-delay buffers store the ring's residue phase as capacitor voltages and feed it back into the
next cycle's gate. A sinc3 decimator (not yet built) turns the count into 8 kS/s samples.

```
            IREF                 CLK
             |                    |
          +--v--+   VBP,VBPC   +--v------------+  TIN  +-------+  RO  +---------+  CODE[6:0]
          | bias|------------->| ctc_source    |------>| gsro  |----->| counter |----------->
          +-----+--+           | ctc_capbank   |       +---^---+      +---------+
   GAIN[7:0] ------|---------->| ctc_comparator|           | GATE
   OFS[7:0]  ------|---------->+------^--------+           |
                   |                  | CX          +------+-----+   +---------+
                   |                electrode       |  gdb_ctrl  |<--|  qegen  |<-- RO
                   +------------------------------->| gdb_group  |   +---------+
                                                    +------------+
```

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

### Convergence check

`make converge` runs 6 cycles at 4.5 pF at tt with the bench settings and with a reference (0.1 ns
step cap, reltol 1e-4, trtol 1, chgtol 1e-16) and compares what the model will take from a run over
the five cycles after the first, which starts from rest (at 4.5 pF its TIN does not fall before the
next clock). Its last full pass, `converge-e0e75f5`, is of the circuit before the blocks were rebuilt
(commit e0e75f5, trapezoidal rule, 5 cycles):

```
figure            bench    reference   difference    allowed
T_H              4.8810       4.8741     +0.141 %      0.5 %
T_L            155.2899     156.1186     -0.531 %      1.0 %
T_in           293.2345     293.3324    -0.098 ns     0.2 ns
slope            0.9601       0.9503       +0.010       0.05
intercept       15.0156      15.0159    -0.000 ns     0.3 ns
code            61.7500      61.7500       +0.000        0.3
converge: PASS
```

On the rebuilt circuit, the reference run of `make converge` (`converge-xmu`, trapezoidal rule, 5
cycles, 2,980 s of analysis) was compared by hand with 6-cycle bench runs over cycles 1 to 4, four of
them side by side (`c2_*`); the script itself stopped on the first cycle's missing TIN fall, which is
why it now runs 6 cycles. No setting passes:

| run | settings | T_H | T_L | T_in | mean code | analysis time |
|---|---|---|---|---|---|---|
| reference | trapezoidal, fine | 5.996 ns | 192.4 ns | 309.97 ns | 52.25 | 2,980 s |
| `c2_tr7` | trapezoidal, trtol 7 (before) | +1.0 % | +3.0 % | -0.33 ns | -0.25 | 322 s |
| `c2_gt7` | Gear, trtol 7 | -2.0 % | -0.3 % | -0.34 ns | +0.75 | 591 s |
| `c2_gt10` | Gear, trtol 10 (the bench settings now) | -3.2 % | -0.3 % | -0.48 ns | +1.00 | 486 s |
| `c2_gt14` | Gear, trtol 14 | -5.0 % | -2.1 % | -0.52 ns | +2.50 | 444 s |

The benches integrate with Gear's rule because the trapezoidal rule started the counter from wrong
values in 7 of the 314 cycles of CI run `ci-910ff64` (`doc/failures/counter-flips-whole-circuit.md`).
`make converge` on commit ee2f936 (`converge-ee2f936`, Gear's rule in both runs, the bench sharing 8
cores with about eleven other runs, the reference with about six) printed:

```
figure            bench    reference   difference    allowed
T_H              5.8014       5.9935     -3.205 %      0.5 %
T_L            192.1436     192.7076     -0.293 %      1.0 %
T_in           309.2968     309.7609    -0.464 ns     0.2 ns
slope            0.9684       0.7155       +0.253       0.05
intercept       19.2280      19.6632    -0.435 ns     0.3 ns
code            53.4000      52.2000       +1.200        0.3
converge: FAIL on T_H, T_in, slope, intercept, code
```

The bench run took 882 s of analysis and the reference 4,803 s. The two fine references, trapezoidal
and Gear's, agree on T_H within 0.03 %, so the reference is converged and the error is the bench's.
The loop fit over the three cycles that a 6-cycle run leaves is not a usable slope (0.97 against
0.72); the loop row takes its slope from 40 cycles. The convergence limits stay open in
signoff/pending (`sim_settings`).

### Simulation cost

Every whole-circuit run logs its ngspice analysis time, time points and Newton iterations a point.
The cost of a cycle depends strongly on how many runs share the machine, so each figure below names
its run and its company. None was taken on a quiet machine.

| run | circuit | runs sharing 8 cores | 0.5 or 1 pF | 4 or 4.5 pF | Newton iterations a point |
|---|---|---|---|---|---|
| `short_before` (12 cycles) | before the rebuild | about 6 | 25.8 s (0.5 pF) | 44.4 s (4.5 pF) | 4.0, 5.6 |
| `short_ring` (6 cycles) | new ring | about 6 | 26.7 s (0.5 pF) | 36.5 s (4.5 pF) | 3.4, 4.2 |
| `rc_tt` (7 cycles) | new ring and counter | about 7 | 22.3 s (1 pF) | 33.7 s (4 pF) | 3.7, 4.4 |
| `all_tt` (7 cycles) | every block rebuilt | about 9 | 46.5 s (1 pF) | 63.8 s (4 pF) | 3.8, 4.6 |
| `val_loop` (20 cycles) | every block rebuilt | 17 | | 122 to 127 s (4.5 pF) | 4.3, 4.4 |
| `ci-910ff64` function (50 cycles) | every block rebuilt | 11 | 46.0 s (0 pF), 48.3 s (0.5 pF), 50.9 s (1 pF) | 65.5 s (4 pF), 65.3 s (4.5 pF) | 3.3 to 4.3 |
| `ci-67b2550` function (50 cycles) | as ci-910ff64, Gear's rule at trtol 10 | 11 | 48.0 s (0 pF), 48.7 s (0.5 pF), 52.2 s (1 pF) | 69.8 s (4 pF), 75.1 s (4.5 pF) | 3.3 to 4.1 |

The ring cut the Newton iterations a point from 5.6 to 4.2 at 4.5 pF, and with them about a fifth of
the cost. The rebuilt QE detector and sequencer add 146 MOSFETs (117 of them in the 13 ring-stage copies
of the T_0 chain and the wait) and 10 small MIM capacitors on latch and enable nodes, which keep
closed latches from flipping within an unchecked step. The whole circuit now has 664 MOSFETs against
513, and the runs with every block rebuilt cost more than those before. A 2 ns step cap cost more and broke the simulated counter and loop
(`doc/failures/wholecircuit-long-steps.md`), and reltol 3e-3, abstol 1e-9, vntol 1e-3 or a 1 ns cap
saved nothing in 5-cycle runs (`sweep2`). Gear's rule at trtol 10 cost 51 % more than the trapezoidal
rule at trtol 7 in four 6-cycle runs side by side (`c2_*`, 486 s against 322 s), but only 15 % more in
CI, where eleven runs share the cores (75.1 s against 65.3 s a cycle at 4.5 pF); CI's start-up runs
cost 95 to 100 s a cycle and its wall time rose from 56 to 65 minutes. A cycle at 4.5 pF still costs several times the budget of
12 CPU-s, so CI runs the whole-circuit benches at tt only and the other corners stand in
signoff/pending.

## Pins

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | in | 20 uA reference into an NMOS diode |
| CLK | in | 1 MHz, 50 % duty |
| CX | analog | electrode to VSS, 0 to 5 pF |
| GAIN[7:0] | in | charging current trim, nominal at 128, 0.15 % of nominal per code |
| OFS[7:0] | in | offset capacitor bank of 255 unit cells, nominal at 128 |
| CODE[6:0] | out | count of the last cycle, valid from CLK + 30 ns to the next CLK + 3 ns, holds at 127 |

## Using the repository

The circuits are hand-written SPICE in `spice/`, one block per file, and `spice/ragtimecap.spice`
wires them. Benches are plain ngspice decks in `benches/`. The whole circuit is one plain deck,
`benches/ragtimecap.sp`, with parameters for the electrode, the trim codes, the supply ramp, electrode
events and the simulator settings. The whole-circuit benches (`function`, `startup`, `power`,
`overrange`, `loop`, `trim`) are short Python scripts that write its parameters, run it side by side
with one ngspice thread each, and read its waves. You need ngspice, Python 3 and the sky130A PDK under
`PDK_ROOT`.

On a fresh machine, these two commands do the set-up and the work:

```
make run-tt     # whole circuit at typical, prints the code stream at each capacitance
make converge   # bench settings against a 0.1 ns reference, 5 cycles at 4.5 pF after one from rest, outside CI
bash .ci/run    # installs what is missing and runs the tests (make check)
```

`make check` runs the unit tests of the project's own measurements, then `signoff run` on
`signoff/ragtimecap.toml`, then prints `signoff/pending`. Use `make bench BENCH=ctc CORNER=tt` to run
one bench at one corner while you design.

### signoff

The project needs the `signoff` command, which judges every row of the specification at the corners
of `signoff/ragtimecap.limits.toml` (an exact copy of the locked limits). Its last line is the verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`
with its reason, and CI accepts it while the design is unfinished.

## Documents

- `doc/design_review.rst`: the review of the plan, with the test or run that covers each finding.
- `doc/failures/`: one short note for each design failure met on the way, with its cause and fix.

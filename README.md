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
behavioural model, which are not built yet. Corners are tt (1.8 V, 27 C), ss (ss_1v62_0c) and ff
(ff_1v98_85c). They were made by CI run `ci-264c4d0`, `bash .ci/run` with an empty HOME on a clean clone
of commit 264c4d0 on 2026-12-21 (exit 0, SIGNOFF OPEN, 68 minutes of wall time on 8 cores beside three low-priority hand runs, 4,084 s in the
spec check). Its function, start-up and over-range code streams and its power figure at tt are identical
to those of `sim-chgtol-1e-15`: `signoff sim signoff/ragtimecap.toml BENCH --corner tt` for those four
benches, run together before that commit with the same files. The block rows (ctc, trim_range, gdb)
repeat the worst and least figures of the earlier CI run `ci-25dd7c2`.

| row | limit | tt | ss | ff | state |
|---|---|---|---|---|---|
| function_tt, function: tracking at 0.5 and 4.5 pF | 2 % FS | 1.65 % | not run | not run | met at tt; ss and ff pending (not run in CI) |
| offset_untrimmed (stretch): 0 pF, mid codes | 10 % FS | 0.30 % | not run | not run | met at tt |
| ctc_time: 5 pF input time, mid codes | 400 ns | 291.0 ns | 290.5 ns | 278.7 ns | met |
| ctc_slowest_codes (project): 5 pF, GAIN 0, OFS 255 | 470 ns | 399.0 ns | 408.1 ns | 374.5 ns | met |
| ctc_zero_time (project): 0 pF, mid codes | at least 40 ns | 65.1 ns | 70.6 ns | 57.4 ns | met |
| offset_trim_range | at least 10 % FS | 14.10 % | 17.37 % | 11.02 % | met |
| offset_trim_step | 0.25 % FS | 0.117 % | 0.142 % | 0.088 % | met |
| gain_trim_range | at least 15 % FS | 16.10 % | 16.24 % | 16.10 % | met |
| gain_trim_step | 0.25 % FS | 0.231 % | 0.232 % | 0.230 % | met |
| gdb1_sigma, gdb2_sigma, gdb3_sigma: 30 seeds at 1.62 V | 1 % of T_off | 0.131, 0.132, 0.109 % | | | met on the schematic, extracted core pending |
| power: 5 pF, 40 cycles | 340 uW | 113.9 uW | | | met |
| startup | 10 cycles | 2 cycles | not run | not run | met at tt; ss and ff pending (not run in CI) |
| overrange (project): 10 pF and short give 127, recovery | 127, 10 cycles | 127 at 10 pF, 87 shorted, 0 cycles | | | 10 pF and recovery met; short pending: a simulated latch flip |
| tracking, offset (after trim) | 2 %, 0.5 % FS | not run | not run | not run | pending: trim bench not in CI |
| agreement, sndr, drift, linearity | | | | | pending: no model yet |
| decimator and flow rows | | | | | pending: no decimator yet |

The code lines are static, so no code bit is left undecided. With the earlier whole-circuit settings (chgtol
1e-14) closed capture latches changed state within one unchecked 0.5 ns time step of the simulation in a few
cycles of every run, although the counter counted every ring edge, and function_tt read 7.68 % FS in CI run
`ci-25dd7c2`. chgtol 1e-15 puts the ring's capacitors under truncation-error control, so the steps shorten
at every ring edge, where the counter and the latches switch. Flips are now rarer but not gone: in
`sim-chgtol-1e-15`, 5 of 250 function codes stand outside their run's spread (30 among 21 to 24 at 0.5 pF in
a settling cycle, 31 among 26 to 29 at 1 pF, 48 and 63 among 55 to 59 at 4 pF, 30 among 60 to 63 at 4.5 pF),
and one of the nine held codes with the electrode shorted reads 87. Reruns with the counter saved show two
causes: in three of the four cases looked at, closed capture latches flip in the one time step in which the
load ends and the counter reset starts, one NOR delay later; in the fourth, a ring edge that completes after
the freeze ripples through the counter while the load is open. Both point to the order of the frozen window
(about 1 ns between load end and reset start, and the load after the ripple has settled), which is not built
yet. The run means are 17.375, 22.325, 27.350, 56.625 and 60.700 at 0, 0.5, 1, 4 and 4.5 pF. Dropping the
three codes more than 5 from their run's median leaves 56.684 at 4 pF and 61.487 at 4.5 pF and a tracking of
0.28 % FS; that analysis is not a sign-off figure (`doc/failures/counter-capture-glitches.md`). A1 and A4
stay at their provisional values until a run without flips sets them.

### Simulation cost

The first 5-cycle whole-circuit run at 4.5 pF (tt, 549 MOSFETs, 0.2 ns maximum step, hand run
`five_s02`) cost 131 CPU seconds a cycle, against a budget of 5. The counter was rewritten with 116
instead of 173 MOSFETs and softer edges, the T_0 chain went from fifteen starved stages to five replica
stages, runs start from rest under a supply ramp instead of solving an operating point, and the
tolerances were loosened to reltol 2e-3 with a 0.5 ns maximum step. A cycle then cost 44 CPU seconds at
0 pF and 72 at 4.5 pF (4-cycle hand runs `dbg_new0` and `dbg_new45`), still far over the budget. CI
therefore runs the whole-circuit benches at tt only, and `make whole BENCH=... CORNER=...` runs the other
corners. CI run `ci-b694a0c` took 75 minutes of wall time on 8 cores (4,382 s in the spec check), with
helper simulations sharing the machine for its first 50 minutes.

The static capture register takes the counter from 116 to 163 MOSFETs. Every whole-circuit run now logs its
ngspice analysis time, time points and Newton iterations a point. In CI run `ci-25dd7c2`, with ten whole-circuit
runs sharing eight cores, a 1 us cycle took 64, 67 and 71 s at 0, 0.5 and 1 pF, 93 and 95 s at 4 and 4.5 pF
(about 2,200 time points a cycle, 4.6 to 7.6 Newton iterations a point), 108 s in the 4.5 pF start-up runs and
133 s in the over-range runs. Hand runs of the same decks with eight runs sharing eight cores took 48 s a cycle
at 0.5 pF (22 cycles, run `e05`) and 66 s at 4.5 pF (14 cycles, run `x0`). CI run `ci-25dd7c2` took 81 minutes
of wall time on 8 cores with nothing else running (4,824 s in the spec check), and its verdict was SIGNOFF OPEN.

The whole-circuit settings are now reltol 2e-3, abstol 1e-10, chgtol 1e-15 and vntol 1e-4 with a 0.5 ns
maximum step. In CI run `ci-264c4d0`, with ten whole-circuit runs sharing eight cores, a 1 us cycle took 53.2,
57.4 and 60.7 s at 0, 0.5 and 1 pF, 77.5 and 80.3 s at 4 and 4.5 pF (2,400 to 3,100 time points a cycle, 3.7
to 5.4 Newton iterations a point), 99 and 100 s in the start-up runs and 117 s in the over-range runs: 8 to
17 % less than with chgtol 1e-14 in `ci-25dd7c2`, with more time points and fewer iterations a point, and the
CI run took 68 instead of 81 minutes. In 5-cycle hand runs at 4.5 pF, six sharing eight cores, chgtol 1e-16
with trtol 1 cost 193 s a cycle, three times as much (runs e1 and e2 in
`doc/failures/counter-capture-glitches.md`). A fast-running ring with its Schmitt trigger, simulated alone,
takes 9.6 Newton iterations a point, and 4.9 with the trigger's two feedback devices removed (a diagnostic
run, not the design), so the Schmitt trigger is where the next cut in cost lies. The cost is still about seven
times the 12 CPU-s a cycle at 4.5 pF that every whole-circuit bench at every corner in CI would need.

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
wires them. Benches are plain ngspice decks in `benches/`, and the whole-circuit benches are short
Python scripts that write and run ngspice decks. You need ngspice, Python 3 and the sky130A PDK under
`PDK_ROOT`.

On a fresh machine, these two commands do the set-up and the work:

```
make run-tt     # whole circuit at typical, prints the code stream at each capacitance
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

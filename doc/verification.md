# Verification notes

This note records how the whole-circuit benches are simulated, how their settings compare with a
converged reference, what a cycle costs and how long CI takes. Every figure names the run that made
it, and every one comes from the schematic. Hand runs use the same model lines as `signoff sim` at
the corner named.

## Simulator settings

The whole-circuit deck `benches/ragtimecap.sp` integrates with the trapezoidal rule at trtol 7, with
reltol 2e-3, abstol 1e-10, vntol 1e-4, chgtol 1e-15 and a 0.5 ns maximum step. The counter, ring,
sequencer and QE block benches use the same settings. chgtol 1e-15 C puts the ring's few-fF nodes under
truncation-error control, and vntol 1e-4 V stops Newton from chasing microvolts.

Until this revision the whole circuit ran with Gear's rule at trtol 10, because the counter's clear left
floating nodes behind a ringing step and the trapezoidal rule then started counts from wrong values
(`doc/failures/counter-flips-whole-circuit.md`). The counter now clears those nodes through weak devices
with the precharge cut off (`doc/failures/counter-clear-trap-ringing.md`), and the trapezoidal rule is
back.

The ring alone (bias and gsro at tt, 15 fF on RO, 800 ns in the fast phase or 3 us in the slow phase)
shows what the method and the step cap do to the two ring periods:

| hand run | phase | method, step cap | T_H or T_L | against the reference | accepted + rejected points | iterations |
|---|---|---|---|---|---|---|
| `fref` | fast | trapezoidal, trtol 1, reltol 1e-4, chgtol 1e-16, 0.1 ns | 5.548 ns | | 53,480 + 22,040 | 224,936 |
| `f05` | fast | trapezoidal, trtol 7, 0.5 ns | 5.575 ns | +0.48 % | 2,617 + 879 | 16,081 |
| `fg10` | fast | Gear, trtol 10, 0.5 ns | 5.421 ns | -2.29 % | 3,719 + 1,775 | 24,101 |
| `S_ref` | slow | as `fref` | 196.67 ns | | 33,941 + 1,740 | 79,639 |
| `S_05` | slow | trapezoidal, trtol 7, 0.5 ns | 196.17 ns | -0.25 % | 6,137 + 70 | 15,622 |
| `S_2` | slow | trapezoidal, trtol 7, 2 ns | 203.51 ns | +3.48 % | 1,761 + 81 | 9,438 |
| `S_g10` | slow | Gear, trtol 10, 0.5 ns | 196.15 ns | -0.26 % | 6,261 + 146 | 17,215 |

The step cap stays at 0.5 ns, because a 2 ns cap moves T_L by 3.5 %.

## Convergence check

`make converge` runs 6 cycles at 4.5 pF at tt, the first from rest, with the bench settings and with a
reference (0.1 ns step cap, reltol 1e-4, trtol 1, chgtol 1e-16, trapezoidal rule), and compares what the
model will take from a run over the five cycles after the first. Other settings named on its command line
are compared with the same reference. Its last run, `converge1` (`make converge` with
`method=trap,trtol=7` and `method=trap,trtol=4`, on commit bd68b8d), is of the rebuilt sequencer and QE
detector with the buffers on one shared line and the counter before its clear was mended; the bench
settings were then Gear's rule at trtol 10. The reference took 2,516 s of analysis.

| figure | reference | Gear, trtol 10 | trapezoidal, trtol 7 | trapezoidal, trtol 4 | allowed |
|---|---|---|---|---|---|
| T_H | 5.6114 ns | -2.71 % | +1.72 % | +1.58 % | 0.5 % |
| T_L | 196.74 ns | -0.31 % | +4.71 % | +1.42 % | 1 % |
| T_in | 289.84 ns | -0.55 ns | -0.33 ns | -0.37 ns | 0.2 ns |
| loop slope (3 cycles) | 1.034 | +0.026 | +0.037 | -0.106 | 0.05 |
| loop intercept | 20.10 ns | -0.60 ns | -0.12 ns | -0.17 ns | 0.3 ns |
| mean code | 52.0 | +1.2 | -10.6 | -0.8 | 0.3 |
| verdict | | FAIL | FAIL | FAIL | |

The trapezoidal run at trtol 7 held one wrong start of the old counter (codes 51 51 51 3 51); without it
its mean code would be 51.0, 1.0 below the reference. No setting passes. The trapezoidal rule at trtol 7
is kept because it costs about a third less than Gear's rule and reads T_H nearer the reference, but it
reads T_L 4.7 % long in the whole circuit, where the ring alone reads T_L within 0.3 % with the same
settings (above). That difference is not traced yet, and the settings stay open in signoff/pending
(`sim_settings`). The loop fit over the three cycles left after the first from rest is not a usable
slope; the loop row takes its slope from 200 cycles.

## Cost of a cycle

ngspice evaluates every MOSFET at every Newton iteration of every time point, so the cost of a cycle is
about MOSFETs x attempted points x iterations a point x 2 us. This revision cut the MOSFETs of the
whole circuit from 664 to 566 and its MIM capacitors from 26 to 11:

| block | MOSFETs before | after | what changed |
|---|---|---|---|
| gdb_ctrl | 273 (and 11 MIM) | 172 | T_0 and the wait are one gated ramp stage each in place of 13 ring-stage copies; the MIM capacitors that only steered the time step are gone |
| qegen | 48 (and 4 MIM) | 38 | four ratioed latches with long pull-ups |
| gdb_group | 58 | 69 | a mirror and gate line for each buffer |
| counter | 177 | 179 | weak Y clears and a precharge cut-off, so the trapezoidal rule is safe |
| the rest | 108 | 108 | |

The table below compares the circuit before this revision (commit d8dc1e4, Gear's rule at trtol 10)
with the circuit now, with the trapezoidal rule and with Gear's rule, in 6-cycle runs at tt. The seven runs
`q_*` ran side by side on an otherwise idle 8-core machine after CI, so their seconds carry the load of
seven runs; the time points, iterations and device evaluations do not depend on the load. A device
evaluation is one MOSFET at one Newton iteration.

| hand run | circuit, method | electrode | CPU-s a cycle | accepted + rejected points a cycle | iterations a point | MOSFET evaluations a cycle |
|---|---|---|---|---|---|---|
| `q_before_0p5` | before, Gear trtol 10 | 0.5 pF | 29.3 | 2,786 + 558 | 3.80 | 8.4 M |
| `q_before_4p5` | before, Gear trtol 10 | 4.5 pF | 57.2 | 3,717 + 1,352 | 4.39 | 14.8 M |
| `q_aftergear_0p5` | now, Gear trtol 10 | 0.5 pF | 21.5 | 2,642 + 423 | 3.49 | 6.1 M |
| `q_aftergear_4p5` | now, Gear trtol 10 | 4.5 pF | 42.8 | 3,409 + 1,053 | 4.21 | 10.5 M |
| `q_after_0p5` | now, trapezoidal trtol 7 | 0.5 pF | 18.1 | 2,347 + 213 | 3.69 | 5.3 M |
| `q_after_4p5` | now, trapezoidal trtol 7 | 4.5 pF | 28.3 | 2,663 + 489 | 4.50 | 8.0 M |
| `q_step025_4p5` | now, trapezoidal trtol 7, 0.25 ns cap | 4.5 pF | 32.0 | 4,385 + 354 | 3.28 | 8.9 M |

At 4.5 pF the device evaluations a cycle fell from 14.8 M to 8.0 M: 29 % from the devices and time points
that the rebuilt blocks took out (10.5 M with Gear's rule) and a further 24 % from the trapezoidal rule,
which rejects half as many points. The budget is 12 CPU-s a cycle at 4.5 pF on a quiet machine, about
4.5 M evaluations; the circuit takes 8.0 M, so it is missed by a factor of about 1.8 (signoff/pending,
`sim_settings`). Here an evaluation costs about 3.5 us with seven runs on the machine. Of the accepted
points of a 4.5 pF cycle in `q_after_4p5` (cycles 1 to 4), 82 fall in the frozen window, 1,022 in the fast
phase (about 22 a ring period over 47 periods) and 1,498 in the slow phase, nearly all of them at the
0.5 ns cap. The slow phase is therefore the next lever, but a longer cap moves T_L (above). The run with a
0.25 ns cap read T_L 201.9 ns against 204.6 ns at 0.5 ns, so the step cap is not what makes the
trapezoidal rule read T_L long in the whole circuit.

## CI time

CI run `ci-98fa50e` (`bash .ci/run` with an empty HOME on a clean clone of commit 98fa50e, 8 cores,
nothing else running) took 85.5 minutes of wall time, 4,972 s of it in the spec check. It ran function and
startup at tt, ss_1v62_0c and ff_1v98_85c, power and over-range at tt, ctc and trim_range at the three
corners, gdb over 30 seeds at tt and 1.62 V, and the planted fault. Every whole-circuit run waits until
fewer ngspice runs than cores are under way on the machine, so at most eight ran at once; signoff's own
deck runs are not held back by that wait, so a deck run could start beside eight whole-circuit runs.

| bench | corner | whole-circuit cycles | CPU-s of ngspice analysis |
|---|---|---|---|
| function (3 seed runs of 30 cycles, 5 runs of 50) | tt | 340 | 7,540 |
| function | ss_1v62_0c | 340 | 6,753 |
| function | ff_1v98_85c | 340 | 9,009 |
| startup (3 runs of 20 cycles) | tt | 60 | 1,811 |
| startup | ss_1v62_0c | 60 | 1,327 |
| startup | ff_1v98_85c | 60 | 2,166 |
| power (45 cycles) | tt | 45 | 1,397 |
| overrange (2 runs of 32 cycles) | tt | 64 | 2,540 |
| all whole-circuit benches | | 1,309 | 32,543 (542 core-minutes) |

The block benches (ctc, trim_range, gdb) print no analysis time and are not in the table. With eight runs
on the machine a cycle cost 15 to 20 s at 0.5 pF and 27 to 34 s at 4.5 pF (ff the most), 4.3 to 4.8
Newton iterations a point at 4.5 pF. The CI aim is 240 core-minutes, and the whole-circuit benches alone
take 542, so CI misses its aim of 30 minutes on 8 cores and would not finish within 120 minutes on 2 cores.
The cost budget above is what closes it.

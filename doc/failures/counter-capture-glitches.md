# Captured codes glitch in the whole circuit

In the CI run at tt the first counter captured wrong or undecided codes in a few cycles of every
whole-circuit run, for example 62 and 6 in a stream of 21 to 24 at 0.5 pF, 114 at 1 pF, and code lines left
at 0.56 of the supply for a whole cycle.

A 10-cycle hand run at 0.5 pF (tt) with the capture nodes saved showed that the code lines were dynamic. A
clear pulse emptied each line and a PMOS set pulse charged it again where the count bit was 1, with nothing
holding the level afterwards. Lines that should have read 1.8 V sat at 1.62 to 1.83 V, and lines that should
have read 0 V sat at -0.3 V after the set gate's kick. The capture is now a static latch per bit with its own
code line driver, and the counter reset is gated by the load pulse, so no code bit is left undecided.

The static register did not remove the wrong codes. In the `signoff sim` function run at tt (50 cycles each at
0, 0.5, 1, 4 and 4.5 pF) the codes still read, for example, 29, 119 and 6 in a stream of 21 to 24 at 0.5 pF
and 125, 126, 31 and 30 in a stream of 60 to 62 at 4.5 pF. A rerun of the 0.5 pF deck to 22 cycles with the
counter saved (`e05` below) counted the ring's rising edges in every cycle and compared them with the counter
and the code:

| run | settings | cycles | codes that differ from the ring's edge count | analysis time |
|---|---|---|---|---|
| e05, 0.5 pF | reltol 2e-3, chgtol 1e-14, 0.5 ns maximum step (the bench settings) | 22 | 2 (29 and 119 for 21 and 21) | 48 s a cycle |
| e05t, 0.5 pF | as e05 with chgtol 1e-16 and trtol 1 | 22 | none | 95 s a cycle |
| x0, 4.5 pF | bench settings | 14 | 5 | 66 s a cycle |
| x5, 4.5 pF | bench settings with method gear | 14 | 1 | 78 s a cycle |

The counter's state before each load equals the edge count in every cycle of e05. The wrong codes come from
closed capture latches that change state within one 0.5 ns time step while the counter toggles, with code
lines that jump from one rail to the other before any input has moved. That is the simulator, not the circuit:
with chgtol 1e-14 C and the default trtol of 7, truncation error checks no node that holds less than about
70 fC, which includes every latch and ring node, so a step is accepted whatever its Newton solution did there.

Fix: the whole-circuit settings are now reltol 2e-3, abstol 1e-10, chgtol 1e-15 and vntol 1e-4 with the
0.5 ns maximum step (`benches/wholecircuit.py`, and `benches/power.sp`). chgtol 1e-15 brings the ring's 8 fF
capacitors under truncation-error control, so the steps shorten around every ring edge, when the counter and
the latches switch. Hand runs at 4.5 pF and tt, six at a time on eight cores, compared the settings (codes
after the first cycle, which starts from rest):

| run | settings | cycles | wrong codes | analysis time |
|---|---|---|---|---|
| e1 | bench settings before the fix | 5 | 125 among 60 to 62 | 66 s a cycle |
| e2 | chgtol 1e-16, trtol 1 | 5 | none | 193 s a cycle |
| e3 | chgtol 1e-16, trtol 1, 10 ns maximum step | 5 | none | 190 s a cycle |
| e4 | chgtol 1e-15, 10 ns maximum step | 5 | 0, 56 and 2 among 59 | 68 s a cycle |
| c2 | chgtol 1e-16 | 12 | none | 77 s a cycle |
| c4 | chgtol 1e-16, vntol 1e-4, 2 ns maximum step | 12 | 52 and 1 among 61 to 63 | 69 s a cycle |
| c5 | chgtol 1e-15, vntol 1e-4 (the new settings) | 12 | none | 61 s a cycle |

At the default trtol of 7, steps longer than 0.5 ns lose codes even with chgtol 1e-15 or 1e-16 (e4, c4); with
trtol 1 and chgtol 1e-16 a 2 or 10 ns cap captured every code (e3, and e5 at 2 ns with 195 s a cycle). In 3-cycle runs at
4.5 pF, vntol 1e-4 cut the Newton iterations a point from 8.2 to 7.7 and moved T_in by 0.4 ns (v0, v1); raising
the iteration limit itl4 to 40 changed nothing (v2). The analysis times come from ngspice's rusage.

The new settings do not remove every flip. In the `signoff sim` runs at tt with them (`sim-chgtol-1e-15`:
function, startup, overrange and power, ten runs sharing eight cores), 5 of 250 function codes and 1 of 64
over-range codes still stand outside their run's spread: 30 among 21 to 24 at 0.5 pF (a settling cycle), 31
among 26 to 29 at 1 pF, 48 and 63 among 55 to 59 at 4 pF, 30 among 60 to 63 at 4.5 pF, and 87 among the 127s
of the shorted electrode. Before, 19 of the 160 averaged codes at 0.5, 1, 4 and 4.5 pF were more than 5 from
their run's median; now 3 are. function_tt reads 1.65 % FS against its 2 % limit with them in, and 0.28 % FS
with the three dropped (analysis only). The start-up runs now settle in 2 cycles and the 10 pF over-range run
holds 127 in every cycle. The remaining flips stay open (`signoff/pending`, keys sim_settings and
capture_order).

Where the remaining flips happen: the CI decks of 4 and 4.5 pF and of the shorted electrode were run again by
hand with the counter bits, LOAD, RST and three latch nodes saved (runs diag/cx_4p and diag/cx_4p5p on the 0.5
ns output grid, and diag/short6b, the short deck stopped at 6.8 us, on its own time points). They gave the
same wrong codes, since the runs are deterministic, and show two causes. First, three of the four wrong codes
looked at (the 29th at 4.5 pF, the 27th at 4 pF and the 5th with the electrode shorted) change while LOAD
falls and RST rises. RST follows LOAD by one NOR delay, and truncation error shortens the step across neither
edge: in each of the seven loads of diag/short6b, LOAD falls below half the supply and RST passes 1.0 to 1.5 V
within one time step of 175 to 500 ps, and the flip comes in a 500 ps step. The closed latches then settle
either way (bits 3 and 5 fell to 0 with the short, bits 0 and 2 rose to 1 at 4 pF). A gap of about 1 ns
between the end of the load and the start of the counter reset would keep the two events in separate steps and
give the register a hold margin that does not rest on one gate delay. Second, for the 19th code at 4 pF (48
for 55) RO rose 1.3 ns after GATE had reached the supply, the counter's ripple from that edge ran from 3.5 to
5 ns after the clock edge, and the load, open from 3.5 ns, caught it half done. That is the order that the
review asks for in the frozen window (ripple settled, then capture, then reset): an edge that completes after
the freeze must ripple through before the load starts. Neither fix is built yet (`signoff/pending`, key
capture_order).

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
lines that jump from one rail to the other before any input has moved. That is the simulator, not the circuit: the
latch nodes hold far less charge than chgtol at the default trtol of 7, so truncation error never checks them,
and the Newton solution of a step can land on the latch's other state. With chgtol 1e-16 and trtol 1 the same
deck captures every count, at twice the cost of a cycle. The whole-circuit settings therefore have to change
together with the work that cuts the cost of a cycle, and the function, startup and overrange rows stay
pending until then. The analysis times above come from ngspice's rusage with eight runs sharing eight cores.

# QE latch flipped within one time step

The first static version of the second-edge detector used four complementary latches with nothing on their
nodes but gate and junction capacitance. In the 20-cycle `benches/sequencer.sp` run at ff_1v98_85c, cycle 16
read T_Qm = 1.97 ns against T_H = 2.94 ns. A rerun of that cycle on the simulator's own time points showed
the first slave (Q1) rising to 1.76 V and the second master following it within one 0.29 ns step while RO
was still at 0 V, so QE ended at the first ring rise after the release.

No input had moved, so the circuit did not do this. At the whole-circuit tolerances (chgtol 1e-15, trtol 7)
the truncation-error check ignores a node that swings less than about 7 fC, and a latch node of about
2 fF is far below that, so a step in which Newton lands in the other state of a closed latch is accepted.
It is the same effect as in `counter-capture-latch-flips.md`.

Each latch node then got one ring-stage MIM (2 x 2 um, about 8 fF), which brought it under the
truncation-error check. Those capacitors only steered the time step, so the detector was rebuilt later as
four ratioed latches with long pull-ups and no MIM (`qegen-ring-driven-flips.md`).

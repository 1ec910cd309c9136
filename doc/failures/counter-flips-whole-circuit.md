# Code glitches in the whole circuit with the rebuilt counter

The rebuilt counter captured all 36 codes of its own bench at every corner, but CI run `ci-910ff64`
(tt, 50 cycles a capacitance) read single wrong codes far from their neighbours: 77 among 12 to 14 at
0 pF, 49 among 16 to 18 at 0.5 pF, 15 and 121 among 21 to 23 at 1 pF, 113 among 46 to 49 at 4 pF, 42
among 51 and 52 at 4.5 pF, and 44 among the held 127s of the 10 pF over-range run. function_tt read
4.83 % FS against 2 % and overrange_10p 44 against 127, so the CI run failed.

The ring did not miscount. In the 4 pF run, cycle 43 (read as 113) had 43 fast and 4 slow ring rises,
as its neighbours did, and its gate, QE pulse and frozen window (13.5 ns) were normal. The wrong value
therefore arises in the counter or its capture register within the 0.5 ns steps that the simulator
takes in the first 30 ns of a cycle, the same class of fault as the earlier capture-latch flips. The
cause inside the counter is not traced yet, and the rebuilt blocks do not land until it is fixed.

A rerun of the CI deck of the 1 pF run to cycle 18, with the count bits saved (hand run `glitch`, the same
trajectory, since the run length does not change the steps), reproduces the 15 of cycle 17. In the cycle
before, the count of 21 is loaded between 4.3 and 4.95 ns after the CLK rise and the counter reads 0 at
7 ns, but it reads 42 (bits 1, 3 and 5 set) at 10 ns, while the ring is still frozen, and counts on from
there. The counter is therefore disturbed as its reset is released, which is where the earlier note
`counter-reset-floating-y.md` saw floating Y nodes left part-way after a sharp RST fall. That is the
place to look first.

# Wrong code and long stores at ff with the trapezoidal rule

In CI run `ci-98fa50e` (function bench at ff_1v98_85c, trapezoidal rule at trtol 7), the 1 pF run read one
code of 110 among 20 to 23 in cycle 28, which alone moved its 40-cycle mean by 2.2 counts and the
tracking figure to 6.6 % FS. In four cycles of the same five runs, GDB1 and GDB3 stored about 15 ns,
the whole of T_0, where T_0 - T_Qm lies near 5 to 10 ns (0.5 pF cycle 36, 1 pF cycle 2, 4 pF cycles 35
and 40). The store then starts at the release instead of at the end of QE, the next gates miss the loop
by several ns, and the pooled fit's residual reads 1.09 ns against 0.5 ns. At tt and ss_1v62_0c neither
happened in 245 cycles each.

A rerun of the 1 pF deck to cycle 30 with the counter and the store latches saved (hand run
`diag_ff1p`, the same files and settings) gives the same stream, and shows two things.

- The wrong code is a counting fault, not a wrong start. The count followed the ring edge for edge to 21 in
  cycle 28, and at the 22nd edge, 975 ns after the clock rise in the slow phase, bits 3, 5 and 6 toggled
  together with bit 1, so the count went from 21 to 110 instead of 22. The reset had left 0 at the start
  of that cycle.
- The long store is a latch of gdb_ctrl that set without its input. In cycle 2, QS and QD both rose at the
  release itself (13.83 ns after the clock rise), before QE rose at 13.96 ns, so WIN opened at the release
  and the buffers stored until T_0 ended at 28.6 ns. QS sets only while QE is high, so the latch flipped
  inside one time step. The step-control MIMs on these latches were taken out in this revision, because
  they only steered the time step; with them the same latches had not been seen to flip.

Open. Both are closed nodes changing state inside one step at ff 85 C with the trapezoidal rule. A latch
whose keeper holds it hard enough that one step cannot flip it, and held nodes in the counter's upper
stages that leak less at 85 C, are the fixes to try, each checked on the 245 cycles of a function run at ff.

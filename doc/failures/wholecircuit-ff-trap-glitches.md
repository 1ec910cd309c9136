# Wrong code and long stores at ff with the trapezoidal rule

In CI run `ci-98fa50e` (function bench at ff_1v98_85c, trapezoidal rule at trtol 7), the 1 pF run read one
code of 110 among 20 to 23 in cycle 28, which alone moved its 40-cycle mean by 2.2 counts and the
tracking figure to 6.6 % FS. In four cycles of the same five runs, GDB1 and GDB3 stored about 15 ns,
the whole of T_0, where T_0 - T_Qm lies near 5 to 10 ns (0.5 pF cycle 36, 1 pF cycle 2, 4 pF cycles 35
and 40). The store then starts at the release instead of at the end of QE, the next gates miss the loop
by several ns, and the pooled fit's residual reads 1.09 ns against 0.5 ns. At tt and ss_1v62_0c neither
happened in 245 cycles each.

Not traced yet. The wrong code has the form of the counter faults that the trapezoidal rule caused before
(`counter-clear-trap-ringing.md`), and a store that starts at the release points at QE being seen, by the
latches QS and QD of gdb_ctrl, at the release itself. Both wait for a rerun of those cycles with the
counter, QE and the store latches saved.

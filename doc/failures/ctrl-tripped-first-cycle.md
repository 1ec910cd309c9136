# Second buffer high through the first cycle

In cycle 1 of `benches/sequencer.sp`, OUT2 can rise at the end of its store and stay high for about 460 ns, until the clock-low reset clears it. It happened from the tripped start at tt (run `n3_trip_t`), and from the supply ramp at ss_1v62_0c and ss_passives_low with Gear's rule (runs `n3_ss_g` and `n3_ssx_g`). The previous sequencer does the same (runs `base_tt` and `base_trip_t`), so it does not come from the new delay stages.

Every buffer is empty at the first clock rise, so GDB1 plays back a whole T_off and GDB2 stores that playback, which lands on its own trip point. The reset pulse from D2 has already ended, so only the clock-low term can clear it. Cycles 2 to 20 are clean in every run.

This is open. It lasts one cycle, but it breaks the rule that no output stays high past its reset. A fix would have to change what GDB1 plays back in the first cycle after a start.

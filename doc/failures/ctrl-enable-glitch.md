# Store enables glitched at the clock fall

The first sequencer drove EN1 and EN3 high for about 4 ns at every clock fall, in the middle of the hold.
All phase latches clear together at the fall, but the delayed reset-wait phase (D2D) lagged behind the
playback-done phases, so `D2D & ~D1` was briefly true. The reset wait is now ANDed with its undelayed phase,
and the raw clock (or its complement) gates the final enable gates, so the enables drop before any latch clears.

# Sequencer bench misread the buffer pulses

The first version of `benches/sequencer.sp` timed each buffer's OUT and reset pulse with `meas ... when`
from one crossing to the next. A buffer's output is high for only 0.3 to 1 ns before its reset pulls HOLD
below the trip point, and the reset lasts 0.4 to 1.4 ns. On the 0.5 ns output grid of the `interp` option
both crossings often fall between the same two points, and the measure then returned a fall before the rise
(OUT2 in cycle 3 at tt: rise 2503.905 ns, fall 2502.884 ns) and reset widths of 1 us.

The bench now takes the high time of OUT and RST as their integral over the cycle divided by the supply, and
reads a buffer as stuck when its reset never starts or ends, or when its OUT is above half the supply at any
time from 0.5 ns after the reset's end to the clock fall. GATE and QE are wide enough for crossings. A tt run
without `interp` moved the loop intercept and residual by less than 0.04 ns and the slope by 0.003, so the
grid limits only the short pulses.

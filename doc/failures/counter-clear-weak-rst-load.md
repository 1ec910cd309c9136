# Counter: longer clear gates cut the clear pulse short

The first cut of the weak clear (w=0.42, l=1 on each Y node, release device l=0.9, RST pull-up devices
unchanged) read 3 for 2, 6 for 3 and 38 for 32 in `benches/counter.sp` at tt with the trapezoidal rule
(hand run `v2_tt_trap`). The seven longer gates load RST about three times as much as before, so within the
1 ns clear RST rose to only 1.04 V, Y0 stopped at 0.8 V and bit 0 was never cleared. The two RST pull-up
devices went from w=1.26, l=0.3 to w=2.52, l=0.15, which gives four times the drive for the same gate load,
and the release device went to l=0.6.

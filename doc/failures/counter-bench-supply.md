# Counter bench ran every corner at 1.8 V

`benches/counter.sp` set `.param vdd=1.8` after the corner header's own value, so a deck built from it ran
ss_1v62_0c and ff_1v98_85c at 1.8 V with only the models and temperature of the corner. At 1.8 V the 2 ns
clear case read every code right at ss_1v62_0c, with one bit still uncleared at CLK + 12 ns, where 1.62 V
reads 9 for 3, and it read 124 for 64 and 47 for 32 at ff_1v98_85c, where 1.98 V reads 52 for 32 (hand
runs `old_l3_ss_trap`, `old_l3_ff_trap`). The bench now takes vdd from the header.

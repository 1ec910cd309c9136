# Counter: strong clear rang under the trapezoidal rule

With method=trap and trtol=7, `benches/counter.sp` with `lpd_done=3` (a clear of about 2 ns, crossed in
steps of up to 0.5 ns as in the whole circuit) read 9 for 3 at ss_1v62_0c and 52 for 32 at ff_1v98_85c
(hand runs `vr_old_l3_ss_1v62_0c_trap` and `vr_old_l3_ff_1v98_85c_trap`). A 12-cycle whole-circuit run at
4.5 pF and tt read 3 in a stream of 50 to 52 (`counter2_oldtrap`).
The clear device on each Y node (w=0.84, l=0.15, about 1 mS) made a node of a few fF far stiffer than the
time step. The trapezoidal rule does not damp such a node, so its capacitor current alternated from step to
step through the clear and became a jump of Y when the device let go and Y floated.

The clear devices are now w=0.42, l=1 (about 90 uS), whose time constant on Y is close to the step, so the
ringing dies out within the clear. A device that weak cannot override a precharge device, so the precharge
devices are fed from PRE, an inverter of RST that is low during the clear (2 MOSFETs, 179 in all). After the
clear, the floating Y nodes sit at -0.17 to -0.28 V (the falling RST couples through the clear devices) and
none jumps. The 2 ns case reads every code right at tt, ss_1v62_0c, ff_1v98_85c and ss_passives_low with
both integration methods, and the whole-circuit run above reads 50 to 52 throughout (`counter2_trap`).

# Counter: capture latch lost its bit in one time step

At the whole-circuit settings (0.5 ns maximum step), `benches/counter.sp` at ss_1v62_0c read 127 for 0, 1, 2
and 3 with the pass-gate latch whose feedback pass gate closed as the input opened. In the step in which LOAD
fell from 1.74 to 0.23 V and LOADB rose from -0.26 to 1.16 V, node N went from -0.06 to 1.26 V and the code
line from -0.09 to 1.35 V, so every latch returned to its previous code. No input moved, so this is the
solver choosing the other state of a latch formed again within one step.

A latch whose weak feedback inverter is never switched still failed, more rarely. At ff_1v98_85c (0 read for
2) and tt (0 for 1, 126 for 127) node N overshot to 2.15 V in the step after an abrupt write and fell to 0.36
V in the next step, when the pass gate closed. The forward inverter of the latch now has w=0.84, l=0.5 devices,
which put about 7 fF on N and slow it to about one time step at ff. With that, the bench read every code
right at tt, ss_1v62_0c, ff_1v98_85c and ss with res and cap low.

Two attempts in between failed. Pass gates with l=1 could not write against the feedback inverter (8 of 9
codes wrong at tt). With the heavier N, a load shortened to about 0.35 ns fully open at ss could not write a 1
(0 for 1, 2 for 3, 32 for 127), so the load is 1 ns long at ss and the PMOS devices of the write path are
1.26 um wide.

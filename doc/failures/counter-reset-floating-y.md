# Counter: clear left the Y nodes half way

At ss_1v62_0c, `benches/counter.sp` read 28 for 0 in the cycle after a count of 127, and at ff_1v98_85c 108
for 0. In the time step in which RST fell (1.28 to 0.35 V within 0.3 ns), the floating Y nodes of bits 1 to
5 jumped from -0.04 to 0.80 V and stayed there, so their QB nodes settled at 1.4 V instead of 1.62 V. With
the clear made longer and sharper this went away at ss, but at tt the Y node of bit 6 jumped to 0.81 V in the
same way after a count of 32, bit 6 set, and 126 edges then read 127.

The clear device is now w=0.84 in every stage, so it holds Y low even at 127, when every clock input is low
and every precharge device is on. RST falls through an l=1.8 NMOS, in about 0.7 ns at ss, so that no Y node
loses its pull-down within one step, and the clear lasts 1.5 ns at ss and 1.2 ns at ff.

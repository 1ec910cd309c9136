# Counter: ratioed static latches passed tt and ff but not reliably ss

A third static counter built each master and slave latch from two cross-coupled inverters, written by pulling one side low through two NMOS devices (16 MOSFETs a stage, 196 for the counter). Bits 1 to 6 need no extra clock phase, because the bit below pulls its falling node low before its other node rises, so master and slave never conduct together. With transmission gates in the capture register and one sizing (hand runs `d5_*`), it read all 9 codes of `benches/counter.sp` with the trapezoidal rule at tt, ss_1v62_0c, ss_passives_low and ff_1v98_85c. At ff the gap from the load closing to the reset starting was 0.3 to 0.4 ns in three cycles, below the 0.5 ns that the bench asks for. Those runs timed the ripple at mid-rail crossings, since the capture gates dip an unchanged count line by up to 0.5 V when they open.

Every later change to the window delays or the drivers broke ss again (`d6_ss_trap` to `d10_ss_trap`: 104 for 64, 35 for 32, and a reset that did not clear). The cause found is charge sharing in bit 0. The node shared by the slave's write devices, which also carries the six hold devices, keeps its old level while RO is low. When the master flips, it is joined to S0 and pulls it from 1.62 V to 0.96 V (`e6_ss`), close to the threshold. A separate clock device on the latch side of each branch would isolate these nodes, at 2 more devices a stage.

The design also cost more than the TSPC counter. At tt with the same settings, `d5_tt_trap` took 59.7 s with 38,837 accepted and 4,061 rejected points and 140,590 iterations, against 42.2 s, 33,757, 2,456 and 112,704 for `old2_tt_trap` (both on a shared machine). It was not kept, and this is open.

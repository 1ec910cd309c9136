# Ring: the project's step settings misread T_H by up to 2 %

With reltol 2e-3, chgtol 1e-15 and a 0.5 ns step cap, the ring-alone deck read T_H = 5.05 ns at tt, 5.50 ns at ss_1v62_0c, 5.12 ns at ff_1v98_85c and 4.88 ns at ff 1.62 V 85 C, against 5.03, 5.45, 5.02 and 4.78 ns with reltol 1e-4, trtol 1, chgtol 1e-16 and a 0.1 ns cap (schematic). The error reaches 2.2 %, against the 0.5 % that the convergence check allows. Each stage's timing ends where a slow ramp crosses an inverter threshold, a decision that moves little charge, so the step is not cut for it. This is open; the figures in the gain table come from the tight runs.

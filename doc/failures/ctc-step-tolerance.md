# CTC input time depends on the time step

With ngspice's default trtol=7 and chgtol=1e-14 and a 10 ns maximum step, the ctc bench read T_in(0 pF) = 52.0 ns against 65.7 ns with a 0.1 ns step, and the trim sweep's adjacent-code differences jumped by up to 15 ns. The Schmitt trigger's decision moves only a few fC, below the charge tolerance, so the truncation error never shrinks the step and TIN falls at whatever time point follows the crossing. On the 5 pF ramp (3.4 mV/ns) a reltol of 1e-4 still scatters adjacent-code differences by about 0.05 ns, a fifth of the gain-step margin. The benches set trtol=1 and chgtol=1e-16: ctc.sp uses reltol=1e-4 and a 2 ns step (within 0.1 ns of the 0.1 ns-step reference), and trim_range.sp uses reltol 3e-4 for the offset sweep, 1e-4 at 0 pF and 3e-5 at 5 pF for the gain sweep, where the adjacent-code differences then scatter by about 0.01 ns. Whole-circuit runs see the same effect unless another block (the ring oscillator) already holds the step short while the node ramps.

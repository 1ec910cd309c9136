# Ring bench: interp with a short print step gives wrong waveforms

A ring-alone deck with `.options interp` and `tran 0.1n 250n 0 0.5n` saved ring nodes at ±50 V to ±200 V and a period of 0.27 ns, for the old and the new ring alike, while the same deck with `tran 0.5n` or without interp gave a clean 4.6 ns ring. ngspice's interpolated output misbehaves when the print step is shorter than the time points it interpolates between. Ring and whole-circuit decks keep interp with a print step of 0.5 ns.

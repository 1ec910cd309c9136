# GDB stored-time error depends on the time step

With the default tolerances the stored-time error read -0.46 % at a 0.5 ns print step and +1.61 % at 0.1 ns. The default relative tolerance and the 10 fC charge tolerance are coarse for the few fC that the EN edges move. The bench sets reltol=1e-4 and chgtol=1e-16, and the result then agrees within 0.01 % between a 1 ns and a 0.05 ns step.

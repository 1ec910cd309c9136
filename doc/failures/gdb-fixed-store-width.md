# GDB bench store width fixed at 10 ns

The first bench used a 10 ns store at every corner, and at ff 1.98 V and 85 C with low capacitance, where T_off is about 10.3 ns, the store tripped and every measure failed. The bench now runs a zero-store pass first and sets the store pulse to 0.8 of the mean T_off of the three units before the full run.

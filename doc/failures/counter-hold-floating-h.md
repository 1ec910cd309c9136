# Held count of 127 leaks through the floating hold node

In CI run `ci-98fa50e` the over-range runs at tt read 124 for 127 in one of nine held cycles (10 pF and
shorted electrode). A rerun of the 10 pF deck to cycle 11 with the counter saved (hand run `diag_over`,
trapezoidal rule) shows the count at each load: 127 in cycles 1 to 9 and 126 in cycle 10. The node QB0 of
bit 0, which holds 0.0 to 0.1 V at 127, read 0.62 V at the load of cycle 8 and 0.94 V at the load of cycle
10, with QB1 at 0.30 V. The node H, which blocks bit 0 from toggling at 126 and 127, floats by design and
rests at 0.80 to 0.90 V, so with about 172 ring edges a cycle in over-range the stage of bit 0 is still
partly clocked and its output drifts towards a toggle.

Open. H breaks the rule that no logic node floats, and the weaker clear made bit 0 easier to disturb. A hold
that drives H (or gates the ring's clock to bit 0) at 127 is the fix to try.

# Counter: static pass-gate stages could not write a 1 at ss

A static ripple counter with one NMOS pass device per latch (10 MOSFETs a stage) was tried in place of the TSPC stages, so that no node would float. Bit 0 never toggled at tt (hand runs `n1_tt_trap` and `dbg1`). Its slave wrote S0 through two NMOS devices in series against the keeper, and S0 stopped at 0.69 V, below the threshold of the inverter that reads it.

An NMOS pass device brings a 1 up only to about VDD - Vt. With a 0.42/8 um NMOS keeper on the node, the level is 0.85 V at tt, 0.62 V at ss_1v62_0c and 1.10 V at ff_1v98_85c, against 0.79 V, 0.72 V and 0.85 V for the threshold of an inverter with a 0.84 um NMOS and a 0.42 um PMOS (run `nmos_pass`). A latch written through one NMOS device therefore has no margin at ss, and every write path needs a transmission gate or a PMOS device for the 1.

This is open. The counter keeps its TSPC stages.

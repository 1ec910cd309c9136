# Counter: fewer devices, little less simulation time

The first cut of the lean counter had 109 MOSFETs against 180 but kept the old channel lengths (0.15 to 0.3 um), and a counter-alone run still took 70 % of the old CPU time, with more Newton iterations than the old counter (100 400 against 68 600 over 3.09 us). The stages clocked by RO made sharp, stiff edges on their internal nodes at every RO edge, and each of those edges cost several iterations for every device in the netlist. Bits 0 and 1 now use 0.5 um channels and bits 2 to 6 use 0.3 um, which softens the edges while bit 0 still counts a 4 ns RO at ss (0.9 um failed there).

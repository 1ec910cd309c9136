# Ring: gate delays lengthen the period at ss

The ring ramps each node from VSS to an inverter threshold with the starved current, and clears the three nodes in turn through the stage inverters. The ramps follow VDD, because the inverter threshold stays at 0.42 VDD within 2 % over the corners, but the clearing and the inverters' response do not. With the clear device at l=0.15 the fixed part took about 0.9 ns of the period at tt and 1.5 ns at ss_1v62_0c, and T_H came out 5.23 ns at ss against 4.5 ns for a period proportional to VDD (ring-alone hand run, reltol 1e-4, schematic). The final clear device (l=0.6, chosen for the simulator's sake) makes it 5.45 ns at ss, 5.03 ns at tt and 5.02 ns at ff_1v98_85c, so the T_H band is missed at ss (+21 %) and just at ff (-8.7 %). The gain still stays within 10 % of tt with the present Schmitt trigger, whose threshold also falls less than VDD at ss. This is open; a clear that reaches all three nodes at once, or a comparator threshold proportional to VDD together with faster clearing, would bring the period back to VDD.

# Ring: charge on the switch nodes ran the oscillator

The first ring had the starved sources at the rails, wide fast sources, and no load on the stage outputs beyond the next gates. It oscillated at 0.7 ns with under 1 V of swing, and did not oscillate in slow mode. The nodes between the sources and the inverter charged to the rail while idle and dumped that charge into the 2 fF outputs, so the switching was set by charge sharing and not by the currents. A MIM load (2 um square) on every output and short fast sources (l=0.5) fixed it, and the fast switch moved to the drain side of the fast source so the same node capacitance is switched in both modes.

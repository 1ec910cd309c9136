# Ring: a freeze moves the phase

A 20 ns freeze of the fast ring leaves it late against an unfrozen copy: the gsro bench, run with reltol 1e-4, trtol 1 and chgtol 1e-16, reads freeze_jump_pct 9.7 % at tt, 19.3 % at ss_1v62_0c and 6.8 % at ff_1v98_85c (schematic); with the project's looser settings the figure scatters between 1 % and 21 %. Each source drain follows its node once the node passes the PMOS switch threshold, and that swing reaches VBP through the gate-drain capacitance, so VBP ripples by 16 mV at the ring frequency (ring-alone hand run, tt). While frozen the drains rest at the dump level, VBP settles to another value, and the ramps after the release run a few percent slow until it recovers. A 2 pF gate capacitor on VBP inside gsro cut the ripple but lengthened the recovery, and the bench figure at tt went from 8.2 % to 10.4 %, so it was left out. This is open. Holding the drains still with a cascode from VBPC would need a new pin and leaves the sources with 0.2 V at ss_1v62_0c; ending each ramp soon after its threshold would keep the drains below the switch threshold.

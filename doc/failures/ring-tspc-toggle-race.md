# Counter: toggle flop output stuck at mid-rail

In the ripple counter, bit 1 sometimes stopped at 0.8 to 1.3 V after a toggle, and the count ran ahead by several units. The new QB reached the flop's own input stage through a fast NMOS and pulled X low before Y had fully discharged, which left Y and QB half way. The X pull-down went to l=0.3 and the Y discharge pair to w=0.84, and at tt the count is now exact at time steps of 0.1 ns and 0.5 ns.

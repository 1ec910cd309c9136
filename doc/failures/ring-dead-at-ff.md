# Ring: stable midpoint at ff

At ff (1.98 V, 85 C) the fast ring settled with all three nodes at 0.96 V and stayed there, and a 20 uA kick into one node died out again. With l=0.15 inverters the stage gain at the balance point, where both starved sources conduct, fell below what three stages need. The inverter devices went to l=0.3 and wider, after which the ring at ff kept running after the same kick, and the final sizes (PMOS 2.5 um, NMOS 0.84 um) start at all three corners.

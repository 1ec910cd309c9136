# Ring: sources at the output lost their current

With the starved sources moved to the stage outputs and the inverter and freeze switches under them, the fast period came out at 32 to 48 ns instead of 5 ns. The switches sat in the sources of the starved devices, which have only about 0.2 V of overdrive, and the slowly ramping inputs left the switches half on, so the sources ran at a fraction of their current. The sources went back to the rails, where the switches only see their drains.

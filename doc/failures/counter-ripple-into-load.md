# Counter: load opened inside the ripple

With the earlier counter, `benches/counter.sp` (schematic) read 48 for 64 at tt, 56 for 64 at ff_1v98_85c and
48 for 64 at ss with res and cap low. The last RO edge came 1.8 ns after the CLK rise on a 63 to 64 carry,
and its ripple settled 2.2 ns later at tt, 4.2 ns later at ss and 0.95 ns later at ff, while the load opened
at about 3.2 ns (tt), 2.6 ns (ff) and 4.3 ns (ss, cap low). Bits 0 and 1 used 0.5 to 1 um channels, which made the
ripple both slow and strongly corner dependent. The load delay was a weak NMOS on a MIM capacitor, so at ss it
opened 1.2 times earlier with cap low (4.3 ns) than with cap high (5.2 ns) while the ripple stayed as slow.

Bits 1 to 6 now use 0.15 um NMOS and 0.25 um PMOS devices and bit 0 uses 0.3 um, which settles the same
ripple 0.9 ns (ff) to 2.1 ns (ss) after the edge. Every delay of the frozen window charges a gate capacitor
instead of a MIM capacitor, so it follows the transistor corner as the ripple does.

Bit 0 built like bits 1 to 6 (0.15 um NMOS, 0.25 um PMOS) cut the ripple by another 0.1 ns at ff, but lost the
hold at 127 there (13 and 0 read for 127), so bit 0 keeps its 0.3 um channels. The cause was not traced.

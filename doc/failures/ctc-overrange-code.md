# Over-range code stopped near 100

The first comparator forced TIN low whenever CLK was low. With a shorted or 10 pF electrode the ring then ran
fast only during the 500 ns high phase, which gives about 100 counts at T_H = 5 ns instead of the full code 127.
TIN is now a reset-dominant latch that CLK sets and the threshold crossing clears, with nothing clearing it at the
clock fall. An electrode that never reaches the threshold keeps the ring fast for the whole period, so the count
saturates, and the next crossing ends the input time as usual.

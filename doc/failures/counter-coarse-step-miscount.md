# First counter miscounted in the whole circuit

With a 0.5 ns maximum time step the first TSPC counter captured 44, 127, 27 and 42 for cycles in which the
ring gave 34, 17, 18 and 17 rising edges at 0 pF (tt). The same deck with a 0.1 ns step captured the right
counts, so the fast internal edges of its flops depended on the time step. A 0.1 ns step costs far too much for
the whole-circuit benches. The rewritten counter softens the edges of its busiest stages and captures the ring's
edge count exactly at a 0.5 ns step (84, 61 and 62 against 84, 61 and 62 at 4.5 pF, and 34, 17 and 19 at 0 pF).

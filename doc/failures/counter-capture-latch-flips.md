# First static capture latches lost or flipped their bit

Two latch designs failed before the one in `spice/counter.spice`, both in hand whole-circuit runs at tt with
the bench settings (reltol 2e-3, chgtol 1e-14, 0.5 ns maximum step).

The first held its bit with an unclocked weak inverter (w=0.42, l=1) and loaded it through a two-high
stack of minimum PMOS devices. The two were nearly equal in strength, so a 0.8 ns load pulse left every code
line at 0 in the first cycles of a 3-cycle run at 0 pF, while a 1.2 ns pulse two cycles later loaded.

The second used clocked inverters for both the input and the feedback. It loaded correctly, but in a 10-cycle
run at 0.5 pF the closed latch of bit 5 flipped within one 0.5 ns time step while an unrelated count bit
toggled, and the node between the two feedback NMOS devices read 2.97 V under a 1.8 V supply. That node holds
far less charge than chgtol, so truncation error never checked it, and the Newton solution jumped to the
other state of the latch. Its codes read 55, 119 and 16 in a stream of 21 to 24.

The latch now reads QB at an inverter's gates and uses pass gates for input and feedback, so every node
inside it is driven by an inverter. In the same 10-cycle run each captured code equals the counter's state
before the load. Longer runs still show rare flips of this latch in the simulation at the bench settings, which
`counter-capture-glitches.md` traces to the charge tolerance.

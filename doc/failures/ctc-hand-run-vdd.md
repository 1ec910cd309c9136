# CTC corner runs by hand ran at 1.8 V

The first hand runs of the ctc bench at ss and ff put the corner's model header first and the deck after it, and the deck's own `.param vdd=1.8` then overrode the corner's 1.62 V and 1.98 V, because ngspice keeps the last `.param`. Those runs read T_in(5 pF, GAIN 0, OFS 255) = 442 ns at "ss", against 413 ns at the real 1.62 V, and had pushed the Schmitt's upper threshold down by about 6 % (from 1.04 V to 0.98 V at tt); the threshold kept still gives T_in(0 pF) = 65.7 ns at tt, inside the 60 to 75 ns target, and 413 ns at the slowest codes. signoff appends the corner's parameters after the deck, so its runs are right; a hand run must do the same (or leave the deck's default out).

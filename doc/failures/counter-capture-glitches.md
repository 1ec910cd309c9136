# Captured codes glitch in the whole circuit

In the CI run at tt the rewritten counter captured wrong or undecided codes in a few cycles of every
whole-circuit run, for example 62 and 6 in a stream of 21 to 24 at 0.5 pF, 114 at 1 pF, and code lines left
at 0.56 of the supply for a whole cycle. The counter alone passed its bench, and the ring's edge counts in the
same runs were right, so the fault sits in the capture. The code lines are dynamic and have no keeper, so a set
that overlaps a moving count bit leaves a partial level. A ring edge that still comes out after the freeze,
during the capture window, is the suspected cause, but this was not confirmed. It is not fixed yet.

# Whole-circuit operating point took minutes

The first whole-circuit runs spent about 260 s of CPU time in the operating point before the transient
started (48,000 iterations, through gmin and source stepping). The frozen ring and the dynamic counter nodes
have no defined DC state. Whole-circuit runs now start from rest with `uic` under a 0.3 us supply ramp that ends
before the first clock edge, which also gives the latches a defined start.

# Whole-circuit run far over its CPU budget

The first 5-cycle run at 4.5 pF (tt, 549 MOSFETs, 0.2 ns maximum step) cost 131 CPU seconds a cycle against
a budget of 5. Removing the counter alone cut a cycle to a third, so the count logic dominated, and the
frozen ring and dynamic nodes added a 260 s operating point to every run. The counter was rewritten with 116
instead of 173 MOSFETs and softer internal edges, the T_0 chain shrank from fifteen starved stages to five
replica stages, runs start from rest with `uic`, and the tolerances are reltol 2e-3, abstol 1e-10 and chgtol
1e-14 with a 0.5 ns maximum step. A cycle now costs 44 s at 0 pF and 72 s at 4.5 pF, which is still about
ten times the budget, so CI runs the whole-circuit benches at tt only.

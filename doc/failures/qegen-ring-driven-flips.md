# QE ended a ring edge early when a real ring drove it

The first two rebuilds without MIM capacitors passed `benches/qegen.sp` but not 100 releases of `gsro` with its
phase stepped between them (ff_1v98_85c, Gear, trtol 10). With M2 set by a PMOS stack on RO and Q1B, 8 pulses
ended early (least 0.54 T_H), M2 and Q2 both set in the 0.43 ns step in which RO fell. With ROB, NMOS set stacks
and l=0.5 latch PMOS, 19 ended early (least 0.30 T_H), one with M2 and Q2 set in a 0.36 ns step in which RO stayed
at 1.98 V. A 3 fF latch node that its pull-up can swing within one step lets the solver accept a closed latch in
its other state (`qegen-latch-flip.md`). A source-driven RO puts a breakpoint at every edge, so the bench hides it.

The latch pull-ups are now l=1 PMOS (l=0.5 for Q2), and no pulse was short at tt, ss_1v62_0c, ff_1v98_85c or
ff_1v62_85c with either method. The MIM netlist failed there at ff_1v98_85c (span 1.17 T_H with Gear, two pulses
of 0.28 T_H with the trapezoidal rule), the likely source of the short pulses in the whole-circuit run.

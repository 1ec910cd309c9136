# QE ended a ring edge early when a real ring drove it

The first two rebuilds without MIM capacitors passed `benches/qegen.sp` at every corner but not with `gsro`
driving RO. A hand deck released the ring 100 times with its phase stepped between releases (ff_1v98_85c, Gear,
trtol 10). The first rebuild, whose second master was set by a PMOS stack on RO and Q1B, ended 8 pulses early
(least 0.54 T_H), with M2 and Q2 both set in the 0.43 ns step in which RO fell. The second, with ROB, NMOS set
stacks and l=0.5 latch PMOS, ended 19 early (least 0.30 T_H), one of them with M2 and Q2 set in a 0.36 ns step
in which RO stayed at 1.98 V. A latch node of about 3 fF that its pull-up can swing within one step lets the
solver accept a step that leaves a closed latch in its other state, as in `qegen-latch-flip.md`. A source-driven
RO puts a breakpoint at every edge, so the bench alone does not show it.

The latch pull-ups are now l=1 PMOS (l=0.5 for Q2). In the same deck no pulse was short at tt, ss_1v62_0c,
ff_1v98_85c or ff_1v62_85c with either method. The netlist with four MIM capacitors failed there at
ff_1v98_85c (span 1.17 T_H with Gear, 2 pulses of 0.28 T_H with the trapezoidal rule), which is the likely
source of the short pulses in the 50-cycle whole-circuit run at that corner.

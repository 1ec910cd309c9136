# Loop fit slope below 1 at tt and ss

With the fixed resets the residue loop no longer breaks, but the fit of T_g[k] against T_Qm[k-1] - T_Qm[k-2]
in `benches/sequencer.sp` (cycles 3 to 20, whole-circuit tolerances) misses the slope row at tt and ss. It
passes at ff and at tt from a tripped start (1.039, 0.42 ns).

| run | corner | slope | residual (ns rms) | T_0 spread (ns rms) |
|---|---|---|---|---|
| tt3 | tt | 0.873 | 0.36 | 0.14 |
| ss3 | ss_1v62_0c | 0.937 | 0.25 | 0.21 |
| ssx | ss 1.62 V 0 C, res and cap low | 0.942 | 0.33 | 0.19 |
| ff3 | ff_1v98_85c | 1.004 | 0.29 | 0.11 |

The same bench with the previous qegen and gdb_ctrl gave 0.918 and 0.32 ns at tt, with T_Qm down to 2.4 ns.

Two effects add up. First, T_0 (release to the end of the store window) rises with T_Qm in eight of ten runs,
by 0.016 to 0.078 ns per ns. The likely cause is that the store of GDB1 and GDB3 starts at the end of QE and
pulls charge from VBP while the T_0 chain, whose current sources sit on the same VBP, is still running, so a
short QE disturbs more of the chain. Second, T_g against the measured store windows gives a coefficient of
-0.92 to -1.03 on GDB3's store (mean -0.98). GDB1 and GDB3 store while the ring and the T_0 chain switch, and
play back while both are frozen or idle, so their current need not be the same in both phases.

Noise limits what the fit can resolve. The timing nodes of gdb_ctrl and qegen now carry ring-stage MIMs, which
cut the tt residual from 0.74 to 0.36 ns (tt2 against tt3), but with 18 cycles the slope still has a standard
error of 0.025 to 0.07 (residual over the spread of T_Qm[k-1] - T_Qm[k-2], 1.2 to 2.4 ns rms, and the square
root of 18), against a row of ±0.05.

Still open. Feeding the T_0 chain from its own RC-filtered copy of VBP (a kit poly resistor and a MIM) would
keep the store's kick out of T_0, and a run at the reference tolerances would show how much of the rest is the
simulator.

## With the ramp-and-clear ring

The ring was then rebuilt, and the T_0 chain and the wait were remade from copies of its new stage (ten
stages for T_0, three for one ring period of t_d). Hand runs `seq_tt`, `seq_ss` and `seq_ff` of the same
bench read slopes of 0.846, 0.803 and 0.889 with residuals of 0.38, 0.40 and 0.37 ns, while QE, the resets
and T_0 - T_Qm,max (0.60, 0.43 and 0.76 T_H) pass. With eight T_0 stages T_0 - T_Qm,max was only 0.16 T_H
at tt and the gate lost its store in several ss cycles, which is why there are ten.

A first attempt to keep the store's kick out of T_0 gave the thirteen delay stages their own bias line,
VBP through a long-channel PMOS into a 1 pF gate capacitor (run `seqf_tt`). The gate was then never released.
That run was not traced, so the cause is not known; the filtered line starting at 0 V under the supply ramp
is one candidate. It was not pursued further.

## With Gear's rule, and the buffers' bias separated by hand

With the benches on Gear's rule at trtol 10, the same bench at tt reads a slope of 0.870 and a residual of
0.40 ns (hand run `base_tt`, 330 s of analysis); the whole circuit in CI run `ci-67b2550` reads 0.892 at
0.5 pF and 0.850 at 4.5 pF. Three diagnostic variants of the bench at tt, none of them a design change:

| hand run | change to the bench | slope | residual |
|---|---|---|---|
| `sep_tt` | the buffers on a second bias block with its own 20 uA reference | 0.938 | 0.47 ns |
| `dec_tt` | 2 pF on VBP | 0.869 | 0.42 ns |
| `sepdec_tt` | both, with 2 pF on each VBP line | 0.911 | 0.40 ns |

A slow shift of VBP does not explain it (2 pF changed nothing). The separate bias moved the slope by
+0.07, but decoupling both lines took back 0.03 of that, and the fit's standard error over 18 cycles is
0.025 to 0.07 (above), so these runs cannot tell a kick on the shared bias from noise. The bench needs
more cycles, or input times chosen to spread T_Qm wider, before the next change is judged by it.

## Cause

The low slope came from the old T_0 chain, whose stages gave up gate charge into VBP while GDB1 and GDB3
stored (`ctrl-bias-pumping.md`). T_0 and the wait are now one gated ramp stage each, and each buffer
mirrors IREF into a gate line of its own (`gdb-shared-line-kick.md`). The loop row now fits the two
buffer paths pooled over the five function runs.

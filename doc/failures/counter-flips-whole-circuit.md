# Code glitches in the whole circuit with the rebuilt counter

The rebuilt counter captured all 36 codes of its own bench at every corner, but CI run `ci-910ff64`
(tt, 50 cycles a capacitance) read single wrong codes far from their neighbours: 77 among 12 to 14 at
0 pF, 49 among 16 to 18 at 0.5 pF, 15 and 121 among 21 to 23 at 1 pF, 113 among 46 to 49 at 4 pF, 42
among 51 and 52 at 4.5 pF, and 44 among the held 127s of the 10 pF over-range run. function_tt read
4.83 % FS against 2 % and overrange_10p 44 against 127, so the CI run failed.

Each wrong code is the right count plus a wrong start value (15 = 21 + 122 and 42 = 51 + 119, modulo
128), so the counter started its cycle from a value other than 0. A rerun of the CI deck of the 1 pF
run to cycle 18 with the count bits saved (hand run `glitch`) reproduces the 15: the counter reads 0 at
CLK + 7 ns and 42 (bits 1, 3 and 5) at CLK + 10 ns, while the ring is still frozen. In that cycle the
simulator crossed the 1 ns reset pulse in steps of about 0.4 ns, RST peaked at 1.46 V instead of 1.8 V,
and bits 1, 3 and 5, whose clock inputs rose during the reset, sank slowly to 0.35 to 0.66 V.

## Cause: the trapezoidal rule on floating nodes

The counter bench with a 2 ns reset (`counter_delay` XD4 at LPD=3) makes the fault show in the block
alone: 9 for 3 at ss_1v62_0c and 52 for 32 at ff_1v98_85c (hand runs `l3_*`). With the Y nodes saved
(`dbg`), the Y nodes of the stages whose clock input is high float at 0 V after the reset and jump to
0.8 to 1.1 V in the one 0.4 ns step in which RST falls; they had alternated in sign from step to step
while RST held them, the trapezoidal rule's ringing. A node that turns floating keeps the rule's
capacitor current of the step before, and nothing drains it. The same deck with Gear's rule (`dbgg`)
leaves those nodes at -0.03 V and reads every code right. The counter works; the integration does not.

## What was tried (counter bench at tt, ss_1v62_0c and ff_1v98_85c, 9 cycles each)

| hand runs | change | wrong codes |
|---|---|---|
| `g1_*`, `g3_*` | Gear's rule, trtol 7, original and 2 ns reset | none |
| `x0.4_*`, `x0.3_*` | trapezoidal rule damped by xmu 0.4 and 0.3, 2 ns reset | none, but see below |
| `A6_*`, `B6_*`, `C10_*` | RST falling slowly (release device l=6 and l=10) | 1 at ff, 2 at ff, 2 at ss |
| `X1_*`, `Xa_*`, `Xb_*`, `Xa3_*`, `Xc_*`, `Xd_*`, `Xe_*` | X held high in reset by a PMOS, so that Y stays driven as RST falls, with a stronger and longer reset | 0 to 6 a corner; each variant moved the flips to another cycle or corner |
| `G10o_*`, `G10s_*` | Gear's rule, trtol 10, original and 2 ns reset | none |

xmu 0.4 cured the counter, but in a 6-cycle whole-circuit run at 4.5 pF (`cost_x0.4`) it moved T_H by
-6.7 % and the mean code by +3.5 against the fine reference below, so it was not kept.

## Fix

The whole-circuit deck, and the counter, ring and sequencer benches that share its settings, integrate
with Gear's rule at trtol 10. The circuit is unchanged. Against the fine trapezoidal reference of
`make converge` (0.1 ns step cap, reltol 1e-4, trtol 1, chgtol 1e-16; 4.5 pF, tt, cycles 1 to 4), four
6-cycle runs side by side gave:

| run | settings | T_H | T_L | T_in | mean code | analysis time |
|---|---|---|---|---|---|---|
| reference | trapezoidal, fine | 5.996 ns | 192.4 ns | 309.97 ns | 52.25 | 2,980 s |
| `c2_tr7` | trapezoidal, trtol 7 (before) | +1.0 % | +3.0 % | -0.33 ns | -0.25 | 322 s |
| `c2_gt7` | Gear, trtol 7 | -2.0 % | -0.3 % | -0.34 ns | +0.75 | 591 s |
| `c2_gt10` | Gear, trtol 10 (kept) | -3.2 % | -0.3 % | -0.48 ns | +1.00 | 486 s |
| `c2_gt14` | Gear, trtol 14 | -5.0 % | -2.1 % | -0.52 ns | +2.50 | 444 s |

Gear's rule at trtol 10 costs half as much time again as the trapezoidal rule, and it reads the ring
period 3 % short. At trtol 7 it would cost 84 % more, which would bring CI's 50-cycle function runs
close to CI's limit of 120 minutes. The
trapezoidal runs themselves scatter: two runs with the same settings (`cost_trap2`, `c2_tr7`) read T_L
188.6 and 198.2 ns. None of these settings passes `make converge`, which stays open in signoff/pending
(sim_settings).

## Later

The counter now clears its Y nodes through weak devices, with the precharge cut off during the clear,
so the ringing dies out before RST falls (`counter-clear-trap-ringing.md`). The whole circuit and its
block benches integrate with the trapezoidal rule at trtol 7 again.

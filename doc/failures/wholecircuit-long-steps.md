# A 2 ns step cap breaks the simulated counter and loop

Most time points of a whole-circuit cycle fill the slow phase under the 0.5 ns step cap. At 4.5 pF
and tt, the 12-cycle hand run `short_4p5p` spent 1,486 of its 2,680 accepted points a cycle in the
slow phase and 1,118 in the fast phase, at 44 s a cycle and 5.6 Newton iterations a point. Raising the
cap to 2 ns was tried on the same deck (12 cycles, 4.5 pF, tt, chgtol 1e-15):

| run | step cap | trtol | time points | Newton iterations a point | s a cycle | result |
|---|---|---|---|---|---|---|
| `short_4p5p` | 0.5 ns | 7 | 40,658 | 5.6 | 44.4 | codes 60 to 63, loop slope 0.94 |
| `s2t7` | 2 ns | 7 | 27,779 | 7.6 | 49.9 | no counter reset in cycle 5, codes 15, 58 and 123 among 63 |
| `s2t3` | 2 ns | 3 | 52,572 | 5.6 | 74.6 | loop slope 0.56 with 6.6 ns rms residual, frozen window down to -4.5 ns |

The longer steps cost more, not less. Fewer points needed more Newton iterations each, and a tighter
trtol brought back more points than the cap had removed. Both runs also simulated the circuit wrongly.
The counter's reset pulse, made by a weak NMOS ramping a MIM capacitor, was lost within one long step,
and the gate and QE times no longer followed the loop equation. The cap stays at 0.5 ns until the
blocks switch with edges that error control alone can follow. Any new setting must pass `make converge`.

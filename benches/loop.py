#!/usr/bin/env python3
"""Second-order loop at 4.5 pF: the fit of each gate on the last two QE pulses."""

import cycles
import wholecircuit

CX_PF = 4.5
CYCLES = 20
SETTLE = 4


def main():
    setup = wholecircuit.Setup()
    wholecircuit.log(f"loop: one whole-circuit run of {CYCLES} cycles at {CX_PF} pF, seed {setup.seed}")
    run = wholecircuit.run_many(setup, {"loop_4p5p": wholecircuit.Case(CX_PF, CYCLES)})["loop_4p5p"]
    timing = run.timing(setup.vdd, 1)
    (b3, b1), (e3, e1), residual = cycles.loop_paths([timing], SETTLE - 1)
    wholecircuit.log(f"T_g[k] = c + {b3:.4f} T_Qm[k-1] - {b1:.4f} T_Qm[k-2], standard errors {e3:.4f} and {e1:.4f}, "
                     f"residual {residual * 1e9:.3f} ns rms, codes {' '.join(map(str, run.codes))}")
    print(f"b3 = {b3:.4f}")
    print(f"b1 = {b1:.4f}")
    print(f"slope_error = {max(abs(b3 - 1.0), abs(b1 - 1.0)):.4f}")
    print(f"residual_ns = {residual * 1e9:.4f}")
    print(f"stuck = {sum(c.stuck for c in timing)}")


if __name__ == "__main__":
    wholecircuit.main_guard(main)

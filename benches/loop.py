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
    slope, intercept, residual = cycles.loop_fit([c.gate for c in timing], [c.quantization for c in timing], SETTLE - 1)
    wholecircuit.log(f"T_g = {intercept * 1e9:.3f} ns + {slope:.4f} (T_Qm[k-1] - T_Qm[k-2]), residual {residual * 1e9:.3f} ns rms, "
                     f"codes {' '.join(map(str, run.codes))}")
    print(f"slope = {slope:.4f}")
    print(f"slope_error = {abs(slope - 1.0):.4f}")
    print(f"residual_ns = {residual * 1e9:.4f}")
    print(f"stuck = {sum(c.stuck for c in timing)}")


if __name__ == "__main__":
    wholecircuit.main_guard(main)

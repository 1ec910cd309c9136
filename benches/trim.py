#!/usr/bin/env python3
"""Two-point trim on transistors, then the trimmed transfer at five capacitances."""

import measure
import trimming
import wholecircuit

CYCLES = 50
CHECK_PF = (0.0, 0.5, 1.0, 4.0, 4.5)


def main():
    setup = wholecircuit.Setup()
    wholecircuit.log("trim: slopes and the untrimmed 1 pF and 4 pF points")
    gain_per_code, offset_ns_per_code = trimming.slopes(setup)
    wholecircuit.log(f"gain step {gain_per_code * 100:.4f} % a code, offset step {offset_ns_per_code:.4f} ns a code")
    first = wholecircuit.run_many(setup, {f"mid_{cx:g}p": wholecircuit.Case(cx, CYCLES) for cx in (1.0, 4.0)})
    d1, d4 = measure.mean_code(first["mid_1p"].codes), measure.mean_code(first["mid_4p"].codes)
    tin1, tin4 = (trimming.input_ns(first[name], setup.vdd) for name in ("mid_1p", "mid_4p"))
    gain, offset = measure.trim_codes(d1, d4, tin1, tin4, gain_per_code, offset_ns_per_code)
    wholecircuit.log(f"mid codes give D(1 pF) {d1:.3f} and D(4 pF) {d4:.3f}; trim codes GAIN {gain} OFS {offset}")

    results = wholecircuit.run_many(setup, {f"trimmed_{cx:g}p": wholecircuit.Case(cx, CYCLES, gain, offset) for cx in CHECK_PF})
    means = {cx: measure.mean_code(results[f"trimmed_{cx:g}p"].codes) for cx in CHECK_PF}
    for cx in CHECK_PF:
        wholecircuit.log(f"trimmed {cx:g} pF: mean code {means[cx]:.3f}")

    full = measure.full_scale()
    print(f"gain_code = {gain}")
    print(f"offset_code = {offset}")
    print(f"track_pct = {measure.trimmed_track_pct(means):.4f}")
    print(f"offset_pct = {abs(measure.offset_pct(means[0.0])):.4f}")
    print(f"d1_error_pct = {(means[1.0] - measure.TARGET_A1) / full * 100:.4f}")
    print(f"d4_error_pct = {(means[4.0] - measure.TARGET_A4) / full * 100:.4f}")
    print(f"tin0_trimmed_ns = {trimming.input_ns(results['trimmed_0p'], setup.vdd):.3f}")


if __name__ == "__main__":
    wholecircuit.main_guard(main)

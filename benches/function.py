#!/usr/bin/env python3
"""Main function: mean codes at five electrode capacitances, mid trim codes."""

import measure
import wholecircuit

CAPACITANCES_PF = (0.0, 0.5, 1.0, 4.0, 4.5)
CYCLES = 50


def main():
    wholecircuit.typical_only("function")
    setup = wholecircuit.Setup()
    wholecircuit.log(f"function: {len(CAPACITANCES_PF)} whole-circuit runs of {CYCLES} cycles at {setup.vdd} V")
    jobs = []
    for cx in CAPACITANCES_PF:
        name = f"cx_{cx:g}p".replace(".", "p")
        jobs.append((name, wholecircuit.deck(setup, name, cx, CYCLES), CYCLES, True))
    results = wholecircuit.run_many(setup, jobs)

    means = {}
    for (name, *_), cx in zip(jobs, CAPACITANCES_PF):
        codes, tin_ns = results[name]
        means[cx] = measure.mean_code(codes)
        wholecircuit.log(f"{cx:g} pF: mean code {means[cx]:.3f}, input time {tin_ns:.2f} ns, codes {' '.join(map(str, codes))}")

    print(f"track_pct = {measure.track_pct(means):.4f}")
    print(f"offset_untrimmed_pct = {abs(measure.offset_pct(means[0.0])):.4f}")
    print(f"d0 = {means[0.0]:.4f}")
    print(f"tin0_ns = {results[jobs[0][0]][1]:.3f}")
    for cx in CAPACITANCES_PF[1:]:
        print(f"d{round(cx * 10):02d} = {means[cx]:.4f}")


if __name__ == "__main__":
    wholecircuit.main_guard(main)

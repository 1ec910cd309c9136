#!/usr/bin/env python3
"""Main function: mean codes at five electrode capacitances, mid trim codes, and the loop's timing."""

import cycles
import measure
import wholecircuit

CAPACITANCES_PF = (0.0, 0.5, 1.0, 4.0, 4.5)
LOOP_PF = (0.5, 4.5)
CYCLES = 50
SETTLE = 10


def name_of(cx):
    return f"cx_{cx:g}p".replace(".", "p")


def main():
    wholecircuit.typical_only("function")
    setup = wholecircuit.Setup()
    wholecircuit.log(f"function: {len(CAPACITANCES_PF)} whole-circuit runs of {CYCLES} cycles at {setup.vdd} V")
    runs = wholecircuit.run_many(setup, {name_of(cx): wholecircuit.Case(cx, CYCLES) for cx in CAPACITANCES_PF})

    # mean codes and input times
    means, timing, input_ns = {}, {}, {}
    for cx in CAPACITANCES_PF:
        run = runs[name_of(cx)]
        means[cx] = measure.mean_code(run.codes, SETTLE)
        timing[cx] = run.timing(setup.vdd, 1)
        kept = timing[cx][SETTLE - 1:]
        input_ns[cx] = cycles.mean_input_time(kept) * 1e9
        wholecircuit.log(f"{cx:g} pF: mean code {means[cx]:.3f}, input time {input_ns[cx]:.2f} ns, "
                         f"codes {' '.join(map(str, run.codes))}")

    print(f"track_pct = {measure.track_pct(means):.4f}")
    print(f"offset_untrimmed_pct = {abs(measure.offset_pct(means[0.0])):.4f}")
    print(f"d0 = {means[0.0]:.4f}")
    print(f"tin0_ns = {input_ns[0.0]:.3f}")
    for cx in CAPACITANCES_PF[1:]:
        print(f"d{round(cx * 10):02d} = {means[cx]:.4f}")
    print(f"gain_spread_pct = {measure.gain_spread_pct(means[1.0], means[4.0]):.3f}")
    print(f"offset_spread_pct = {measure.offset_spread_pct(means[1.0]):.3f}")

    # ring periods of the averaged cycles at the largest electrode
    kept = timing[CAPACITANCES_PF[-1]][SETTLE - 1:]
    print(f"th_ns = {cycles.mean_period(kept, 'fast') * 1e9:.4f}")
    print(f"tl_ns = {cycles.mean_period(kept, 'slow') * 1e9:.3f}")

    # second-order loop at both ends of the range
    slope_errors, residuals = [], []
    for cx in LOOP_PF:
        slope, intercept, residual = cycles.loop_fit([c.gate for c in timing[cx]], [c.quantization for c in timing[cx]], SETTLE - 1)
        wholecircuit.log(f"{cx:g} pF: T_g = {intercept * 1e9:.3f} ns + {slope:.4f} (T_Qm[k-1] - T_Qm[k-2]), "
                         f"residual {residual * 1e9:.3f} ns rms")
        print(f"loop_slope_{name_of(cx)[3:]} = {slope:.4f}")
        slope_errors.append(abs(slope - 1.0))
        residuals.append(residual * 1e9)
    print(f"loop_slope_error = {max(slope_errors):.4f}")
    print(f"loop_residual_ns = {max(residuals):.4f}")

    # QE, buffer resets, code bits and the frozen window in every cycle after the first, which starts from rest
    least, span, windows = [], [], []
    for cx in CAPACITANCES_PF:
        every = timing[cx]
        fast_period = cycles.mean_period(every[SETTLE - 1:], "fast")
        low, width = cycles.qe_spread([c.quantization for c in every], fast_period)
        least.append(low)
        span.append(width)
        windows.append(min(c.window for c in every) * 1e9)
    print(f"qe_least_th = {min(least):.4f}")
    print(f"qe_span_th = {max(span):.4f}")
    print(f"stuck = {sum(c.stuck for cx in CAPACITANCES_PF for c in timing[cx])}")
    print(f"undecided = {sum(run.undecided for run in runs.values())}")
    print(f"window_ns = {min(windows):.3f}")


if __name__ == "__main__":
    wholecircuit.main_guard(main)

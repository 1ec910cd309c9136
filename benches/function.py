#!/usr/bin/env python3
"""Main function: trim codes for the corner, then mean codes at five electrode capacitances and the loop's timing."""

import cycles
import measure
import trimming
import wholecircuit

CAPACITANCES_PF = (0.0, 0.5, 1.0, 4.0, 4.5)
CYCLES = 50
SETTLE = 10
# short mid-code runs that seed the trim codes until the model's search supplies them
SEED_PF = (0.0, 1.0, 4.0)
SEED_CYCLES = 30
SEED_AVERAGED = 20


def name_of(cx, prefix="cx"):
    return f"{prefix}_{cx:g}p".replace(".", "p")


def seed_codes(setup):
    """GAIN and OFS from short mid-code runs at 1 and 4 pF and the CTC's trim slopes, and the mid-code means."""
    gain_per_code, offset_ns_per_code = trimming.slopes(setup)
    wholecircuit.log(f"trim slopes: {gain_per_code * 100:.4f} % of current a GAIN code, {offset_ns_per_code:.4f} ns an OFS code")
    runs = wholecircuit.run_many(setup, {name_of(cx, "mid"): wholecircuit.Case(cx, SEED_CYCLES) for cx in SEED_PF})
    means = {cx: measure.mean_code(runs[name_of(cx, "mid")].codes, SETTLE, SEED_AVERAGED) for cx in SEED_PF}
    tin1, tin4 = (trimming.input_ns(runs[name_of(cx, "mid")], setup.vdd, SETTLE) for cx in (1.0, 4.0))
    gain, offset = measure.trim_codes(means[1.0], means[4.0], tin1, tin4, gain_per_code, offset_ns_per_code)
    for cx in SEED_PF:
        wholecircuit.log(f"mid codes, {cx:g} pF: mean code {means[cx]:.3f} over cycles {SETTLE} to {SEED_CYCLES - 1}")
    return gain, offset, means


def main():
    setup = wholecircuit.Setup()
    wholecircuit.log(f"function: trim slopes, {len(SEED_PF)} mid-code runs of {SEED_CYCLES} cycles, then "
                     f"{len(CAPACITANCES_PF)} runs of {CYCLES} cycles at {setup.vdd} V")
    gain, offset, mid = seed_codes(setup)
    wholecircuit.log(f"trim codes GAIN {gain} OFS {offset}, from the mid-code transistor runs and the trim slopes (no model yet)")
    print(f"gain_code = {gain}")
    print(f"offset_code = {offset}")

    # untrimmed spread and offset from the mid-code runs
    print(f"offset_untrimmed_pct = {abs(measure.offset_pct(mid[0.0])):.4f}")
    print(f"gain_spread_pct = {measure.gain_spread_pct(mid[1.0], mid[4.0]):.3f}")
    print(f"offset_spread_pct = {measure.offset_spread_pct(mid[1.0]):.3f}")

    # five runs at the corner's codes
    runs = wholecircuit.run_many(setup, {name_of(cx): wholecircuit.Case(cx, CYCLES, gain, offset) for cx in CAPACITANCES_PF})
    means, timing = {}, {}
    for cx in CAPACITANCES_PF:
        run = runs[name_of(cx)]
        means[cx] = measure.mean_code(run.codes, SETTLE)
        timing[cx] = run.timing(setup.vdd, 1)
        input_ns = cycles.mean_input_time(timing[cx][SETTLE - 1:]) * 1e9
        wholecircuit.log(f"{cx:g} pF: mean code {means[cx]:.3f}, input time {input_ns:.2f} ns, codes {' '.join(map(str, run.codes))}")
        print(f"d{round(cx * 10):02d} = {means[cx]:.4f}")
    print(f"tin0_ns = {cycles.mean_input_time(timing[0.0][SETTLE - 1:]) * 1e9:.3f}")
    print(f"track_pct = {measure.track_pct(means):.4f}")

    # against the nominal line; the tracking and offset rows wait for codes from the model's search
    print(f"seed_track_pct = {measure.trimmed_track_pct(means):.4f}")
    print(f"seed_offset_pct = {abs(measure.offset_pct(means[0.0])):.4f}")

    # ring periods of the averaged cycles at the largest electrode
    kept = timing[CAPACITANCES_PF[-1]][SETTLE - 1:]
    print(f"th_ns = {cycles.mean_period(kept, 'fast') * 1e9:.4f}")
    print(f"tl_ns = {cycles.mean_period(kept, 'slow') * 1e9:.3f}")

    # second-order loop, pooled over the averaged cycles of the five runs
    pooled = [timing[cx] for cx in CAPACITANCES_PF]
    (b3, b1), (e3, e1), residual = cycles.loop_paths(pooled, SETTLE - 1)
    slope, slope_error, reverse = cycles.loop_slope_bounds(pooled, SETTLE - 1)
    (a3, a1), _, store_residual = cycles.loop_stores(pooled, SETTLE - 1)
    wholecircuit.log(f"loop: T_g[k] = c + {b3:.4f} T_Qm[k-1] - {b1:.4f} T_Qm[k-2], standard errors {e3:.4f} and {e1:.4f}, "
                     f"residual {residual * 1e9:.3f} ns rms; one slope {slope:.4f} +- {slope_error:.4f}, reverse fit {reverse:.4f}; "
                     f"against the store windows {a3:.4f} and {a1:.4f}, residual {store_residual * 1e9:.3f} ns")
    print(f"loop_b3 = {b3:.4f}")
    print(f"loop_b1 = {b1:.4f}")
    print(f"loop_b3_se = {e3:.4f}")
    print(f"loop_b1_se = {e1:.4f}")
    print(f"loop_slope = {slope:.4f}")
    print(f"loop_slope_reverse = {reverse:.4f}")
    print(f"loop_store_b3 = {a3:.4f}")
    print(f"loop_store_b1 = {a1:.4f}")
    print(f"loop_slope_error = {max(abs(b3 - 1.0), abs(b1 - 1.0)):.4f}")
    print(f"loop_residual_ns = {residual * 1e9:.4f}")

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

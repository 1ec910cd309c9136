"""Tests of the per-cycle timing measurements."""

import bisect
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cycles  # noqa: E402
import measure  # noqa: E402

VDD = 1.8
NS = 1e-9
EDGE = 0.1 * NS


def square(times, highs):
    """Levels of a signal that is high over each (start, stop) in highs, with 0.1 ns linear edges."""
    values = [0.0] * len(times)
    for start, stop in highs:
        first = bisect.bisect_left(times, start - EDGE)
        last = bisect.bisect_right(times, stop + EDGE)
        for index in range(first, last):
            t = times[index]
            rise = min(max((t - start) / EDGE + 0.5, 0.0), 1.0)
            fall = min(max((t - stop) / EDGE + 0.5, 0.0), 1.0)
            values[index] = max(values[index], (rise - fall) * VDD)
    return values


def ring(start, stop, period):
    """High halves of a ring running from start to stop."""
    highs, t = [], start
    while t + period / 2 < stop:
        highs.append((t, t + period / 2))
        t += period
    return highs


def two_cycles(stuck_output=False):
    """Waves of two 1 us cycles with known events, sampled every 0.05 ns."""
    clocks = (100 * NS, 1100 * NS)
    releases = (20 * NS, 26 * NS)
    tins = (300 * NS, 250 * NS)
    qes = (7 * NS, 9 * NS)
    reset_ends = (9 * NS, 10 * NS)
    time = [k * 0.05 * NS for k in range(int(2100 * NS / (0.05 * NS)))]
    stores = ((3 * NS, 4 * NS), (2 * NS, 5 * NS))
    highs = {name: [] for name in ("clk", "tin", "gate", "qe", "ro", "rst", "out", "brst", "en1", "en3")}
    for number, (clock, release, tin, qe, reset_end) in enumerate(zip(clocks, releases, tins, qes, reset_ends)):
        highs["clk"].append((clock, clock + 500 * NS))
        highs["tin"].append((clock + 0.5 * NS, clock + tin))
        highs["gate"].append((clock + 0.3 * NS, clock + release))
        highs["qe"].append((clock + release + 0.2 * NS, clock + release + 0.2 * NS + qe))
        highs["rst"].append((clock + reset_end - 2 * NS, clock + reset_end))
        highs["ro"] += ring(clock + release + 1 * NS, clock + tin, 5 * NS)
        highs["ro"] += ring(clock + tin + 2 * NS, clock + 1000 * NS, 160 * NS)
        highs["out"].append((clock + 5 * NS, clock + (60 if stuck_output else 6) * NS))
        highs["brst"].append((clock + 6.5 * NS, clock + 8 * NS))
        for key, windows in zip(("en1", "en3"), stores):
            store = clock + release + 0.2 * NS + qe
            highs[key] += [(clock + 12 * NS, clock + 14 * NS), (store, store + windows[number])]
    waves = {"time": time}
    names = {"clk": cycles.CLOCK, "tin": cycles.TIN, "gate": cycles.GATE, "qe": cycles.QE, "ro": cycles.RING,
             "rst": cycles.COUNTER_RESET}
    for key, name in names.items():
        waves[name] = square(time, highs[key])
    for output, reset in zip(cycles.OUTPUTS, cycles.RESETS):
        waves[output] = square(time, highs["out"])
        waves[reset] = square(time, highs["brst"])
    for key, name in zip(("en1", "en3"), cycles.ENABLES):
        waves[name] = square(time, highs[key])
    return waves


@pytest.fixture(scope="module")
def normal():
    return cycles.split_cycles(two_cycles(), VDD, 2)


# reading the wave file
def wave_text(names, rows):
    return "\n".join([" ".join(["time", *names])] + [" ".join(f"{v:.6e}" for v in row) for row in rows]) + "\n"


def test_waves_read_by_name():
    waves = cycles.read_waves(wave_text(["v(a)", "v(b)"], [(0.0, 1.0, 2.0), (1e-9, 3.0, 4.0)]), ["v(b)"])
    assert waves["time"] == [0.0, 1e-9]
    assert waves["v(b)"] == [2.0, 4.0]


@pytest.mark.parametrize("text", ["", "time v(a)\n", "time v(a)\n0 1\n1e-9 x\n", "time v(a)\n0 1\n1e-9\n",
                                  "time v(a)\n1e-9 1\n0 1\n", "time v(c)\n0 1\n1e-9 1\n"])
def test_garbled_or_missing_waves_fail(text):
    with pytest.raises(measure.MeasureError):
        cycles.read_waves(text, ["v(a)"])


# edges
def test_crossings_interpolate_and_keep_direction():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 2.0, 0.0]
    assert cycles.crossings(times, values, 0.5, True) == [pytest.approx(0.25)]
    assert cycles.crossings(times, values, 0.5, False) == [pytest.approx(2.75)]


def test_value_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        cycles.value_at([0.0, 1.0], [0.0, 1.0], 2.0)


# cycle events
def test_cycle_times_known_answer(normal):
    first, second = normal
    assert first.gate == pytest.approx(20 * NS, abs=0.01 * NS)
    assert second.gate == pytest.approx(26 * NS, abs=0.01 * NS)
    assert first.quantization == pytest.approx(7 * NS, abs=0.01 * NS)
    assert second.quantization == pytest.approx(9 * NS, abs=0.01 * NS)
    assert first.input_time == pytest.approx(300 * NS, abs=0.01 * NS)
    assert first.window == pytest.approx(11 * NS, abs=0.01 * NS)
    assert second.window == pytest.approx(16 * NS, abs=0.01 * NS)


def test_store_windows_after_the_release(normal):
    first, second = normal
    assert [round(s / NS, 2) for s in first.stores] == [3.0, 2.0]
    assert [round(s / NS, 2) for s in second.stores] == [4.0, 5.0]


def test_missing_store_fails():
    waves = two_cycles()
    waves[cycles.ENABLES[1]] = [0.0] * len(waves["time"])
    with pytest.raises(measure.MeasureError, match="store of buffer 3"):
        cycles.split_cycles(waves, VDD, 2)


def test_ring_periods_by_phase(normal):
    assert cycles.mean_period(normal, "fast") == pytest.approx(5 * NS, abs=0.01 * NS)
    assert cycles.mean_period(normal, "slow") == pytest.approx(160 * NS, abs=0.01 * NS)


def test_output_past_its_reset_is_stuck(normal):
    assert [cycle.stuck for cycle in normal] == [0, 0]
    stuck = cycles.split_cycles(two_cycles(stuck_output=True), VDD, 2)
    assert [cycle.stuck for cycle in stuck] == [3, 3]


def test_missing_event_fails():
    waves = two_cycles()
    waves[cycles.GATE] = [0.0] * len(waves["time"])
    with pytest.raises(measure.MeasureError, match="release"):
        cycles.split_cycles(waves, VDD, 2)
    with pytest.raises(measure.MeasureError, match="clock rises"):
        cycles.split_cycles(two_cycles(), VDD, 3)


# loop fit
def test_loop_fit_known_answer():
    quantizations = [6, 9, 7, 8, 5, 9, 6, 7]
    gates = [0, 0] + [12 + quantizations[k - 1] - quantizations[k - 2] for k in range(2, 8)]
    slope, intercept, residual = cycles.loop_fit(gates, quantizations)
    assert (slope, intercept, residual) == (pytest.approx(1.0), pytest.approx(12.0), pytest.approx(0.0, abs=1e-12))


def test_loop_fit_sign_and_residual():
    # T_Qm differences 1, -1, 1, -1 and a disturbance of 0.5 that neither the slope nor the intercept can absorb
    quantizations = [0, 1, 0, 1, 0]
    disturbance = [0.5, 0.5, -0.5, -0.5]
    gates = [0, 0] + [12 - (quantizations[k - 1] - quantizations[k - 2]) + disturbance[k - 2] for k in range(2, 6)]
    slope, intercept, residual = cycles.loop_fit(gates, quantizations + [0])
    assert (slope, intercept, residual) == (pytest.approx(-1.0), pytest.approx(12.0), pytest.approx(0.5))


def test_loop_fit_skips_settling_cycles():
    quantizations = [6, 9, 7, 8, 5, 9, 6, 7, 8, 6]
    gates = [99, 99, 99, 99] + [12 + quantizations[k - 1] - quantizations[k - 2] for k in range(4, 10)]
    assert cycles.loop_fit(gates, quantizations, first=4)[0] == pytest.approx(1.0)


@pytest.mark.parametrize("gates, quantizations", [([10] * 6, [5] * 6), ([10] * 4, [5, 6, 7, 8]), ([10] * 6, [5, 6, 7])])
def test_loop_fit_undefined_fails(gates, quantizations):
    with pytest.raises(measure.MeasureError):
        cycles.loop_fit(gates, quantizations)


# QE spread
@pytest.mark.parametrize("quantizations", [[5.0, 7.5, 10.0], [10.0, 7.5, 5.0]])
def test_qe_spread_in_either_order(quantizations):
    assert cycles.qe_spread(quantizations, 5.0) == (pytest.approx(1.0), pytest.approx(1.0))


def test_qe_spread_bad_input_fails():
    with pytest.raises(measure.MeasureError):
        cycles.qe_spread([], 5.0)
    with pytest.raises(measure.MeasureError):
        cycles.qe_spread([5.0], 0.0)


# code bits
def code_waves(levels):
    waves = {"time": [0.0, 1e-6]}
    for bit, name in enumerate(cycles.CODE_BITS):
        waves[name] = [levels[bit], levels[bit]]
    return waves


def test_codes_read_with_lsb_first():
    levels = [VDD, 0, 0, 0, 0, 0, VDD]
    assert cycles.sample_codes(code_waves(levels), [0.5e-6], VDD) == ([65], 0)


def test_undecided_bits_are_counted():
    levels = [VDD, 0.9, 0, 0, 0, 0, 0.3 * VDD]
    codes, undecided = cycles.sample_codes(code_waves(levels), [0.5e-6], VDD)
    assert (codes, undecided) == ([3], 2)


def test_code_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        cycles.sample_codes(code_waves([0] * 7), [2e-6], VDD)


# untrimmed spread
def test_spread_known_answer_and_sign():
    # A1 = 20, A4 = 50: gain 10 codes a pF, full scale 50 codes
    assert measure.gain_spread_pct(20.0, 53.0, 20.0, 50.0) == pytest.approx(10.0)
    assert measure.gain_spread_pct(20.0, 47.0, 20.0, 50.0) == pytest.approx(-10.0)
    assert measure.offset_spread_pct(22.0, 20.0, 50.0) == pytest.approx(4.0)
    assert measure.offset_spread_pct(18.0, 20.0, 50.0) == pytest.approx(-4.0)


# figures for the convergence check
def test_run_figures_known_answer(normal):
    repeated = [normal[0], normal[1]] * 3
    quantizations = [6, 9, 7, 8, 5, 9]
    gates = [12 + quantizations[k - 1] - quantizations[k - 2] if k >= 2 else 12 for k in range(6)]
    fakes = [cycles.Cycle(0.0, g, c.tin_fall - c.clock, 0.0, q, 0.0, c.fast_periods, c.slow_periods)
             for g, q, c in zip(gates, quantizations, repeated)]
    figures = cycles.run_figures(fakes, [40, 41, 42, 43, 44, 45])
    assert figures["T_H"] == pytest.approx(5 * NS, abs=0.01 * NS)
    assert figures["T_L"] == pytest.approx(160 * NS, abs=0.01 * NS)
    assert figures["slope"] == pytest.approx(1.0)
    assert figures["intercept"] == pytest.approx(12.0)
    assert figures["code"] == pytest.approx(43.0)
    with pytest.raises(measure.MeasureError):
        cycles.run_figures(fakes[:4], [40, 41, 42, 43])


# supply average
def test_mean_over_known_answer():
    times = [0.0, 1.0, 2.0, 4.0]
    values = [0.0, 2.0, 2.0, 6.0]
    assert cycles.mean_over(times, values, 0.0, 2.0) == pytest.approx(1.5)
    assert cycles.mean_over(times, values, 0.5, 3.0) == pytest.approx((0.5 * 1.5 + 1.0 * 2.0 + 1.0 * 3.0) / 2.5)


def test_mean_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        cycles.mean_over([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)
    with pytest.raises(measure.MeasureError):
        cycles.mean_over([0.0, 1.0], [1.0, 1.0], 0.8, 0.2)


def test_later_cycles_alone():
    later = cycles.split_cycles(two_cycles(), VDD, 2, first=1)
    assert len(later) == 1
    assert later[0].gate == pytest.approx(26 * NS, abs=0.01 * NS)


def test_late_counter_reset_gives_negative_window():
    waves = two_cycles()
    time = waves["time"]
    waves[cycles.COUNTER_RESET] = square(time, [(100 * NS, 125 * NS), (1100 * NS, 1130 * NS)])
    late = cycles.split_cycles(waves, VDD, 2)
    assert [round(c.window / NS, 2) for c in late] == [-5.0, -4.0]


def test_mean_input_time_known_answer(normal):
    assert cycles.mean_input_time(normal) == pytest.approx(275 * NS, abs=0.01 * NS)
    with pytest.raises(measure.MeasureError):
        cycles.mean_input_time([])


# pooled fits
def fake_cycles(gates, quantizations, stores=None):
    stores = stores or [()] * len(gates)
    return [cycles.Cycle(0.0, g, 1.0, 0.0, q, 0.0, stores=s) for g, q, s in zip(gates, quantizations, stores)]


def two_path_runs(b3, b1, intercepts=(12.0, 15.0)):
    series = ([6, 9, 7, 8, 5, 9, 6, 7, 8, 5], [7, 5, 8, 9, 6, 6, 9, 5, 7, 8])
    runs = []
    for intercept, q in zip(intercepts, series):
        gates = [0, 0] + [intercept + b3 * q[k - 1] - b1 * q[k - 2] for k in range(2, len(q))]
        runs.append(fake_cycles(gates, q))
    return runs


def test_pooled_fit_known_answer_with_own_intercepts():
    groups = [([1 + 2 * x - 3 * z for x, z in rows], rows) for rows in
              ([[1, 0], [2, 1], [4, 1], [3, 5]], [[0, 2], [5, 1], [1, 1], [2, 2]])]
    groups[1] = ([y + 100 for y in groups[1][0]], groups[1][1])
    coefficients, errors, residual = cycles.pooled_fit(groups)
    assert coefficients == [pytest.approx(2.0), pytest.approx(-3.0)]
    assert errors == [pytest.approx(0.0, abs=1e-9)] * 2
    assert residual == pytest.approx(0.0, abs=1e-9)


def test_pooled_fit_error_and_residual():
    # y = x plus +-0.5 that the slope cannot absorb: residual 0.5, standard error 0.5 / sqrt(sum x^2) * sqrt(n/(n-2))
    xs = [-1.0, -1.0, 1.0, 1.0]
    ys = [-1.5, -0.5, 0.5, 1.5]
    (slope,), (error,), residual = cycles.pooled_fit([(ys, [[x] for x in xs])])
    assert slope == pytest.approx(1.0)
    assert residual == pytest.approx(0.5)
    assert error == pytest.approx(math.sqrt(0.25 * 4 / 2 / 4))


@pytest.mark.parametrize("groups", [[], [([1.0, 2.0], [[1.0]])], [([1.0, 2.0, 3.0], [[1.0], [1.0], [1.0]])],
                                    [([1.0, 2.0, 3.0, 4.0], [[1.0, 2.0], [2.0, 4.0], [3.0, 6.0], [4.0, 8.0]])],
                                    [([1.0, float("nan"), 3.0, 4.0], [[1.0], [2.0], [3.0], [5.0]])],
                                    [([1.0, 2.0, 3.0], [[1.0], [2.0]])]])
def test_pooled_fit_undefined_or_garbled_fails(groups):
    with pytest.raises(measure.MeasureError):
        cycles.pooled_fit(groups)


def test_loop_paths_tell_the_buffers_apart():
    (b3, b1), errors, residual = cycles.loop_paths(two_path_runs(1.0, 0.8))
    assert (b3, b1) == (pytest.approx(1.0), pytest.approx(0.8))
    (b3, b1), _, _ = cycles.loop_paths(two_path_runs(0.8, 1.0))
    assert (b3, b1) == (pytest.approx(0.8), pytest.approx(1.0))
    (b3, b1), _, _ = cycles.loop_paths(two_path_runs(-1.0, -1.0))
    assert (b3, b1) == (pytest.approx(-1.0), pytest.approx(-1.0))


def test_loop_stores_known_answer():
    runs = []
    for intercept, s1, s3 in ((30.0, [3, 5, 4, 6, 2, 5, 3, 4], [4, 2, 5, 3, 6, 4, 2, 5]),
                              (33.0, [5, 3, 6, 2, 4, 4, 6, 3], [2, 6, 3, 5, 4, 2, 5, 6])):
        gates = [0, 0] + [intercept - s3[k - 1] + 0.9 * s1[k - 2] for k in range(2, 8)]
        runs.append(fake_cycles(gates, [1.0] * 8, list(zip(s1, s3))))
    (a3, a1), _, _ = cycles.loop_stores(runs)
    assert (a3, a1) == (pytest.approx(1.0), pytest.approx(0.9))
    runs[0][3].stores = ()
    with pytest.raises(measure.MeasureError):
        cycles.loop_stores(runs)


def test_loop_slope_bounds_bracket_a_noisy_slope():
    runs = two_path_runs(1.0, 1.0)
    slope, error, reverse = cycles.loop_slope_bounds(runs)
    assert (slope, reverse) == (pytest.approx(1.0), pytest.approx(1.0))
    noise = [0.0, 0.0, 0.6, -0.4, 0.5, -0.7, 0.3, -0.2, 0.4, -0.5]
    for run in runs:
        for cycle, extra in zip(run, noise):
            cycle.release += extra
    slope, error, reverse = cycles.loop_slope_bounds(runs)
    assert slope < 1.0 + 3 * error
    assert reverse > slope

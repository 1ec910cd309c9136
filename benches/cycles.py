"""Per-cycle timing of whole-circuit runs."""

import bisect
import math
from dataclasses import dataclass, field

from measure import BITS, MeasureError, finite

# vectors that the whole-circuit deck writes, after time
SUPPLY = "i(vdd)"
CLOCK = "v(clk)"
TIN = "v(xdut.tin)"
GATE = "v(xdut.gate)"
QE = "v(xdut.qe)"
RING = "v(xdut.ro)"
OUTPUTS = ("v(xdut.out1)", "v(xdut.out2)", "v(xdut.out3)")
RESETS = ("v(xdut.rst1)", "v(xdut.rst2)", "v(xdut.rst3)")
ENABLES = ("v(xdut.en1)", "v(xdut.en3)")
COUNTER_RESET = "v(xdut.xcounter.rst)"
CODE_BITS = tuple(f"v(c{bit})" for bit in range(BITS))


def read_waves(text, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by vector name.

    names lists the vectors that must be there. The first column is time, which must not go backwards.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError("the wave file holds no data")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"the wave file lacks {', '.join(missing)}")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"line {number} has {len(words)} numbers, not {len(header)}")
        for column, word in zip(columns, words):
            column.append(finite(word, f"line {number}"))
    time = columns[0]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError("the wave file's times go backwards")
    waves = dict(zip(header, columns))
    waves["time"] = time
    return waves


def crossings(times, values, level, rising):
    """Times at which values pass level upwards (rising) or downwards, interpolated linearly."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            fraction = (level - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def value_at(times, values, when):
    """Value at a time inside the table, interpolated linearly."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"no data at {when:.4g} s")
    index = bisect.bisect_left(times, when)
    if times[index] == when or index == 0:
        return values[index]
    fraction = (when - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def mean_over(times, values, start, stop):
    """Time average of values from start to stop, by the trapezoid rule on the points inside."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"the run does not cover {start:.4g} s to {stop:.4g} s")
    first, last = bisect.bisect_right(times, start), bisect.bisect_left(times, stop)
    points = [(start, value_at(times, values, start))] + list(zip(times[first:last], values[first:last]))
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def _between(edges, start, stop):
    return [edge for edge in edges if start < edge < stop]


def _first(edges, start, stop, what, cycle):
    inside = _between(edges, start, stop)
    if not inside:
        raise MeasureError(f"cycle {cycle} has no {what}")
    return inside[0]


@dataclass
class Cycle:
    """Event times of one clock cycle in seconds, from its CLK rise."""

    clock: float
    release: float
    tin_fall: float
    qe_rise: float
    qe_fall: float
    reset_end: float
    fast_periods: list = field(default_factory=list)
    slow_periods: list = field(default_factory=list)
    stuck: int = 0
    stores: tuple = ()

    @property
    def gate(self):
        return self.release - self.clock

    @property
    def quantization(self):
        return self.qe_fall - self.qe_rise

    @property
    def input_time(self):
        return self.tin_fall - self.clock

    @property
    def window(self):
        return self.release - self.reset_end


def split_cycles(waves, vdd, count, first=0):
    """Event times of clock cycles first to count - 1.

    A cycle runs from one CLK rise to the next, or to the end of the run. The gate is released at
    the GATE fall and QE is the first pulse from then on. Ring periods are rise-to-rise intervals
    that lie wholly between release and the TIN fall (fast) or between the TIN fall and the next
    CLK rise (slow). The counter reset ends at its first fall in the cycle. A buffer output
    still above half the supply when its reset ends counts as stuck.
    """
    time = waves["time"]
    half = vdd / 2
    clocks = crossings(time, waves[CLOCK], half, True)
    if len(clocks) < count:
        raise MeasureError(f"the run holds {len(clocks)} clock rises, not {count}")
    tin_falls = crossings(time, waves[TIN], half, False)
    gate_falls = crossings(time, waves[GATE], half, False)
    qe_rises = crossings(time, waves[QE], half, True)
    qe_falls = crossings(time, waves[QE], half, False)
    ring_rises = crossings(time, waves[RING], half, True)
    reset_falls = crossings(time, waves[COUNTER_RESET], half, False)
    buffer_resets = [crossings(time, waves[name], half, False) for name in RESETS]
    enables = [(crossings(time, waves[name], half, True), crossings(time, waves[name], half, False)) for name in ENABLES]

    result = []
    for number in range(first, count):
        start = clocks[number]
        stop = clocks[number + 1] if number + 1 < len(clocks) else time[-1]
        release = _first(gate_falls, start, stop, "gate release", number)
        tin_fall = _first(tin_falls, start, stop, "TIN fall", number)
        qe_rise = _first(qe_rises, start, stop, "QE rise", number)
        qe_fall = _first(qe_falls, qe_rise, stop, "QE fall", number)
        reset_end = _first(reset_falls, start, stop, "counter reset", number)
        fast = _between(ring_rises, release, tin_fall)
        slow = _between(ring_rises, tin_fall, stop)
        stuck = 0
        for output, ends in zip(OUTPUTS, buffer_resets):
            stuck += sum(value_at(time, waves[output], end) > half for end in _between(ends, start, stop))
        stores = []
        for unit, (rises, falls) in zip((1, 3), enables):
            opened = _first(rises, release, stop, f"store of buffer {unit}", number)
            stores.append(_first(falls, opened, stop, f"store end of buffer {unit}", number) - opened)
        result.append(Cycle(start, release, tin_fall, qe_rise, qe_fall, reset_end,
                            [b - a for a, b in zip(fast, fast[1:])], [b - a for a, b in zip(slow, slow[1:])], stuck,
                            tuple(stores)))
    return result


def mean_period(cycles, phase):
    """Mean ring period of the fast or slow phase over the given cycles."""
    periods = [period for cycle in cycles for period in getattr(cycle, f"{phase}_periods")]
    if not periods:
        raise MeasureError(f"no whole {phase} ring period in {len(cycles)} cycles")
    return sum(periods) / len(periods)


def mean_input_time(cycles):
    """Mean input time of the given cycles, in seconds."""
    if not cycles:
        raise MeasureError("no cycles to average the input time over")
    return sum(cycle.input_time for cycle in cycles) / len(cycles)


def loop_fit(gates, quantizations, first=2):
    """Least-squares fit of T_g[k] on T_Qm[k-1] - T_Qm[k-2] for k from first: slope, intercept, rms residual."""
    first = max(first, 2)
    if len(gates) != len(quantizations):
        raise MeasureError(f"{len(gates)} gates against {len(quantizations)} QE pulses")
    xs = [finite(quantizations[k - 1], "T_Qm") - finite(quantizations[k - 2], "T_Qm") for k in range(first, len(gates))]
    ys = [finite(gates[k], "T_g") for k in range(first, len(gates))]
    if len(xs) < 3:
        raise MeasureError(f"{len(xs)} cycles are too few for a loop fit")
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0:
        raise MeasureError("T_Qm does not vary, so the loop fit is undefined")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    intercept = mean_y - slope * mean_x
    residual = math.sqrt(sum((y - intercept - slope * x) ** 2 for x, y in zip(xs, ys)) / len(xs))
    return slope, intercept, residual


def pooled_fit(groups):
    """Least squares of y on the columns of x, each group with an intercept of its own.

    groups lists (ys, rows), one row of regressors for each y. Returns the coefficients, their standard
    errors and the rms residual.
    """
    centred_y, centred_x = [], []
    for ys, rows in groups:
        if len(ys) != len(rows) or not ys:
            raise MeasureError(f"a group holds {len(ys)} values against {len(rows)} rows")
        ys = [finite(y, "fit value") for y in ys]
        rows = [[finite(x, "fit regressor") for x in row] for row in rows]
        mean_y = sum(ys) / len(ys)
        means = [sum(column) / len(ys) for column in zip(*rows)]
        centred_y += [y - mean_y for y in ys]
        centred_x += [[x - mean for x, mean in zip(row, means)] for row in rows]
    width = len(centred_x[0]) if centred_x else 0
    freedom = len(centred_y) - len(groups) - width
    if width == 0 or any(len(row) != width for row in centred_x) or freedom < 1:
        raise MeasureError(f"{len(centred_y)} values in {len(groups)} groups are too few for {width} coefficients")

    # solve the normal equations by Gauss-Jordan elimination, carrying the inverse along
    normal = [[sum(row[i] * row[j] for row in centred_x) for j in range(width)] +
              [1.0 if i == j else 0.0 for j in range(width)] for i in range(width)]
    moments = [sum(row[i] * y for row, y in zip(centred_x, centred_y)) for i in range(width)]
    for i in range(width):
        pivot = max(range(i, width), key=lambda r: abs(normal[r][i]))
        if abs(normal[pivot][i]) <= 1e-30 * max(1.0, max(abs(v) for v in normal[pivot])):
            raise MeasureError("the regressors do not vary independently, so the fit is undefined")
        normal[i], normal[pivot] = normal[pivot], normal[i]
        scale = normal[i][i]
        normal[i] = [value / scale for value in normal[i]]
        for r in range(width):
            if r != i:
                factor = normal[r][i]
                normal[r] = [a - factor * b for a, b in zip(normal[r], normal[i])]
    inverse = [row[width:] for row in normal]
    coefficients = [sum(inverse[i][j] * moments[j] for j in range(width)) for i in range(width)]
    squares = sum((y - sum(c * x for c, x in zip(coefficients, row))) ** 2 for row, y in zip(centred_x, centred_y))
    variance = squares / freedom
    errors = [math.sqrt(max(variance * inverse[i][i], 0.0)) for i in range(width)]
    return coefficients, errors, math.sqrt(squares / len(centred_y))


def _loop_rows(runs, first, regressors):
    first = max(first, 2)
    groups = []
    for timing in runs:
        rows = [regressors(timing, k) for k in range(first, len(timing))]
        groups.append(([timing[k].gate for k in range(first, len(timing))], rows))
    return groups


def loop_paths(runs, first=2):
    """The loop's two paths, pooled over runs with an intercept each: T_g[k] = c + b3 T_Qm[k-1] - b1 T_Qm[k-2].

    The third buffer carries T_Qm[k-1] into the next gate, and the first, through the second, T_Qm[k-2].
    Returns (b3, b1), their standard errors and the rms residual.
    """
    groups = _loop_rows(runs, first, lambda t, k: [t[k - 1].quantization, -t[k - 2].quantization])
    return pooled_fit(groups)


def loop_stores(runs, first=2):
    """The same two paths against the store windows that the buffers saw: T_g[k] = c - a3 S3[k-1] + a1 S1[k-2].

    A store S plays back as T_off - S, so both coefficients are 1 for a loop that works.
    """
    def regressors(timing, k):
        if len(timing[k - 1].stores) != 2 or len(timing[k - 2].stores) != 2:
            raise MeasureError(f"cycle {k} lacks the store windows of the two cycles before it")
        return [-timing[k - 1].stores[1], timing[k - 2].stores[0]]
    return pooled_fit(_loop_rows(runs, first, regressors))


def loop_slope_bounds(runs, first=2):
    """Slope of T_g[k] on T_Qm[k-1] - T_Qm[k-2] pooled over runs, and the reverse regression's slope.

    Errors in the measured QE widths bias the first low and the second high, so the true slope lies
    between them where the loop is linear.
    """
    groups = _loop_rows(runs, first, lambda t, k: [t[k - 1].quantization - t[k - 2].quantization])
    (slope,), (error,), _ = pooled_fit(groups)
    flipped = [([row[0] for row in rows], [[y] for y in ys]) for ys, rows in groups]
    (back,), _, _ = pooled_fit(flipped)
    if back == 0:
        raise MeasureError("T_Qm does not follow T_g, so the reverse fit is undefined")
    return slope, error, 1.0 / back


def qe_spread(quantizations, fast_period):
    """Least T_Qm and the span of T_Qm, both in fast ring periods."""
    if not quantizations:
        raise MeasureError("no QE pulses")
    if finite(fast_period, "T_H") <= 0:
        raise MeasureError(f"the ring period must be positive, not {fast_period}")
    least, most = min(quantizations), max(quantizations)
    return least / fast_period, (most - least) / fast_period


def run_figures(cycles, codes, first=1):
    """What a model takes from a run, over the cycles from first on.

    T_H, T_L and T_in are means in seconds and the mean code is taken over the same cycles. The loop
    fit takes the gates from first + 1 on, the earliest of which also reads T_Qm of cycle first - 1.
    """
    kept = cycles[first:]
    if len(kept) < 4 or len(codes) != len(cycles):
        raise MeasureError(f"{len(kept)} cycles and {len(codes)} codes are too few or do not match")
    slope, intercept, _ = loop_fit([c.gate for c in cycles], [c.quantization for c in cycles], first + 1)
    return {"T_H": mean_period(kept, "fast"), "T_L": mean_period(kept, "slow"),
            "T_in": mean_input_time(kept), "slope": slope, "intercept": intercept,
            "code": sum(codes[first:]) / len(kept)}


def sample_codes(waves, sample_times, vdd):
    """CODE at each sample time, and how many bits were undecided (between 20 % and 80 % of the supply).

    An undecided bit is read against half the supply, so a run with one still gives a code.
    """
    time = waves["time"]
    codes, undecided = [], 0
    for when in sample_times:
        code = 0
        for bit, name in enumerate(CODE_BITS):
            level = value_at(time, waves[name], when) / vdd
            undecided += 0.2 < level < 0.8
            code |= (level >= 0.5) << bit
        codes.append(code)
    return codes, undecided

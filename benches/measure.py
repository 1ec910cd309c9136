"""Code-stream measurements of the ragtimecap core."""

import math
import re

BITS = 7
# Full scale spans 0 to 5 pF. The nominal line through the targets A1 = D(1 pF) and A4 = D(4 pF)
# comes from the typical design at mid trim codes and never changes with corner or trim.
# They are the mean codes over cycles 10 to 49 of 50-cycle whole-circuit runs at 1 and 4 pF at mid
# codes (hand runs a3_mid_1p and a3_mid_4p: schematic, tt, trapezoidal rule at trtol 7).
SPAN_PF = 5.0
TARGET_A1 = 21.525
TARGET_A4 = 46.8


class MeasureError(ValueError):
    """A measurement that cannot be made from what was given."""


def finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is not finite: {value!r}")
    return number


def mean_code(codes, settle=10, count=40):
    """Mean of count codes after the first settle codes."""
    if len(codes) < settle + count:
        raise MeasureError(f"{len(codes)} codes, fewer than {settle} settling and {count} averaged")
    kept = codes[settle:settle + count]
    return sum(kept) / count


def nominal_code(capacitance_pf, a1=TARGET_A1, a4=TARGET_A4):
    """Code of the nominal transfer line through A1 at 1 pF and A4 at 4 pF."""
    return a1 + (a4 - a1) / 3.0 * (capacitance_pf - 1.0)


def full_scale(a1=TARGET_A1, a4=TARGET_A4):
    """Code span from 0 to 5 pF on the line through A1 and A4."""
    span = (a4 - a1) / 3.0 * SPAN_PF
    if span <= 0:
        raise MeasureError(f"the line through A1 = {a1} and A4 = {a4} does not rise")
    return span


def track_pct(means):
    """Worst distance of the 0.5 and 4.5 pF means from the line through the 1 and 4 pF means, in % of its span."""
    for needed in (0.5, 1.0, 4.0, 4.5):
        if needed not in means:
            raise MeasureError(f"no mean code at {needed} pF")
    a1, a4 = finite(means[1.0], "D(1 pF)"), finite(means[4.0], "D(4 pF)")
    span = full_scale(a1, a4)
    errors = [abs(finite(means[c], f"D({c} pF)") - nominal_code(c, a1, a4)) for c in (0.5, 4.5)]
    return max(errors) / span * 100.0


def trimmed_track_pct(means, a1=TARGET_A1, a4=TARGET_A4):
    """Worst distance of the 0.5 and 4.5 pF means from the nominal line, in % of full scale."""
    span = full_scale(a1, a4)
    errors = []
    for c in (0.5, 4.5):
        if c not in means:
            raise MeasureError(f"no mean code at {c} pF")
        errors.append(abs(finite(means[c], f"D({c} pF)") - nominal_code(c, a1, a4)))
    return max(errors) / span * 100.0


def offset_pct(d0, a1=TARGET_A1, a4=TARGET_A4):
    """Zero-input offset against the nominal line, signed, in % of full scale."""
    return (finite(d0, "D(0)") - nominal_code(0.0, a1, a4)) / full_scale(a1, a4) * 100.0


def gain_spread_pct(d1, d4, a1=TARGET_A1, a4=TARGET_A4):
    """Untrimmed D(4 pF) - D(1 pF) against A4 - A1, signed, in %."""
    return ((finite(d4, "D(4 pF)") - finite(d1, "D(1 pF)")) / (a4 - a1) - 1.0) * 100.0


def offset_spread_pct(d1, a1=TARGET_A1, a4=TARGET_A4):
    """Untrimmed D(1 pF) against A1, signed, in % of full scale."""
    return (finite(d1, "D(1 pF)") - a1) / full_scale(a1, a4) * 100.0


def settle_cycles(codes, band=3.0, tail=20):
    """Cycles until every later code lies within band of the mean of the last tail codes."""
    if len(codes) < 2 * tail:
        raise MeasureError(f"{len(codes)} codes are too few to judge settling against the last {tail}")
    final = sum(codes[-tail:]) / tail
    if any(abs(code - final) > band for code in codes[-tail:]):
        raise MeasureError(f"the last {tail} codes spread wider than {band} about their mean")
    first = len(codes)
    while first > 0 and abs(codes[first - 1] - final) <= band:
        first -= 1
    return first


def recover_cycles(codes, release, band=3.0, tail=20):
    """Cycles after the code at index release until the stream settles."""
    if not 0 <= release < len(codes):
        raise MeasureError(f"release index {release} is outside {len(codes)} codes")
    return settle_cycles(codes[release:], band, tail)


def trim_slopes(tin_ns):
    """Relative current step a GAIN code and input time an OFS code, about mid codes.

    tin_ns holds the input times in ns of the CTC copies: z_ and f_ for 0 and 5 pF, with mid codes (mid),
    GAIN 120 (glow) and GAIN 136 (ghigh), and z_olow and z_ohigh for OFS 120 and 136 at 0 pF. The 0 to
    5 pF span scales as one over the current.
    """
    names = [f"{end}_{key}" for key in ("mid", "glow", "ghigh") for end in "zf"] + ["z_olow", "z_ohigh"]
    missing = [name for name in names if name not in tin_ns]
    if missing:
        raise MeasureError(f"no input time for {', '.join(missing)}")
    span = {key: finite(tin_ns[f"f_{key}"], key) - finite(tin_ns[f"z_{key}"], key) for key in ("mid", "glow", "ghigh")}
    if min(span.values()) <= 0:
        raise MeasureError(f"the 5 pF input time must exceed the 0 pF one: spans {span}")
    gain_per_code = (span["glow"] / span["ghigh"] - 1.0) / 16
    offset_ns_per_code = (finite(tin_ns["z_ohigh"], "z_ohigh") - finite(tin_ns["z_olow"], "z_olow")) / 16
    if gain_per_code <= 0 or offset_ns_per_code <= 0:
        raise MeasureError(f"a larger code must shorten the span and lengthen the zero time: {gain_per_code}, {offset_ns_per_code}")
    return gain_per_code, offset_ns_per_code


def trim_codes(d1, d4, tin1_ns, tin4_ns, gain_per_code, offset_ns_per_code, a1=TARGET_A1, a4=TARGET_A4):
    """GAIN and OFS codes that move D(1 pF) to A1 and D(4 pF) to A4.

    The code is taken as linear in the input time, D = k T_in + d, and T_in as inversely proportional to
    the charging current. gain_per_code is the relative current step of one GAIN code about 128, and
    offset_ns_per_code the input time added by one OFS code about 128 at mid gain.
    """
    for value, what in ((gain_per_code, "gain step"), (offset_ns_per_code, "offset step")):
        if finite(value, what) <= 0:
            raise MeasureError(f"the {what} must be positive, not {value}")
    if tin4_ns <= tin1_ns or d4 <= d1:
        raise MeasureError("the 4 pF point must lie above the 1 pF point in both time and code")
    slope = (d4 - d1) / (tin4_ns - tin1_ns)
    wanted_span_ns = (a4 - a1) / slope
    current_ratio = (tin4_ns - tin1_ns) / wanted_span_ns
    gain = 128 + (current_ratio - 1.0) / gain_per_code
    gain_code = min(255, max(0, round(gain)))
    current_ratio = 1.0 + (gain_code - 128) * gain_per_code
    tin1_scaled = tin1_ns / current_ratio
    tin1_wanted = tin1_ns + (a1 - d1) / slope
    offset = 128 + (tin1_wanted - tin1_scaled) / (offset_ns_per_code / current_ratio)
    return gain_code, min(255, max(0, round(offset)))


COST_LINES = {"analysis time": r"Total analysis time \(seconds\)", "attempted points": r"Transient timepoints",
              "Newton iterations": r"Transient iterations", "accepted points": r"Accepted timepoints",
              "rejected points": r"Rejected timepoints"}


def simulation_cost(log_text):
    """Analysis seconds, attempted time points, Newton iterations, accepted and rejected points from `rusage all`."""
    figures = []
    for what, label in COST_LINES.items():
        match = re.search(rf"(?m)^{label}\s*=\s*(\S+)\s*$", log_text)
        if not match:
            raise MeasureError(f"the log has no {what}")
        figures.append(finite(match[1], what))
    seconds, points, iterations, accepted, rejected = figures
    if seconds <= 0 or points <= 0 or iterations < points or accepted + rejected != points:
        raise MeasureError(f"implausible cost: {seconds} s, {points} points ({accepted} accepted, {rejected} rejected), "
                           f"{iterations} iterations")
    return seconds, int(points), int(iterations), int(accepted), int(rejected)

"""Loop fit and checks on the output of benches/sequencer.sp."""

import argparse
import sys

import cycles as loop
from measure import MeasureError, finite

COLUMNS = ["k", "tg", "trel", "tqm", "pulses", "out1", "out2", "out3", "rst1", "rst2", "rst3",
           "stuck1", "stuck2", "stuck3", "res1", "res2", "res3", "t0", "store", "gap1", "gap2", "gap3"]


def read_log(text):
    """The ring period and the rows of the cycle table that the bench printed.

    A cycle line with the wrong number of fields, a field that is not a finite number, or a missing
    ring period fails.
    """
    t_h = None
    cycles = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if line.startswith("t_h_ns ="):
            t_h = finite(words[2] if len(words) > 2 else None, f"line {number}")
        elif words[:1] == ["cycle"] and words[1:2] != ["columns:"]:
            if len(words) != len(COLUMNS) + 1:
                raise MeasureError(f"line {number} has {len(words) - 1} fields, not {len(COLUMNS)}")
            row = dict(zip(COLUMNS, (finite(word, f"line {number}") for word in words[1:])))
            cycles[int(row["k"])] = row
    if t_h is None or t_h <= 0:
        raise MeasureError("the log has no ring period")
    if not cycles:
        raise MeasureError("the log has no cycle table")
    return t_h, cycles


def read_current(text):
    """The sequencer's mean supply current in uA, or None if the bench did not print it."""
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if line.startswith("i_ctrl_ua ="):
            return finite(words[2] if len(words) > 2 else None, f"line {number}")
    return None


def path_fit(gates, values, first):
    """Fit of T_g[k] on values[k-1] and values[k-2], the third and first buffers' paths.

    Returns both coefficients, their standard errors and the rms residual.
    """
    ks = range(max(first, 2), len(gates))
    if len(ks) < 5:
        raise MeasureError(f"{len(ks)} cycles are too few for a path fit")
    (b3, b1), (e3, e1), rms = loop.pooled_fit([([gates[k] for k in ks], [[values[k - 1], values[k - 2]] for k in ks])])
    return b3, b1, e3, e1, rms


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="ngspice output of the bench")
    parser.add_argument("--first", type=int, default=3, help="first cycle of the fit and checks")
    args = parser.parse_args()

    with open(args.log) as log:
        text = log.read()
    t_h, cycles = read_log(text)
    current = read_current(text)
    print(f"read {len(cycles)} cycles, T_H {t_h} ns")
    if sorted(cycles) != list(range(1, len(cycles) + 1)) or len(cycles) < args.first + 3:
        raise MeasureError(f"cycles {sorted(cycles)} are not a run from 1 long enough for the fit")

    # print the cycle table
    print("  k    T_g  release   T_Qm  pulses  OUT1  OUT2  OUT3 high (ns)  resets (ns)       stuck")
    for k in sorted(cycles):
        c = cycles[k]
        print(f"{k:3d} {c['tg']:6.2f} {c['trel']:8.2f} {c['tqm']:6.2f} {int(c['pulses']):7d}"
              f" {c['out1']:5.2f} {c['out2']:5.2f} {c['out3']:5.2f}"
              f"       {c['rst1']:4.2f} {c['rst2']:4.2f} {c['rst3']:4.2f}"
              f"   {int(c['stuck1'])}{int(c['stuck2'])}{int(c['stuck3'])}")

    # fit the gate against the last two pulses
    ordered = [cycles[k] for k in sorted(cycles)]
    slope, intercept, rms = loop.loop_fit([c["tg"] for c in ordered], [c["tqm"] for c in ordered], args.first - 1)

    # fit each buffer path on its own, against QE and against the store windows
    # The store fit shows the buffers' own gain, free of any error between QE and the window stored.
    gates = [c["tg"] for c in ordered]
    paths = {"qe": path_fit(gates, [c["tqm"] for c in ordered], args.first - 1),
             "store": path_fit(gates, [-c["store"] for c in ordered], args.first - 1)}

    # collect the checks over the same cycles
    window = [cycles[k] for k in sorted(cycles) if k >= args.first]
    tqm = [c["tqm"] for c in window]
    release = [c["trel"] for c in window]
    stuck = sum(int(c["stuck1"] + c["stuck2"] + c["stuck3"] > 0) for c in window)
    split = sum(int(c["pulses"] > 1) for c in window)
    t0_margin = min(c["t0"] for c in window) - max(tqm)
    figures = {
        "t_h_ns": t_h,
        "loop_slope": slope,
        "loop_intercept_ns": intercept,
        "loop_residual_ns": rms,
        "tqm_min_ns": min(tqm),
        "tqm_max_ns": max(tqm),
        "qe_split_cycles": split,
        "release_min_ns": min(release),
        "release_max_ns": max(release),
        "stuck_cycles": stuck,
        "t0_margin_ns": t0_margin,
        "t0_margin_th": t0_margin / t_h,
        "store_min_ns": min(c["store"] for c in window),
    }
    for unit in "123":
        figures[f"reset{unit}_min_ns"] = min(c["rst" + unit] for c in window)
        figures[f"reset{unit}_max_ns"] = max(c["rst" + unit] for c in window)
        figures[f"reset_gap{unit}_min_ns"] = min(c["gap" + unit] for c in window)
        figures[f"residue{unit}_max_mv"] = max(abs(c["res" + unit]) for c in window)
    for source, (third, first, third_error, first_error, path_rms) in paths.items():
        figures[f"path3_{source}"] = third
        figures[f"path3_{source}_error"] = third_error
        figures[f"path1_{source}"] = -first
        figures[f"path1_{source}_error"] = first_error
        figures[f"path_{source}_residual_ns"] = path_rms
    if current is not None:
        figures["i_ctrl_ua"] = current
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    # judge the loop, QE and stuck rows
    least, span = loop.qe_spread(tqm, t_h)
    verdicts = {
        "loop": abs(slope - 1) <= 0.05 and rms <= 0.5,
        "qe": least >= 0.9 and span <= 1.1 and split == 0,
        "stuck": stuck == 0,
    }
    for name, good in verdicts.items():
        print(f"{name}: {'pass' if good else 'FAIL'}")
    return 0 if all(verdicts.values()) else 2


if __name__ == "__main__":
    sys.exit(main())

"""Loop fit and checks on the output of benches/sequencer.sp."""

import argparse
import math
import sys

COLUMNS = ["k", "tg", "trel", "tqm", "pulses", "out1", "out2", "out3", "rst1", "rst2", "rst3",
           "stuck1", "stuck2", "stuck3", "res1", "res2", "res3", "t0", "store", "gap1", "gap2", "gap3"]


def read_log(path):
    t_h = None
    cycles = {}
    with open(path) as log:
        for line in log:
            words = line.split()
            if line.startswith("t_h_ns ="):
                t_h = float(words[2])
            elif words[:1] == ["cycle"] and len(words) == len(COLUMNS) + 1:
                row = dict(zip(COLUMNS, map(float, words[1:])))
                cycles[int(row["k"])] = row
    return t_h, cycles


def fit(xs, ys):
    n = len(xs)
    mx = sum(xs) / n
    my = sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    sxy = sum((x - mx) * (y - my) for x, y in zip(xs, ys))
    slope = sxy / sxx
    intercept = my - slope * mx
    rms = math.sqrt(sum((y - intercept - slope * x) ** 2 for x, y in zip(xs, ys)) / n)
    return slope, intercept, rms


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="ngspice output of the bench")
    parser.add_argument("--first", type=int, default=3, help="first cycle of the fit and checks")
    args = parser.parse_args()

    t_h, cycles = read_log(args.log)
    print(f"read {len(cycles)} cycles, T_H {t_h} ns")
    if t_h is None or t_h <= 0 or len(cycles) < args.first + 3:
        print("check: no ring period or too few cycles")
        return 1

    # print the cycle table
    print("  k    T_g  release   T_Qm  pulses  OUT1  OUT2  OUT3 high (ns)  resets (ns)       stuck")
    for k in sorted(cycles):
        c = cycles[k]
        print(f"{k:3d} {c['tg']:6.2f} {c['trel']:8.2f} {c['tqm']:6.2f} {int(c['pulses']):7d}"
              f" {c['out1']:5.2f} {c['out2']:5.2f} {c['out3']:5.2f}"
              f"       {c['rst1']:4.2f} {c['rst2']:4.2f} {c['rst3']:4.2f}"
              f"   {int(c['stuck1'])}{int(c['stuck2'])}{int(c['stuck3'])}")

    # fit the gate against the last two pulses
    used = [k for k in sorted(cycles) if k >= args.first and k - 2 in cycles and k - 1 in cycles]
    xs = [cycles[k - 1]["tqm"] - cycles[k - 2]["tqm"] for k in used]
    ys = [cycles[k]["tg"] for k in used]
    slope, intercept, rms = fit(xs, ys)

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
        "tqm_min_th": min(tqm) / t_h,
        "tqm_span_th": (max(tqm) - min(tqm)) / t_h,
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
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    # judge the loop, QE and stuck rows
    verdicts = {
        "loop": abs(slope - 1) <= 0.05 and rms <= 0.5,
        "qe": min(tqm) >= 0.9 * t_h and max(tqm) - min(tqm) <= 1.1 * t_h and split == 0,
        "stuck": stuck == 0,
    }
    for name, good in verdicts.items():
        print(f"{name}: {'pass' if good else 'FAIL'}")
    return 0 if all(verdicts.values()) else 2


if __name__ == "__main__":
    sys.exit(main())

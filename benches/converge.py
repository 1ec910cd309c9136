#!/usr/bin/env python3
"""Convergence check: the bench settings against a fine reference, 5 cycles at 4.5 pF.

The runs hold one more cycle, the first, which starts from rest: at 4.5 pF its TIN does not fall
before the next clock, so every figure is taken over the five cycles after it. Other settings to try
can be named on the command line, as method=trap,trtol=7; they are compared with the same reference.
"""

import sys

import cycles
import wholecircuit

CX_PF = 4.5
CYCLES = 6
REFERENCE = {"step_ns": 0.1, "reltol": 1e-4, "trtol": 1, "chgtol": 1e-16}
# figure, unit scale, unit, largest difference allowed, relative
LIMITS = (("T_H", 1e9, "ns", 0.5, True), ("T_L", 1e9, "ns", 1.0, True), ("T_in", 1e9, "ns", 0.2, False),
          ("slope", 1, "", 0.05, False), ("intercept", 1e9, "ns", 0.3, False), ("code", 1, "", 0.3, False))


def candidate(text):
    """Settings named as key=value pairs joined by commas."""
    settings = {}
    for pair in text.split(","):
        key, _, value = pair.partition("=")
        if not value:
            raise wholecircuit.RunError(f"a candidate setting must read key=value, not {pair!r}")
        settings[key] = value if key == "method" else float(value)
    return settings


def compare(name, figures, reference):
    """Print one setting's figures against the reference; the names of the figures that miss."""
    print(f"{'figure':10} {name:>12} {'reference':>12} {'difference':>12} {'allowed':>10}")
    failed = []
    for figure, scale, unit, allowed, relative in LIMITS:
        value, fine = figures[figure] * scale, reference[figure] * scale
        difference = (value / fine - 1) * 100 if relative else value - fine
        shown = f"{difference:+.3f} %" if relative else f"{difference:+.3f} {unit}".rstrip()
        limit = f"{allowed} %" if relative else f"{allowed} {unit}".rstrip()
        print(f"{figure:10} {value:12.4f} {fine:12.4f} {shown:>12} {limit:>10}")
        if abs(difference) > allowed:
            failed.append(figure)
    print(f"converge {name}: {'FAIL on ' + ', '.join(failed) if failed else 'PASS'}")
    return failed


def main():
    setup = wholecircuit.Setup()
    cases = {"bench": wholecircuit.Case(CX_PF, CYCLES), "reference": wholecircuit.Case(CX_PF, CYCLES, settings=REFERENCE)}
    for number, text in enumerate(sys.argv[1:], 1):
        cases[f"try{number}"] = wholecircuit.Case(CX_PF, CYCLES, settings=candidate(text))
    wholecircuit.log(f"converge: {CYCLES} cycles (the first from rest) at {CX_PF} pF, {', '.join(cases)}; reference {REFERENCE}")
    runs = wholecircuit.run_many(setup, cases)
    figures = {name: cycles.run_figures(run.timing(setup.vdd, 1), run.codes[1:], 0) for name, run in runs.items()}
    for name, run in runs.items():
        wholecircuit.log(f"{name}: codes {' '.join(map(str, run.codes))}, {run.seconds:.0f} s of analysis")

    failed = compare("bench", figures["bench"], figures["reference"])
    for number, text in enumerate(sys.argv[1:], 1):
        wholecircuit.log(f"try{number}: {text}")
        compare(f"try{number}", figures[f"try{number}"], figures["reference"])
    if failed:
        raise SystemExit(1)


if __name__ == "__main__":
    wholecircuit.main_guard(main)

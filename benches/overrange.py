#!/usr/bin/env python3
"""Over-range: 10 pF and a shorted electrode, then recovery at 2.5 pF."""

import measure
import wholecircuit

CYCLES = 32
RELEASE_CYCLE = 12
TAIL = 8
FULL_CODE = 127


def main():
    setup = wholecircuit.Setup()
    release_us = wholecircuit.FIRST_EDGE_US + RELEASE_CYCLE * wholecircuit.PERIOD_US - 0.2
    wholecircuit.log(f"overrange: 10 pF and a short until {release_us:.2f} us, then 2.5 pF")
    cases = {"over_10p": wholecircuit.Case(2.5, CYCLES, events=(("extra", 7.5, 0.0, release_us),)),
             "over_short": wholecircuit.Case(2.5, CYCLES, events=(("short", 0, 0.0, release_us),))}
    results = wholecircuit.run_many(setup, cases)

    recover = []
    for name, label in (("over_10p", "code_10p"), ("over_short", "code_short")):
        codes = results[name].codes
        wholecircuit.log(f"{name}: codes {' '.join(map(str, codes))}")
        held = codes[3:RELEASE_CYCLE]
        print(f"{label} = {min(held)}")
        print(f"{label}_misses = {sum(code != FULL_CODE for code in held)}")
        recover.append(measure.recover_cycles(codes, RELEASE_CYCLE, tail=TAIL))
    print(f"recover_cycles = {max(recover)}")


if __name__ == "__main__":
    wholecircuit.main_guard(main)

#!/usr/bin/env python3
"""Supply power at 5 pF, mid trim codes, averaged over 40 cycles after 5 settling cycles."""

import cycles
import wholecircuit

CX_PF = 5.0
SETTLE = 5
AVERAGED = 40


def main():
    setup = wholecircuit.Setup()
    count = SETTLE + AVERAGED
    wholecircuit.log(f"power: one whole-circuit run of {count} cycles at {CX_PF} pF and {setup.vdd} V")
    run = wholecircuit.run_many(setup, {"power_5p": wholecircuit.Case(CX_PF, count)})["power_5p"]
    start = (wholecircuit.FIRST_EDGE_US + SETTLE * wholecircuit.PERIOD_US) * 1e-6
    stop = start + AVERAGED * wholecircuit.PERIOD_US * 1e-6
    current = -cycles.mean_over(run.waves["time"], run.waves[cycles.SUPPLY], start, stop)
    wholecircuit.log(f"mean supply current {current * 1e6:.3f} uA from {start * 1e6:g} us to {stop * 1e6:g} us")
    print(f"supply_current_ua = {current * 1e6:.4f}")
    print(f"power_uw = {current * setup.vdd * 1e6:.4f}")


if __name__ == "__main__":
    wholecircuit.main_guard(main)

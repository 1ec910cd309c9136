#!/usr/bin/env python3
"""Start-up: a supply ramp, and random loop states at full supply."""

import random

import measure
import wholecircuit

CYCLES = 40
RAMP_US = 2.0
CX_PF = 4.5
SEED = 7
# loop state set at random: buffer capacitors, sequencer latches, ring nodes, counter state
STATE_NODES = []


def random_state(vdd):
    """A fixed-seed draw of every state node between the rails."""
    draw = random.Random(SEED)
    return {node: draw.uniform(0.0, vdd) for node in STATE_NODES}


def main():
    setup = wholecircuit.Setup()
    if not STATE_NODES:
        raise wholecircuit.RunError("no state nodes are listed for the random start")
    wholecircuit.log(f"startup: a {RAMP_US} us supply ramp, and {len(STATE_NODES)} state nodes drawn with seed {SEED}")
    jobs = [("ramp", wholecircuit.deck(setup, "ramp", CX_PF, CYCLES, ramp_us=RAMP_US), CYCLES, False),
            ("random", wholecircuit.deck(setup, "random", CX_PF, CYCLES, initial=random_state(setup.vdd)), CYCLES, False)]
    results = wholecircuit.run_many(setup, jobs)
    settle = []
    for name, *_ in jobs:
        codes = results[name][0]
        settle.append(measure.settle_cycles(codes))
        wholecircuit.log(f"{name}: settles after {settle[-1]} cycles, codes {' '.join(map(str, codes))}")
        print(f"settle_{name} = {settle[-1]}")
    print(f"settle_cycles = {max(settle)}")


if __name__ == "__main__":
    wholecircuit.main_guard(main)

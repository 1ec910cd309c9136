#!/usr/bin/env python3
"""Start-up: a supply ramp, and random loop states at full supply."""

import random

import measure
import wholecircuit

CYCLES = 30
TAIL = 10
RAMP_US = 2.0
CX_PF = 4.5
SEED = 7
# loop state set at random: buffer capacitors, sequencer latches, ring nodes, counter state
STATE_NODES = ["xdut.xbuffers.xu1.hold", "xdut.xbuffers.xu2.hold", "xdut.xbuffers.xu3.hold",
               "xdut.xsequencer.xd2.qb", "xdut.xsequencer.xd1.qb", "xdut.xsequencer.xd3.qb",
               "xdut.xsequencer.xqs.qb", "xdut.xsequencer.xqd.qb",
               "xdut.xring.n1", "xdut.xring.n2", "xdut.xring.n3",
               "xdut.xcomparator.q", "xdut.xcomparator.qb",
               "xdut.xqe.q1b", "xdut.xqe.q2b"]


def random_state(vdd):
    """A fixed-seed draw of every state node between the rails."""
    draw = random.Random(SEED)
    return {node: draw.uniform(0.0, vdd) for node in STATE_NODES}


def main():
    wholecircuit.typical_only("startup")
    setup = wholecircuit.Setup()
    if not STATE_NODES:
        raise wholecircuit.RunError("no state nodes are listed for the random start")
    wholecircuit.log(f"startup: a {RAMP_US} us supply ramp, and {len(STATE_NODES)} state nodes drawn with seed {SEED}")
    jobs = [("ramp", wholecircuit.deck(setup, "ramp", CX_PF, CYCLES, ramp_us=RAMP_US), CYCLES, False),
            ("random", wholecircuit.deck(setup, "random", CX_PF, CYCLES, ramp_us=0.0, initial=random_state(setup.vdd)), CYCLES, False)]
    results = wholecircuit.run_many(setup, jobs)
    settle = []
    for name, *_ in jobs:
        codes = results[name][0]
        settle.append(measure.settle_cycles(codes, tail=TAIL))
        wholecircuit.log(f"{name}: settles after {settle[-1]} cycles, codes {' '.join(map(str, codes))}")
        print(f"settle_{name} = {settle[-1]}")
    print(f"settle_cycles = {max(settle)}")


if __name__ == "__main__":
    wholecircuit.main_guard(main)

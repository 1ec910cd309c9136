#!/usr/bin/env python3
"""Start-up: a supply ramp, a random loop state, and every buffer tripped, at full supply."""

import random

import measure
import wholecircuit

CYCLES = 20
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


def tripped_state(vdd):
    """Every buffer's capacitor charged past its trip point, as a supply dip can leave it."""
    return {node: 0.95 * vdd for node in STATE_NODES if node.endswith(".hold")}


def main():
    setup = wholecircuit.Setup()
    if not STATE_NODES:
        raise wholecircuit.RunError("no state nodes are listed for the random start")
    wholecircuit.log(f"startup: a {RAMP_US} us supply ramp, and {len(STATE_NODES)} state nodes drawn with seed {SEED}")
    cases = {"ramp": wholecircuit.Case(CX_PF, CYCLES, ramp_us=RAMP_US),
             "random": wholecircuit.Case(CX_PF, CYCLES, ramp_us=0.0, initial=random_state(setup.vdd)),
             "tripped": wholecircuit.Case(CX_PF, CYCLES, ramp_us=0.0, initial=tripped_state(setup.vdd))}
    results = wholecircuit.run_many(setup, cases)
    settle, stuck_all = [], 0
    for name in cases:
        codes = results[name].codes
        settle.append(measure.settle_cycles(codes, tail=TAIL))
        stuck = sum(cycle.stuck for cycle in results[name].timing(setup.vdd, CYCLES - TAIL))
        wholecircuit.log(f"{name}: settles after {settle[-1]} cycles, {stuck} stuck buffer resets in the last {TAIL} cycles, "
                         f"codes {' '.join(map(str, codes))}")
        print(f"settle_{name} = {settle[-1]}")
        print(f"stuck_{name} = {stuck}")
        stuck_all += stuck
    print(f"settle_cycles = {max(settle)}")
    print(f"stuck = {stuck_all}")


if __name__ == "__main__":
    wholecircuit.main_guard(main)

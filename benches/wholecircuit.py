"""Whole-circuit runs of the ragtimecap core in ngspice."""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["bias", "ctc_source", "ctc_capbank", "ctc_comparator", "gsro", "qegen", "gdb_group", "gdb_ctrl", "counter"]
FIRST_EDGE_US = 0.5
PERIOD_US = 1.0
SAMPLE_DELAY_US = 0.25
MAX_STEP_NS = 0.5
START_RAMP_US = 0.3
# A charge tolerance of 1e-15 C lets truncation error limit the step on the ring's capacitors; at the
# default 1e-14 C it never did, and closed capture latches flipped within an unchecked 0.5 ns step
# (doc/failures/counter-capture-glitches.md). vntol 1e-4 V stops Newton from chasing microvolts.
TOLERANCES = "reltol=2e-3 abstol=1e-10 chgtol=1e-15 vntol=1e-4"
HAND_CORNERS = {"tt": (1.8, 27)}


class RunError(RuntimeError):
    """A simulation that failed or printed something other than its results."""


def log(message):
    print(f"[{os.environ.get('SIGNOFF_CORNER', 'hand')}] {message}", flush=True)


class Setup:
    """Models, cells and supply of one corner, from the sign-off tool or made here for a hand run."""

    def __init__(self):
        if "SIGNOFF_HEADER" in os.environ:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "")
            self.environment = dict(os.environ)
            return
        self.corner = os.environ.get("CORNER", "tt")
        if self.corner not in HAND_CORNERS:
            raise RunError(f"a hand run knows only the corners {', '.join(HAND_CORNERS)}")
        self.vdd, temp = HAND_CORNERS[self.corner]
        self.folder = ROOT / "build" / "hand" / self.corner
        self.folder.mkdir(parents=True, exist_ok=True)
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        self.header = self.folder / "header.spice"
        self.header.write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {self.corner}\n"
                               f".option seed=1\n.temp {temp}\n.param vdd={self.vdd}\n")
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text("\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in CELLS))
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\n")
        self.environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))


def sample_times_us(cycles):
    """Mid-high-phase times at which the code of each cycle is read."""
    return [FIRST_EDGE_US + PERIOD_US * (k + 1) + SAMPLE_DELAY_US for k in range(cycles)]


def deck(setup, name, cx_pf, cycles, gain=128, offset=128, ramp_us=START_RAMP_US, initial=None, events=()):
    """Deck text of one whole-circuit run, started from rest with uic.

    The supply ramps up before the first clock edge, so no operating point is solved: it takes
    minutes on the frozen ring and dynamic nodes and can leave latches metastable.

    events lists (kind, capacitance or 0, start in us, stop in us): an extra electrode capacitance
    switched in, or a short of the electrode, over that window.
    """
    vdd = setup.vdd
    stop_us = sample_times_us(cycles)[-1] + 0.05
    lines = [f"* ragtimecap whole circuit, {name}",
             f'.include "{setup.header}"', f'.include "{setup.netlist}"', f'.include "{ROOT}/spice/ragtimecap.spice"']

    # supply and reference
    if ramp_us > 0:
        lines.append(f"VDD VDD 0 PWL(0 0 {ramp_us}u {vdd})")
    else:
        lines.append(f"VDD VDD 0 {vdd}")
    lines += ["IREF 0 IREF 20u", "RIREF IREF 0 1meg", "CIREF IREF 0 2p"]

    # clock from a 50 Ohm source
    lines += [f"VCLK CLKS 0 PULSE(0 {vdd} {FIRST_EDGE_US}u 1n 1n {PERIOD_US / 2 - 0.001}u {PERIOD_US}u)", "RCLK CLKS CLK 50"]

    # electrode behind its series resistance, and the pin
    lines.append("CPIN CX 0 0.5p")
    if cx_pf > 0:
        lines += ["RCX CX CXE 200", f"CCX CXE 0 {cx_pf}p"]
    for number, (kind, extra_pf, start_us, stop_event_us) in enumerate(events):
        node = f"EV{number}"
        lines.append(f"VEV{number} {node} 0 PWL(0 0 {start_us}u 0 {start_us + 0.001}u 1 {stop_event_us}u 1 {stop_event_us + 0.001}u 0)")
        if kind == "extra":
            lines += [f"SEV{number} CXE CXX{number} {node} 0 electrode_switch", f"CEV{number} CXX{number} 0 {extra_pf}p"]
        elif kind == "short":
            lines.append(f"SEV{number} CXE 0 {node} 0 electrode_switch")
        else:
            raise RunError(f"unknown electrode event {kind}")
    if events:
        lines.append(".model electrode_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12")

    # trim pins held through 1 kOhm
    for bit in range(8):
        for pin, code in (("G", gain), ("O", offset)):
            level = vdd if (code >> bit) & 1 else 0
            lines += [f"V{pin}{bit} {pin}{bit}S 0 {level}", f"R{pin}{bit} {pin}{bit}S {pin}{bit} 1k"]

    # core with its code loads
    pins = " ".join(["VDD 0 IREF CLK CX"] + [f"G{bit}" for bit in range(8)] + [f"O{bit}" for bit in range(8)]
                    + [f"C{bit}" for bit in range(7)])
    lines.append(f"Xdut {pins} ragtimecap")
    lines += [f"CL{bit} C{bit} 0 10f" for bit in range(7)]
    if initial:
        lines += [f".ic v({node})={value:.4f}" for node, value in sorted(initial.items())]

    # one transient, codes and the last input time written out
    last_edge_us = FIRST_EDGE_US + PERIOD_US * (cycles - 1)
    lines += [f".options interp {TOLERANCES}", ".control", "save " + " ".join(f"v(c{bit})" for bit in range(7)) + " v(xdut.tin) v(clk)",
              f"tran {MAX_STEP_NS}n {stop_us:.4f}u uic",
              "rusage time tranpoints traniter",
              f"wrdata codes.txt " + " ".join(f"v(c{bit})" for bit in range(7)),
              f"meas tran clkrise when v(clk)={vdd / 2} rise=1 td={last_edge_us - 0.1:.4f}u",
              f"meas tran tinfall when v(xdut.tin)={vdd / 2} fall=1 td={last_edge_us - 0.1:.4f}u",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _value(text, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
    return float(match[1]) if match else None


def run(setup, name, text, cycles, need_tin=True):
    """Run one deck in its own folder and return its codes and last input time (ns, or None)."""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=setup.environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "ngspice.log").write_text(done.stdout)
    problems = [line for line in done.stdout.splitlines()
                if re.search(r"(?i)^\s*error|simulation interrupted|timestep too small|aborted", line)]
    if done.returncode != 0 or problems:
        raise RunError(f"ngspice run {name} failed (exit {done.returncode}): {'; '.join(problems[:2])}; see {folder}/ngspice.log")
    seconds, points, iterations = measure.simulation_cost(done.stdout)
    simulated_us = sample_times_us(cycles)[-1]
    log(f"{name}: {seconds:.0f} s of analysis, {seconds / simulated_us:.1f} s a 1 us cycle, {points} time points, "
        f"{iterations / points:.1f} Newton iterations a point")
    table = measure.read_table((folder / "codes.txt").read_text(), 2 * measure.BITS)
    codes = measure.sample_codes(table, [t * 1e-6 for t in sample_times_us(cycles)], setup.vdd)
    tin_ns = None
    rise, fall = _value(done.stdout, "clkrise"), _value(done.stdout, "tinfall")
    if need_tin:
        if rise is None or fall is None:
            raise RunError(f"run {name} has no input time in its last cycle; see {folder}/ngspice.log")
        tin_ns = (fall - rise) * 1e9
    return codes, tin_ns


def run_many(setup, jobs):
    """Run (name, deck text, cycles, need_tin) jobs side by side, one ngspice thread each."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {pool.submit(run, setup, name, text, cycles, need_tin): name for name, text, cycles, need_tin in jobs}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            results[name] = future.result()
            log(f"{name} done")
    return results


def typical_only(bench):
    """Stop a whole-circuit bench outside tt unless every corner was asked for.

    A 50-cycle whole-circuit run costs about an hour of CPU time, so CI runs these benches at tt and
    signoff/pending lists the other corners. Set RAGTIMECAP_ALL_CORNERS=1 to run them anyway.
    """
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if corner != "tt" and os.environ.get("RAGTIMECAP_ALL_CORNERS") != "1":
        raise RunError(f"{bench} was not run at {corner}: whole-circuit runs are limited to tt in CI "
                       f"(set RAGTIMECAP_ALL_CORNERS=1 to run it)")


def main_guard(function):
    """Run a bench's main; a failed run exits non-zero with its reason."""
    try:
        function()
    except (RunError, measure.MeasureError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

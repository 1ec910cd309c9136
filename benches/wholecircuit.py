"""Whole-circuit runs of the ragtimecap core in ngspice."""

import concurrent.futures
import fcntl
import os
import re
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

import cycles
import measure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ragtimecap.sp"
CELLS = ["bias", "ctc_source", "ctc_capbank", "ctc_comparator", "gsro", "qegen", "gdb_group", "gdb_ctrl", "counter"]
FIRST_EDGE_US = 0.5
PERIOD_US = 1.0
SAMPLE_DELAY_US = 0.25
START_RAMP_US = 0.3
WAVES = (cycles.SUPPLY, cycles.CLOCK, cycles.TIN, cycles.GATE, cycles.QE, cycles.RING, *cycles.OUTPUTS, *cycles.RESETS,
         *cycles.ENABLES, cycles.COUNTER_RESET, *cycles.CODE_BITS)
CORES = len(os.sched_getaffinity(0))
GATE_FILE = Path(tempfile.gettempdir()) / "ragtimecap-ngspice.lock"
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
            self.seed = os.environ.get("SIGNOFF_SEED", "")
            self.environment = dict(os.environ)
            return
        self.corner = os.environ.get("CORNER", "tt")
        self.seed = "1"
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


def _ngspice_running():
    count = 0
    for entry in os.scandir("/proc"):
        if entry.name.isdigit():
            try:
                count += Path(entry.path, "comm").read_text().strip() == "ngspice"
            except OSError:
                pass
    return count


def ngspice(folder, environment, deck="deck.sp"):
    """Run ngspice on a deck in its folder, once fewer ngspice runs than cores are under way on the machine.

    Benches run side by side, each with several runs, so every run waits its turn here to keep one
    ngspice thread a core. The log is kept beside the deck.
    """
    with open(GATE_FILE, "a") as gate:
        fcntl.flock(gate, fcntl.LOCK_EX)
        while _ngspice_running() >= CORES:
            time.sleep(2)
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output, _ = process.communicate()
    (Path(folder) / "ngspice.log").write_text(output)
    problems = [line for line in output.splitlines()
                if re.search(r"(?i)^\s*error|simulation interrupted|timestep too small|aborted", line)]
    if process.returncode != 0 or problems:
        raise RunError(f"ngspice in {folder} failed (exit {process.returncode}): {'; '.join(problems[:2])}; see {folder}/ngspice.log")
    return output


def sample_times_us(cycles):
    """Mid-high-phase times at which the code of each cycle is read."""
    return [FIRST_EDGE_US + PERIOD_US * (k + 1) + SAMPLE_DELAY_US for k in range(cycles)]


@dataclass
class Case:
    """Parameters of one run of the whole-circuit deck benches/ragtimecap.sp.

    events lists (kind, capacitance in pF or 0, start in us, stop in us): an extra electrode
    capacitance switched in, or a short of the electrode, over that window. The deck takes one of each.
    initial maps node names to start voltages (uic, so only with the supply held from t=0).
    settings overrides the deck's simulator settings (step_ns, reltol, abstol, vntol, chgtol, trtol, method).
    """

    cx_pf: float
    cycles: int
    gain: int = 128
    offset: int = 128
    ramp_us: float = START_RAMP_US
    events: tuple = ()
    initial: dict = field(default_factory=dict)
    settings: dict = field(default_factory=dict)

    def text(self, name):
        lines = [f"* {name}",
                 f".param cx={self.cx_pf:g} cycles={self.cycles} gain={self.gain} ofs={self.offset} ramp={self.ramp_us:g}"]
        kinds = [kind for kind, *_ in self.events]
        if len(set(kinds)) != len(kinds):
            raise RunError(f"the deck takes one event of each kind, not {', '.join(kinds)}")
        for kind, extra_pf, start_us, stop_us in self.events:
            if kind == "extra":
                lines.append(f".param extra={extra_pf:g} extra_on={start_us:g} extra_off={stop_us:g}")
            elif kind == "short":
                lines.append(f".param short_on={start_us:g} short_off={stop_us:g}")
            else:
                raise RunError(f"unknown electrode event {kind}")
        if self.initial and self.ramp_us > 0:
            raise RunError("start voltages need the supply held from t=0")
        lines += [f".ic v({node})={value:.4f}" for node, value in sorted(self.initial.items())]
        for setting, value in sorted(self.settings.items()):
            lines.append(f".options method={value}" if setting == "method" else f".param {setting}={value:g}")
        return "\n".join(lines) + "\n"


@dataclass
class Run:
    """What one whole-circuit run gives: codes a cycle, undecided bits, the waves and the cost."""

    name: str
    codes: list
    undecided: int
    waves: dict
    seconds: float
    count: int

    def timing(self, vdd, first=0):
        return cycles.split_cycles(self.waves, vdd, self.count, first)


def run(setup, name, case):
    """Run the whole-circuit deck for one case in its own folder."""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(DECK.read_text())
    (folder / "header.spice").write_text(f'.include "{setup.header}"\n')
    (folder / "cells.spice").write_text(f'.include "{setup.netlist}"\n.include "{ROOT}/spice/ragtimecap.spice"\n')
    (folder / "case.spice").write_text(case.text(name))
    output = ngspice(folder, setup.environment)
    seconds, points, iterations, accepted, rejected = measure.simulation_cost(output)
    sample_us = sample_times_us(case.cycles)
    simulated_us = sample_us[-1]
    log(f"{name}: {seconds:.0f} s of analysis, {seconds / simulated_us:.1f} s a 1 us cycle, {accepted / simulated_us:.0f} accepted "
        f"and {rejected / simulated_us:.0f} rejected time points a cycle, {iterations / points:.1f} Newton iterations a point")
    waves = cycles.read_waves((folder / "waves.txt").read_text(), WAVES)
    codes, undecided = cycles.sample_codes(waves, [t * 1e-6 for t in sample_us], setup.vdd)
    return Run(name, codes, undecided, waves, seconds, case.cycles)


def run_many(setup, cases):
    """Run named cases side by side, one ngspice thread each."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(cases)) as pool:
        futures = {pool.submit(run, setup, name, case): name for name, case in cases.items()}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            results[name] = future.result()
            log(f"{name} done")
    return results


def main_guard(function):
    """Run a bench's main; a failed run exits non-zero with its reason."""
    try:
        function()
    except (RunError, measure.MeasureError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

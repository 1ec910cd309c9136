#!/usr/bin/env python3
"""Two-point trim on transistors, then the trimmed transfer at five capacitances."""

import re

import cycles
import measure
import wholecircuit

CYCLES = 50
CHECK_PF = (0.0, 0.5, 1.0, 4.0, 4.5)
# CTC copies for the trim slopes: (name, electrode pF, GAIN, OFS)
SLOPE_COPIES = (("z_mid", 0, 128, 128), ("f_mid", 5, 128, 128), ("z_glow", 0, 120, 128), ("f_glow", 5, 120, 128),
                ("z_ghigh", 0, 136, 128), ("f_ghigh", 5, 136, 128), ("z_olow", 0, 128, 120), ("z_ohigh", 0, 128, 136))


def slope_deck(setup):
    """CTC copies sharing one bias, one clock cycle, input time of each."""
    vdd = setup.vdd
    lines = ["* ragtimecap trim slopes", f'.include "{setup.header}"', f'.include "{setup.netlist}"',
             f"VDD VDD 0 {vdd}", "IREF 0 IREF 20u", "RIREF IREF 0 1meg", "CIREF IREF 0 2p",
             "Xbias IREF VBP VBPC VDD 0 bias",
             f"VCLK CLKS 0 PULSE(0 {vdd} 0.1u 1n 1n 499n 1u)", "RCLK CLKS CLK 50",
             f"VHIGH HIGH 0 {vdd}", "VLOW LOW 0 0"]
    for name, cx, gain, offset in SLOPE_COPIES:
        gains = " ".join("HIGH" if (gain >> bit) & 1 else "LOW" for bit in range(8))
        offsets = " ".join("HIGH" if (offset >> bit) & 1 else "LOW" for bit in range(8))
        lines += [f"Xsource_{name} {gains} VBP VBPC N_{name} VDD 0 ctc_source",
                  f"Xbank_{name} {offsets} N_{name} VDD 0 ctc_capbank",
                  f"Xcomparator_{name} N_{name} CLK T_{name} VDD 0 ctc_comparator",
                  f"CPIN_{name} N_{name} 0 0.5p", f"CT_{name} T_{name} 0 20f"]
        if cx:
            lines += [f"RCX_{name} N_{name} E_{name} 200", f"CCX_{name} E_{name} 0 {cx}p"]
    lines += [".control", "tran 0.1n 0.6u"]
    lines += [f"meas tran tin_{name} trig v(clk) val={vdd / 2} rise=1 targ v(t_{name}) val={vdd / 2} fall=1"
              for name, *_ in SLOPE_COPIES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def slopes(setup):
    """Relative current step per GAIN code and input time per OFS code, about mid codes."""
    folder = setup.folder / "slopes"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(slope_deck(setup))
    done = wholecircuit.subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=setup.environment,
                                       stdout=wholecircuit.subprocess.PIPE, stderr=wholecircuit.subprocess.STDOUT, text=True)
    (folder / "ngspice.log").write_text(done.stdout)
    tin = {}
    for name, *_ in SLOPE_COPIES:
        match = re.search(rf"(?m)^tin_{name}\s*=\s*(\S+)", done.stdout)
        if done.returncode != 0 or not match:
            raise wholecircuit.RunError(f"the slope run has no input time for {name}; see {folder}/ngspice.log")
        tin[name] = float(match[1]) * 1e9
    span = {key: tin[f"f_{key}"] - tin[f"z_{key}"] for key in ("mid", "glow", "ghigh")}
    gain_per_code = (span["glow"] / span["ghigh"] - 1.0) / 16
    offset_ns_per_code = (tin["z_ohigh"] - tin["z_olow"]) / 16
    return gain_per_code, offset_ns_per_code


def input_ns(run, vdd, settle=10):
    """Mean input time of a run's averaged cycles, in ns."""
    kept = run.timing(vdd, settle)
    return cycles.mean_input_time(kept) * 1e9


def main():
    wholecircuit.typical_only("trim")
    setup = wholecircuit.Setup()
    wholecircuit.log("trim: slopes and the untrimmed 1 pF and 4 pF points")
    gain_per_code, offset_ns_per_code = slopes(setup)
    wholecircuit.log(f"gain step {gain_per_code * 100:.4f} % a code, offset step {offset_ns_per_code:.4f} ns a code")
    first = wholecircuit.run_many(setup, {f"mid_{cx:g}p": wholecircuit.Case(cx, CYCLES) for cx in (1.0, 4.0)})
    d1, d4 = measure.mean_code(first["mid_1p"].codes), measure.mean_code(first["mid_4p"].codes)
    tin1, tin4 = (input_ns(first[name], setup.vdd) for name in ("mid_1p", "mid_4p"))
    gain, offset = measure.trim_codes(d1, d4, tin1, tin4, gain_per_code, offset_ns_per_code)
    wholecircuit.log(f"mid codes give D(1 pF) {d1:.3f} and D(4 pF) {d4:.3f}; trim codes GAIN {gain} OFS {offset}")

    results = wholecircuit.run_many(setup, {f"trimmed_{cx:g}p": wholecircuit.Case(cx, CYCLES, gain, offset) for cx in CHECK_PF})
    means = {cx: measure.mean_code(results[f"trimmed_{cx:g}p"].codes) for cx in CHECK_PF}
    for cx in CHECK_PF:
        wholecircuit.log(f"trimmed {cx:g} pF: mean code {means[cx]:.3f}")

    full = measure.full_scale()
    print(f"gain_code = {gain}")
    print(f"offset_code = {offset}")
    print(f"track_pct = {measure.trimmed_track_pct(means):.4f}")
    print(f"offset_pct = {abs(measure.offset_pct(means[0.0])):.4f}")
    print(f"d1_error_pct = {(means[1.0] - measure.TARGET_A1) / full * 100:.4f}")
    print(f"d4_error_pct = {(means[4.0] - measure.TARGET_A4) / full * 100:.4f}")
    print(f"tin0_trimmed_ns = {input_ns(results['trimmed_0p'], setup.vdd):.3f}")


if __name__ == "__main__":
    wholecircuit.main_guard(main)

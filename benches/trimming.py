"""Trim slopes of the CTC from one short run of its copies, and the mean input time of a whole-circuit run."""

import re

import cycles
import measure
import wholecircuit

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
    output = wholecircuit.ngspice(folder, setup.environment)
    tin = {}
    for name, *_ in SLOPE_COPIES:
        match = re.search(rf"(?m)^tin_{name}\s*=\s*(\S+)", output)
        if not match:
            raise wholecircuit.RunError(f"the slope run has no input time for {name}; see {folder}/ngspice.log")
        tin[name] = measure.finite(match[1], f"tin_{name}") * 1e9
    return measure.trim_slopes(tin)


def input_ns(run, vdd, settle=10):
    """Mean input time of a run's cycles from settle on, in ns."""
    return cycles.mean_input_time(run.timing(vdd, settle)) * 1e9

"""Tests that copied devices stay identical to their originals."""

import re
from pathlib import Path

SPICE = Path(__file__).resolve().parent.parent / "spice"


def devices(path, name):
    """Device lines of one subcircuit, without comments or blank lines."""
    text = path.read_text()
    match = re.search(rf"(?ms)^\.subckt {name} (.*?)$(.*?)^\.ends {name}$", text)
    assert match, f"{path.name} has no subcircuit {name}"
    lines = [line.split("$")[0].strip() for line in match[2].splitlines()]
    return match[1].split(), [line for line in lines if line and not line.startswith("*")]


def geometry(lines):
    """Model and size of each device by instance name, without its nets."""
    sizes = {}
    for line in lines:
        words = line.split()
        params = tuple(word for word in words if "=" in word)
        model = [word for word in words[1:] if "=" not in word][-1]
        sizes[words[0]] = (model, params)
    return sizes


def test_ramp_stage_keeps_the_ring_stage_current_and_threshold():
    # The ramp stage differs from gsro_stage in three ways: its load is placed outside it, the run
    # switch is left out, and the output switch takes the inverted input, so that the sources are
    # off while the input is low. The devices that set the ramp current and the input threshold
    # must stay copies of the ring's.
    ring = geometry(devices(SPICE / "gsro.spice", "gsro_stage")[1])
    ramp = geometry(devices(SPICE / "gdb_ctrl.spice", "gdb_ctrl_ramp")[1])
    for name in ["XMPA", "XMNA", "XMNR", "XMPF", "XMPS", "XMPT", "XMPG"]:
        assert ramp[name] == ring[name], name


def test_ramp_loads_are_ring_stage_oxide():
    ring = geometry(devices(SPICE / "gsro.spice", "gsro_stage")[1])["XML"]
    top = devices(SPICE / "gdb_ctrl.spice", "gdb_ctrl")[1]
    loads = [line.split() for line in top if line.startswith("XLT")]
    assert len(loads) == 2
    for words in loads:
        # gate on VDD and channel on the ramp, as the ring's load
        assert words[1] == words[3] and words[2] == "VDD"
        assert words[5] == ring[0]
        assert [word for word in words if word.startswith("l=")] == [word for word in ring[1] if word.startswith("l=")]


def test_replica_tap_copies_the_ring_tap():
    ring = geometry(devices(SPICE / "gsro.spice", "gsro")[1])
    tap = geometry(devices(SPICE / "gdb_ctrl.spice", "gdb_ctrl_tap")[1])
    assert tap["XMP"] == ring["XMPT"]
    assert tap["XMN"] == ring["XMNT"]

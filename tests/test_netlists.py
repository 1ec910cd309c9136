"""Tests that copied subcircuits stay identical to their originals."""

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


def test_delay_stage_copies_the_ring_stage():
    ring = devices(SPICE / "gsro.spice", "gsro_stage")
    replica = devices(SPICE / "gdb_ctrl.spice", "gdb_ctrl_stage")
    assert ring[0] == replica[0]
    assert len(ring[1]) >= 9
    assert ring[1] == replica[1]

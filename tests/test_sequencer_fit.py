"""Tests of the sequencer bench's log reader."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sequencer_fit  # noqa: E402
from measure import MeasureError  # noqa: E402


def cycle_line(k, gate, quantization):
    fields = [k, gate, gate + 0.5, quantization] + [1] + [0.5] * 6 + [0] * 3 + [5.0] * 3 + [13.0, 2.0] + [4.0] * 3
    return "cycle " + " ".join(str(field) for field in fields)


LOG = "\n".join(["t_h_ns = 5.0", "cycle columns: k tg_ns trel_ns", cycle_line(1, 20.0, 7.0), cycle_line(2, 18.5, 6.0)])


def test_log_known_answer():
    t_h, cycles = sequencer_fit.read_log(LOG)
    assert t_h == 5.0
    assert sorted(cycles) == [1, 2]
    assert (cycles[2]["tg"], cycles[2]["trel"], cycles[2]["tqm"], cycles[1]["t0"]) == (18.5, 19.0, 6.0, 13.0)


@pytest.mark.parametrize("text", ["", LOG.replace("t_h_ns = 5.0", ""), LOG.replace(" 18.5 ", " x "),
                                  LOG + "\ncycle 3 1 2", "t_h_ns = 5.0\n"])
def test_garbled_log_fails(text):
    with pytest.raises(MeasureError):
        sequencer_fit.read_log(text)

"""Tests of the code-stream measurements."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

VDD = 1.8


# means and lines
def test_mean_skips_settling_codes():
    codes = [99] * 10 + [20, 22] * 20
    assert measure.mean_code(codes) == pytest.approx(21.0)


def test_short_stream_fails():
    with pytest.raises(measure.MeasureError):
        measure.mean_code([20] * 49)


def test_track_known_answer():
    # line 10 + 10 per pF, so the span from 0 to 5 pF is 50 codes; 4.5 pF sits 1 code high
    means = {0.5: 15.0, 1.0: 20.0, 4.0: 50.0, 4.5: 56.0}
    assert measure.track_pct(means) == pytest.approx(2.0)


@pytest.mark.parametrize("low, high, expected", [(14.0, 55.5, 2.0), (15.25, 54.0, 2.0), (16.0, 55.0, 2.0)])
def test_track_takes_the_worse_end_in_either_order(low, high, expected):
    means = {0.5: low, 1.0: 20.0, 4.0: 50.0, 4.5: high}
    assert measure.track_pct(means) == pytest.approx(expected)


def test_track_sign_does_not_hide_an_error():
    above = measure.track_pct({0.5: 16.0, 1.0: 20.0, 4.0: 50.0, 4.5: 55.0})
    below = measure.track_pct({0.5: 14.0, 1.0: 20.0, 4.0: 50.0, 4.5: 55.0})
    assert above == pytest.approx(below) == pytest.approx(2.0)


@pytest.mark.parametrize("means", [{0.5: 15.0, 1.0: 20.0, 4.0: 50.0}, {0.5: 15.0, 1.0: 20.0, 4.0: math.nan, 4.5: 55.0},
                                   {0.5: 15.0, 1.0: 50.0, 4.0: 20.0, 4.5: 55.0}])
def test_track_bad_input_fails(means):
    with pytest.raises(measure.MeasureError):
        measure.track_pct(means)


def test_offset_known_answer_and_sign():
    # line through 20 at 1 pF and 50 at 4 pF: 10 at 0 pF, full scale 50 codes
    assert measure.offset_pct(11.0, 20.0, 50.0) == pytest.approx(2.0)
    assert measure.offset_pct(9.0, 20.0, 50.0) == pytest.approx(-2.0)


def test_trimmed_track_against_fixed_line():
    means = {0.5: 15.0, 4.5: 54.0}
    assert measure.trimmed_track_pct(means, 20.0, 50.0) == pytest.approx(2.0)
    assert measure.trimmed_track_pct({0.5: 14.0, 4.5: 55.0}, 20.0, 50.0) == pytest.approx(2.0)


# settling
def test_settle_counts_cycles_before_the_band():
    codes = [0, 127, 90, 60, 40] + [30, 31] * 20
    assert measure.settle_cycles(codes) == 5


def test_settle_in_either_order_of_excursion():
    assert measure.settle_cycles([127, 0, 60] + [30] * 40) == 3
    assert measure.settle_cycles([0, 127, 60] + [30] * 40) == 3


def test_settle_late_excursion_counts():
    codes = [30] * 10 + [50] + [30] * 40
    assert measure.settle_cycles(codes) == 11


def test_unsettled_tail_fails():
    with pytest.raises(measure.MeasureError):
        measure.settle_cycles([30] * 20 + [20, 40] * 10)


def test_recovery_after_release():
    codes = [127] * 15 + [80, 50, 40] + [38, 39] * 20
    assert measure.recover_cycles(codes, 15) == 2


# trim arithmetic
def test_trim_codes_known_answer():
    # k = 0.2 code/ns; the span 30 codes is 150 ns, 1.5 times the wanted 100 ns, so the current must rise 50 %
    gain, offset = measure.trim_codes(10.0, 40.0, 100.0, 250.0, 0.01, 1.0, a1=10.0, a4=30.0)
    assert gain == 178
    # D(1 pF) is already on target, so the scaled input time must be made up by the bank
    assert offset == 128 + round((100.0 - 100.0 / 1.5) / (1.0 / 1.5))


def test_trim_codes_offset_sign():
    low = measure.trim_codes(10.0, 40.0, 100.0, 250.0, 0.01, 1.0, a1=12.0, a4=42.0)[1]
    high = measure.trim_codes(10.0, 40.0, 100.0, 250.0, 0.01, 1.0, a1=8.0, a4=38.0)[1]
    assert low > 128 > high


def test_trim_codes_clip_and_reject():
    assert measure.trim_codes(10.0, 40.0, 100.0, 250.0, 0.0015, 1.0, a1=10.0, a4=20.0)[0] == 255
    with pytest.raises(measure.MeasureError):
        measure.trim_codes(40.0, 10.0, 100.0, 250.0, 0.01, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.trim_codes(10.0, 40.0, 100.0, 250.0, -0.01, 1.0)


# simulation cost from the ngspice log
COST_LOG = """No. of Data Rows : 21600
Total analysis time (seconds) = 502.25

Transient iterations = 412345

Transient timepoints = 61234
Accepted timepoints = 51358
Rejected timepoints = 9876
"""


def test_cost_known_answer():
    assert measure.simulation_cost(COST_LOG) == (pytest.approx(502.25), 61234, 412345, 51358, 9876)


@pytest.mark.parametrize("text", ["", COST_LOG.replace("Transient timepoints", "Transient points"),
                                  COST_LOG.replace("502.25", "x"), COST_LOG.replace("412345", "12"),
                                  COST_LOG.replace("Rejected timepoints = 9876", ""),
                                  COST_LOG.replace("Accepted timepoints = 51358", "Accepted timepoints = 61234")])
def test_cost_missing_or_garbled_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.simulation_cost(text)


# trim slopes from the CTC copies
def slope_times(gain_step=0.0015, offset_ns=0.3):
    # span 300 ns at mid codes, scaled as one over the current; 60 ns at 0 pF
    span = lambda code: 300.0 / (1 + (code - 128) * gain_step)
    return {"z_mid": 60.0, "f_mid": 60.0 + span(128), "z_glow": 60.0, "f_glow": 60.0 + span(120),
            "z_ghigh": 60.0, "f_ghigh": 60.0 + span(136), "z_olow": 60.0 - 8 * offset_ns, "z_ohigh": 60.0 + 8 * offset_ns}


def test_trim_slopes_known_answer():
    gain, offset = measure.trim_slopes(slope_times())
    # the spans at 120 and 136 differ by a ratio of 1.012 / 0.988, which reads 0.0015 / 0.988 a code
    assert gain == pytest.approx(0.0015 / (1 - 8 * 0.0015), rel=1e-9)
    assert offset == pytest.approx(0.3)


def test_trim_slopes_swapped_copies_fail():
    times = slope_times()
    times["f_glow"], times["f_ghigh"] = times["f_ghigh"], times["f_glow"]
    with pytest.raises(measure.MeasureError):
        measure.trim_slopes(times)
    times = slope_times()
    times["z_olow"], times["z_ohigh"] = times["z_ohigh"], times["z_olow"]
    with pytest.raises(measure.MeasureError):
        measure.trim_slopes(times)


@pytest.mark.parametrize("change", [{"z_mid": None}, {"f_glow": "x"}, {"f_mid": 10.0}])
def test_trim_slopes_missing_or_garbled_fails(change):
    times = slope_times()
    for key, value in change.items():
        if value is None:
            del times[key]
        else:
            times[key] = value
    with pytest.raises(measure.MeasureError):
        measure.trim_slopes(times)

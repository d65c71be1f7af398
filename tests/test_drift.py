# ============================================================================
# test_drift.py   Band pick, held VCTRL and margins of bench drift
# ============================================================================

import math

import numpy as np
import pytest

import drift
from drift import Case, Hold
from measure import MeasureError
from runner import BenchError

TARGET = 2.8e9
WINDOW = (0.8, 2.4)


def sine(hz, stop=6e-9, steps_per_cycle=60, amplitude=0.35):
    time = np.arange(0, stop, 1 / (hz * steps_per_cycle))
    return time, amplitude * np.sin(2 * np.pi * hz * time + 0.4)


def band_curve(f_mid, vmid=1.6, slope=0.15, bend=-0.03):
    """A held band: frequency against VCTRL, bent like the ring's fine tuning."""
    return lambda vctrl: f_mid * (1 + slope * (vctrl - vmid) + bend * (vctrl - vmid) ** 2)


def case(headroom_end_hz, vctrl, ratio=28):
    held = Hold(vctrl=vctrl, middle_hz=2.7e9, end="top", end_hz=headroom_end_hz, other_hz=None,
                extrapolated=False, runs=3)
    return Case(ratio, "cold", "hot", 6, {8: 70}, {6: 2.8e9}, WINDOW, held)


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

def test_window_count_is_whole_feedback_periods():
    assert drift.window_count(2.75e9, TARGET) == 62
    assert drift.window_count(TARGET, TARGET) == 64
    assert drift.window_count(2.9e9, TARGET) == 66


@pytest.mark.parametrize("ring_hz", [math.nan, 0.0, -2.8e9, math.inf])
def test_window_count_refuses_a_ring_without_frequency(ring_hz):
    with pytest.raises(MeasureError):
        drift.window_count(ring_hz, TARGET)


def test_pick_band_of_geometric_bands():
    bands = {band: 2.0e9 * 1.05 ** band for band in range(16)}
    band, counts = drift.pick_band(lambda one: drift.window_count(bands[one], TARGET))
    assert counts == {8: 67, 4: 55, 6: 61, 7: 64}
    assert band == 7


def test_pick_band_keeps_the_lower_band_on_a_tie():
    counts = {8: 70, 4: 58, 6: 62, 7: 66}
    assert drift.pick_band(counts.__getitem__) == (6, counts)


def test_pick_band_takes_the_upper_band_only_when_nearer():
    counts = {8: 70, 4: 58, 6: 63, 7: 66}
    assert drift.pick_band(counts.__getitem__)[0] == 6
    counts = {8: 70, 4: 58, 6: 61, 7: 66}
    assert drift.pick_band(counts.__getitem__)[0] == 7


def test_pick_band_counts_band_zero_when_no_bit_is_kept():
    counts = {8: 90, 4: 80, 2: 72, 1: 67, 0: 62}
    band, asked = drift.pick_band(counts.__getitem__)
    assert asked == counts
    assert band == 0
    counts[0] = 60
    assert drift.pick_band(counts.__getitem__)[0] == 1


def test_pick_band_ends_on_band_fifteen_when_every_bit_is_kept():
    counts = {8: 40, 12: 50, 14: 55, 15: 60}
    assert drift.pick_band(counts.__getitem__) == (15, counts)


@pytest.mark.parametrize("count", [None, -1, 63.5, "63"])
def test_pick_band_refuses_a_garbled_count(count):
    with pytest.raises(MeasureError):
        drift.pick_band(lambda band: count)


# ----------------------------------------------------------------------------
# Ring frequency
# ----------------------------------------------------------------------------

def test_ring_frequency_of_a_known_sine():
    hz, steps = drift.ring_frequency(*sine(2.8e9))
    assert hz == pytest.approx(2.8e9, rel=1e-4)
    assert steps == pytest.approx(60, rel=1e-6)


def test_ring_frequency_reports_coarse_steps():
    _, steps = drift.ring_frequency(*sine(2.8e9, steps_per_cycle=30))
    assert steps == pytest.approx(30, rel=1e-6)


def test_ring_frequency_asks_for_a_longer_run():
    assert drift.ring_frequency(*sine(2.8e9, stop=3e-9)) == (None, None)


def test_ring_frequency_refuses_a_ring_that_does_not_swing():
    with pytest.raises(MeasureError):
        drift.ring_frequency(*sine(2.8e9, amplitude=0.02))


def test_temperature_of_every_analysis_is_checked():
    line = "Doing analysis at TEMP = {} and TNOM = 27.000000\n"
    drift.check_temperature(line.format("125.000000") * 2, 125.0)
    with pytest.raises(BenchError):
        drift.check_temperature(line.format("125.000000") + line.format("27.000000"), 125.0)
    with pytest.raises(BenchError):
        drift.check_temperature("No. of Data Rows : 1\n", -40.0)
    with pytest.raises(MeasureError):
        drift.check_temperature(line.format("hot"), 125.0)


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def test_window_margins():
    assert drift.window_margins(1.2, WINDOW) == pytest.approx((0.4, 1.2))
    assert drift.window_margins(2.5, WINDOW) == pytest.approx((1.7, -0.1))
    with pytest.raises(MeasureError):
        drift.window_margins(math.nan, WINDOW)


def test_headroom_at_each_end():
    assert drift.headroom_pct("top", 3.0e9, TARGET) == pytest.approx(100 / 14)
    assert drift.headroom_pct("bottom", 2.6e9, TARGET) == pytest.approx(100 / 14)
    assert drift.headroom_pct("top", 2.7e9, TARGET) == pytest.approx(-100 / 28)
    assert drift.headroom_pct("bottom", 2.9e9, TARGET) == pytest.approx(-100 / 28)


@pytest.mark.parametrize("end, end_hz", [("middle", 3.0e9), ("top", math.nan), ("bottom", 0.0)])
def test_headroom_refuses_garbled_input(end, end_hz):
    with pytest.raises(MeasureError):
        drift.headroom_pct(end, end_hz, TARGET)


# ----------------------------------------------------------------------------
# Held VCTRL
# ----------------------------------------------------------------------------

def test_solve_vctrl_above_vmid():
    curve = band_curve(2.7e9)
    held = drift.solve_vctrl(curve, TARGET, 1.6, WINDOW)
    assert curve(held.vctrl) == pytest.approx(TARGET, rel=drift.TOLERANCE)
    assert held.vctrl == pytest.approx(1.6 + (0.15 - math.sqrt(0.15 ** 2 - 0.12 / 27)) / 0.06, abs=4e-3)
    assert (held.end, held.extrapolated) == ("top", False)
    assert held.end_hz == pytest.approx(curve(2.4))
    assert held.runs <= 4


def test_solve_vctrl_below_vmid():
    curve = band_curve(2.95e9)
    held = drift.solve_vctrl(curve, TARGET, 1.6, WINDOW)
    assert curve(held.vctrl) == pytest.approx(TARGET, rel=drift.TOLERANCE)
    assert held.end == "bottom"
    assert drift.headroom_pct(held.end, held.end_hz, TARGET) == pytest.approx(100 * (1 - curve(0.8) / TARGET))


def test_solve_vctrl_reads_the_nearer_end():
    curve = band_curve(2.78e9, vmid=1.2)
    held = drift.solve_vctrl(curve, TARGET, 1.2, WINDOW)
    assert 1.2 < held.vctrl < 1.6
    assert held.end == "bottom"
    assert held.end_hz == pytest.approx(curve(0.8))
    assert held.other_hz == pytest.approx(curve(2.4))


def test_solve_vctrl_beyond_the_window():
    curve = band_curve(2.4e9)
    held = drift.solve_vctrl(curve, TARGET, 1.6, WINDOW)
    assert held.extrapolated
    assert held.vctrl > WINDOW[1]
    assert drift.window_margins(held.vctrl, WINDOW)[1] < 0
    assert drift.headroom_pct(held.end, held.end_hz, TARGET) == pytest.approx(100 * (curve(2.4) / TARGET - 1))
    assert held.runs == 2


def test_solve_vctrl_refuses_a_band_that_does_not_tune():
    with pytest.raises(MeasureError):
        drift.solve_vctrl(lambda vctrl: 2.7e9 - 1e8 * vctrl, TARGET, 1.6, WINDOW)


def test_solve_vctrl_refuses_a_run_without_frequency():
    with pytest.raises(MeasureError):
        drift.solve_vctrl(lambda vctrl: math.nan, TARGET, 1.6, WINDOW)


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------

def test_worst_picks_the_least_headroom_in_both_orders():
    small, large = case(2.9e9, 2.1), case(3.1e9, 1.7)
    for cases in ([small, large], [large, small]):
        least, vctrl_min, vctrl_max = drift.worst(cases)
        assert least is small
        assert least.headroom == pytest.approx(100 / 28)
        assert (vctrl_min, vctrl_max) == (1.7, 2.1)


def test_worst_of_a_case_past_the_window_is_negative():
    assert drift.worst([case(2.7e9, 2.6), case(3.0e9, 1.8)])[0].headroom == pytest.approx(-100 / 28)


def test_worst_refuses_no_cases_and_a_garbled_case():
    with pytest.raises(MeasureError):
        drift.worst([])
    with pytest.raises(MeasureError):
        drift.worst([case(3.0e9, math.nan)])


def test_case_line_and_figures():
    held = Hold(vctrl=2.0, middle_hz=2.7e9, end="top", end_hz=2.9e9, other_hz=None, extrapolated=False, runs=3)
    one = Case(28, "cold", "hot", 6, {8: 71, 4: 59, 6: 64, 7: 66}, {6: 2.8e9, 7: 2.94e9}, WINDOW, held)
    line = one.line()
    for field in ("band=6", "residue_pct=0.000", "step_pct=5.000", "drift_pct=-3.571", "to_low_v=1.2000",
                  "to_high_v=0.4000", "fine_pct=7.407", "headroom_pct=3.571"):
        assert f" {field} " in line
    assert one.figures()["n28_cold_hot_headroom_pct"] == pytest.approx(100 / 28)

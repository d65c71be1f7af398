# ============================================================================
# test_detector.py   Known answers for the static phase error and spurs
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import detector  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from runner import BenchError  # noqa: E402

PERIOD = 20e-9


def uneven_time(stop, seed=3):
    steps = np.random.default_rng(seed).uniform(2e-12, 20e-12, int(stop / 5e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


# ----------------------------------------------------------------------------
# Spur from a ripple
# ----------------------------------------------------------------------------

def test_fourier_amplitude_of_known_harmonics_on_an_uneven_grid():
    time = uneven_time(70e-9)
    value = 1e-3 + 2e-6 * np.sin(2 * np.pi * 50e6 * time + 0.3) + 0.5e-6 * np.cos(2 * np.pi * 100e6 * time)
    assert measure.fourier_amplitude(time, value, 40e-9, PERIOD, 1) == pytest.approx(2e-6, rel=1e-3)
    assert measure.fourier_amplitude(time, value, 40e-9, PERIOD, 2) == pytest.approx(0.5e-6, rel=1e-3)


def test_fourier_amplitude_removes_the_drift_across_the_window():
    time = uneven_time(70e-9)
    value = 2e-6 * np.sin(2 * np.pi * 50e6 * time) + 1e-6 * time / 20e-9
    assert measure.fourier_amplitude(time, value, 30e-9, PERIOD, 1) == pytest.approx(2e-6, rel=1e-3)
    assert measure.fourier_amplitude(time, value, 30e-9, PERIOD, 2) == pytest.approx(0, abs=1e-9)


def test_fm_spur_of_a_known_deviation():
    # 1 MHz of deviation at 50 MHz: 20 log10(0.01) = -40 dBc; at 100 MHz, -46.02 dBc
    assert measure.fm_spur(1e6, 50e6) == pytest.approx(-40.0, abs=1e-6)
    assert measure.fm_spur(1e6, 100e6) == pytest.approx(-46.0206, abs=1e-3)


def test_spurs_from_a_synthetic_tail_ripple():
    # 3 uA at 50 MHz and 1 uA at 100 MHz through 5 GHz/A: 15 and 5 kHz of deviation
    time = uneven_time(60e-9)
    tail = 3e-3 + 3e-6 * np.sin(2 * np.pi * 50e6 * time) + 1e-6 * np.sin(2 * np.pi * 100e6 * time + 1)
    table = ripple_table(time, tail)
    figures = detector.last_cycle_figures(table, 1.2, 22.5e-9, 5e9)
    assert figures["spur_half_dbc"] == pytest.approx(20 * math.log10(15e3 / 100e6), abs=0.05)
    assert figures["spur_ref_dbc"] == pytest.approx(20 * math.log10(5e3 / 200e6), abs=0.05)


@pytest.mark.parametrize("value", [np.array([1.0, np.nan, 2.0]), np.array([1.0, 2.0])])
def test_fourier_amplitude_refuses_a_garbled_record(value):
    time = np.array([0.0, 1e-9, 2e-9])
    with pytest.raises(MeasureError):
        measure.fourier_amplitude(time, value, 0.0, 1.5e-9, 1)


def test_fourier_amplitude_refuses_a_window_past_the_record():
    time = uneven_time(30e-9)
    with pytest.raises(MeasureError):
        measure.fourier_amplitude(time, np.zeros_like(time), 15e-9, PERIOD, 1)


@pytest.mark.parametrize("deviation", [0.0, -1e3, float("nan")])
def test_fm_spur_refuses_no_deviation(deviation):
    with pytest.raises(MeasureError):
        measure.fm_spur(deviation, 50e6)


# ----------------------------------------------------------------------------
# Zero of the net charge
# ----------------------------------------------------------------------------

def test_search_finds_a_negative_zero_of_a_bent_curve():
    asked = []

    def charge(offset):
        asked.append(offset)
        return 2.0 * (offset + 17e-12) + 1e11 * (offset + 17e-12) ** 2

    root, value, points = measure.bracket_zero(charge, 0.0, 10e-12, 12, 0.05e-12, 1e-15)
    assert root == pytest.approx(-17e-12, abs=0.05e-12)
    assert asked[:3] == [0.0, -10e-12, -20e-12]
    assert [x for x, _ in points] == asked


def test_search_steps_up_for_a_positive_zero():
    root, _, points = measure.bracket_zero(lambda offset: offset - 8e-12, 0.0, 10e-12, 12, 0.05e-12, 1e-15)
    assert points[1][0] == 10e-12
    assert root == pytest.approx(8e-12, abs=0.05e-12)


def test_search_crosses_a_flat_stretch_within_its_steps():
    # the measured curve of one mismatch sample: steep above -8 ps, flat below
    def charge(offset):
        ps = offset * 1e12
        return 1e-6 * (5.6 * (ps + 8) if ps > -8 else 0.6 * (ps + 8))

    root, value, points = measure.bracket_zero(charge, 0.0, 10e-12, 9, 0.2e-12, 0.05e-6)
    assert root == pytest.approx(-8e-12, abs=0.2e-12)


def test_search_crosses_a_local_fall_below_its_zero():
    # as a second mismatch sample: -11.8 uV at -10 ps, -26.1 at -7.5, +2.3 at -6.4
    def charge(offset):
        return 1e-6 * np.interp(offset * 1e12, [-20, -10, -7.5, -6.8, -6.4, -6, -5, 0],
                                [-60, -11.8, -26.1, -8.6, 2.3, 8.3, 11.4, 34.8])

    root, value, points = measure.bracket_zero(charge, 0.0, 10e-12, 9, 0.5e-12, 0.2e-6)
    assert root == pytest.approx(-6.5e-12, abs=0.5e-12)
    assert len(points) <= 9


def test_search_stops_at_a_small_value():
    root, value, points = measure.bracket_zero(lambda offset: offset * 1e12 * 1e-6 + 1e-6, 0.0, 10e-12, 10, 0.01e-12, 0.05e-6)
    assert root == pytest.approx(-1e-12, abs=0.05e-12)
    assert abs(value) <= 0.05e-6
    assert len(points) == 9


def test_search_refuses_a_falling_or_flat_charge():
    with pytest.raises(MeasureError):
        measure.bracket_zero(lambda offset: -offset - 5e-12, 0.0, 10e-12, 6, 0.1e-12, 1e-15)
    with pytest.raises(MeasureError):
        measure.bracket_zero(lambda offset: 1.0, 0.0, 10e-12, 6, 0.1e-12, 1e-15)


def test_search_stops_at_its_count_of_steps():
    with pytest.raises(MeasureError):
        measure.bracket_zero(lambda offset: math.atan(offset / 1e-12 - 30), 0.0, 10e-12, 3, 0.1e-12, 1e-9)


def test_search_refuses_a_missing_value():
    with pytest.raises(MeasureError):
        measure.bracket_zero(lambda offset: float("nan"), 0.0, 10e-12, 6, 0.1e-12, 1e-15)


# ----------------------------------------------------------------------------
# Halves and the last cycle
# ----------------------------------------------------------------------------

def test_worst_half_in_both_orders():
    assert measure.worst_half(-3.0, 2.0) == -3.0
    assert measure.worst_half(2.0, -3.0) == -3.0
    assert measure.worst_half(1.0, 4.0) == 4.0
    assert measure.worst_half(4.0, 1.0) == 4.0


def test_worst_half_refuses_a_missing_half():
    with pytest.raises(MeasureError):
        measure.worst_half(1.0, float("nan"))


def ripple_table(time, tail, fb_late=(12e-12, 12e-12), vctrl=None):
    """A detector table with REF edges at 5 ns and every 10 ns, FB late by the given offsets in turn."""
    edges = 5e-9 + 10e-9 * np.arange(10)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    for number, edge in enumerate(edges):
        late = fb_late[number % 2]
        ref += 1.2 * ((time >= edge) & (time < edge + 5e-9))
        fb += 1.2 * ((time >= edge + late) & (time < edge + late + 5e-9))
    table = {"time": time, "v(ref)": ref, "v(fb)": fb, "v(up)": ref * 0, "v(dn)": ref * 0,
             "v(vctrl)": np.full_like(time, 1.2) if vctrl is None else vctrl, "v(vz)": np.full_like(time, 1.2)}
    for name in detector.TAILS:
        table[name] = tail / 3
    return table


def test_last_cycle_phase_error_sign_and_halves():
    time = np.linspace(0, 60e-9, 60001)
    # VCTRL rises 30 uV in the first half and falls 10 uV in the second
    vctrl = 1.2 + np.interp(time, [0, 22.5e-9, 32.5e-9, 42.5e-9, 60e-9], [0, 0, 30e-6, 20e-6, 20e-6])
    tail = 3e-3 + 1e-6 * np.sin(2 * np.pi * 50e6 * time)
    figures = detector.last_cycle_figures(ripple_table(time, tail, (20e-12, 10e-12), vctrl), 1.2, 22.5e-9, 5e9)
    assert figures["phase_error_signed_ps"] == pytest.approx(15, abs=1.5)
    assert figures["edge_skew_ps"] == pytest.approx(-10, abs=1.5)
    assert figures["half_first_uv"] == pytest.approx(30, abs=0.1)
    assert figures["half_second_uv"] == pytest.approx(-10, abs=0.1)
    assert figures["half_worst_uv"] == pytest.approx(30, abs=0.1)
    assert figures["residual_uv"] == pytest.approx(20, abs=0.1)

    early = detector.last_cycle_figures(ripple_table(time, tail, (-20e-12, -20e-12)), 1.2, 22.5e-9, 5e9)
    assert early["phase_error_signed_ps"] == pytest.approx(-20, abs=1.5)


def test_last_cycle_refuses_a_cycle_without_its_two_edges():
    time = np.linspace(0, 60e-9, 6001)
    table = ripple_table(time, np.full_like(time, 3e-3))
    with pytest.raises(MeasureError):
        detector.last_cycle_figures(table, 1.2, 45e-9, 5e9)


def test_last_cycle_refuses_a_table_without_a_tail():
    time = np.linspace(0, 60e-9, 6001)
    table = ripple_table(time, np.full_like(time, 3e-3))
    del table["i(vtail2)"]
    with pytest.raises(MeasureError):
        detector.last_cycle_figures(table, 1.2, 22.5e-9, 5e9)


def test_hold_is_one_and_a_half_tails_of_the_largest_run():
    assert detector.hold_current([1.2e-3, 2.4e-3]) == pytest.approx(1.2e-3)
    assert detector.hold_current([2.4e-3, 1.2e-3]) == pytest.approx(1.2e-3)


@pytest.mark.parametrize("tails", [[], [1e-3, float("nan")], [1e-3, -1e-3], [0.0]])
def test_hold_refuses_tails_that_are_not_currents(tails):
    with pytest.raises(MeasureError):
        detector.hold_current(tails)


def test_held_margin_of_a_switched_ring():
    time = np.linspace(0, 40e-9, 401)
    table = {"time": time, "v(ringp)": np.full_like(time, 2.6), "v(ringn)": 2.98 - 0.05 * time / 40e-9}
    assert detector.held_margin(table) == pytest.approx(0.33, abs=1e-9)


def test_held_margin_refuses_a_ring_that_started():
    time = np.linspace(0, 40e-9, 4001)
    swing = 0.3 * np.sin(2 * np.pi * 2.8e9 * time) * (time > 30e-9)
    table = {"time": time, "v(ringp)": 2.8 + swing, "v(ringn)": 2.8 - swing + 0.35}
    with pytest.raises(MeasureError):
        detector.held_margin(table)
    del table["v(ringn)"]
    with pytest.raises(MeasureError):
        detector.held_margin(table)


# ----------------------------------------------------------------------------
# Ring point
# ----------------------------------------------------------------------------

BANDS = {band: 1.9e9 * 1.05 ** band for band in range(16)}


def counted(table):
    asked = []

    def frequency(band):
        asked.append(band)
        return table[band]
    return frequency, asked


@pytest.mark.parametrize("first", [0, 4, 7, 8, 12, 15])
def test_nearest_band_from_any_start(first):
    # 2.8 GHz lies between band 7 (2.673 GHz) and band 8 (2.807 GHz), nearer 8
    frequency, asked = counted(BANDS)
    band, found = measure.nearest_band_from(frequency, 2.8e9, first)
    assert band == 8
    assert len(asked) == len(set(asked)) == len(found)
    assert set(found) >= {7, 8}


def test_nearest_band_from_the_right_start_asks_two_bands():
    frequency, asked = counted(BANDS)
    assert measure.nearest_band_from(frequency, 2.70e9, 7)[0] == 7
    assert sorted(asked) == [7, 8]
    frequency, asked = counted(BANDS)
    assert measure.nearest_band_from(frequency, 2.79e9, 8)[0] == 8
    assert sorted(asked) == [7, 8]


def test_nearest_band_from_takes_the_lower_band_of_a_tie():
    table = {band: 2.0e9 + 0.1e9 * band for band in range(16)}
    for first in (3, 4):
        assert measure.nearest_band_from(counted(table)[0], 2.35e9, first)[0] == 3


def test_nearest_band_from_stops_at_the_ends_of_the_bank():
    assert measure.nearest_band_from(counted(BANDS)[0], 9e9, 13)[0] == 15
    assert measure.nearest_band_from(counted(BANDS)[0], 1e9, 2)[0] == 0


@pytest.mark.parametrize("table, first", [
    ({band: 3e9 - 0.05e9 * band for band in range(16)}, 6),
    ({band: float("nan") for band in range(16)}, 6),
    (BANDS, 16),
])
def test_nearest_band_from_refuses_a_falling_or_missing_band(table, first):
    with pytest.raises(MeasureError):
        measure.nearest_band_from(counted(table)[0], 2.8e9, first)


def test_second_vctrl_towards_the_target():
    # 84 MHz below the target at 0.15 x 2.8 GHz per volt: 0.2 V up
    assert detector.second_vctrl(1.6, 2.716e9, 2.8e9, 3.3) == pytest.approx(1.8)
    assert detector.second_vctrl(1.6, 2.884e9, 2.8e9, 3.3) == pytest.approx(1.4)
    assert detector.second_vctrl(1.6, 2.79e9, 2.8e9, 3.3) == pytest.approx(1.7)
    assert detector.second_vctrl(1.6, 2.81e9, 2.8e9, 3.3) == pytest.approx(1.5)
    assert detector.second_vctrl(2.3, 2.2e9, 2.8e9, 3.3) == pytest.approx(2.4)


def ring(vctrl):
    """A ring of 400 MHz/V and 8 GHz/mA about 2.7 GHz at 1.6 V."""
    return vctrl, 2.7e9 + 400e6 * (vctrl - 1.6), 1e-3 + 0.05e-3 * (vctrl - 1.6)


def test_lock_point_of_a_known_ring_in_both_orders():
    for first, second in ((1.6, 1.8), (1.8, 1.6), (1.6, 1.5)):
        vlock, kvco, dfdi = detector.lock_point(ring(first), ring(second), 2.8e9)
        assert vlock == pytest.approx(1.85)
        assert kvco == pytest.approx(400e6)
        assert dfdi == pytest.approx(8e12)


@pytest.mark.parametrize("first, second", [
    ((1.6, 2.7e9, 1e-3), (1.8, 2.6e9, 1.01e-3)),
    ((1.6, 2.7e9, 1e-3), (1.8, 2.8e9, 0.99e-3)),
    ((1.6, 2.7e9, 1e-3), (1.6, 2.8e9, 1.01e-3)),
    ((1.6, 2.7e9, 1e-3), (1.8, float("nan"), 1.01e-3)),
])
def test_lock_point_refuses_a_ring_that_does_not_tune(first, second):
    with pytest.raises(MeasureError):
        detector.lock_point(first, second, 2.8e9)


def test_ring_point_line_of_a_known_reply():
    reply = "RING band=6 vctrl=1.5949 f_ghz=2.76608 tail_ma=1.09574\n"
    assert detector.read_ring_point(reply, 6) == pytest.approx((2.76608e9, 1.09574e-3))


@pytest.mark.parametrize("reply", [
    "RING band=6 vctrl=1.5 f_ghz=nan tail_ma=1.1\n",
    "RING band=6 vctrl=1.5 f_ghz= tail_ma=1.1\n",
    "RING band=7 vctrl=1.5 f_ghz=2.8 tail_ma=1.1\n",
    "RING band=6 vctrl=1.5 f_ghz=2.8 tail_ma=-1.1\n",
    "",
])
def test_ring_point_line_refuses_a_garbled_reply(reply):
    with pytest.raises(MeasureError):
        detector.read_ring_point(reply, 6)


# ----------------------------------------------------------------------------
# Sweep and the search's start
# ----------------------------------------------------------------------------

def test_charge_of_a_known_change():
    # 5 uV on 40 pF: 0.2 fC from one comparison, 0.1 fC each from two; on 36 pF, 0.18 fC
    assert detector.charge_fc(5e-6, 40e-12) == pytest.approx(0.2)
    assert detector.charge_fc(5e-6, 40e-12, 2) == pytest.approx(0.1)
    assert detector.charge_fc(-5e-6, 40e-12) == pytest.approx(-0.2)
    assert detector.charge_fc(5e-6, 36e-12) == pytest.approx(0.18)


@pytest.mark.parametrize("capacitance", [0.0, -40e-12, float("nan"), float("inf")])
def test_charge_refuses_a_capacitance_that_is_not_one(capacitance):
    with pytest.raises(MeasureError):
        detector.charge_fc(5e-6, capacitance)


def test_filter_c1_of_a_known_reply():
    assert detector.read_filter_c1("FILTER c1_pf = 3.61422e+01\n") == pytest.approx(36.1422e-12)
    assert detector.read_filter_c1("FILTER c1_pf = 44.0\n") == pytest.approx(44e-12)


@pytest.mark.parametrize("reply", ["", "FILTER c1_pf = \n", "FILTER c1_pf = nan\n", "FILTER c1_pf = 4.0e-11\n",
                                   "FILTER c1_pf = 400\n", "FILTER c1_pf = -40\n", "c1_pf = 40\n"])
def test_filter_c1_refuses_a_missing_or_garbled_reply(reply):
    with pytest.raises(MeasureError):
        detector.read_filter_c1(reply)


def test_sweep_zero_of_a_known_line():
    points = [(ps * 1e-12, 6e-6 * (ps + 1.3)) for ps in range(-60, 61, 5)]
    assert detector.sweep_zero(points) == pytest.approx(-1.3e-12)


def test_sweep_zero_takes_the_upward_crossing_nearest_zero():
    values = {-15: -3.0, -10: 1.0, -5: -1.0, 0: 2.0, 5: 5.0}
    points = [(ps * 1e-12, value * 1e-6) for ps, value in values.items()]
    assert detector.sweep_zero(points) == pytest.approx(-5e-12 + 5e-12 / 3)


@pytest.mark.parametrize("points", [
    [(ps * 1e-12, -6e-6 * ps) for ps in range(-60, 61, 5)],
    [(ps * 1e-12, 1e-6) for ps in range(-60, 61, 5)],
    [(0.0, -1e-6), (0.0, 1e-6)],
    [(-5e-12, -1e-6), (0.0, float("nan"))],
])
def test_sweep_zero_refuses_a_sweep_without_its_zero(points):
    with pytest.raises(MeasureError):
        detector.sweep_zero(points)


class Periods(detector.DetectorRun):
    """The session's period bookkeeping with a detector of 3 uV/ps a comparison from -2 ps."""

    def __init__(self):
        self.period, self.offset, self.ran, self.vctrl = 0, 0.0, [], {0: 0.0}

    def run_to(self, period, offset):
        assert period == self.period + 1
        self.ran.append((period, round(offset * 1e12, 3)))
        self.vctrl[period] = self.vctrl[self.period] + 3e6 * (offset + 2e-12)
        self.period, self.offset = period, offset

    def change(self, first, last):
        return self.vctrl[last] - self.vctrl[first]


def test_read_change_warms_then_reads_one_period_a_step():
    run = Periods()
    assert run.read_change(-60e-12, 1) == pytest.approx(-174e-6)
    assert run.read_change(-55e-12, 1) == pytest.approx(-159e-6)
    assert run.ran == [(1, -60), (2, -60), (3, -60), (4, -60), (5, -55)]


def test_cycle_change_reads_both_halves_and_settles_after_a_large_move():
    run = Periods()
    run.read_change(60e-12, 1)
    assert run.cycle_change(-1e-12) == pytest.approx(6e-6)
    assert run.ran == [(1, 60), (2, 60), (3, 60), (4, 60), (5, -1), (6, -1), (7, -1), (8, -1)]


def test_cycle_change_of_a_sample_after_one_period():
    run = Periods()
    assert run.cycle_change(0.0, warm=3) == pytest.approx(12e-6)
    assert run.ran == [(1, 0), (2, 0), (3, 0)]


def test_sweep_and_search_of_a_known_detector():
    run = Periods()
    swept = detector.sweep(run)
    assert len(swept) == 25 and swept[0][0] == pytest.approx(-60e-12) and swept[-1][0] == pytest.approx(60e-12)
    assert detector.charge_fc(swept[0][1], 40e-12) == pytest.approx(-6.96)
    assert run.period == 28
    start = detector.sweep_zero(swept)
    assert start == pytest.approx(-2e-12)
    offset, points = detector.locked_offset(run, start)
    assert offset == pytest.approx(-2e-12, abs=0.5e-12)
    assert len(points) <= 3


@pytest.mark.parametrize("seed, sample", [("", False), ("  ", False), ("3", True)])
def test_sample_run_from_the_seed(monkeypatch, seed, sample):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert detector.sample_run() is sample


@pytest.mark.parametrize("seed", [None, "three", "-1"])
def test_sample_run_refuses_a_missing_or_garbled_seed(monkeypatch, seed):
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    with pytest.raises(BenchError):
        detector.sample_run()


# Bands 2.5 % apart near 2.8 GHz, as at tt, so a band 1.5 % off can have a nearer neighbour
FINE = {band: 2.8e9 * 1.025 ** (band - 6) for band in range(16)}


@pytest.mark.parametrize("first", [5, 6])
def test_nearest_band_from_asks_the_neighbour_of_a_close_first_band(first):
    # band 5 1.5 % below 2.8 GHz, band 6 1.0 % above: 6 from either start
    table = {**FINE, 5: 2.8e9 * 0.985, 6: 2.8e9 * 1.010}
    frequency, asked = counted(table)
    assert measure.nearest_band_from(frequency, 2.8e9, first)[0] == 6
    assert sorted(asked) == [5, 6]


@pytest.mark.parametrize("first", [5, 6])
def test_nearest_band_from_keeps_the_lower_band_when_it_is_nearer(first):
    # band 5 1.0 % below 2.8 GHz, band 6 1.5 % above: 5 from either start
    table = {**FINE, 5: 2.8e9 * 0.990, 6: 2.8e9 * 1.015}
    frequency, asked = counted(table)
    assert measure.nearest_band_from(frequency, 2.8e9, first)[0] == 5
    assert sorted(asked) == [5, 6]


@pytest.mark.parametrize("value", [None, "2.8 GHz", "", 0.0, -2.8e9, float("inf")])
@pytest.mark.parametrize("first", [5, 6, 7])
def test_nearest_band_from_refuses_a_garbled_frequency(value, first):
    # band 6 lies on the target, so every start asks band 5
    table = {**FINE, 5: value}
    with pytest.raises(MeasureError):
        measure.nearest_band_from(counted(table)[0], 2.8e9, first)


def test_nearest_band_from_refuses_a_band_left_out():
    table = {band: value for band, value in FINE.items() if band != 5}
    with pytest.raises(MeasureError):
        measure.nearest_band_from(table.get, 2.75e9, 6)


def test_bracket_estimate_closes_the_narrowest_bracket_by_a_line():
    points = [(0.0, 6e-6), (-10e-12, -54e-6), (-5e-12, -24e-6), (-2.5e-12, -9e-6), (-1.25e-12, -1.5e-6)]
    assert detector.bracket_estimate(points) == pytest.approx(-1.0e-12)
    assert detector.bracket_estimate([(3e-12, -2e-6), (4e-12, 4e-6)]) == pytest.approx(3.333333e-12)


def test_bracket_estimate_keeps_a_last_point_near_zero():
    assert detector.bracket_estimate([(0.0, 6e-6), (-1e-12, 0.1e-6)]) == -1e-12


@pytest.mark.parametrize("points", [
    [],
    [(0.0, 6e-6), (-1e-12, 1e-6)],
    [(0.0, 6e-6), (-1e-12, float("nan"))],
    [(0.0, -6e-6), (-1e-12, 6e-6)],
])
def test_bracket_estimate_refuses_a_search_without_a_bracket(points):
    with pytest.raises(MeasureError):
        detector.bracket_estimate(points)

# ============================================================================
# test_detector.py   Known answers for the static phase error and spurs
# ============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import detector  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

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


def test_ring_point_line_refuses_a_garbled_value():
    class Reply:
        def send(self, commands):
            return "METER vctrl=1.5 f_ghz=nan tail_ma=3.1\n"

    class Corner:
        vcc = 3.3

    with pytest.raises(MeasureError):
        detector.ring_point(Reply(), Corner(), 6, 1.5)


def test_metered_ring_replaces_the_one_ring(tmp_path):
    class Corner:
        folder = tmp_path

    text = detector.metered_ring_deck(Corner()).read_text()
    assert len(re.findall(r"(?m)^xring\s.*\svco_ring_metered$", text)) == 1
    assert not re.search(r"(?m)\svco_ring\s*$", text)

# ============================================================================
# test_pfdnoise.py   Known answers for the detector jitter bench
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import pfdnoise  # noqa: E402
import runner  # noqa: E402
from measure import MeasureError  # noqa: E402
from runner import BenchError  # noqa: E402

PERIOD = 10e-9
EDGE = 20e-12
LEVEL = 0.6


def pulse_train(starts, widths, stop):
    """Trapezoid pulses of 1.2 V whose half-level widths are the given widths."""
    points = [(0.0, 0.0)]
    for start, width in zip(starts, widths):
        points += [(start, 0.0), (start + EDGE, 1.2), (start + width, 1.2), (start + width + EDGE, 0.0)]
    points.append((stop, 0.0))
    time, value = np.array(points).T
    return time, value


def detector(count, up_widths, dn_widths, first=5e-9):
    starts = first + PERIOD * np.arange(count) + 0.7e-9
    stop = first + PERIOD * count
    up = pulse_train(starts, up_widths, stop)
    dn = pulse_train(starts + 3e-12, dn_widths, stop)
    windows = measure.comparison_windows(first, PERIOD, stop)
    return up, dn, windows


# ----------------------------------------------------------------------------
# Pulse widths and comparisons
# ----------------------------------------------------------------------------

def test_widths_and_their_difference_have_the_known_answer():
    rng = np.random.default_rng(1)
    up_widths = 140e-12 + 2e-12 * rng.standard_normal(200)
    dn_widths = np.full(200, 130e-12)
    (up_time, up), (dn_time, dn), windows = detector(200, up_widths, dn_widths)
    assert len(windows) == 200
    up_found = measure.pulse_widths(up_time, up, LEVEL, windows)
    dn_found = measure.pulse_widths(dn_time, dn, LEVEL, windows)
    assert up_found == pytest.approx(up_widths, abs=1e-15)
    assert dn_found == pytest.approx(dn_widths, abs=1e-15)
    difference = measure.width_differences(up_found, dn_found)
    assert np.mean(difference) == pytest.approx(10e-12 + np.mean(up_widths - 140e-12), abs=1e-15)
    assert np.sqrt(np.mean(difference ** 2)) == pytest.approx(np.sqrt(np.mean((up_widths - dn_widths) ** 2)), rel=1e-6)


def test_difference_is_up_minus_dn():
    difference = measure.width_differences(np.full(200, 150e-12), np.full(200, 120e-12))
    assert difference == pytest.approx(np.full(200, 30e-12))
    assert measure.width_differences(np.full(200, 120e-12), np.full(200, 150e-12)) == pytest.approx(np.full(200, -30e-12))


def test_fewer_than_200_comparisons_fail():
    (up_time, up), (dn_time, dn), windows = detector(199, np.full(199, 140e-12), np.full(199, 140e-12))
    up_found = measure.pulse_widths(up_time, up, LEVEL, windows)
    dn_found = measure.pulse_widths(dn_time, dn, LEVEL, windows)
    with pytest.raises(MeasureError, match="199 comparisons"):
        measure.width_differences(up_found, dn_found)


def test_a_record_that_ends_early_holds_fewer_windows():
    assert len(measure.comparison_windows(5e-9, PERIOD, 5e-9 + 199.5 * PERIOD)) == 199
    with pytest.raises(MeasureError):
        measure.comparison_windows(5e-9, 0, 1e-6)


def test_a_missing_dn_pulse_fails():
    widths = np.full(200, 140e-12)
    (up_time, up), _, windows = detector(200, widths, widths)
    starts = 5e-9 + PERIOD * np.arange(200) + 0.7e-9
    dn_time, dn = pulse_train(np.delete(starts, 57), np.delete(widths, 57), 5e-9 + 200 * PERIOD)
    assert measure.pulse_widths(up_time, up, LEVEL, windows).size == 200
    with pytest.raises(MeasureError, match="0 rising and 0 falling"):
        measure.pulse_widths(dn_time, dn, LEVEL, windows)


def test_an_unpaired_edge_fails():
    widths = np.full(200, 140e-12)
    widths[10] = PERIOD
    (up_time, up), _, windows = detector(200, widths, np.full(200, 140e-12))
    with pytest.raises(MeasureError, match="1 rising and 0 falling"):
        measure.pulse_widths(up_time, up, LEVEL, windows)


def test_a_second_pulse_in_one_comparison_fails():
    starts = 5e-9 + PERIOD * np.arange(200) + 0.7e-9
    starts = np.sort(np.append(starts, starts[3] + 2e-9))
    time, value = pulse_train(starts, np.full(201, 140e-12), 5e-9 + 200 * PERIOD)
    with pytest.raises(MeasureError, match="2 rising and 2 falling"):
        measure.pulse_widths(time, value, LEVEL, measure.comparison_windows(5e-9, PERIOD, 5e-9 + 200 * PERIOD))


@pytest.mark.parametrize("up, dn", [
    (np.full(200, 140e-12), np.full(201, 140e-12)),
    (np.full(200, np.nan), np.full(200, 140e-12)),
    (np.full(200, 140e-12), np.zeros(200)),
])
def test_garbled_widths_fail(up, dn):
    with pytest.raises(MeasureError):
        measure.width_differences(up, dn)


# ----------------------------------------------------------------------------
# Supply noise
# ----------------------------------------------------------------------------

def test_noise_has_its_rms_and_band():
    value = pfdnoise.band_limited_noise(10e-3, 500e6, 0.25e-9, 8000, 7)
    fine = np.interp(np.arange(0, 7999, 0.01), np.arange(8000), value)
    assert np.sqrt(np.mean(fine ** 2)) == pytest.approx(10e-3, rel=1e-3)
    assert np.sqrt(np.mean(value ** 2)) == pytest.approx(10.15e-3, rel=5e-3)
    spectrum = np.abs(np.fft.rfft(value))
    frequencies = np.fft.rfftfreq(value.size, 0.25e-9)
    assert np.max(spectrum[frequencies > 500e6]) < 1e-12 * np.max(spectrum)
    assert np.mean(spectrum[frequencies < 250e6] ** 2) == pytest.approx(np.mean(spectrum[(frequencies > 250e6) & (frequencies < 500e6)] ** 2), rel=0.15)


def test_noise_repeats_with_its_seed_only():
    first = pfdnoise.band_limited_noise(10e-3, 500e6, 0.25e-9, 4000, 7)
    assert np.array_equal(first, pfdnoise.band_limited_noise(10e-3, 500e6, 0.25e-9, 4000, 7))
    assert not np.allclose(first, pfdnoise.band_limited_noise(10e-3, 500e6, 0.25e-9, 4000, 8))


def test_noise_refuses_a_band_beyond_its_step():
    with pytest.raises(BenchError):
        pfdnoise.band_limited_noise(10e-3, 500e6, 1e-9, 4000, 7)
    with pytest.raises(BenchError):
        pfdnoise.band_limited_noise(0, 500e6, 0.25e-9, 4000, 7)


@pytest.mark.parametrize("band, low, high", [(500e6, 480e6, 500e6), (250e6, 235e6, 250e6)])
def test_noise_figures_of_a_pwl_record(band, low, high):
    step = 0.25e-9
    value = pfdnoise.band_limited_noise(10e-3, band, step, 8000, 3)
    rms, found = measure.noise_figures(step * np.arange(value.size), 1.14 + value, 1.14, step / 4)
    assert rms == pytest.approx(10e-3, rel=2e-3)
    assert low < found <= high


def test_noise_figures_refuse_a_quiet_or_short_record():
    with pytest.raises(MeasureError):
        measure.noise_figures(np.linspace(0, 1e-6, 100), np.full(100, 1.14), 1.14, 0.1e-9)
    with pytest.raises(MeasureError):
        measure.noise_figures(np.array([0, 1e-9]), np.array([1.1, 1.2]), 1.14, 0.1e-9)


def test_combined_noise_takes_the_joint_rms_and_the_lowest_band_in_either_order():
    assert pfdnoise.combined_noise([(6e-3, 490e6), (8e-3, 470e6)]) == pytest.approx((np.sqrt(50e-6), 470e6))
    assert pfdnoise.combined_noise([(8e-3, 470e6), (6e-3, 490e6)]) == pytest.approx((np.sqrt(50e-6), 470e6))
    with pytest.raises(BenchError):
        pfdnoise.combined_noise([])


def test_source_file_holds_every_sample_at_its_time(tmp_path):
    value = np.array([1e-3, -2e-3, 3e-3])
    path = tmp_path / "noise.inc"
    pfdnoise.write_source(path, "vnoise", "a", "b", 0.25e-9, value)
    lines = path.read_text().split("\n")
    assert lines[0] == "vnoise a b pwl("
    rows = np.array([[float(word) for word in line.split()[1:]] for line in lines[1:4]])
    assert rows[:, 0] == pytest.approx([0, 0.25e-9, 0.5e-9], abs=1e-18)
    assert rows[:, 1] == pytest.approx(value)
    assert lines[4] == "+ )"


# ----------------------------------------------------------------------------
# Cells handed over by signoff
# ----------------------------------------------------------------------------

def corner_with(tmp_path, names):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {name} A B\n.ends\n" for name in names))
    return runner.Corner("ss", 1.14, 3.135, tmp_path / "header.spice", netlist, tmp_path)


def test_loads_missing_from_the_netlist_come_from_their_schematics(tmp_path):
    path = pfdnoise.load_cells(corner_with(tmp_path, ["IPFD", "cp"]))
    text = path.read_text()
    assert "build/xschem/pfd_plain.spice" in text and "build/xschem/loop_filter.spice" in text
    assert "build/xschem/cp.spice" not in text and "build/xschem/ipfd.spice" not in text
    assert "sg13g2_tielo" in (tmp_path / "kit_cells_loads.spice").read_text().lower()


def test_a_netlist_with_every_load_adds_nothing(tmp_path):
    path = pfdnoise.load_cells(corner_with(tmp_path, ["ipfd", "pfd_plain", "cp", "loop_filter"]))
    assert ".include" not in path.read_text()


def test_a_netlist_without_the_pfd_fails(tmp_path):
    with pytest.raises(BenchError, match="no ipfd"):
        pfdnoise.load_cells(corner_with(tmp_path, ["pfd_plain", "cp", "loop_filter"]))

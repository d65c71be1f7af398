# ============================================================================
# test_fits.py   Log reading and fits of the loop model's benches
# ============================================================================

import re
from pathlib import Path

import numpy as np
import pytest

import fits
from runner import BenchError, Corner
from measure import MeasureError
from parameters import BANDS, LoopParameters


def ring_wave(tau, start_hz=2.8e9, moved_hz=40e6, step_at=3e-9, stop=16e-9, step=2e-12):
    time = np.arange(0, stop, step)
    after = np.clip(time - step_at, 0, None)
    phase = start_hz * time + moved_hz * (after - tau * (1 - np.exp(-after / tau)))
    return time, 0.35 * np.sin(2 * np.pi * phase)


def parameters_with(band_hz, kvco=400e6):
    return LoopParameters(corner="tt", vdd=1.2, vcc=3.3, vmid=1.6, band_hz=band_hz,
                          kvco_hz_per_v=[kvco] * BANDS, kz_hz_per_v=[kvco] * BANDS,
                          icp_main_a=[50e-6] * BANDS, icp_aux_a=[50e-6] * BANDS)


# ----------------------------------------------------------------------------
# Replica pole
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [1.5e-9, 3.5e-9])
def test_replica_tau_of_a_known_step(tau):
    time, wave = ring_wave(tau)
    found, moved = fits.replica_tau(time, wave, 3e-9)
    assert found == pytest.approx(tau, rel=0.08)
    assert moved == pytest.approx(40e6, rel=0.05)


def test_replica_tau_keeps_the_sign_of_a_falling_step():
    time, wave = ring_wave(2e-9, moved_hz=-40e6)
    found, moved = fits.replica_tau(time, wave, 3e-9)
    assert found == pytest.approx(2e-9, rel=0.08)
    assert moved < 0


def test_replica_tau_refuses_a_ring_that_does_not_run():
    time = np.arange(0, 16e-9, 2e-12)
    with pytest.raises(MeasureError):
        fits.replica_tau(time, 0.35 + 0 * time, 3e-9)


def test_replica_tau_refuses_a_step_that_moves_nothing():
    time, wave = ring_wave(2e-9, moved_hz=0.0)
    with pytest.raises(MeasureError):
        fits.replica_tau(time, wave, 3e-9)


# ----------------------------------------------------------------------------
# Log lines
# ----------------------------------------------------------------------------

GAINS = "\n".join(f"GAIN band=7 point={name} f_ghz={value}" for name, value in
                  (("ctrl_low", 2.7), ("ctrl_high", 2.9), ("z_low", 2.71), ("z_high", 2.89)))


def test_gain_points_read():
    points = fits.read_gain_points(GAINS, [7])
    assert points[7, "ctrl_high"] == pytest.approx(2.9e9)
    assert points[7, "z_low"] == pytest.approx(2.71e9)


@pytest.mark.parametrize("log", [GAINS.replace("f_ghz=2.9", "f_ghz=nan"), GAINS.replace("z_high", "z_top"), ""])
def test_gain_points_refuse_missing_or_garbled_lines(log):
    with pytest.raises(MeasureError):
        fits.read_gain_points(log, [7])


def test_gain_points_need_every_band():
    with pytest.raises(MeasureError):
        fits.read_gain_points(GAINS, [7, 8])


PUMPS = "\n".join(f"PUMP band={band} main_up=55 main_dn=54 aux_up=53 aux_dn=52 ibm=51 iba=50" for band in range(BANDS))


def test_pump_lines_read_in_amperes():
    rows = fits.read_pumps(PUMPS)
    assert rows[3]["main_dn"] == pytest.approx(54e-6)
    assert rows[15]["aux_up"] == pytest.approx(53e-6)


@pytest.mark.parametrize("log", [
    PUMPS.replace("band=4 main_up=55", "band=4 main_up=-55"),
    PUMPS.replace("band=4 main_up=55", "band=4 main_up=abc"),
    PUMPS.replace("PUMP band=9 ", "PUMP band=99 "),
    PUMPS.replace(" iba=50", ""),
])
def test_pump_lines_refuse_missing_reversed_or_garbled_values(log):
    with pytest.raises(MeasureError):
        fits.read_pumps(log)


def test_pump_lines_of_some_bands_read_and_must_all_be_there():
    some = "\n".join(line for line in PUMPS.split("\n") if re.match(r"PUMP band=(3|8|9) ", line))
    assert sorted(fits.read_pumps(some, [3, 8, 9])) == [3, 8, 9]
    with pytest.raises(MeasureError):
        fits.read_pumps(some, [3, 8, 9, 12])
    with pytest.raises(MeasureError):
        fits.read_pumps(some)


def test_filter_lines_read():
    values = fits.read_filter("FILTER rz_ohm=10012\nFILTER c1_f=4.1e-11 c2_f=7.6e-13\n")
    assert values == {"rz_ohm": 10012.0, "c1_f": 4.1e-11, "c2_f": 7.6e-13}


@pytest.mark.parametrize("log", ["FILTER rz_ohm=10012\n", "FILTER rz_ohm=1e4\nFILTER c1_f=0 c2_f=1e-12\n", ""])
def test_filter_lines_refuse_missing_values(log):
    with pytest.raises(MeasureError):
        fits.read_filter(log)


def test_detector_line_read():
    assert fits.read_detector("DETECTOR delay_ps=641.5 up_width_ps=157\n") == pytest.approx((641.5e-12, 157e-12))


@pytest.mark.parametrize("log", ["", "DETECTOR delay_ps=-20 up_width_ps=157\n", "DETECTOR delay_ps=641 up_width_ps=x\n"])
def test_detector_line_refuses_missing_or_garbled_values(log):
    with pytest.raises(MeasureError):
        fits.read_detector(log)


# ----------------------------------------------------------------------------
# Band tables and the locking band
# ----------------------------------------------------------------------------

def test_unmeasured_bands_scale_with_frequency():
    band_hz = [2e9 + 1e8 * band for band in range(BANDS)]
    filled = fits.fill_bands(band_hz, {5: 400e6, 12: 600e6})
    assert filled[5] == 400e6 and filled[12] == 600e6
    assert filled[3] == pytest.approx(400e6 * band_hz[3] / band_hz[5])
    assert filled[15] == pytest.approx(600e6 * band_hz[15] / band_hz[12])


@pytest.mark.parametrize("low, high, expected", [(2.75e9, 2.9e9, 6), (2.7e9, 2.82e9, 7)])
def test_lock_band_is_the_nearest_at_vmid_in_both_orders(low, high, expected):
    band_hz = [1e9] * BANDS
    band_hz[6], band_hz[7] = low, high
    parameters = parameters_with(band_hz)
    band, vctrl = fits.lock_band(parameters, {6: 0, 7: 0}, 28)
    assert band == expected
    assert vctrl == pytest.approx(1.6 + (2.8e9 - band_hz[expected]) / 400e6)


def test_lock_band_refuses_a_control_voltage_outside_the_window():
    band_hz = [1e9] * BANDS
    band_hz[6] = 2.4e9
    with pytest.raises(BenchError, match="outside the window"):
        fits.lock_band(parameters_with(band_hz, kvco=300e6), {6: 0}, 28)


def test_lock_band_refuses_a_band_without_measured_gains():
    band_hz = [1e9] * BANDS
    band_hz[6] = 2.8e9
    with pytest.raises(BenchError, match="no measured gain"):
        fits.lock_band(parameters_with(band_hz), {7: 0}, 28)


@pytest.mark.parametrize("phases", [(-60, 0, 30, 60), (-60, -30, 0, 30, 45), (-60, 0, -30, 30, 60), (-60, -30, 0, 0, 30, 60)])
def test_detector_sweep_refuses_short_unordered_or_open_phase_lists(phases):
    with pytest.raises(BenchError):
        fits.fit_detector(None, 20e-12, phases)


DEADZONE = (Path(__file__).resolve().parents[1] / "benches/deadzone.sp").read_text()


def test_detector_decks_split_the_phases_in_order_and_measure_the_last_part():
    decks = fits.detector_decks(DEADZONE, fits.SWEEP_PS, 3)
    assert [group for group, _ in decks] == [[-60, -45, -30, -20, -10], [-5, 0, 5, 10], [20, 30, 45, 60]]
    for group, text in decks:
        assert re.findall(r"(?m)^foreach step (.*)$", text) == [" ".join(map(str, group))]
        assert "pump_core.sp" not in text
    assert ["DETECTOR" in text for _, text in decks] == [False, False, True]


def test_detector_decks_keep_one_deck_for_one_part():
    (group, text), = fits.detector_decks(DEADZONE, fits.SWEEP_PS, 1)
    assert group == list(fits.SWEEP_PS) and "DETECTOR" in text


@pytest.mark.parametrize("old, new", [("foreach step", "for each step"), ("* REF to UP delay", "* delay")])
def test_detector_decks_refuse_a_deck_without_its_sweep_or_measures(old, new):
    with pytest.raises(BenchError):
        fits.detector_decks(DEADZONE.replace(old, new), fits.SWEEP_PS, 3)


def test_pump_lines_of_chosen_bands():
    log = "\n".join(line for line in PUMPS.split("\n") if line.startswith("PUMP band=11 "))
    assert fits.read_pumps(log, [11])[11]["main_up"] == pytest.approx(55e-6)
    with pytest.raises(MeasureError):
        fits.read_pumps(log, [6])
    with pytest.raises(MeasureError):
        fits.read_pumps(PUMPS, [11])


def test_pump_control_runs_only_the_chosen_bands():
    control = fits.pump_control(Corner("tt", 1.2, 3.3, None, None, None), [11])
    assert re.findall(r"(?m)^echo PUMP band=(\d+) ", control) == ["11"]
    assert re.findall(r"(?m)^alter vband(\d) dc = (\S+)$", control) == [("0", "3.3"), ("1", "3.3"), ("2", "0.0"), ("3", "3.3")]


def test_detector_band_wires_every_bit_of_the_band():
    text = fits.detector_band(DEADZONE, 11)
    assert re.findall(r"(?m)^vband(\d) b\d 0 \{(\d) \* vcc\}$", text) == [("0", "1"), ("1", "1"), ("2", "0"), ("3", "1")]
    assert re.findall(r"(?m)^xbias .*$", text) == ["xbias vctrl vz b0 b1 b2 b3 vpl vbt vmid ibm iba vcc 0 vco_bias"]
    assert "vband b3" not in text


def test_detector_band_refuses_a_deck_without_its_band_lines():
    with pytest.raises(BenchError):
        fits.detector_band(DEADZONE.replace("vband b3 0 {vcc}", "vband b3 0 0"), 11)


# ----------------------------------------------------------------------------
# Lean fits
# ----------------------------------------------------------------------------

def linear_table(low=1.9e9, step=0.13e9):
    return lambda band: low + step * band


def test_search_walk_follows_the_binary_search_and_the_next_band():
    # 2.8 GHz lies between band 6 (2.68) and band 7 (2.81), within 1.5 counts of band 7
    walked = fits.search_walk(linear_table(), 2.8e9)
    assert walked == {8, 4, 6, 7}
    assert fits.search_walk(linear_table(), 2.75e9) == {8, 4, 6, 7}


def test_search_walk_takes_both_ways_at_a_band_near_the_target():
    # Band 8 at 2.94 GHz is 0.7 % above 2.92 GHz, so its count may fall either side
    walked = fits.search_walk(linear_table(), 2.92e9)
    assert {8, 9, 4, 6, 7} <= walked
    far = fits.search_walk(linear_table(), 2.5e9)
    assert 9 not in far and 12 not in far


def test_search_walk_ends_on_band_zero_and_top_band():
    assert fits.search_walk(linear_table(), 1.0e9) == {8, 4, 2, 1, 0}
    assert fits.search_walk(linear_table(), 9.0e9) == {8, 12, 14, 15}


def test_search_walk_refuses_a_band_without_frequency():
    with pytest.raises(MeasureError):
        fits.search_walk(lambda band: float("nan"), 2.8e9)


def test_fill_by_band_interpolates_and_extrapolates_linearly():
    filled = fits.fill_by_band({2: 20.0, 6: 60.0, 8: 100.0})
    assert filled[2] == 20.0 and filled[6] == 60.0
    assert filled[4] == pytest.approx(40.0)
    assert filled[7] == pytest.approx(80.0)
    assert filled[0] == pytest.approx(0.0)
    assert filled[15] == pytest.approx(240.0)
    assert len(filled) == BANDS


@pytest.mark.parametrize("measured", [{}, {3: 1.0}, {3: 1.0, 16: 2.0}, {3: 1.0, 5: float("inf")}])
def test_fill_by_band_refuses_too_few_or_bad_bands(measured):
    with pytest.raises(MeasureError):
        fits.fill_by_band(measured)


def clock_and_feedback(delay, period=1 / 700e6, modulus=7, stop=60e-9, step=1e-12):
    time = np.arange(0, stop, step)
    clock = 1.2 * ((time % period) < period / 2)
    feedback_time = time - delay
    feedback = 1.2 * ((np.floor(feedback_time / period) % modulus == 0) & (feedback_time >= 0))
    return time, clock, feedback


@pytest.mark.parametrize("delay", [150e-12, 320e-12])
def test_counter_delay_of_a_known_shift(delay):
    time, clock, feedback = clock_and_feedback(delay)
    assert fits.counter_delay(time, clock, feedback, 0.6, 5e-9) == pytest.approx(delay, abs=3e-12)


def test_counter_delay_refuses_a_counter_that_never_rises():
    time, clock, _ = clock_and_feedback(150e-12)
    with pytest.raises(MeasureError):
        fits.counter_delay(time, clock, 0 * time, 0.6, 5e-9)


def test_counter_delay_refuses_delays_that_disagree():
    time, clock, feedback = clock_and_feedback(150e-12)
    late = (time > 30e-9)
    shifted = np.interp(time - 400e-12, time, feedback)
    feedback = np.where(late, shifted, feedback)
    with pytest.raises(MeasureError):
        fits.counter_delay(time, clock, feedback, 0.6, 5e-9)


COUNTER_DECK = """tspc_div678 testbench
.param fck=700e6 sel0=0 sel1=0 swing=0.35
xdut ck nsel0 nsel1 fb vdut 0 tspc_div678
.control
foreach f 300e6
end
.endc
"""


@pytest.mark.parametrize("ratio, sel0, sel1", [(24, 0, 0), (28, 1, 0), (32, 0, 1)])
def test_counter_deck_selects_the_ratio_and_leaves_the_supplies_to_the_corner(ratio, sel0, sel1):
    body, stop = fits.counter_deck(COUNTER_DECK, ratio)
    assert "testbench" not in body and "fck=700e6" not in body
    assert f"sel0={sel0} sel1={sel1}" in body
    assert "foreach" not in body and "wrdata counter.txt v(ck) v(fb)" in body
    assert stop == pytest.approx(2e-9 + (10 + 4 * ratio // 4) / 700e6)


def test_counter_deck_takes_the_counter_bench_as_it_stands():
    text = (fits.ROOT / "benches/tspc_div678.sp").read_text()
    body, _ = fits.counter_deck(text, 32)
    assert "sel0=0 sel1=1" in body and "wrdata counter.txt" in body
    assert not re.search(r"(?m)^\.param\s+(vdd|vcc)\b", body)


@pytest.mark.parametrize("deck", [COUNTER_DECK.replace(".control", "* no control"),
                                  COUNTER_DECK.replace(".param fck", ".param vdd=1.2 fck"),
                                  "* a comment first\n" + COUNTER_DECK.split("\n", 1)[1]])
def test_counter_deck_refuses_a_deck_without_its_parts(deck):
    with pytest.raises(BenchError):
        fits.counter_deck(deck)

# ============================================================================
# test_behaviour.py   Measurements and deck pieces of the loop model
# ============================================================================

import numpy as np
import pytest

import behaviour
import fits
from measure import MeasureError
from typical_loop import typical_parameters


# ----------------------------------------------------------------------------
# Detector charge fit
# ----------------------------------------------------------------------------

PHASE = np.arange(-60, 61, 5) * 1e-12


def test_charge_fit_known_curve():
    charge = behaviour.charge_curve(PHASE, 1.2, 40e-12, 3e-12, 50e-6)
    gain, reach, offset, miss = behaviour.charge_fit(PHASE, charge, 50e-6)
    assert gain == pytest.approx(1.2, rel=0.01)
    assert reach == pytest.approx(40e-12, abs=0.5e-12)
    assert offset == pytest.approx(3e-12, abs=0.3e-12)
    assert miss < 0.01


def test_charge_fit_reads_current():
    charge = behaviour.charge_curve(PHASE, 1.2, 40e-12, 0.0, 50e-6)
    gain = behaviour.charge_fit(PHASE, charge, 100e-6)[0]
    assert gain == pytest.approx(0.6, rel=0.01)


def test_charge_fit_offset_sign():
    early = behaviour.charge_fit(PHASE, behaviour.charge_curve(PHASE, 1.0, 30e-12, -5e-12, 50e-6), 50e-6)[2]
    late = behaviour.charge_fit(PHASE, behaviour.charge_curve(PHASE, 1.0, 30e-12, 5e-12, 50e-6), 50e-6)[2]
    assert early == pytest.approx(-5e-12, abs=0.3e-12)
    assert late == pytest.approx(5e-12, abs=0.3e-12)


def test_charge_fit_typical_sweep():
    params = typical_parameters()
    gain, reach, _, miss = behaviour.detector_fit(params)
    assert 2 * gain == pytest.approx(2.35, rel=0.02)
    assert reach == pytest.approx(35e-12, abs=2e-12)
    assert miss < behaviour.CHARGE_LIMIT


def test_charge_fit_refuses_falling_curve():
    with pytest.raises(behaviour.ModelError):
        behaviour.charge_fit(PHASE, -behaviour.charge_curve(PHASE, 1.0, 30e-12, 0.0, 50e-6), 50e-6)


@pytest.mark.parametrize("phase, charge", [
    (PHASE, np.full(PHASE.size, np.nan)),
    (PHASE[:-1], behaviour.charge_curve(PHASE, 1.0, 30e-12, 0.0, 50e-6)),
    (PHASE[:3], PHASE[:3] * 1e-4),
])
def test_charge_fit_refuses_garbled_sweep(phase, charge):
    with pytest.raises(behaviour.ModelError):
        behaviour.charge_fit(phase, charge, 50e-6)


def test_detector_fit_refuses_poor_model():
    params = typical_parameters()
    params.charge_c = list(1e-15 * (PHASE / 60e-12) ** 3 + 1e-18 * PHASE / 1e-12)
    with pytest.raises(behaviour.ModelError):
        behaviour.detector_fit(params)


# ----------------------------------------------------------------------------
# ngspice event and master output
# ----------------------------------------------------------------------------

EVENTS = """
**** Results Data ****

Time or Step
fb_d


0.000000000e+00    0s
1.000000000e-08    1s
1.500000000e-08    0s
2.000000000e-08    1s
2.500000000e-08    0s
"""


def test_read_events_and_rising(tmp_path):
    path = tmp_path / "fb_d_events.txt"
    path.write_text(EVENTS)
    events = behaviour.read_events(path)
    assert len(events) == 5
    assert np.allclose(behaviour.rising(events), [10e-9, 20e-9])


def test_read_events_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        behaviour.read_events(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["", "**** Results Data ****\nnothing here\n",
                                  "2.0e-08    1s\n1.0e-08    0s\n"])
def test_read_events_garbled(tmp_path, text):
    path = tmp_path / "events.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        behaviour.read_events(path)


LOG = """Circuit: * surlock behavioural loop
bus write 1 0x0002 at 1.450000000e-07 s
bus write 0 0x0003 at 1.850000000e-07 s
bringup 32 returned 0 at 7.865027600e-06 s
bringup 28 returned -4 at 9.100000000e-06 s
"""


def test_master_reports():
    writes, results = behaviour.master_reports(LOG)
    assert writes == [(1, 2, 1.45e-7), (0, 3, 1.85e-7)]
    assert results == [(32, 0, 7.8650276e-06), (28, -4, 9.1e-06)]


def test_master_reports_garbled():
    writes, results = behaviour.master_reports("bus write one 0x02 at then\nbringup 32 returned zero\n")
    assert writes == [] and results == []


def test_error_codes_from_header():
    codes = behaviour.error_codes()
    assert codes["OK"] == 0
    assert len({codes[name] for name in ("OK", "ERR_CAL", "ERR_REF", "ERR_TIMEOUT")}) == 4


def test_error_codes_missing(tmp_path):
    header = tmp_path / "bringup.h"
    header.write_text("#define SURLOCK_OK 0\n")
    with pytest.raises(behaviour.ModelError):
        behaviour.error_codes(header)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def train(offsets_ps, period=10e-9):
    reference = period * np.arange(1, len(offsets_ps) + 1)
    return reference, reference + np.asarray(offsets_ps) * 1e-12


def test_settle_time_after_last_excursion():
    reference, feedback = train([200, 100, 40, 10, -35, 5] + [2] * 60)
    assert behaviour.settle_time(reference, feedback, 0.0) == pytest.approx(reference[5])


def test_settle_time_excursion_order():
    early, early_fb = train([50] + [0] * 70)
    late, late_fb = train([0] * 10 + [50] + [0] * 60)
    assert behaviour.settle_time(early, early_fb, 0.0) == pytest.approx(early[1])
    assert behaviour.settle_time(late, late_fb, 0.0) == pytest.approx(late[11])


def test_settle_time_counts_from_start():
    reference, feedback = train([100] * 10 + [0] * 70)
    assert behaviour.settle_time(reference, feedback, reference[20] - 1e-9) == pytest.approx(reference[20])


def test_settle_time_unsettled():
    reference, feedback = train([0] * 60 + [40] * 10)
    with pytest.raises(MeasureError):
        behaviour.settle_time(reference, feedback, 0.0)


def test_settle_time_too_short():
    reference, feedback = train([0] * 20)
    with pytest.raises(MeasureError):
        behaviour.settle_time(reference, feedback, 0.0)


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def test_reference_edges_step():
    edges = behaviour.reference_edges(100e-9, step_at=50e-9, step=200e-12)
    assert np.allclose(np.diff(edges)[:4], 10e-9, rtol=1e-6, atol=0)
    assert np.count_nonzero(np.isclose(np.diff(edges), 10e-9 - 200e-12, rtol=1e-6, atol=0)) == 1


def test_ref_source_breakpoint_at_threshold():
    text = behaviour.ref_source([5e-9, 15e-9], 10e-9, stop=12e-9)
    assert "5.000000e-09 {vup}" in text and "1.000000e-08 {vdown}" in text
    assert "1.500000e-08" not in text


def test_loop_deck_reach_beyond_td():
    params = typical_parameters()
    params.detector_td_s = 20e-12
    text = behaviour.loop_deck(params, "step", 1e-6, [5e-9], "static", band=7, ratio=28)
    assert "delay_leg d_inverter(rise_delay=3.4000e-11" in text
    assert "shrink d_buffer(rise_delay=1.0000e-12" in text


def test_loop_deck_refuses_short_delay():
    params = typical_parameters()
    params.detector_delay_s = 50e-12
    with pytest.raises(behaviour.ModelError):
        behaviour.loop_deck(params, "step", 1e-6, [5e-9], "static", band=7, ratio=28)


def test_loop_deck_supplies_as_parameters():
    text = behaviour.loop_deck(typical_parameters(), "step", 1e-6, [5e-9], "static", band=7, ratio=28)
    assert ".param vdd=1.2 vcc=3.3" in text
    assert "out_high={vdd}" in text
    assert "set num_threads=1" in text


# ----------------------------------------------------------------------------
# Sampled loop equations and charge comparison
# ----------------------------------------------------------------------------

def test_loop_equations_small_step_is_linear():
    params = typical_parameters()
    linear = behaviour.loop_equations(params, 7, 28, 30, step=5e-12, linear=True)
    curve = behaviour.loop_equations(params, 7, 28, 30, step=5e-12, linear=False)
    assert np.allclose(linear, curve, atol=0.01e-12)


def test_loop_equations_corrects_both_signs():
    params = typical_parameters()
    late = behaviour.loop_equations(params, 7, 28, 12, step=200e-12)
    early = behaviour.loop_equations(params, 7, 28, 12, step=-200e-12)
    assert late[0] == pytest.approx(200e-12) and late[6] < 100e-12
    assert early[0] == pytest.approx(-200e-12) and early[6] > -100e-12


def test_loop_equations_gain_sets_speed():
    params = typical_parameters()
    slow = typical_parameters()
    slow.kvco_hz_per_v = [gain / 2 for gain in slow.kvco_hz_per_v]
    slow.kz_hz_per_v = [gain / 2 for gain in slow.kz_hz_per_v]
    fast_fall = 200e-12 - behaviour.loop_equations(params, 7, 28, 3, linear=True)[2]
    slow_fall = 200e-12 - behaviour.loop_equations(slow, 7, 28, 3, linear=True)[2]
    assert fast_fall == pytest.approx(2 * slow_fall, rel=0.15)


def test_charge_miss_known():
    measured = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    assert behaviour.charge_miss(measured, measured * 1.1) == pytest.approx(0.05)
    assert behaviour.charge_miss(measured, measured[::-1]) == pytest.approx(1.0)


@pytest.mark.parametrize("model", [np.zeros(4), np.array([0.0, np.nan, 0.0, 0.0, 0.0])])
def test_charge_miss_garbled(model):
    with pytest.raises(MeasureError):
        behaviour.charge_miss(np.array([-2.0, -1.0, 0.0, 1.0, 2.0]), model)


def test_detector_fit_uses_sweep_band():
    params = typical_parameters()
    gain_8 = behaviour.detector_fit(params)[0]
    params.charge_band = 2
    gain_2 = behaviour.detector_fit(params)[0]
    assert gain_2 / gain_8 == pytest.approx(params.icp_main_a[8] / params.icp_main_a[2], rel=1e-6)


@pytest.mark.parametrize("corner, band", [("tt", 7), ("ss", 11), ("ff", 3)])
def test_datasheet_parameters_band(corner, band):
    from typical_loop import datasheet_parameters
    params = datasheet_parameters(corner)
    assert params.band_for(2.8e9) in (band - 1, band)
    assert behaviour.detector_fit(params)[3] < behaviour.CHARGE_LIMIT


def test_step_check_known():
    params = typical_parameters()
    offsets = behaviour.loop_equations(params, 7, 28, 40, linear=False)
    sampled, linear = behaviour.step_check(params, offsets)
    assert sampled < 1e-15 and linear > 20e-12
    shifted = offsets.copy()
    shifted[12] += 5e-12
    assert behaviour.step_check(params, shifted)[0] == pytest.approx(5e-12, rel=1e-6)


@pytest.mark.parametrize("offsets", [np.zeros(5), np.full(20, np.nan)])
def test_step_check_garbled(offsets):
    with pytest.raises(MeasureError):
        behaviour.step_check(typical_parameters(), offsets)


def test_out_of_reach_refuses_low_top(tmp_path):
    params = typical_parameters()
    params.band_hz = [hz / 2 for hz in params.band_hz]
    params.kvco_hz_per_v = [gain / 2 for gain in params.kvco_hz_per_v]
    with pytest.raises(behaviour.ModelError):
        behaviour.out_of_reach(params, tmp_path)


# ----------------------------------------------------------------------------
# Start in antiphase
# ----------------------------------------------------------------------------

def halves(offsets, period=10e-9, start=1e-6):
    """Rises of REF's half every two periods and of FB's half at the given offsets from them."""
    reference = start + 2 * period * np.arange(len(offsets))
    return reference, reference + np.asarray(offsets, float)


def test_half_states_tell_phase_antiphase_and_acquisition():
    reference, feedback = halves([0.1e-9, -0.2e-9, 10.1e-9, 9.8e-9, 5e-9])
    assert list(behaviour.half_states(reference, feedback)) == [1, 1, -1, -1, 0]


def test_half_states_refuse_a_half_that_never_rose():
    with pytest.raises(MeasureError):
        behaviour.half_states([1e-6, 1.02e-6], [])


def test_antiphase_left_for_phase_with_lock_low():
    offsets = [5e-9] * 3 + [10e-9] * 20 + [0.0] * 30
    reference, feedback = halves(offsets)
    lock = [(0.0, "0"), (reference[40], "1")]
    seconds, left, lock_high = behaviour.antiphase_figures(reference, feedback, lock, 3e-6)
    assert seconds == pytest.approx(reference[22] - reference[3])
    assert (left, lock_high) == (1, 0)


def test_antiphase_held_to_the_end_with_lock_high():
    offsets = [5e-9] * 3 + [10e-9] * 40
    reference, feedback = halves(offsets)
    lock = [(0.0, "0"), (reference[20], "1")]
    seconds, left, lock_high = behaviour.antiphase_figures(reference, feedback, lock, 3e-6)
    assert seconds == pytest.approx(3e-6 - reference[3])
    assert (left, lock_high) == (0, 1)


def test_antiphase_figures_refuse_a_start_that_never_sat_in_antiphase():
    reference, feedback = halves([0.0] * 20)
    with pytest.raises(MeasureError):
        behaviour.antiphase_figures(reference, feedback, [(0.0, "0")], 3e-6)


def test_high_intervals_close_at_the_stop():
    events = [(0.0, "0"), (1.0, "1"), (2.0, "0"), (3.0, "1")]
    assert behaviour.high_intervals(events, 5.0) == [(1.0, 2.0), (3.0, 5.0)]


# ----------------------------------------------------------------------------
# Fitted counter delay
# ----------------------------------------------------------------------------

def test_counter_delay_is_the_fitted_one_in_the_deck():
    params = typical_parameters()
    params.counter_delay_s = 250e-12
    assert behaviour.counter_delay(params) == pytest.approx(250e-12)
    deck = behaviour.loop_deck(params, "step", 1e-6, [5e-9], "static", band=7, ratio=28)
    assert f"rise_delay={250e-12 - 2 * behaviour.GATE_DELAY:.3e}" in deck


def test_counter_delay_of_an_unfitted_set_and_out_of_reach():
    params = typical_parameters()
    assert behaviour.counter_delay(params) == behaviour.COUNTER_DELAY
    params.counter_delay_s = 10e-12
    with pytest.raises(behaviour.ModelError):
        behaviour.counter_delay(params)


def test_logic_runs_end_when_the_master_returns_and_antiphase_sets_the_feedback_half(tmp_path, monkeypatch):
    monkeypatch.setattr(behaviour, "LOGIC", tmp_path / "logic.so")
    monkeypatch.setattr(behaviour, "MASTER", tmp_path / "master.so")
    monkeypatch.setattr(behaviour, "OSDI", (tmp_path / "vco.osdi", tmp_path / "pump.osdi"))
    for path in (behaviour.LOGIC, behaviour.MASTER, *behaviour.OSDI):
        path.write_text("")
    params = typical_parameters()
    ended = behaviour.loop_deck(params, "bringup28", 10e-6, [5e-9], "logic", master_args=["28"], until_done=True)
    assert "stop when v(done_a) > 0.6" in ended and "adone [done] [done_a]" in ended
    assert "save vctrl vz done_a" in ended
    watched = behaviour.loop_deck(params, "antiphase", 10e-6, [5e-9], "logic", master_args=["28"], antiphase=True)
    assert "stop when" not in watched
    assert "afbhalf fb_low fb_p clear NULL fb_half" in watched
    assert "afbhalf fb_low fb_p NULL clear fb_half" in ended


# ----------------------------------------------------------------------------
# Drift over temperature and supply
# ----------------------------------------------------------------------------

def drifting_parameters():
    params = typical_parameters()
    params.cold_band_hz = [1.04 * hz for hz in params.band_hz]
    params.hot_band_hz = [0.95 * hz for hz in params.band_hz]
    params.cold_vmid, params.hot_vmid = 1.68, 1.51
    return params


def test_drift_parameters_shift_bands_and_narrow_the_window():
    params = drifting_parameters()
    drifted, shifts = behaviour.drift_parameters(params, "cold", "hot")
    assert drifted.band_hz == params.cold_band_hz
    assert shifts[7] == pytest.approx(-0.09 * params.band_hz[7])
    assert behaviour.drift_parameters(params, "hot", "cold")[1][7] == pytest.approx(0.09 * params.band_hz[7])
    # hot: 1.51 - 0.8 below VMID and 3.135 - 0.9 - 1.51 above
    assert drifted.window_low_v == pytest.approx(params.vmid - 0.71)
    assert drifted.window_high_v == pytest.approx(params.vmid + 0.725)
    assert params.band_hz != drifted.band_hz and params.window_high_v == pytest.approx(2.4)


@pytest.mark.parametrize("change", [{"hot_band_hz": []}, {"cold_vmid": 0.0}, {"start": "warm"}, {"start": "hot"}])
def test_drift_parameters_refuse_missing_ends(change):
    params = drifting_parameters()
    start = change.pop("start", "cold")
    for name, value in change.items():
        setattr(params, name, value)
    with pytest.raises(behaviour.ModelError):
        behaviour.drift_parameters(params, start, "hot")


def slipping(reference, gained_at=(), lost_at=()):
    """FB 30 ps after each REF edge, with one cycle gained or lost at each given time."""
    feedback = list(reference + 30e-12)
    for time in gained_at:
        feedback.append(time)
    for time in lost_at:
        feedback.remove(min(feedback, key=lambda edge: abs(edge - time)))
    return np.array(sorted(feedback))


def test_slip_count_counts_whole_cycles_either_way():
    reference = np.arange(100) * 10e-9
    assert behaviour.slip_count(reference, slipping(reference), 0.0, 1e-6) == 0
    assert behaviour.slip_count(reference, slipping(reference, gained_at=[203e-9, 405e-9, 607e-9]), 0.0, 1e-6) == 3
    assert behaviour.slip_count(reference, slipping(reference, lost_at=[300e-9, 500e-9]), 0.0, 1e-6) == 2
    assert behaviour.slip_count(reference, slipping(reference, gained_at=[203e-9, 405e-9], lost_at=[700e-9]),
                                0.0, 1e-6) == 2
    assert behaviour.slip_count(reference, slipping(reference, gained_at=[203e-9, 405e-9, 607e-9]), 0.0, 500e-9) == 2


@pytest.mark.parametrize("reference, feedback, start, end", [
    (np.array([]), np.array([1e-9, 2e-9]), 0.0, 1e-6),
    (np.arange(100) * 10e-9, np.arange(100)[::-1] * 10e-9, 0.0, 1e-6),
    (np.arange(100) * 10e-9, np.arange(100) * 10e-9, 5e-7, 4e-7),
    (np.arange(100) * 10e-9, np.arange(100) * 10e-9, 2e-6, 3e-6),
])
def test_slip_count_garbled(reference, feedback, start, end):
    with pytest.raises(MeasureError):
        behaviour.slip_count(reference, feedback, start, end)


def test_band_at_reads_the_bits():
    bits = [[(0.0, "0"), (1e-6, "1")], [(0.0, "1")], [(0.0, "0"), (2e-6, "1")], [(0.0, "1"), (1e-6, "0")]]
    assert behaviour.band_at(bits, 0.5e-6) == 0b1010
    assert behaviour.band_at(bits, 1.5e-6) == 0b0011
    assert behaviour.band_at(bits, 3e-6) == 0b0111
    with pytest.raises(MeasureError):
        behaviour.band_at([[(1e-6, "1")]] * 4, 0.5e-6)
    with pytest.raises(MeasureError):
        behaviour.band_at([[(0.0, "U")]] * 4, 0.5e-6)


def test_run_end_and_cal_writes():
    assert behaviour.run_end("Circuit\nrun_end = 1.250010e-05\nmore\n") == pytest.approx(12.5001e-6)
    for log in ("nothing\n", "run_end = 1e-6\nrun_end = 2e-6\n", "run_end = nan\n", "run_end = 1e-6x\n"):
        with pytest.raises(MeasureError):
            behaviour.run_end(log)
    writes, _ = behaviour.master_reports(LOG + "bus write 0 0x0000 at 1.2e-05 s\nbus write 0 0x0003 at 1.3e-05 s\n")
    assert behaviour.cal_writes(writes) == [pytest.approx(1.85e-7), pytest.approx(1.3e-5)]


def test_loop_deck_with_drift_ramps_the_bands(tmp_path, monkeypatch):
    monkeypatch.setattr(behaviour, "LOGIC", tmp_path / "logic.so")
    monkeypatch.setattr(behaviour, "MASTER", tmp_path / "master.so")
    monkeypatch.setattr(behaviour, "OSDI", (tmp_path / "vco.osdi", tmp_path / "pump.osdi"))
    for path in (behaviour.LOGIC, behaviour.MASTER, *behaviour.OSDI):
        path.write_text("")
    drifted, shifts = behaviour.drift_parameters(drifting_parameters(), "cold", "hot")
    drift = (shifts, 7.5e-6, 3e-6, 12.5e-6)
    deck = behaviour.loop_deck(drifted, "drift32_cold", 40e-6, [5e-9], "logic", master_args=["32", "retry=32"],
                               until_done=True, drift=drift)
    assert "nvco vctrl vz b0 b1 b2 b3 drift outp outn ring" in deck
    assert f"df7={shifts[7]:.6e}" in deck
    assert "vdrift drift 0 pwl(0 0 7.500000e-06 0 1.050000e-05 1)" in deck
    assert "stop when v(settled_a) > 0.6" in deck and "stop when v(done_a) > 0.6" in deck
    assert f"in_high={drifted.window_high_v - behaviour.RAIL_MARGIN:.4f}" in deck
    assert "eprint band3 > band3_events.txt" in deck and "echo run_end" in deck
    plain = behaviour.loop_deck(typical_parameters(), "step", 1e-6, [5e-9], "static", band=7, ratio=28)
    assert "nvco vctrl vz b0 b1 b2 b3 0 outp outn ring" in plain and "df7=" not in plain and "vdrift" not in plain
    with pytest.raises(behaviour.ModelError):
        behaviour.loop_deck(drifted, "drift32_cold", 11e-6, [5e-9], "logic", master_args=["32"], drift=drift)


# ----------------------------------------------------------------------------
# Band tables at the ends of the range
# ----------------------------------------------------------------------------

def test_extreme_commands_set_the_temperature_after_reset():
    commands = fits.extreme_commands("hot")
    assert commands[:4] == ["alterparam vdd=1.14", "alterparam vcc=3.135", "reset", "option temp=125.0"]
    assert "op" in commands[4:]


def test_check_temperature_reads_every_analysis():
    reply = ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\nGAIN band=8\n"
             "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n")
    assert fits.check_temperature(reply, -40.0) == 2
    for text, temperature in ((reply, 125.0), (reply.replace("-40.000000", "27.000000", 1), -40.0),
                              ("GAIN band=8\n", -40.0), ("Doing analysis at TEMP = cold and TNOM = 27\n", -40.0)):
        with pytest.raises(MeasureError):
            fits.check_temperature(text, temperature)


def test_scaled_table_follows_the_nearest_measured_band():
    corner = [2e9 + 0.1e9 * band for band in range(16)]
    table = fits.scaled_table({4: 1.05 * corner[4], 9: 1.02 * corner[9]}, corner)
    assert table[4] == pytest.approx(1.05 * corner[4]) and table[9] == pytest.approx(1.02 * corner[9])
    assert table[0] == pytest.approx(1.05 * corner[0]) and table[6] == pytest.approx(1.05 * corner[6])
    assert table[7] == pytest.approx(1.02 * corner[7]) and table[15] == pytest.approx(1.02 * corner[15])


@pytest.mark.parametrize("measured, corner", [
    ({}, [2e9] * 16),
    ({4: float("nan")}, [2e9 + 0.1e9 * band for band in range(16)]),
    ({4: 2.4e9, 5: 2.3e9}, [2e9 + 0.1e9 * band for band in range(16)]),
    ({4: 2.4e9}, [2e9] * 15),
])
def test_scaled_table_garbled(measured, corner):
    with pytest.raises(MeasureError):
        fits.scaled_table(measured, corner)


def test_search_walk_gives_the_bands_it_may_pick():
    table = lambda band: 2.0e9 * 1.08 ** band
    ends = set()
    fits.search_walk(table, 1.04 * table(7), ends=ends)
    assert ends == {7, 8}
    ends = set()
    fits.search_walk(table, 1.01 * table(7), ends=ends)
    assert ends == {6, 7, 8}

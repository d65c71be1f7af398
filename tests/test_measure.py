# ============================================================================
# test_measure.py   Known answers for the bench measurements
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def square(period, delay, stop, step=1e-12, rise=20e-12):
    time = np.arange(0, stop, step)
    phase = np.mod(time - delay, period) / period
    value = np.clip(np.minimum(phase, 1 - phase) * period / rise * 2 - period / (2 * rise) + 0.5, 0, 1) * 1.2
    return time, value


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_crossings_find_rising_and_falling_edges():
    time = np.array([0, 1, 2, 3, 4.0])
    value = np.array([0, 1, 0, 1, 0.0])
    assert measure.crossings(time, value, 0.5).tolist() == [0.5, 2.5]
    assert measure.crossings(time, value, 0.5, rising=False).tolist() == [1.5, 3.5]


def test_frequency_of_a_known_square_wave():
    time, value = square(10e-9, 1e-9, 200e-9)
    edges = measure.crossings(time, value, 0.6)
    assert measure.frequency(edges) == pytest.approx(100e6, rel=1e-4)


def test_offset_sign_is_positive_when_feedback_lags():
    reference = np.arange(10) * 10e-9
    assert measure.edge_offsets(reference, reference + 200e-12) == pytest.approx(np.full(10, 200e-12))
    assert measure.edge_offsets(reference, reference - 200e-12) == pytest.approx(np.full(10, -200e-12))


def loop_table(reference, feedback, release, stop, vdd=1.2, step=2e-12, edge=40e-12):
    """A loop table with REF and FB rising at the given times (each high for 4 ns) and ENABLE at release."""
    time = np.arange(0, stop, step)

    def train(edges):
        value = np.zeros_like(time)
        for start in edges:
            value = np.maximum(value, np.clip((time - start) / edge + 0.5, 0, 1) * np.clip((start + 4e-9 - time) / edge + 0.5, 0, 1))
        return value * vdd

    enable = np.clip((time - release) / edge + 0.5, 0, 1) * vdd
    return {"time": time, "v(ref)": train(reference), "v(fb)": train(feedback), "v(enable)": enable}


def test_loop_edges_keep_reference_edges_after_the_release():
    reference = 3e-9 + np.arange(8) * 10e-9
    feedback = reference + 150e-12
    found_reference, found_feedback = measure.loop_edges(loop_table(reference, feedback, 27e-9, 90e-9), 1.2)
    assert found_reference == pytest.approx(reference[3:], abs=0.5e-12)
    assert found_feedback == pytest.approx(feedback, abs=0.5e-12)
    assert measure.edge_offsets(found_reference, found_feedback) == pytest.approx(np.full(5, 150e-12), abs=0.5e-12)


def test_loop_edges_read_at_half_of_the_given_vdd():
    # edges read at a fixed 0.6 V would move by 10 ps with VDD at 1.0 V and 40 ps edges
    table = loop_table([5e-9], [6e-9], 1e-9, 12e-9, vdd=1.0)
    reference, _ = measure.loop_edges(table, 1.0)
    assert reference == pytest.approx([5e-9], abs=0.5e-12)


@pytest.mark.parametrize("read, missing, release, vdd", [
    (measure.loop_edges, "v(enable)", 1e-9, 1.2),
    (measure.loop_edges, None, 20e-9, 1.2),
    (measure.ref_fb_edges, "v(fb)", 1e-9, 1.2),
    (measure.ref_fb_edges, None, 1e-9, 0.0),
])
def test_edges_refuse_a_missing_column_release_or_supply(read, missing, release, vdd):
    table = loop_table([5e-9], [6e-9], release, 12e-9)
    if missing:
        del table[missing]
    with pytest.raises(MeasureError):
        read(table, vdd)


def test_driver_delay_is_read_from_the_probe_edges():
    reference = 1e-9 + 150e-12 + np.arange(7) * 10e-9
    assert measure.driver_delay(reference, 1e-9, 10e-9) == pytest.approx(150e-12)
    assert measure.driver_delay(reference, 0.5e-9, 10e-9) == pytest.approx(650e-12)


def test_driver_delay_refuses_no_edges_or_period():
    with pytest.raises(MeasureError):
        measure.driver_delay(np.array([]), 1e-9, 10e-9)
    with pytest.raises(MeasureError):
        measure.driver_delay(np.array([1.1e-9]), 1e-9, 0.0)


def test_next_feedback_edge_steps_on_from_the_last_settled_edges():
    feedback = 34.3e-9 + np.arange(4) * 10.02e-9
    assert measure.next_feedback_edge(feedback, 40e-9, 65e-9, 10e-9) == pytest.approx(34.3e-9 + 4 * 10.02e-9)
    assert measure.next_feedback_edge(feedback, 40e-9, 75e-9, 10e-9) == pytest.approx(34.3e-9 + 5 * 10.02e-9)


def test_next_feedback_edge_refuses_unsettled_or_wrong_edges():
    with pytest.raises(MeasureError):
        measure.next_feedback_edge(np.array([34.3e-9, 44.3e-9]), 40e-9, 60e-9, 10e-9)
    with pytest.raises(MeasureError):
        measure.next_feedback_edge(34.3e-9 + np.arange(4) * 5e-9, 30e-9, 60e-9, 10e-9)


def clock_and_feedback(clock_period, delay, stop=72e-9):
    clock = 30.07e-9 + np.arange(0, stop - 30.07e-9, clock_period)
    return clock, clock[6::7] + delay


@pytest.mark.parametrize("delay", [120e-12, 380e-12])
def test_feedback_edge_from_clock_follows_the_clock_and_the_counter_delay(delay):
    # the FB period drifts from 10.01 to 9.99 ns, and a rough guess 15 ps off still finds the edge
    clock, feedback = clock_and_feedback(10e-9 / 7, delay)
    clock = clock + np.cumsum(np.linspace(1.4e-12, -1.4e-12, clock.size))
    feedback = clock[6::7] + delay
    expected = clock[-1] + 2 * (clock[-1] - clock[-2]) + delay
    found = measure.feedback_edge_from_clock(clock, feedback, expected + 15e-12)
    assert found == pytest.approx(expected, abs=1e-15)
    assert measure.feedback_edge_from_clock(clock, feedback, expected - 15e-12) == pytest.approx(expected, abs=1e-15)


def test_feedback_edge_from_clock_refuses_missing_or_past_edges():
    clock, feedback = clock_and_feedback(10e-9 / 7, 120e-12)
    with pytest.raises(MeasureError):
        measure.feedback_edge_from_clock(clock[:1], feedback, 80e-9)
    with pytest.raises(MeasureError):
        measure.feedback_edge_from_clock(clock, np.array([]), 80e-9)
    with pytest.raises(MeasureError):
        measure.feedback_edge_from_clock(clock, feedback, clock[-1] - 3e-9)
    with pytest.raises(MeasureError):
        measure.feedback_edge_from_clock(clock[clock > 60e-9], feedback[:1], 80e-9)


def test_lock_error_takes_the_largest_magnitude_in_either_order():
    reference = np.arange(20) * 10e-9
    offsets = np.zeros(20)
    offsets[12], offsets[15] = 5e-12, -30e-12
    assert measure.lock_error(reference, reference + offsets) == pytest.approx(30e-12)
    offsets[12], offsets[15] = -30e-12, 5e-12
    assert measure.lock_error(reference, reference + offsets) == pytest.approx(30e-12)


def test_lock_error_looks_only_at_the_last_cycles():
    reference = np.arange(20) * 10e-9
    offsets = np.full(20, 2e-12)
    offsets[5] = 400e-12
    assert measure.lock_error(reference, reference + offsets, cycles=10) == pytest.approx(2e-12)


def test_lock_error_needs_enough_edges():
    with pytest.raises(MeasureError):
        measure.lock_error(np.arange(5) * 10e-9, np.arange(5) * 10e-9)


def test_settle_trend_is_the_change_of_the_fitted_line_over_ten_cycles():
    reference = np.arange(80) * 10e-9
    # a ramp of -0.1 ps a cycle moves by 1 ps in ten cycles, in either direction
    offsets = 20e-12 - 0.1e-12 * np.arange(80)
    assert measure.settle_trend(reference, reference + offsets) == pytest.approx((1e-12, 0.0), abs=1e-18)
    assert measure.settle_trend(reference, reference - offsets) == pytest.approx((1e-12, 0.0), abs=1e-18)
    assert measure.settle_trend(reference, reference + offsets, span=49)[0] == pytest.approx(4.9e-12)
    assert measure.settle_trend(reference, reference + offsets, cycles=20)[0] == pytest.approx(1e-12)
    assert measure.settle_figure(reference, reference + offsets) == pytest.approx(1e-12)


def test_settle_trend_ignores_a_static_offset_and_the_alternation_of_the_halves():
    reference = np.arange(60) * 10e-9
    offsets = 15e-12 + 1e-12 * (-1.0) ** np.arange(60)
    # a +-1 ps alternation gives the line over 50 cycles a slope of 6 / 2499 of
    # its size, whose value at the pairs' centres is the whole residual
    line, ringing = measure.settle_trend(reference, reference + offsets)
    assert line == pytest.approx(60e-12 / 2499)
    assert ringing == pytest.approx(24 * 6e-12 / 2499)
    assert measure.settle_figure(reference, reference + offsets) < 0.1e-12
    offsets[5] = 300e-12
    assert measure.settle_trend(reference, reference + offsets) == pytest.approx((line, ringing))
    assert measure.settle_figure(reference, reference + 37e-12) == pytest.approx(0.0, abs=1e-18)


def test_settle_trend_reads_one_pair_off_the_line():
    reference = np.arange(50) * 10e-9
    offsets = np.zeros(50)
    offsets[24:26] = 4e-12
    # the line sits at 8 / 50 ps with no slope, so the pair stands 3.84 ps off it
    assert measure.settle_trend(reference, reference + offsets) == pytest.approx((0.0, 3.84e-12), abs=1e-18)
    offsets[24:26] = -4e-12
    assert measure.settle_figure(reference, reference + offsets) == pytest.approx(3.84e-12)


def test_settle_trend_reads_the_worst_of_two_pairs_in_either_order():
    reference = np.arange(50) * 10e-9
    offsets = np.zeros(50)
    # pairs 14 cycles either side of the centre: the line's mean is 0.08 ps,
    # its slope 6 * 28 / 10412.5 ps a cycle, so the larger stands 3.694 ps off
    offsets[10:12], offsets[38:40] = 4e-12, -2e-12
    assert measure.settle_trend(reference, reference + offsets)[1] == pytest.approx(3.6941e-12, rel=1e-4)
    offsets[10:12], offsets[38:40] = -2e-12, 4e-12
    assert measure.settle_trend(reference, reference + offsets)[1] == pytest.approx(3.6941e-12, rel=1e-4)


def test_settle_trend_pairs_each_rising_half_with_the_falling_half_after_it():
    # 100 edges from the release leave 50 ahead of the window, so its first
    # edge is the rising half's
    reference = np.arange(100) * 10e-9
    offsets = 3e-12 + 1e-12 * (-1.0) ** np.arange(100)
    offsets[74:76] += 4e-12
    assert measure.settle_trend(reference, reference + offsets)[1] == pytest.approx(3.84e-12, abs=0.02e-12)
    # the same rise over the falling half and the next rising half splits over two pairs
    offsets[74:76] -= 4e-12
    offsets[75:77] += 4e-12
    assert measure.settle_trend(reference, reference + offsets)[1] == pytest.approx(1.84e-12, abs=0.02e-12)
    with pytest.raises(MeasureError):
        measure.settle_trend(reference[:99], reference[:99] + offsets[:99])


@pytest.mark.parametrize("period", [8, 12.5, 20, 25])
def test_settle_figure_fails_a_loop_that_keeps_ringing(period):
    reference = np.arange(100) * 10e-9
    # the line alone reads 1.56, 0.96, 0.77 and 0.96 ps for these, under the limit
    offsets = 40e-12 * np.cos(2 * np.pi * np.arange(100) / period)
    line, ringing = measure.settle_trend(reference, reference + offsets)
    assert line == pytest.approx({8: 1.56e-12, 12.5: 0.96e-12, 20: 0.77e-12, 25: 0.96e-12}[period], abs=0.01e-12)
    # pairs keep cos(pi / period) of the swing, and the line tilts where the
    # window holds no whole number of periods
    assert 0.9 * 40e-12 * np.cos(np.pi / period) < ringing < 1.15 * 40e-12
    assert measure.settle_figure(reference, reference + offsets) == ringing
    offsets = 40e-12 * np.sin(2 * np.pi * np.arange(100) / period)
    assert 0.9 * 40e-12 * np.cos(np.pi / period) < measure.settle_figure(reference, reference + offsets) < 1.15 * 40e-12


def test_settle_trend_of_a_settling_tail_is_larger_than_of_a_settled_one():
    reference = np.arange(150) * 10e-9
    offsets = -30e-12 * np.exp(-np.arange(150) / 20)
    late = measure.settle_figure(reference, reference + offsets)
    early = measure.settle_figure(reference[:100], reference[:100] + offsets[:100])
    assert late < 0.05e-12 and early > 0.3e-12


def test_settle_figure_fails_a_slipped_cycle():
    reference = np.arange(100) * 10e-9
    # one FB edge missing from the last 50 stands a whole period off its REF edge
    feedback = np.delete(reference + 2e-12, 70)
    assert measure.settle_figure(reference, feedback) > 1e-9
    assert measure.last_count_error(reference, feedback) == 1


def test_last_count_error_sees_what_the_offsets_cannot():
    reference = np.arange(100) * 10e-9
    assert measure.last_count_error(reference, reference + 2e-12) == 0
    # an extra FB edge halfway between two REF edges leaves every nearest offset alone
    feedback = np.sort(np.append(reference + 2e-12, 805e-9))
    assert measure.settle_figure(reference, feedback) == pytest.approx(0.0, abs=1e-18)
    assert measure.last_count_error(reference, feedback) == 1
    # FB slipping a whole cycle over the window counts one edge short
    slipping = np.arange(99) * 10e-9 * 100 / 99
    assert measure.last_count_error(reference, slipping) == 1
    assert measure.settle_figure(reference, slipping) > 2e-12


def test_last_count_error_looks_only_at_the_last_cycles():
    reference = np.arange(100) * 10e-9
    feedback = np.delete(reference, 30)
    assert measure.last_count_error(reference, feedback) == 0
    assert measure.last_count_error(reference, feedback, cycles=80) == 1


@pytest.mark.parametrize("reference, feedback, cycles", [
    (np.arange(49) * 10e-9, np.arange(49) * 10e-9, 50),
    (np.arange(60) * 10e-9, np.array([1e-9, float("nan")]), 50),
    (np.append(np.arange(59) * 10e-9, float("nan")), np.arange(60) * 10e-9, 50),
    (np.arange(60)[::-1] * 10e-9, np.arange(60) * 10e-9, 50),
    (np.arange(60) * 10e-9, np.arange(60) * 10e-9, 1),
])
def test_last_count_error_refuses_short_or_garbled_edges(reference, feedback, cycles):
    with pytest.raises(MeasureError):
        measure.last_count_error(reference, feedback, cycles)


@pytest.mark.parametrize("edges, cycles, span", [(49, 50, 10), (10, 2, 10), (60, 50, 0), (60, 49, 10)])
def test_settle_trend_needs_enough_edges_an_even_count_and_a_span(edges, cycles, span):
    reference = np.arange(edges) * 10e-9
    with pytest.raises(MeasureError):
        measure.settle_trend(reference, reference, cycles, span)


@pytest.mark.parametrize("reference, feedback", [
    (np.arange(60) * 10e-9, []),
    (np.arange(60) * 10e-9, [float("nan")] * 60),
    (np.append(np.arange(59) * 10e-9, float("nan")), np.arange(60) * 10e-9),
    (np.arange(60)[::-1] * 10e-9, np.arange(60) * 10e-9),
])
def test_settle_figure_refuses_missing_or_garbled_edges(reference, feedback):
    with pytest.raises(MeasureError):
        measure.settle_figure(reference, feedback)


def released(offset):
    reference = 60e-9 + np.arange(20) * 10e-9
    return reference, np.concatenate([[50e-9], reference]) + offset


def test_halves_paired_when_the_first_fb_edge_after_the_release_is_compared():
    reference, feedback = released(2e-12)
    assert measure.halves_paired(55e-9, reference, feedback)
    # FB 200 ps ahead of REF is still the first edge after a release at 55 ns
    assert measure.halves_paired(55e-9, *released(-200e-12))


def test_halves_paired_refuses_an_fb_edge_ahead_of_the_compared_one():
    reference, feedback = released(2e-12)
    assert not measure.halves_paired(55e-9, reference, np.sort(np.append(feedback, 57e-9)))
    # the compared edge 200 ps ahead of REF falls before a release at 59.9 ns
    assert not measure.halves_paired(59.9e-9, *released(-200e-12))


@pytest.mark.parametrize("release, reference, feedback", [
    (float("nan"), np.arange(20) * 10e-9, np.arange(20) * 10e-9),
    (55e-9, np.arange(5) * 10e-9, np.arange(20) * 10e-9),
    (55e-9, np.arange(20) * 10e-9, []),
    (55e-9, np.arange(20) * 10e-9, np.append(np.arange(19) * 10e-9, float("nan"))),
    (55e-9, np.arange(20) * 10e-9, np.arange(20)[::-1] * 10e-9),
])
def test_halves_paired_refuses_missing_or_garbled_edges(release, reference, feedback):
    with pytest.raises(MeasureError):
        measure.halves_paired(release, reference, feedback)


def test_count_error_sees_a_missing_and_an_extra_edge():
    reference = np.arange(12) * 10e-9 + 1e-9
    assert measure.count_error(reference, reference, 0, 100e-9) == 0
    assert measure.count_error(reference, np.delete(reference, 4), 0, 100e-9) == 1
    assert measure.count_error(reference, np.sort(np.append(reference, 35e-9)), 0, 100e-9) == 1


def test_count_error_refuses_an_empty_window():
    with pytest.raises(MeasureError):
        measure.count_error(np.arange(5) * 1e-9, np.arange(5) * 1e-9, 2e-9, 2e-9)


def test_pump_step_change_outside_and_inside_td():
    # 200 ps beyond a td of 100 ps gives 300 ps of UP, 0.375 mV on 40 pF at 50 uA
    assert measure.pump_step_change([200e-12], 50e-6, 40e-12, 100e-12) == pytest.approx(0.375e-3)
    # 50 ps inside td gives twice the offset, 100 ps
    assert measure.pump_step_change([50e-12], 50e-6, 40e-12, 100e-12) == pytest.approx(0.125e-3)
    assert measure.pump_step_change([-200e-12, -50e-12], 50e-6, 40e-12, 100e-12) == pytest.approx(-0.5e-3)
    assert measure.pump_step_change([200e-12, 150e-12, 50e-12], 50e-6, 40e-12, 100e-12) == pytest.approx(0.8125e-3)


@pytest.mark.parametrize("offsets, current, capacitance, td", [
    ([], 50e-6, 40e-12, 100e-12),
    ([float("nan")], 50e-6, 40e-12, 100e-12),
    ([200e-12], 0.0, 40e-12, 100e-12),
    ([200e-12], 50e-6, float("inf"), 100e-12),
    ([200e-12], 50e-6, 40e-12, -1e-12),
])
def test_pump_step_change_refuses_missing_or_garbled_input(offsets, current, capacitance, td):
    with pytest.raises(MeasureError):
        measure.pump_step_change(offsets, current, capacitance, td)


def test_correction_sign_follows_the_error_and_the_gain():
    assert measure.correction_sign(+0.9e-3, 1e-3, +200e-12, 30e-12, 200e-12) == 1
    assert measure.correction_sign(-0.9e-3, 1e-3, +200e-12, 30e-12, 200e-12) == -1
    assert measure.correction_sign(-0.9e-3, -1e-3, -200e-12, -30e-12, 200e-12) == 1
    assert measure.correction_sign(+0.9e-3, -1e-3, -200e-12, -30e-12, 200e-12) == -1
    assert measure.correction_sign(+0.9e-3, 1e-3, +200e-12, 30e-12, 200e-12, kvco_sign=-1) == -1


def test_correction_sign_needs_half_of_what_the_pumps_move():
    # dead pumps: VCTRL barely moves, the right way or not at all
    assert measure.correction_sign(+0.02e-3, 1e-3, +200e-12, 190e-12, 200e-12) == 0
    assert measure.correction_sign(0.0, 1e-3, +200e-12, 190e-12, 200e-12) == 0
    assert measure.correction_sign(+0.45e-3, 1e-3, +200e-12, 30e-12, 200e-12) == 0
    assert measure.correction_sign(+0.55e-3, 1e-3, +200e-12, 30e-12, 200e-12) == 1
    assert measure.correction_sign(-0.55e-3, 1e-3, -200e-12, -30e-12, 200e-12) == 1


def test_correction_sign_needs_the_offset_to_shrink_below_the_step():
    assert measure.correction_sign(+0.9e-3, 1e-3, +200e-12, 250e-12, 200e-12) == 0
    assert measure.correction_sign(+0.9e-3, 1e-3, +200e-12, -250e-12, 200e-12) == 0
    assert measure.correction_sign(+0.9e-3, 1e-3, +200e-12, 200e-12, 200e-12) == 0
    assert measure.correction_sign(+0.9e-3, 1e-3, +200e-12, 199e-12, 200e-12) == 1


@pytest.mark.parametrize("values", [
    (float("nan"), 1e-3, 200e-12, 30e-12, 200e-12),
    (0.9e-3, float("inf"), 200e-12, 30e-12, 200e-12),
    (0.9e-3, 1e-3, 0.0, 30e-12, 200e-12),
    (0.9e-3, 0.0, 200e-12, 30e-12, 200e-12),
    (0.9e-3, 1e-3, 200e-12, float("nan"), 200e-12),
    (0.9e-3, 1e-3, 200e-12, 30e-12, 0.0),
    (0.9e-3, 1e-3, 200e-12, 30e-12, None),
])
def test_correction_sign_refuses_a_missing_value(values):
    with pytest.raises(MeasureError):
        measure.correction_sign(*values)


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

BANDS = [1.9e9 * 1.05 ** band for band in range(16)]


@pytest.mark.parametrize("target, band", [(2.8e9, 8), (2.79e9, 8), (2.85e9, 8), (2.9e9, 9), (1.0e9, 0), (9.0e9, 15)])
def test_nearest_band_of_a_known_table(target, band):
    found, asked = measure.nearest_band(lambda one: BANDS[one], target)
    assert found == band
    assert len(asked) <= 6
    assert all(asked[one] == BANDS[one] for one in asked)


def test_nearest_band_picks_the_nearer_of_two_neighbours_in_either_order():
    below, above = 2.7e9, 2.95e9
    table = [1e9 + 0.01e9 * band for band in range(16)]
    table[7], table[8] = below, above
    table[9:] = [3e9 + 0.1e9 * band for band in range(7)]
    assert measure.nearest_band(lambda one: table[one], 2.80e9)[0] == 7
    assert measure.nearest_band(lambda one: table[one], 2.86e9)[0] == 8


def test_nearest_band_refuses_a_missing_or_falling_frequency():
    with pytest.raises(MeasureError):
        measure.nearest_band(lambda one: float("nan"), 2.8e9)
    with pytest.raises(MeasureError):
        measure.nearest_band(lambda one: BANDS[15 - one], 2.8e9)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_average_power_of_two_supplies():
    time = np.linspace(0, 10e-9, 1001)
    vcc_current = np.full_like(time, 10e-3)
    vdd_current = np.where(time < 5e-9, 0.0, 2e-3)
    power = measure.average_power(time, [(3.3, vcc_current), (1.2, vdd_current)], 0, 10e-9)
    assert power == pytest.approx(3.3 * 10e-3 + 1.2 * 1e-3, rel=1e-3)


def test_average_power_refuses_an_empty_window():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        measure.average_power(time, [(3.3, np.ones(11))], 20e-9, 30e-9)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_read_table_returns_named_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(ref) v(fb)\n 0 0 1\n 1e-9 1.2 0\n")
    table = measure.read_table(path, ["v(ref)", "v(fb)"])
    assert table["v(fb)"].tolist() == [1, 0]


@pytest.mark.parametrize("text", [
    "",
    " v(ref) time\n 0 0\n 1 1\n",
    " time v(ref)\n 0 0\n",
    " time v(ref)\n 0 0\n 1e-9 abc\n",
    " time v(ref)\n 0 0\n 1e-9\n",
    " time v(ref)\n 1e-9 0\n 0 1\n",
    " time v(ref)\n 0 0\n 1e-9 nan\n",
])
def test_read_table_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path, ["v(ref)"])


def test_read_table_refuses_a_missing_file_or_column(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt", ["v(ref)"])
    path = tmp_path / "wave.txt"
    path.write_text(" time v(ref)\n 0 0\n 1e-9 1\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, ["v(fb)"])


# ----------------------------------------------------------------------------
# Oscillator bands
# ----------------------------------------------------------------------------

def band_text(low=2.0, step=0.1, span=0.3, bands=16, points=5, worst=None):
    lines = []
    for band in range(bands):
        base = low + step * band
        top = base + span - (0.25 if band == worst else 0)
        for k in range(points):
            lines.append(f"VCO band={band} vctrl={0.8 + 0.4 * k:.2f} f_ghz={base + (top - base) * k / (points - 1):.4f}")
    return "\n".join(["Circuit: vco", *lines, "done"])


def test_band_figures_of_a_known_table():
    low, high, overlap = measure.band_figures(measure.read_band_points(band_text()))
    assert low == pytest.approx(2.0)
    assert high == pytest.approx(2.0 + 1.5 + 0.3)
    assert overlap == pytest.approx(200 * 0.2 / (2.0 + 1.4 + 0.3 + 2.0 + 1.5), rel=1e-6)


@pytest.mark.parametrize("worst", [3, 11])
def test_band_overlap_takes_the_smallest_wherever_it_lies(worst):
    _, _, overlap = measure.band_figures(measure.read_band_points(band_text(worst=worst)))
    top, bottom = 2.0 + 0.1 * worst + 0.05, 2.0 + 0.1 * (worst + 1)
    assert overlap == pytest.approx(200 * (top - bottom) / (top + bottom), rel=1e-6)


def test_band_overlap_is_negative_for_a_gap():
    _, _, overlap = measure.band_figures(measure.read_band_points(band_text(step=0.4)))
    assert overlap < 0


def test_band_points_refuse_garbled_or_missing_lines():
    with pytest.raises(MeasureError):
        measure.read_band_points("VCO band=3 vctrl=1.0 f_ghz=oops")
    with pytest.raises(MeasureError):
        measure.read_band_points("VCO band=3 vctrl=1.0")
    text = "\n".join(line for line in band_text().split("\n") if "band=7 " not in line)
    with pytest.raises(MeasureError):
        measure.band_figures(measure.read_band_points(text))
    text = "\n".join(line for line in band_text().split("\n") if not line.startswith("VCO band=2 vctrl=1.20 "))
    with pytest.raises(MeasureError):
        measure.band_figures(measure.read_band_points(text))


# ----------------------------------------------------------------------------
# Detector dead zone
# ----------------------------------------------------------------------------

def sweep_text(charge):
    return "\n".join(f"DEADZONE phase_ps={phase} charge_fc={charge(phase):.4f}" for phase in range(-60, 65, 5))


def test_a_linear_detector_has_no_flat_step():
    points = measure.read_sweep(sweep_text(lambda phase: 0.1 * phase))
    assert len(points) == 25
    assert measure.flat_steps(points) == 0


def test_a_dead_zone_shows_as_flat_steps():
    zone = lambda phase: 0.1 * (phase - 15 if phase > 15 else phase + 15 if phase < -15 else 0)
    assert measure.flat_steps(measure.read_sweep(sweep_text(zone))) == 6


def test_a_swapped_sign_makes_every_step_flat():
    assert measure.flat_steps(measure.read_sweep(sweep_text(lambda phase: -0.1 * phase))) == 24


def test_halved_gain_in_one_region_is_not_flat_but_a_quarter_is():
    half = lambda phase: 0.1 * phase if phase < 0 else 0.05 * phase
    assert measure.flat_steps(measure.read_sweep(sweep_text(half))) == 0
    tenth = lambda phase: 0.1 * phase if phase < 0 else 0.01 * phase
    assert measure.flat_steps(measure.read_sweep(sweep_text(tenth))) == 12


def test_sweep_refuses_garbled_or_short_input():
    with pytest.raises(MeasureError):
        measure.read_sweep("DEADZONE phase_ps=5 charge_fc=nan")
    with pytest.raises(MeasureError):
        measure.read_sweep("DEADZONE phase_ps=5")
    with pytest.raises(MeasureError):
        measure.flat_steps(measure.read_sweep(sweep_text(lambda phase: phase).split("\n", 22)[-1]))
    with pytest.raises(MeasureError):
        measure.flat_steps([(0, 0), (0, 1), (5, 2), (10, 3), (15, 4)])


# ----------------------------------------------------------------------------
# Replica loop settling
# ----------------------------------------------------------------------------

def lagged_ring(f_before, f_after, tau, step_time=5e-9, stop=17e-9, sample=2e-12):
    time = np.arange(0, stop, sample)
    return time, np.sin(2 * np.pi * measure.lag_phase(time, step_time, f_before, f_after, tau))


@pytest.mark.parametrize("tau", [0.8e-9, 1.5e-9, 3e-9])
def test_time_constant_of_a_known_lag(tau):
    time, difference = lagged_ring(2.8e9, 2.9e9, tau)
    starts, ends = measure.ring_periods(time, difference, 1e-9)
    found, low, high, overshoot = measure.step_time_constant(starts, ends, 5e-9)
    assert found == pytest.approx(tau, rel=0.03)
    assert low == pytest.approx(2.8e9, rel=1e-4)
    assert high == pytest.approx(2.9e9, rel=1e-4)
    assert overshoot < 0.05


def test_time_constant_of_a_falling_step():
    time, difference = lagged_ring(3.0e9, 2.9e9, 1.2e-9)
    starts, ends = measure.ring_periods(time, difference, 1e-9)
    found, low, high, _ = measure.step_time_constant(starts, ends, 5e-9)
    assert found == pytest.approx(1.2e-9, rel=0.03)
    assert (low, high) == (pytest.approx(3.0e9, rel=1e-4), pytest.approx(2.9e9, rel=1e-4))


def test_overshoot_of_a_ringing_step():
    # second-order step with a damping of 0.3, which overshoots by 37 %
    time = np.arange(0, 17e-9, 2e-12)
    late = np.maximum(time - 5e-9, 0)
    damping, natural = 0.3, 2 * np.pi * 300e6
    ringing = natural * np.sqrt(1 - damping ** 2)
    settled = 1 - np.exp(-damping * natural * late) * (np.cos(ringing * late) + damping / np.sqrt(1 - damping ** 2) * np.sin(ringing * late))
    rate = 2.8e9 + 0.1e9 * settled
    phase = np.concatenate([[0], np.cumsum(rate[1:] * np.diff(time))])
    starts, ends = measure.ring_periods(time, np.sin(2 * np.pi * phase), 1e-9)
    assert measure.step_time_constant(starts, ends, 5e-9)[3] == pytest.approx(0.37, abs=0.05)


def test_time_constant_needs_a_step_and_periods():
    time, difference = lagged_ring(2.8e9, 2.8e9, 1e-9)
    starts, ends = measure.ring_periods(time, difference, 1e-9)
    with pytest.raises(MeasureError):
        measure.step_time_constant(starts, ends, 5e-9)
    time, difference = lagged_ring(2.8e9, 2.9e9, 1e-9)
    starts, ends = measure.ring_periods(time, difference, 1e-9)
    with pytest.raises(MeasureError):
        measure.step_time_constant(starts[:20], ends[:20], 5e-9)
    with pytest.raises(MeasureError):
        measure.ring_periods(time[:50], difference[:50])


def test_time_constant_that_has_not_settled_fails():
    time, difference = lagged_ring(2.8e9, 2.9e9, 20e-9)
    starts, ends = measure.ring_periods(time, difference, 1e-9)
    with pytest.raises(MeasureError):
        measure.step_time_constant(starts, ends, 5e-9)


# ----------------------------------------------------------------------------
# Ring bias start-up
# ----------------------------------------------------------------------------

def test_ptat_share_of_a_running_core():
    # Vt ln 8 at 27 C is 53.75 mV
    assert measure.ptat_share(0.05375, 27) == pytest.approx(1.0, rel=1e-3)
    assert measure.ptat_share(0.05375 / 2, 27) == pytest.approx(0.5, rel=1e-3)
    # the same voltage is a smaller share when hot
    assert measure.ptat_share(0.05375, 125) == pytest.approx(300.15 / 398.15, rel=1e-3)


def test_ptat_share_refuses_a_temperature_outside_the_kit():
    with pytest.raises(MeasureError):
        measure.ptat_share(0.05, 300)


def test_powerup_lines_are_read_and_failed_cases_refused():
    text = ("POWERUP ramp=1e-6 order=0 pe_v=0.0537 pe_early_v=0.0536 vcc_v=3.3 vdd_v=1.2 ready=1.001e-6 file=a.txt\n"
            "other line\n"
            "POWERUP ramp=1e-4 order=2 pe_v=0.001 pe_early_v=0.001 vcc_v=3.3 vdd_v=1.2 ready=2.00001e-4 file=b.txt\n")
    assert measure.read_powerup(text) == [(1e-6, 0, 0.0537, 0.0536, 1.001e-6, "a.txt"),
                                          (1e-4, 2, 0.001, 0.001, 2.00001e-4, "b.txt")]
    with pytest.raises(MeasureError):
        measure.read_powerup("POWERUP ramp=1e-6 order=1 pe_v= pe_early_v= vcc_v= vdd_v= ready= file=a.txt\n")
    with pytest.raises(MeasureError):
        measure.read_powerup("POWERUP ramp=1e-6 order=1 pe_v=nan pe_early_v=0 vcc_v=3.3 vdd_v=1.2 ready=1e-6 file=a.txt\n")
    with pytest.raises(MeasureError):
        measure.read_powerup("POWERUP ramp=1e-6 order=1 pe_v=0.05 pe_early_v=0.05 vcc_v=3.3 vdd_v=1.2 ready=x file=a.txt\n")
    with pytest.raises(MeasureError):
        measure.read_powerup("POWERUP ramp=1e-6 order=1 pe_v=0.05 pe_early_v=0.05 vcc_v=3.3 vdd_v=1.2\n")


def settling(final=50e-6, start=1e-6, tau=0.5e-6, stop=8e-6, sign=-1):
    """A current that rises (sign -1) or falls (sign 1) to its final value from start."""
    time = np.linspace(0, stop, 16001)
    value = final * (1 + sign * np.exp(-np.maximum(time - start, 0) / tau))
    return time, value


@pytest.mark.parametrize("sign", [-1, 1])
def test_settling_ends_where_the_error_falls_under_the_share(sign):
    # exp(-t / tau) = 0.01 at t = tau ln 100
    time, value = settling(sign=sign)
    assert measure.settled_after(time, value, 1e-6, 0.01) == pytest.approx(0.5e-6 * np.log(100), rel=1e-3)
    assert measure.settled_after(time, -value, 1e-6, 0.01) == pytest.approx(0.5e-6 * np.log(100), rel=1e-3)
    assert measure.settled_after(time, value, 1e-6, 0.02) == pytest.approx(0.5e-6 * np.log(50), rel=1e-3)


def test_settling_counts_from_the_given_start():
    time, value = settling()
    assert measure.settled_after(time, value, 2e-6, 0.01) == pytest.approx(0.5e-6 * np.log(100) - 1e-6, rel=1e-3)
    assert measure.settled_after(time, value, 4e-6, 0.01) == 0.0


def test_a_late_excursion_sets_the_settling():
    time, value = settling(tau=0.2e-6)
    value = value + np.where((time > 2.9e-6) & (time < 3.0e-6), 2e-6, 0.0)
    assert measure.settled_after(time, value, 1e-6, 0.01) == pytest.approx(2e-6, abs=1e-9)


@pytest.mark.parametrize("case", ["unsettled", "zero", "backwards", "nan", "start", "share", "short"])
def test_settling_refuses_a_record_it_cannot_judge(case):
    time, value = settling()
    start, share = 1e-6, 0.01
    if case == "unsettled":
        time, value = settling(tau=2e-6)
    elif case == "zero":
        value = value - value[-1]
    elif case == "backwards":
        time = time[::-1].copy()
    elif case == "nan":
        value[100] = np.nan
    elif case == "start":
        start = 9e-6
    elif case == "share":
        share = 1.5
    elif case == "short":
        value = value[:-1]
    with pytest.raises(MeasureError):
        measure.settled_after(time, value, start, share)


def test_feedback_period_is_the_last_spacing_after_settling():
    feedback = np.array([12.1e-9, 22.3e-9, 32.31e-9, 42.33e-9])
    assert measure.feedback_period(feedback, 20e-9) == pytest.approx(10.02e-9)


@pytest.mark.parametrize("feedback", [np.array([]), np.array([32.3e-9]), np.array([12.1e-9, 22.3e-9, 25e-9]),
                                      np.array([42.3e-9, 32.3e-9])])
def test_feedback_period_refuses_too_few_or_unordered_edges(feedback):
    with pytest.raises(MeasureError):
        measure.feedback_period(feedback, 24e-9)


def two_rate_ring(first_hz, last_hz, change, stop, step=1e-12):
    time = np.arange(0.0, stop, step)
    phase = np.where(time < change, first_hz * time, first_hz * change + last_hz * (time - change))
    return time, np.sin(2 * np.pi * phase)


def test_ring_halves_reads_each_half_in_its_order():
    time, ring = two_rate_ring(2.8e9, 2.9e9, 5e-9, 9.5e-9)
    assert measure.ring_halves(time, ring, 1e-9, 9e-9) == pytest.approx((2.8e9, 2.9e9), rel=1e-4)
    time, ring = two_rate_ring(2.9e9, 2.8e9, 5e-9, 9.5e-9)
    assert measure.ring_halves(time, ring, 1e-9, 9e-9) == pytest.approx((2.9e9, 2.8e9), rel=1e-4)


@pytest.mark.parametrize("start, stop", [(9e-9, 1e-9), (4e-9, 4e-9), (20e-9, 30e-9)])
def test_ring_halves_refuses_an_empty_window_or_too_few_edges(start, stop):
    time, ring = two_rate_ring(2.8e9, 2.8e9, 5e-9, 9.5e-9)
    with pytest.raises(MeasureError):
        measure.ring_halves(time, ring, start, stop)


def test_phase_ramp_is_positive_for_a_slow_ring():
    assert measure.phase_ramp(2.8e9, 28, 10e-9) == pytest.approx(0.0, abs=1e-18)
    assert measure.phase_ramp(2.8e9 / 1.001, 28, 10e-9) == pytest.approx(10e-12)
    assert measure.phase_ramp(2.8e9 / 0.999, 28, 10e-9) == pytest.approx(-10e-12)


@pytest.mark.parametrize("ring_hz, ratio, period", [(float("nan"), 28, 10e-9), (0.0, 28, 10e-9), (-2.8e9, 28, 10e-9),
                                                    (2.8e9, 0, 10e-9), (2.8e9, 28, 0.0)])
def test_phase_ramp_refuses_a_missing_or_garbled_input(ring_hz, ratio, period):
    with pytest.raises(MeasureError):
        measure.phase_ramp(ring_hz, ratio, period)

# ============================================================================
# test_chain.py   Counts, ring outputs and sweep plan of bench chain
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

import chain
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
RING_HZ = 5e9


def clock_and_feedback(ratio=24, periods=30, delay=0.37e-9, lengths=None, hz=RING_HZ):
    """Input edges of a ring at hz and FB edges that follow every ratio-th of them by a fixed delay."""
    clock = np.arange(ratio * (periods + 3)) / hz + 0.2e-9
    lengths = lengths or [ratio] * periods
    places = np.concatenate(([0], np.cumsum(lengths)))
    return clock, clock[places] + delay


def clipped_sine(hz=RING_HZ, swing=0.35, level=3.1, edge=2.0, stop=4e-9, steps=200, phase=0.3):
    time = np.arange(0, stop, 1 / (hz * steps))
    wave = swing / 2 / math.tanh(edge) * np.tanh(edge * np.sin(2 * math.pi * hz * time + phase))
    return time, level + wave, level - wave


# ----------------------------------------------------------------------------
# Counting
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [24, 32])
def test_exact_count(ratio):
    clock, feedback = clock_and_feedback(ratio)
    count = chain.count_error(clock, feedback, ratio)
    assert count.error == 0
    assert count.edges == chain.CHECKED * ratio
    assert count.first == pytest.approx(feedback[chain.SKIP])
    assert count.last == pytest.approx(feedback[chain.SKIP + chain.CHECKED])


def test_count_of_the_wrong_ratio():
    clock, feedback = clock_and_feedback(32)
    assert chain.count_error(clock, feedback, 24).error == 8


@pytest.mark.parametrize("lengths", [[24] * 5 + [25, 23] + [24] * 23, [24] * 5 + [23, 26] + [24] * 23,
                                     [24] * 5 + [26, 23] + [24] * 23])
def test_count_takes_the_largest_miss_in_either_order(lengths):
    clock, feedback = clock_and_feedback(lengths=lengths)
    assert chain.count_error(clock, feedback, 24).error == max(abs(n - 24) for n in lengths)


def test_misses_in_the_skipped_periods_are_not_counted():
    clock, feedback = clock_and_feedback(lengths=[20, 27] + [24] * 28)
    assert chain.count_error(clock, feedback, 24).error == 0


def test_stopped_feedback_is_a_whole_ratio_wrong():
    clock, feedback = clock_and_feedback()
    assert chain.count_error(clock, feedback[:chain.SKIP + chain.CHECKED], 24).error == 24
    assert chain.count_error(clock, [], 24).error == 24


def test_count_refuses_a_missing_input():
    _, feedback = clock_and_feedback()
    with pytest.raises(MeasureError):
        chain.count_error([1e-9], feedback, 24)


# ----------------------------------------------------------------------------
# Converter duty cycle
# ----------------------------------------------------------------------------

def square(duties, period=0.8e-9, vdd=1.2, steps=100):
    time, value = [], []
    for index, duty in enumerate(duties):
        start = index * period
        local = np.arange(steps) / steps * period
        time.append(start + local)
        value.append(np.where(local < duty / 100 * period, vdd, 0.0))
    time = np.concatenate(time)
    value = np.concatenate(value).astype(float)
    return time, value


def test_duty_known_answer():
    time, value = square([40.0] * 100)
    low, high = chain.duty_range(time, value, 0.6, 0, time[-1])
    assert low == pytest.approx(40, abs=1.5)
    assert high == pytest.approx(40, abs=1.5)


@pytest.mark.parametrize("order", [1, -1])
def test_duty_extremes_in_either_order(order):
    duties = ([45.0] * 45 + [38.0] + [52.0] + [45.0] * 45)[::order]
    time, value = square(duties)
    low, high = chain.duty_range(time, value, 0.6, 0, time[-1])
    assert low == pytest.approx(38, abs=1.5)
    assert high == pytest.approx(52, abs=1.5)


def test_duty_refuses_too_few_periods():
    time, value = square([50.0] * 20)
    with pytest.raises(MeasureError, match="converter periods"):
        chain.duty_range(time, value, 0.6, 0, time[-1])


def test_duty_shows_a_runt_as_an_extreme():
    time, value = square([50.0] * 100)
    runt = (time > 10.1e-9) & (time < 10.12e-9)
    value[runt] = 1.2
    low, high = chain.duty_range(time, value, 0.6, 0, time[-1])
    assert low < 10 and high > 75


# ----------------------------------------------------------------------------
# Ring outputs
# ----------------------------------------------------------------------------

def test_cycle_mean_of_a_ramp():
    time = np.linspace(0, 1, 101)
    assert chain.cycle_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        chain.cycle_mean(time, time, 0.5, 1.5)


@pytest.mark.parametrize("edge", [0.5, 2.0, 4.0])
def test_edge_factor_inverts_the_clipped_slope(edge):
    assert chain.edge_factor(edge / math.tanh(edge)) == pytest.approx(edge, rel=1e-4)


def test_edge_factor_of_a_sine_and_of_bad_slopes():
    assert chain.edge_factor(1.0) == chain.EDGE_LEAST
    assert chain.edge_factor(0.9) == chain.EDGE_LEAST
    for bad in (0.0, -1.0, math.nan, 100.0):
        with pytest.raises(MeasureError):
            chain.edge_factor(bad)


@pytest.mark.parametrize("swing, level, edge", [(0.35, 3.1, 2.0), (0.2, 2.9, 0.5), (0.5, 3.2, 4.0)])
def test_output_levels_known_answers(swing, level, edge):
    time, positive, negative = clipped_sine(swing=swing, level=level, edge=edge)
    found = chain.output_levels(time, positive, negative, 0.5e-9, 3.8e-9)
    assert found.hz == pytest.approx(RING_HZ, rel=1e-4)
    assert found.swing == pytest.approx(swing, rel=0.01)
    assert found.level == pytest.approx(level, abs=1e-4)
    assert found.edge == pytest.approx(edge, rel=0.05)


def test_output_levels_refuse_a_still_ring():
    time = np.linspace(0, 4e-9, 1000)
    with pytest.raises(MeasureError):
        chain.output_levels(time, np.full_like(time, 3.1), np.full_like(time, 3.0), 0.5e-9, 3.8e-9)


def probed(ohm, current=20e-6, drift=0.0, start=3e-9, width=3e-9):
    time, positive, negative = clipped_sine(stop=start + 2 * width)
    shift = np.where((time > start) & (time < start + width), current * ohm, 0.0) - drift * time
    return time, positive - shift, negative - shift, start, start + width, current


@pytest.mark.parametrize("ohm", [150.0, 300.0, 600.0])
def test_output_resistance_known_answer(ohm):
    assert chain.output_resistance(*probed(ohm)) == pytest.approx(ohm, rel=0.01)


def test_output_resistance_cancels_a_steady_drift():
    assert chain.output_resistance(*probed(300.0, drift=2e6)) == pytest.approx(300.0, rel=0.02)


def test_output_resistance_refuses_a_rise_and_a_short_run():
    with pytest.raises(MeasureError, match="no resistance"):
        chain.output_resistance(*probed(-300.0))
    time, positive, negative, start, stop, current = probed(300.0)
    keep = time < stop + 0.8e-9
    with pytest.raises(MeasureError, match="too few periods"):
        chain.output_resistance(time[keep], positive[keep], negative[keep], start, stop, current)


# ----------------------------------------------------------------------------
# Sweep plan
# ----------------------------------------------------------------------------

def plan(passing):
    tried = []
    while (share := chain.next_share(tried)) is not None:
        tried.append((share, passing(share)))
    return tried, chain.reach(tried)


def test_sweep_capped_when_every_upward_share_divides():
    tried, (best, capped) = plan(lambda share: True)
    assert [share for share, _ in tried] == [1.1, 1.4]
    assert (best, capped) == (1.4, 1)


def test_sweep_stops_at_the_first_upward_miss():
    tried, (best, capped) = plan(lambda share: share < 1.2)
    assert [share for share, _ in tried] == [1.1, 1.4]
    assert (best, capped) == (1.1, 0)


def test_sweep_goes_down_to_the_first_exact_share():
    tried, (best, capped) = plan(lambda share: share < 0.9)
    assert [share for share, _ in tried] == [1.1, 1.0, 0.8]
    assert (best, capped) == (0.8, 0)


def test_sweep_with_no_exact_share_reaches_nothing():
    tried, (best, capped) = plan(lambda share: False)
    assert [share for share, _ in tried] == [1.1, 1.0, 0.8, 0.6]
    assert (best, capped) == (0.0, 0)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("deck, written", [
    ("benches/chain.sp", {"trim0", "trim1", "trim2", "nsel0", "nsel1", "iprobe", "tprobe", "wprobe"}),
    ("benches/chain_sweep.sp", {"fin", "swing", "level", "edge", "rout", "nsel0", "nsel1"})])
def test_decks_use_only_the_written_parameters(deck, written):
    text = (ROOT / deck).read_text()
    used = set(re.findall(r"[A-Za-z_]\w*", " ".join(re.findall(r"\{([^}]*)\}", text))))
    assert used - {"vdd", "vcc", "pi", "tanh", "sin", "time"} == written
    assert not re.search(r"(?im)^\.param", text)

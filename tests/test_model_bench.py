# ============================================================================
# test_model_bench.py   Figures of the fitted loop by ratio
# ============================================================================

import contextlib
import io
import math

import pytest

import loop
import model_bench
from runner import BenchError
from test_loop import bandwidth_of, second_order


def locked_in(band, ratio=28):
    parameters = second_order(1e6, 1.0, ratio=ratio)
    parameters.band_hz = [1e9] * len(parameters.band_hz)
    parameters.band_hz[band] = ratio * 100e6
    parameters.c2_f = 1e-18
    return parameters


def test_ratio_is_judged_in_the_band_where_it_locks():
    parameters = locked_in(9)
    parameters.kz_hz_per_v[9] *= 2
    figures = model_bench.ratio_figures(parameters, {"kvco": {9: 0}, "tau": {9: 0.0}}, 28)
    assert figures["band"] == 9
    assert figures["vctrl_v"] == pytest.approx(parameters.vmid)
    assert figures["bw_mhz"] == pytest.approx(loop.bandwidth_hz(parameters, 28, 9) / 1e6)
    assert figures["bw_mhz"] > 1.3 * bandwidth_of(1e6, 1.0) / 1e6


def test_proportional_unity_gain_frequency_in_hertz():
    parameters = locked_in(4)
    figures = model_bench.ratio_figures(parameters, {"kvco": {4: 0}, "tau": {4: 0.0}}, 28)
    expected = parameters.icp_aux_a[4] * parameters.rz_ohm * parameters.kz_hz_per_v[4] / 28 / (2 * math.pi)
    assert figures["proportional_mhz"] == pytest.approx(expected / 1e6, rel=1e-6)


def test_a_ratio_without_measured_gains_fails():
    with pytest.raises(BenchError):
        model_bench.ratio_figures(locked_in(4), {"kvco": {5: 0}, "tau": {5: 0.0}}, 28)


def test_parallel_runs_print_in_the_order_given():
    import time

    def slow():
        time.sleep(0.2)
        print("slow = 1")
        return 1

    def fast():
        print("fast = 2")
        return 2

    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        results = model_bench.in_parallel({"slow": slow, "fast": fast})
    assert results == {"slow": 1, "fast": 2}
    assert out.getvalue() == "slow = 1\nfast = 2\n"


def test_a_failed_parallel_run_raises_after_its_own_output():
    def failing():
        print("half = 1")
        raise BenchError("no lock")

    out = io.StringIO()
    with contextlib.redirect_stdout(out), pytest.raises(BenchError, match="no lock"):
        model_bench.in_parallel({"fine": lambda: print("fine = 0"), "failing": failing})
    assert out.getvalue() == "fine = 0\nhalf = 1\n"


# ----------------------------------------------------------------------------
# Largest small-step miss
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("misses, expected", [({24: 0.02, 28: 0.05, 32: 0.01}, (28, 0.05)),
                                              ({24: 0.05, 28: 0.02, 32: 0.01}, (24, 0.05)),
                                              ({24: 0.01, 28: 0.02, 32: 0.05}, (32, 0.05))])
def test_worst_miss_is_the_largest_in_any_order(misses, expected):
    assert model_bench.worst_miss(misses) == expected


@pytest.mark.parametrize("misses", [{}, {24: float("nan"), 28: 0.01}, {24: -0.01, 28: 0.01}])
def test_worst_miss_refuses_missing_or_garbled_misses(misses):
    with pytest.raises(BenchError):
        model_bench.worst_miss(misses)

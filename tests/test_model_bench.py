# ============================================================================
# test_model_bench.py   Figures of the fitted loop by ratio
# ============================================================================

import contextlib
import io
import math

import pytest

import loop
import model_bench
from characterise import BenchError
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


# ----------------------------------------------------------------------------
# Agreement of two step responses
# ----------------------------------------------------------------------------

def test_agreement_is_the_largest_difference_over_the_step():
    transistor = [200e-12 * 0.8 ** cycle for cycle in range(40)]
    model = list(transistor)
    model[5] += 30e-12
    model[9] -= 12e-12
    assert model_bench.step_agreement(transistor, model, 200e-12) == pytest.approx(0.15)
    assert model_bench.step_agreement(model, transistor, 200e-12) == pytest.approx(0.15)


def test_agreement_is_read_over_the_shorter_response():
    transistor = [10e-12] * 30
    model = [10e-12] * 25 + [90e-12] * 5
    assert model_bench.step_agreement(transistor, model[:25], 200e-12) == pytest.approx(0.0)
    assert model_bench.step_agreement(transistor, model, 200e-12) == pytest.approx(0.4)


@pytest.mark.parametrize("transistor, model, step", [
    ([1e-12] * 10, [1e-12] * 30, 200e-12),
    ([1e-12] * 30, [math.nan] * 30, 200e-12),
    ([1e-12] * 30, [1e-12] * 30, 0.0),
])
def test_agreement_refuses_short_garbled_or_stepless_responses(transistor, model, step):
    with pytest.raises(BenchError):
        model_bench.step_agreement(transistor, model, step)


def test_agreement_over_a_given_count_of_cycles():
    transistor = [200e-12 * 0.8 ** cycle for cycle in range(10)]
    model = [200e-12 * 0.8 ** cycle for cycle in range(200)]
    model[4] += 40e-12
    model[12] += 100e-12
    assert model_bench.step_agreement(transistor, model, 200e-12, count=10) == pytest.approx(0.2)
    assert model_bench.step_agreement(model, transistor, 200e-12, count=10) == pytest.approx(0.2)
    assert model_bench.step_agreement(model, model[:13], 200e-12, count=13) == pytest.approx(0.0)


@pytest.mark.parametrize("transistor, model, count", [
    ([1e-12] * 10, [1e-12] * 30, 11),
    ([1e-12] * 10, [1e-12] * 30, 0),
    ([1e-12] * 9 + [math.nan], [1e-12] * 30, 10),
])
def test_agreement_over_a_count_refuses_short_or_garbled_responses(transistor, model, count):
    with pytest.raises(BenchError):
        model_bench.step_agreement(transistor, model, 200e-12, count=count)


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

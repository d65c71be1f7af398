# ============================================================================
# test_loop.py   Linear loop model against known loops
# ============================================================================

import math

import numpy as np
import pytest

import loop
from loop import LoopError
from parameters import BANDS, LoopParameters

PHASES = np.arange(-60, 61, 5) * 1e-12


def charge_curve(gain, current, knee=35e-12, offset=0.0):
    """Net charge of a detector whose gain falls to 1 beyond the knee."""
    error = PHASES - offset
    inside = gain * current * error
    outside = np.sign(error) * current * (gain * knee + (np.abs(error) - knee))
    return list(np.where(np.abs(error) <= knee, inside, outside))


def second_order(natural_hz, damping, gain=1.0, ratio=20, kvco=100e6, current=50e-6):
    """A type-II loop with no parasitic pole: C2, replica and delays all zero."""
    wn = 2 * math.pi * natural_hz
    c1 = gain * current * kvco / (ratio * wn ** 2)
    rz = 2 * damping * wn * ratio / (gain * current * kvco)
    return LoopParameters(corner="tt", vdd=1.2, vcc=3.3, vmid=1.6, band_hz=[2e9] * BANDS,
                          kvco_hz_per_v=[kvco] * BANDS, kz_hz_per_v=[kvco] * BANDS,
                          icp_main_a=[current] * BANDS, icp_aux_a=[current] * BANDS,
                          charge_phase_s=list(PHASES), charge_c=charge_curve(gain, current),
                          c1_f=c1, c2_f=0.0, rz_ohm=rz)


def bandwidth_of(natural_hz, damping):
    x = 1 + 2 * damping ** 2
    return natural_hz * math.sqrt(x + math.sqrt(x ** 2 + 1))


def peaking_of(damping):
    x = (math.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    return 10 * math.log10((1 + 4 * damping ** 2 * x) / ((1 - x) ** 2 + 4 * damping ** 2 * x))


# ----------------------------------------------------------------------------
# Detector gain
# ----------------------------------------------------------------------------

def test_detector_gain_is_the_slope_near_lock():
    parameters = second_order(1e6, 1.0, gain=2.35)
    assert loop.detector_gain(parameters) == pytest.approx(2.35, rel=1e-6)


def test_detector_gain_follows_an_offset_lock_point():
    slope, zero = loop.lock_slope(PHASES, charge_curve(2.0, 50e-6, offset=-7e-12))
    assert slope == pytest.approx(100e-6, rel=1e-6)
    assert zero == pytest.approx(-7e-12, abs=1e-15)


def test_detector_gain_uses_the_pump_current_of_the_sweeps_band():
    parameters = second_order(1e6, 1.0, gain=2.0)
    parameters.icp_main_a[parameters.charge_band] *= 2
    assert loop.detector_gain(parameters) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("charge", [
    [],
    list(-np.array(charge_curve(2.0, 50e-6))),
    list(np.abs(charge_curve(2.0, 50e-6)) + 1e-15),
    charge_curve(2.0, 50e-6)[:-1] + [float("nan")],
])
def test_detector_gain_refuses_missing_falling_or_garbled_curves(charge):
    phases = list(PHASES) if charge else []
    with pytest.raises(LoopError):
        loop.lock_slope(phases, charge)


# ----------------------------------------------------------------------------
# Bandwidth and peaking of second-order loops
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("damping", [0.7071, 1.0, 2.0])
def test_second_order_loop_gives_its_known_bandwidth_and_peaking(damping):
    parameters = second_order(1e6, damping)
    for sampled in (False, True):
        assert loop.bandwidth_hz(parameters, 20, 5, sampled) == pytest.approx(bandwidth_of(1e6, damping), rel=0.01)
        assert loop.peaking_db(parameters, 20, 5, sampled) == pytest.approx(peaking_of(damping), abs=0.03)


def test_known_values_of_the_formulas():
    assert bandwidth_of(1.0, 0.7071) == pytest.approx(2.058, abs=0.001)
    assert peaking_of(0.7071) == pytest.approx(2.09, abs=0.01)
    assert peaking_of(1.0) == pytest.approx(1.25, abs=0.01)


def test_twice_the_pump_current_moves_both_figures():
    parameters = second_order(1e6, 0.7071)
    parameters.icp_aux_a = [2 * value for value in parameters.icp_aux_a]
    parameters.icp_main_a = [2 * value for value in parameters.icp_main_a]
    parameters.charge_c = [2 * value for value in parameters.charge_c]
    assert loop.bandwidth_hz(parameters, 20, 5) > 1.3 * bandwidth_of(1e6, 0.7071)
    assert loop.peaking_db(parameters, 20, 5) < 0.7 * peaking_of(0.7071)


def test_twice_the_ratio_halves_the_loop_gain():
    parameters = second_order(1e6, 1.0, ratio=20)
    assert loop.open_loop(parameters, 40, 5, 3e6) == pytest.approx(loop.open_loop(parameters, 20, 5, 3e6) / 2, rel=1e-9)


def test_only_the_asked_band_counts():
    parameters = second_order(1e6, 1.0)
    parameters.kz_hz_per_v[6] *= 2
    parameters.kvco_hz_per_v[6] *= 2
    assert loop.bandwidth_hz(parameters, 20, 5) == pytest.approx(bandwidth_of(1e6, 1.0), rel=0.01)
    assert loop.bandwidth_hz(parameters, 20, 6) > 1.3 * bandwidth_of(1e6, 1.0)


# ----------------------------------------------------------------------------
# Parasitic poles and delay
# ----------------------------------------------------------------------------

def test_vz_pole_delay_and_replica_pole_add_peaking():
    parameters = second_order(1e6, 0.7071)
    plain = loop.peaking_db(parameters, 20, 5)
    for name, value in (("c2_f", 0.3 * parameters.c1_f), ("replica_tau_s", 30e-9), ("detector_delay_s", 30e-9)):
        changed = second_order(1e6, 0.7071)
        setattr(changed, name, value)
        assert loop.peaking_db(changed, 20, 5) > plain + 0.3, name


def test_delay_lowers_the_phase_margin_by_its_phase_at_crossover():
    parameters = second_order(1e6, 1.0)
    crossover = loop.crossover_hz(parameters, 20, 5, sampled=False)
    margin = loop.phase_margin_deg(parameters, 20, 5, sampled=False)
    parameters.detector_delay_s = 10e-9
    expected = margin - 360 * crossover * 10e-9
    assert loop.phase_margin_deg(parameters, 20, 5, sampled=False) == pytest.approx(expected, abs=1.0)


def test_sampled_loop_refuses_frequencies_above_half_the_reference():
    with pytest.raises(LoopError):
        loop.open_loop(second_order(1e6, 1.0), 20, 5, 60e6)


@pytest.mark.parametrize("name, value", [("c1_f", 0.0), ("rz_ohm", float("nan")), ("c2_f", -1e-12)])
def test_missing_or_garbled_parameters_fail(name, value):
    parameters = second_order(1e6, 1.0)
    setattr(parameters, name, value)
    with pytest.raises(LoopError):
        loop.bandwidth_hz(parameters, 20, 5)


def test_missing_band_value_fails():
    parameters = second_order(1e6, 1.0)
    parameters.icp_aux_a[5] = 0.0
    with pytest.raises(LoopError, match="icp_aux_a"):
        loop.peaking_db(parameters, 20, 5)

# ============================================================================
# test_phase_noise.py   Phase noise and jitter arithmetic
# ============================================================================

import numpy as np
import pytest

import phase_noise as pn
from typical_loop import datasheet_parameters

CARRIER = 2.8e9


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def test_inverse_square_integrates_to_closed_form():
    level = 1e-3                                      # rad^2/Hz at 1 Hz
    density = level / pn.OFFSETS_HZ ** 2
    expected = np.sqrt(level * (1 / pn.BAND_LOW_HZ - 1 / pn.BAND_HIGH_HZ)) / (2 * np.pi * CARRIER)
    assert pn.integrated_jitter_s(pn.OFFSETS_HZ, density, CARRIER) == pytest.approx(expected, rel=1e-9)


def test_flat_and_inverse_densities_on_a_coarse_grid():
    offsets = np.geomspace(1e4, 5e7, 7)
    flat = pn.integrated_jitter_s(offsets, np.full(7, 1e-14), CARRIER)
    assert flat == pytest.approx(np.sqrt(1e-14 * (5e7 - 1e4)) / (2 * np.pi * CARRIER), rel=1e-9)
    inverse = pn.integrated_jitter_s(offsets, 1e-10 / offsets, CARRIER)
    assert inverse == pytest.approx(np.sqrt(1e-10 * np.log(5e3)) / (2 * np.pi * CARRIER), rel=1e-9)


def test_only_the_band_is_integrated():
    offsets = np.geomspace(1e3, 1e8, 701)
    density = np.where((offsets >= 1e4) & (offsets <= 5e7), 1e-14, 1.0)
    wide = pn.integrated_jitter_s(offsets, density, CARRIER)
    assert wide == pytest.approx(np.sqrt(1e-14 * (5e7 - 1e4)) / (2 * np.pi * CARRIER), rel=1e-6)


def test_jitter_from_a_known_dbc_level():
    # -100 dBc/Hz flat over 50 MHz: 2 * 1e-10 * 5e7 = 0.01 rad^2, 0.1 rad rms
    density = pn.floor_phase_noise(pn.OFFSETS_HZ, -100.0)
    assert pn.integrated_jitter_s(pn.OFFSETS_HZ, density, CARRIER) * 2 * np.pi * CARRIER == pytest.approx(
        0.1 * np.sqrt(1 - 1e4 / 5e7), rel=1e-9)
    assert pn.single_sideband_dbc(density) == pytest.approx(np.full(pn.OFFSETS_HZ.size, -100.0))


@pytest.mark.parametrize("offsets, density", [
    (np.geomspace(2e4, 5e7, 50), np.ones(50)),               # starts above 10 kHz
    (np.geomspace(1e4, 4e7, 50), np.ones(50)),               # ends below 50 MHz
    (np.geomspace(1e4, 5e7, 50), np.ones(49)),               # one density short
    (np.geomspace(1e4, 5e7, 50)[::-1], np.ones(50)),         # falling offsets
    (np.geomspace(1e4, 5e7, 50), np.r_[np.ones(49), np.nan]),
    (np.geomspace(1e4, 5e7, 50), np.r_[np.ones(49), -1.0]),
])
def test_garbled_phase_noise_fails(offsets, density):
    with pytest.raises(pn.NoiseError):
        pn.integrated_jitter_s(offsets, density, CARRIER)


# ----------------------------------------------------------------------------
# Impulse sensitivity function
# ----------------------------------------------------------------------------

def sinusoid_kicks(count=24, amplitude=3e12, offset=2e11, charge=5e-15, skew=0.4):
    phase = 2 * np.pi * (np.arange(count) + 0.3) / count
    shift = charge * (offset + amplitude * np.sin(phase + skew))
    return phase, shift, charge


def test_sinusoidal_isf_gives_its_known_rms_and_mean():
    phase, shift, charge = sinusoid_kicks()
    coefficients = pn.isf_from_kicks(phase, shift, charge)
    assert pn.isf_dc(coefficients) == pytest.approx(2e11, rel=1e-9)
    assert pn.isf_rms(coefficients) == pytest.approx(np.sqrt(2e11 ** 2 + 3e12 ** 2 / 2), rel=1e-9)
    assert pn.isf_at(coefficients, 0.5) == pytest.approx(2e11 + 3e12 * np.sin(0.9), rel=1e-9)


def test_isf_follows_the_sign_of_the_shift():
    phase, shift, charge = sinusoid_kicks()
    assert pn.isf_at(pn.isf_from_kicks(phase, -shift, charge), np.pi / 2 - 0.4) == pytest.approx(-3.2e12, rel=1e-9)


def test_isf_needs_enough_kicks_with_charge():
    phase, shift, charge = sinusoid_kicks(count=9)
    with pytest.raises(pn.NoiseError):
        pn.isf_from_kicks(phase, shift, charge)
    phase, shift, _ = sinusoid_kicks()
    with pytest.raises(pn.NoiseError):
        pn.isf_from_kicks(phase, shift, 0.0)
    with pytest.raises(pn.NoiseError):
        pn.isf_from_kicks(phase, shift[:-1], 1e-15)


def test_white_node_noise_through_a_sinusoidal_isf():
    x = 2 * np.pi * np.arange(64) / 64
    amplitude, white = 3e12, 4e-24
    density = pn.node_phase_noise(pn.OFFSETS_HZ, amplitude * np.sin(x), np.full(64, white))
    assert density == pytest.approx(amplitude ** 2 / 2 * white / (2 * np.pi * pn.OFFSETS_HZ) ** 2, rel=1e-9)


def test_cyclostationary_white_noise_weights_the_isf():
    # Noise present only where the ISF is high doubles the weighting of h^2.
    x = 2 * np.pi * np.arange(64) / 64
    isf = 3e12 * np.sin(x)
    gated = np.where(np.abs(np.sin(x)) > np.sqrt(0.5), 8e-24, 0.0)
    density = pn.node_phase_noise(pn.OFFSETS_HZ, isf, gated)
    assert density[0] == pytest.approx(np.mean(isf ** 2 * gated) / (2 * np.pi * 1e4) ** 2, rel=1e-9)
    assert density[0] > 1.5 * pn.node_phase_noise(pn.OFFSETS_HZ, isf, np.full(64, 4e-24))[0]


def test_flicker_is_upconverted_by_the_isf_mean():
    x = 2 * np.pi * np.arange(32) / 32
    isf = 2e11 + 3e12 * np.sin(x)
    corner = 1e-20                                   # A^2 at 1 Hz
    flicker = np.tile(corner / pn.OFFSETS_HZ, (32, 1))
    density = pn.node_phase_noise(pn.OFFSETS_HZ, isf, np.zeros(32), flicker)
    assert density == pytest.approx(2e11 ** 2 * corner / pn.OFFSETS_HZ / (2 * np.pi * pn.OFFSETS_HZ) ** 2, rel=1e-9)
    with pytest.raises(pn.NoiseError):
        pn.node_phase_noise(pn.OFFSETS_HZ, isf, np.zeros(32), flicker[:, :-1])


def test_control_noise_through_the_gain():
    density = pn.fm_phase_noise(pn.OFFSETS_HZ, 400e6, 1e-16)
    assert density == pytest.approx((400e6) ** 2 * 1e-16 / pn.OFFSETS_HZ ** 2, rel=1e-12)


def test_edge_jitter_keeps_its_rms_over_the_nyquist_band():
    # White jitter sampled at the reference carries its variance from 0 to half the rate.
    offsets = np.geomspace(1e-3, 50e6, 2001)
    density = pn.timing_phase_noise(offsets, 1e-12)
    rms_rad = pn.integrated_jitter_s(offsets, density, 1.0, offsets[0], offsets[-1]) * 2 * np.pi
    assert rms_rad / (2 * np.pi * 100e6) == pytest.approx(1e-12, rel=1e-6)
    with pytest.raises(pn.NoiseError):
        pn.timing_phase_noise(offsets, float("nan"))


# ----------------------------------------------------------------------------
# Loop shaping
# ----------------------------------------------------------------------------

def test_loop_passes_the_reference_in_band_and_the_ring_out_of_band():
    parameters = datasheet_parameters("tt")
    band = 7
    shape = pn.shaping(parameters, 28, band, np.array([1e4, 4.9e7]))
    assert shape["reference"][0] == pytest.approx(28 ** 2, rel=1e-3)
    assert shape["vco"][0] < 1e-4
    assert shape["vco"][1] == pytest.approx(1, abs=0.3)
    assert shape["reference"][1] < 28 ** 2 / 10


def test_pump_transfers_add_up_to_the_detector_path():
    # A reference phase step reaches the pumps as gain * Icp / (2 pi) per radian.
    parameters = datasheet_parameters("tt")
    band, offsets = 7, np.array([1e4, 3e4])
    transfer = pn.transfers(parameters, 28, band, offsets)
    gain = 2.35
    pumps = (transfer["main"] * gain * parameters.icp_main_a[band]
             + transfer["aux"] * gain * parameters.icp_aux_a[band]) / (2 * np.pi)
    assert np.abs(pumps) == pytest.approx(np.abs(transfer["reference"]), rel=2e-2)


def test_unknown_source_kind_fails():
    parameters = datasheet_parameters("tt")
    with pytest.raises(pn.NoiseError):
        pn.closed_loop_noise(parameters, 28, 7, pn.OFFSETS_HZ, {"ring": ("oscillator", np.ones(pn.OFFSETS_HZ.size))})

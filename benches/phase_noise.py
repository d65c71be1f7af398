# ============================================================================
# phase_noise.py   Phase noise and jitter arithmetic of the loop
# ============================================================================

import numpy as np

import loop
from parameters import REFERENCE_HZ

BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 50e6
OFFSETS_HZ = np.geomspace(BAND_LOW_HZ, BAND_HIGH_HZ, 481)
REFERENCE_FLOOR_DBC = -150.0         # assumed floor of the 100 MHz reference, for the estimate only

# The sampled loop has no response at half the reference, the top of the
# band, so its gain is read just below it.
SAMPLED_TOP_HZ = 0.4999 * REFERENCE_HZ


class NoiseError(ValueError):
    pass


def checked(name, values, least=0.0):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise NoiseError(f"{name} holds no values or a value that is not a finite number")
    if np.any(array < least):
        raise NoiseError(f"{name} holds a value below {least:g}")
    return array


# ----------------------------------------------------------------------------
# Impulse sensitivity function
# ----------------------------------------------------------------------------

def isf_from_kicks(kick_phase_rad, shift_rad, charge_c, harmonics=4):
    """Fourier coefficients of the ISF in rad per coulomb, fitted to charge kicks.

    Each kick at oscillator phase x (rad) moves the oscillator's phase by
    shift (rad, late negative) for its charge. The ISF h(x) = shift / charge
    is fitted by least squares to c0 + sum(a_k cos kx + b_k sin kx); the result
    is [c0, a1, b1, a2, b2, ...].
    """
    phase = checked("kick phases", kick_phase_rad, -np.inf)
    shift = checked("phase shifts", shift_rad, -np.inf)
    charge = np.broadcast_to(np.asarray(charge_c, dtype=float), phase.shape)
    if phase.shape != shift.shape:
        raise NoiseError(f"{phase.size} kick phases and {shift.size} phase shifts")
    if not np.all(np.isfinite(charge)) or np.any(charge == 0):
        raise NoiseError("a kick has no charge")
    if phase.size < 2 * harmonics + 2:
        raise NoiseError(f"{phase.size} kicks cannot fit {harmonics} harmonics")
    basis = isf_basis(phase, harmonics)
    coefficients, *_ = np.linalg.lstsq(basis, shift / charge, rcond=None)
    return coefficients


def isf_basis(phase_rad, harmonics):
    columns = [np.ones_like(phase_rad)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phase_rad), np.sin(k * phase_rad)]
    return np.stack(columns, axis=-1)


def isf_at(coefficients, phase_rad):
    coefficients = np.asarray(coefficients, dtype=float)
    harmonics = (coefficients.size - 1) // 2
    return isf_basis(np.asarray(phase_rad, dtype=float), harmonics) @ coefficients


def isf_rms(coefficients):
    coefficients = np.asarray(coefficients, dtype=float)
    return float(np.sqrt(coefficients[0] ** 2 + np.sum(coefficients[1:] ** 2) / 2))


def isf_dc(coefficients):
    return float(np.asarray(coefficients, dtype=float)[0])


# ----------------------------------------------------------------------------
# Free-running oscillator
# ----------------------------------------------------------------------------

def node_phase_noise(offset_hz, isf_rad_per_c, white_a2_hz, flicker_a2_hz=None):
    """One-sided phase noise S_phi (rad^2/Hz) of the oscillator from one node's noise current.

    The node's noise current is sampled at points spread evenly over the
    cycle, with the ISF at the same points. White noise at each point
    (A^2/Hz) is weighted by the square of the ISF, and flicker noise
    (A^2/Hz at each offset, shape points x offsets) by the ISF's mean, since
    it moves slowly against the cycle:

        S_phi(f) = [ mean(h^2 S_w) + mean(h sqrt(S_fl(f)))^2 ] / (2 pi f)^2
    """
    offset = checked("offsets", offset_hz, np.finfo(float).tiny)
    isf = checked("ISF", isf_rad_per_c, -np.inf)
    white = checked("white noise", white_a2_hz)
    if white.shape != isf.shape:
        raise NoiseError(f"{white.size} white-noise points for an ISF of {isf.size}")
    weighted = np.mean(isf ** 2 * white) * np.ones_like(offset)
    if flicker_a2_hz is not None:
        flicker = checked("flicker noise", flicker_a2_hz)
        if flicker.shape != (isf.size, offset.size):
            raise NoiseError(f"flicker noise of shape {flicker.shape}, {(isf.size, offset.size)} expected")
        weighted = weighted + np.mean(isf[:, None] * np.sqrt(flicker), axis=0) ** 2
    return weighted / (2 * np.pi * offset) ** 2


def fm_phase_noise(offset_hz, gain_hz_per_unit, noise_per_hz):
    """S_phi (rad^2/Hz) of a control input with the given gain and noise density (unit^2/Hz)."""
    offset = checked("offsets", offset_hz, np.finfo(float).tiny)
    noise = np.broadcast_to(checked("control noise", noise_per_hz), offset.shape)
    return gain_hz_per_unit ** 2 * noise / offset ** 2


def timing_phase_noise(offset_hz, jitter_s, rate_hz=REFERENCE_HZ):
    """S_phi (rad^2/Hz, in phase of the rate) of a white edge jitter sampled at the rate."""
    offset = checked("offsets", offset_hz, np.finfo(float).tiny)
    if not (np.isfinite(jitter_s) and jitter_s >= 0):
        raise NoiseError(f"an edge jitter of {jitter_s!r} s")
    return np.full_like(offset, (2 * np.pi * rate_hz) ** 2 * 2 * jitter_s ** 2 / rate_hz)


def floor_phase_noise(offset_hz, dbc_per_hz):
    offset = checked("offsets", offset_hz, np.finfo(float).tiny)
    return np.full_like(offset, 2 * 10 ** (dbc_per_hz / 10))


# ----------------------------------------------------------------------------
# Loop shaping
# ----------------------------------------------------------------------------

def loop_gain(parameters, ratio, band, offset_hz):
    """Sampled loop gain, read at SAMPLED_TOP_HZ for offsets at or above it."""
    offset = np.minimum(checked("offsets", offset_hz, np.finfo(float).tiny), SAMPLED_TOP_HZ)
    return loop.open_loop(parameters, ratio, band, offset)


def transfers(parameters, ratio, band, offset_hz):
    """Output phase over each input at the offsets, by kind of source.

    vco: the ring's own phase. reference: phase at the detector's input, in
    reference radians (reference, detector and divider edges). main, aux:
    current into VCTRL and into VZ (rad per A).
    """
    offset = np.asarray(offset_hz, dtype=float)
    gain = loop_gain(parameters, ratio, band, offset)
    s = 2j * np.pi * offset
    replica = 1 / (1 + s * parameters.replica_tau_s)
    main = 2 * np.pi * parameters.kvco_hz_per_v[band] / (s * s * parameters.c1_f) * replica
    aux = (2 * np.pi * parameters.kz_hz_per_v[band] * parameters.rz_ohm
           / ((1 + s * parameters.rz_ohm * parameters.c2_f) * s) * replica)
    error = 1 / (1 + gain)
    return {"vco": error, "reference": ratio * gain * error, "main": main * error, "aux": aux * error}


def shaping(parameters, ratio, band, offset_hz):
    """|Output phase over each input|^2 at the offsets, by kind of source."""
    return {kind: np.abs(value) ** 2 for kind, value in transfers(parameters, ratio, band, offset_hz).items()}


def closed_loop_noise(parameters, ratio, band, offset_hz, sources):
    """Output S_phi of each source; sources is {name: (kind, open S_phi or current density)}."""
    transfer = shaping(parameters, ratio, band, offset_hz)
    shaped = {}
    for name, (kind, density) in sources.items():
        if kind not in transfer:
            raise NoiseError(f"source {name} is of no known kind ({kind})")
        shaped[name] = transfer[kind] * checked(f"source {name}", density)
    return shaped


# ----------------------------------------------------------------------------
# Integrated jitter
# ----------------------------------------------------------------------------

def integrated_jitter_s(offset_hz, phase_noise, carrier_hz, low_hz=BAND_LOW_HZ, high_hz=BAND_HIGH_HZ):
    """Rms jitter (s) of a one-sided S_phi (rad^2/Hz) integrated from low_hz to high_hz.

    The density is taken as a power law between points, so a 1/f^2 segment
    integrates exactly.
    """
    offset = checked("offsets", offset_hz, np.finfo(float).tiny)
    density = checked("phase noise", phase_noise)
    if offset.shape != density.shape or offset.size < 2 or np.any(np.diff(offset) <= 0):
        raise NoiseError("the phase noise needs rising offsets, one density each")
    if offset[0] > low_hz * (1 + 1e-9) or offset[-1] < high_hz * (1 - 1e-9):
        raise NoiseError(f"the offsets {offset[0]:g} to {offset[-1]:g} Hz do not span {low_hz:g} to {high_hz:g} Hz")
    inside = (offset >= low_hz * (1 - 1e-9)) & (offset <= high_hz * (1 + 1e-9))
    total = power_law_integral(offset[inside], density[inside])
    return float(np.sqrt(total) / (2 * np.pi * carrier_hz))


def power_law_integral(frequency, density):
    """Integral of a density over rising frequencies, each segment taken as a power law."""
    total = 0.0
    for f0, f1, s0, s1 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        if s0 <= 0 or s1 <= 0:
            total += (s0 + s1) / 2 * (f1 - f0)
            continue
        slope = np.log(s1 / s0) / np.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * np.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return float(total)


def single_sideband_dbc(phase_noise):
    """L(f) in dBc/Hz of a one-sided S_phi."""
    return 10 * np.log10(np.maximum(checked("phase noise", phase_noise), 1e-300) / 2)

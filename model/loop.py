# ============================================================================
# loop.py   Linear transfer of the surlock loop
# ============================================================================

import numpy as np

from parameters import BANDS, REFERENCE_HZ

NEAR_LOCK_S = 10e-12        # half span of the detector gain fit around the lock point
ALIASES     = 400           # images each side in the sampled loop gain


class LoopError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Detector gain
# ----------------------------------------------------------------------------

def lock_slope(phase_s, charge_c, span_s=NEAR_LOCK_S):
    """Net charge per comparison over phase error (A) near the curve's zero, and that zero (s)."""
    phase = np.asarray(phase_s, dtype=float)
    charge = np.asarray(charge_c, dtype=float)
    if phase.size < 3 or phase.size != charge.size:
        raise LoopError(f"a charge curve of {phase.size} phases and {charge.size} charges")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(charge))):
        raise LoopError("the charge curve holds a value that is not a finite number")
    if np.any(np.diff(phase) <= 0):
        raise LoopError("the charge curve's phases do not rise")
    crossing = np.flatnonzero((charge[:-1] < 0) & (charge[1:] >= 0))
    if crossing.size != 1:
        raise LoopError(f"the net charge rises through zero {crossing.size} times, once expected")
    k = crossing[0]
    zero = phase[k] - charge[k] * (phase[k + 1] - phase[k]) / (charge[k + 1] - charge[k])
    near = np.abs(phase - zero) <= span_s + 1e-15
    if np.count_nonzero(near) < 2:
        raise LoopError(f"fewer than two points of the charge curve lie within {span_s * 1e12:g} ps of lock")
    slope = np.polyfit(phase[near], charge[near], 1)[0]
    if slope <= 0:
        raise LoopError("the net charge falls with phase error near lock")
    return slope, zero


def detector_gain(parameters, span_s=NEAR_LOCK_S):
    """Slope of net charge near lock over the main pump current of the sweep's band."""
    slope, _ = lock_slope(parameters.charge_phase_s, parameters.charge_c, span_s)
    current = parameters.icp_main_a[parameters.charge_band]
    if not current > 0:
        raise LoopError(f"no main pump current in band {parameters.charge_band}, where the charge was swept")
    return slope / current


# ----------------------------------------------------------------------------
# Open and closed loop
# ----------------------------------------------------------------------------

def check_band(parameters, band):
    if not 0 <= band < BANDS:
        raise LoopError(f"band {band} is not a band code")
    values = {name: getattr(parameters, name)[band] for name in ("kvco_hz_per_v", "kz_hz_per_v", "icp_main_a", "icp_aux_a")}
    values |= {name: getattr(parameters, name) for name in ("c1_f", "rz_ohm")}
    bad = [name for name, value in values.items() if not (np.isfinite(value) and value > 0)]
    if bad:
        raise LoopError(f"band {band}: no positive value of {', '.join(bad)}")
    others = {name: getattr(parameters, name) for name in ("c2_f", "replica_tau_s", "detector_delay_s")}
    if bad := [name for name, value in others.items() if not (np.isfinite(value) and value >= 0)]:
        raise LoopError(f"{', '.join(bad)} negative or not a number")


def continuous_loop(parameters, ratio, band, frequency_hz):
    """Loop gain from REF phase to FB phase with the comparisons taken as continuous."""
    check_band(parameters, band)
    if ratio <= 0:
        raise LoopError(f"ratio {ratio} is not positive")
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=complex)
    gain = detector_gain(parameters)
    integral = gain * parameters.icp_main_a[band] * parameters.kvco_hz_per_v[band] / (s * parameters.c1_f)
    proportional = (gain * parameters.icp_aux_a[band] * parameters.kz_hz_per_v[band] * parameters.rz_ohm
                    / (1 + s * parameters.rz_ohm * parameters.c2_f))
    return ((integral + proportional) / (s * ratio) * np.exp(-s * parameters.detector_delay_s)
            / (1 + s * parameters.replica_tau_s))


def open_loop(parameters, ratio, band, frequency_hz, sampled=True):
    """Loop gain from REF phase to FB phase at the given frequencies.

    The pumps deliver their charge in pulses far shorter than a period, so the
    detector is an impulse sampler at REFERENCE_HZ: the sampled loop gain is
    the continuous one summed over its images. Both control inputs share the
    replica loop, so its pole acts on the integral and proportional paths.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    if not sampled:
        return continuous_loop(parameters, ratio, band, frequency)
    if np.any(frequency >= REFERENCE_HZ / 2):
        raise LoopError("a sampled loop has no response at or above half the reference")
    images = np.arange(-ALIASES, ALIASES + 1) * REFERENCE_HZ
    return continuous_loop(parameters, ratio, band, frequency[..., None] + images).sum(axis=-1)


def closed_loop(parameters, ratio, band, frequency_hz, sampled=True):
    """FB phase over REF phase, 1 at low frequency."""
    loop = open_loop(parameters, ratio, band, frequency_hz, sampled)
    return loop / (1 + loop)


# ----------------------------------------------------------------------------
# Bandwidth and peaking
# ----------------------------------------------------------------------------

def response(parameters, ratio, band, sampled=True, low_hz=1e4, points=3000):
    high_hz = 0.499 * REFERENCE_HZ if sampled else 2e8
    frequency = np.geomspace(low_hz, high_hz, points)
    return frequency, np.abs(closed_loop(parameters, ratio, band, frequency, sampled))


def bandwidth_hz(parameters, ratio, band, sampled=True):
    """Highest frequency at which the closed loop falls through -3 dB."""
    frequency, magnitude = response(parameters, ratio, band, sampled)
    level = 10 ** (-3 / 20)
    above = magnitude >= level
    if above[-1] or not above[0]:
        raise LoopError("the closed loop does not fall through -3 dB inside the frequencies searched")
    k = np.flatnonzero(above)[-1]
    x0, x1 = np.log(frequency[k]), np.log(frequency[k + 1])
    y0, y1 = magnitude[k], magnitude[k + 1]
    return float(np.exp(x0 + (level - y0) * (x1 - x0) / (y1 - y0)))


def peaking_db(parameters, ratio, band, sampled=True):
    """Largest closed-loop gain above its low-frequency value."""
    _, magnitude = response(parameters, ratio, band, sampled)
    return float(max(0.0, 20 * np.log10(magnitude.max())))


def crossover_hz(parameters, ratio, band, sampled=True):
    frequency, _ = response(parameters, ratio, band, sampled)
    magnitude = np.abs(open_loop(parameters, ratio, band, frequency, sampled))
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise LoopError("the loop gain stays above 1")
    return float(frequency[below[0]])


def phase_margin_deg(parameters, ratio, band, sampled=True):
    frequency, _ = response(parameters, ratio, band, sampled)
    loop = open_loop(parameters, ratio, band, frequency, sampled)
    below = np.flatnonzero(np.abs(loop) < 1)
    if below.size == 0:
        raise LoopError("the loop gain stays above 1")
    return float(180 + np.degrees(np.unwrap(np.angle(loop))[below[0]]))

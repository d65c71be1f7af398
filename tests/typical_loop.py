# ============================================================================
# typical_loop.py   Loop parameters from the datasheet's corner figures
# ============================================================================

import numpy as np

from parameters import BANDS, LoopParameters

# Schematic bench figures of the datasheet at each corner
DATASHEET = {
    #         vdd    vcc    vmid   band 0   band 15  2.8 GHz band, VCTRL  Kvco   pump     tau     t_d       delay     slope reach
    "tt": (1.2,  3.3,   1.595, 1.479e9, 4.131e9, 7,  1.506, 402e6, 55.4e-6, 2.0e-9, 96.9e-12,  641e-12, 2.35, 35e-12),
    "ss": (1.14, 3.135, 1.506, 1.274e9, 3.458e9, 11, 1.53,  299e6, 52.4e-6, 3.8e-9, 134.5e-12, 895e-12, 2.33, 55e-12),
    "ff": (1.26, 3.465, 1.679, 1.760e9, 5.122e9, 3,  1.55,  614e6, 61.5e-6, 1.6e-9, 67.6e-12,  460e-12, 2.55, 25e-12),
}
TARGET_HZ = 2.8e9


def datasheet_parameters(corner):
    """A LoopParameters built from the datasheet's figures at one corner, for
    tests and hand runs.

    The VCTRL and VZ gains are a fixed share of frequency per volt, the band
    frequencies at VMID run linearly through band 0, the band of 2.8 GHz and
    band 15, and the pump currents follow the band frequency from their band 8
    value. The charge sweep has the measured slope near lock and the pump
    current beyond the reach.
    """
    vdd, vcc, vmid, low_hz, top_hz, band, vctrl, kvco, pump, tau, td, delay, slope, reach = DATASHEET[corner]
    share = kvco / (TARGET_HZ + kvco * (vmid - vctrl))
    at_vmid = lambda hz, volts: hz / (1 + share * (volts - vmid))
    anchors = [at_vmid(low_hz, 0.8), at_vmid(TARGET_HZ, vctrl), at_vmid(top_hz, vcc - 0.9)]
    band_hz = [float(hz) for hz in np.interp(range(BANDS), [0, band, BANDS - 1], anchors)]
    gains = [float(share * hz) for hz in band_hz]
    currents = [float(pump * hz / band_hz[8]) for hz in band_hz]

    phase = np.arange(-60, 61, 5) * 1e-12
    inside = slope * phase
    outside = np.sign(phase) * (slope * reach + np.abs(phase) - reach)
    charge = pump * np.where(np.abs(phase) <= reach, inside, outside)

    return LoopParameters(
        corner=corner, vdd=vdd, vcc=vcc, vmid=vmid,
        band_hz=band_hz, kvco_hz_per_v=gains, kz_hz_per_v=list(gains),
        icp_main_a=currents, icp_aux_a=list(currents),
        replica_tau_s=tau, detector_td_s=td, detector_delay_s=delay,
        charge_phase_s=[float(value) for value in phase], charge_c=[float(value) for value in charge],
        c1_f=20e-12, c2_f=1e-12, rz_ohm=20e3)


def typical_parameters():
    return datasheet_parameters("tt")

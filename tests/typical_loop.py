# ============================================================================
# typical_loop.py   Loop parameters from the datasheet's typical figures
# ============================================================================

import numpy as np

from parameters import BANDS, LoopParameters

# tt figures of the datasheet (schematic benches)
VDD, VCC       = 1.2, 3.3
VMID           = 1.595
BAND0_HZ       = 1.479e9      # band 0 at 0.8 V
BAND15_HZ      = 4.131e9      # band 15 at VCC - 0.9 V
BAND7_HZ       = 2.8e9        # band 7 at 1.506 V
BAND7_VCTRL    = 1.506
KVCO_2G8       = 402e6        # Hz/V at 2.8 GHz
ICP_BAND8      = 55.4e-6      # main and aux pump at band 8
REPLICA_TAU    = 2.0e-9
DETECTOR_TD    = 96.9e-12
DETECTOR_DELAY = 641e-12
SLOPE_NEAR     = 2.35         # net charge slope near lock, over the pump current
REACH          = 35e-12       # where the narrower pulse vanishes


def typical_parameters():
    """A LoopParameters built from the typical figures, for tests and hand runs.

    The VCTRL gain is taken as a fixed share of frequency per volt, the band
    frequencies at VMID run linearly through band 0, band 7 and band 15, and the
    pump currents follow the band frequency from their band 8 value.
    """
    share = KVCO_2G8 / (BAND7_HZ + KVCO_2G8 * (VMID - BAND7_VCTRL))
    at_vmid = lambda hz, volts: hz / (1 + share * (volts - VMID))
    anchors = [at_vmid(BAND0_HZ, 0.8), at_vmid(BAND7_HZ, BAND7_VCTRL), at_vmid(BAND15_HZ, VCC - 0.9)]
    band_hz = [float(hz) for hz in np.interp(range(BANDS), [0, 7, 15], anchors)]
    kvco = [float(share * hz) for hz in band_hz]
    icp = [ICP_BAND8 * hz / band_hz[8] for hz in band_hz]

    phase = np.arange(-60, 61, 5) * 1e-12
    inside = SLOPE_NEAR * phase
    outside = np.sign(phase) * (SLOPE_NEAR * REACH + np.abs(phase) - REACH)
    charge = ICP_BAND8 * np.where(np.abs(phase) <= REACH, inside, outside)

    return LoopParameters(
        corner="tt", vdd=VDD, vcc=VCC, vmid=VMID,
        band_hz=band_hz, kvco_hz_per_v=kvco, kz_hz_per_v=list(kvco),
        icp_main_a=icp, icp_aux_a=list(icp),
        replica_tau_s=REPLICA_TAU, detector_td_s=DETECTOR_TD, detector_delay_s=DETECTOR_DELAY,
        charge_phase_s=[float(value) for value in phase], charge_c=[float(value) for value in charge],
        c1_f=20e-12, c2_f=1e-12, rz_ohm=20e3)

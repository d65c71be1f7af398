# ============================================================================
# parameters.py   Fitted parameters of the behavioural loop
# ============================================================================

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

BANDS = 16
REFERENCE_HZ = 100e6
RATIOS = (24, 28, 32)
NSEL_OF_RATIO = {24: 0, 28: 1, 32: 2}

# Ends of the temperature and supply range: (temperature in C, VDD, VCC)
EXTREMES = {
    "cold": (-40.0, 1.26, 3.465),
    "hot":  (125.0, 1.14, 3.135),
}


@dataclass
class LoopParameters:
    """One corner's loop, as fitted to its block benches.

    Band tables hold one value for each band code 0 to 15. Frequencies are the
    ring's (before the dividers) at VCTRL = VZ = VMID.
    """

    corner: str
    vdd: float
    vcc: float
    vmid: float                                        # V, rest level of VZ and preset level of VCTRL
    band_hz: list = field(default_factory=list)        # ring frequency by band
    kvco_hz_per_v: list = field(default_factory=list)  # VCTRL gain by band
    kz_hz_per_v: list = field(default_factory=list)    # VZ gain by band
    icp_main_a: list = field(default_factory=list)     # main pump current by band
    icp_aux_a: list = field(default_factory=list)      # aux pump current by band
    replica_tau_s: float = 0.0                         # ring frequency's time constant after a VZ step
    detector_td_s: float = 0.0                         # inverter-leg delay t_d of the interleaved PFD
    detector_delay_s: float = 0.0                      # REF edge to UP edge
    counter_delay_s: float = 0.0                       # counter CK edge to FB edge, 0 where not fitted
    charge_phase_s: list = field(default_factory=list)   # net pump charge sweep: phase error (FB late > 0)
    charge_c: list = field(default_factory=list)         # and the main pump's net charge per comparison
    charge_band: int = 8                                 # band of the ring bias during that sweep
    c1_f: float = 0.0
    c2_f: float = 0.0
    rz_ohm: float = 0.0
    window_low_v: float = 0.8                          # pump compliance window
    window_high_v: float = 0.0                         # VCC - 0.9 V
    cold_band_hz: list = field(default_factory=list)   # ring frequency by band at each end of EXTREMES,
    hot_band_hz: list = field(default_factory=list)    # empty where not fitted
    cold_vmid: float = 0.0                             # VMID at each end, 0 where not fitted
    hot_vmid: float = 0.0

    def __post_init__(self):
        for name in ("band_hz", "kvco_hz_per_v", "kz_hz_per_v", "icp_main_a", "icp_aux_a"):
            values = getattr(self, name)
            if len(values) != BANDS:
                raise ValueError(f"{name} holds {len(values)} values, {BANDS} expected")
        for name in ("cold_band_hz", "hot_band_hz"):
            if len(getattr(self, name)) not in (0, BANDS):
                raise ValueError(f"{name} holds {len(getattr(self, name))} values, none or {BANDS} expected")
        if len(self.charge_phase_s) != len(self.charge_c):
            raise ValueError("charge_phase_s and charge_c differ in length")
        if not self.window_high_v:
            self.window_high_v = self.vcc - 0.9

    def band_for(self, target_hz):
        """Band whose frequency at VMID lies nearest the target."""
        return min(range(BANDS), key=lambda band: abs(self.band_hz[band] - target_hz))

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        return cls(**json.loads(Path(path).read_text()))

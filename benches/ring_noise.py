# ============================================================================
# ring_noise.py   Ring impulse sensitivity and its device noise
# ============================================================================

from runner import BenchError


def ring_sources(corner, band, vctrl, vmid, bias):
    """Free-running phase noise of the ring's own sources: ({name: ("vco", S_phi)}, {figure: value})."""
    raise BenchError("the ring's impulse sensitivity and noise are not measured yet")

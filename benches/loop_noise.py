# ============================================================================
# loop_noise.py   Loop transfer and the noise of the in-loop blocks
# ============================================================================

from runner import BenchError


def loop_sources(corner, band, vctrl, vmid, bias, kvco):
    """LoopParameters of the corner's loop, ({name: (kind, density)}, {figure: value})."""
    raise BenchError("the loop's transfer and in-loop noise are not measured yet")

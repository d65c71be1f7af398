# ============================================================================
# drift.py   Held band over temperature and supply
# ============================================================================

from runner import BenchError


def run(corner):
    raise BenchError("the held band is not measured yet")

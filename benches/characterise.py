#!/usr/bin/env python3
# ============================================================================
# characterise.py   Entry of the command benches
# ============================================================================

import argparse
import importlib
import resource
import sys

from measure import MeasureError
from runner import ROOT, BenchError, Corner

BENCHES = {"loop": "loop_bench", "model": "model_bench", "pfdnoise": "pfdnoise", "detector": "detector",
           "jitter": "jitter", "drift": "drift", "chain": "chain"}


def main():
    parser = argparse.ArgumentParser(description="surlock block measurements and the closed loop")
    parser.add_argument("bench", choices=list(BENCHES))
    arguments = parser.parse_args()
    sys.path.insert(0, str(ROOT / "model"))
    try:
        corner = Corner.from_environment()
        importlib.import_module(BENCHES[arguments.bench]).run(corner)
        used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
        print(f"cpu_bench_s = {sum(one.ru_utime + one.ru_stime for one in used):.1f}")
    except (BenchError, MeasureError) as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

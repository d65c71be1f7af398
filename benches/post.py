#!/usr/bin/env python3
# ============================================================================
# post.py   Figures from a bench's ngspice log
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

import measure


def vco(text):
    low, high, overlap = measure.band_figures(measure.read_band_points(text))
    return {"f_low_ghz": f"{low:.4f}", "f_high_ghz": f"{high:.4f}", "overlap_pct": f"{overlap:.2f}"}


def deadzone(text):
    points = measure.read_sweep(text)
    if len(points) != 25:
        raise measure.MeasureError(f"{len(points)} points in the sweep, 25 expected (-60 to +60 ps in 5 ps steps)")
    return {"flat_steps": str(measure.flat_steps(points))}


def main():
    parser = argparse.ArgumentParser(description="figures from a bench's ngspice log")
    parser.add_argument("bench", choices=["vco", "deadzone"])
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post.py: SIGNOFF_DIR unset: run the bench through signoff", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        if not log.is_file():
            raise measure.MeasureError(f"{log}: no such file")
        figures = {"vco": vco, "deadzone": deadzone}[arguments.bench](log.read_text(errors="replace"))
    except measure.MeasureError as error:
        print(f"post.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

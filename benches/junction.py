#!/usr/bin/env python3
# ============================================================================
# junction.py   Junction temperature from bench selfheat's rise
# ============================================================================

import argparse
import math
import sys
from pathlib import Path

import crossings
from crossings import CrossingError

STEP = 0.5                  # C, the temperature is rounded up to a multiple of this
RISE = "rise_max_k"


def corner_temperature(parts, name):
    found = [corner for part in parts for corner in part.get("corner", []) if corner.get("name") == name]
    if len(found) != 1:
        raise CrossingError(f"{len(found)} corners named {name} in the configuration")
    try:
        return float(found[0]["temp"])
    except (KeyError, TypeError, ValueError):
        raise CrossingError(f"corner {name} has no temperature") from None


def junction_temperature(corner_celsius, rise, step=STEP):
    """The corner's temperature raised by the rise, rounded up to the step."""
    if not (math.isfinite(corner_celsius) and math.isfinite(rise) and rise >= 0):
        raise CrossingError(f"no junction temperature from {corner_celsius!r} C and a rise of {rise!r} K")
    return math.ceil((corner_celsius + rise) / step - 1e-9) * step


def main(argv=None):
    parser = argparse.ArgumentParser(description="junction temperature of the ring stage from a selfheat run")
    parser.add_argument("run", help="out folder of signoff sim for bench selfheat")
    parser.add_argument("--config", default="benches/crossings.toml")
    parser.add_argument("--corner", default="ss")
    arguments = parser.parse_args(argv)
    try:
        celsius = corner_temperature(crossings.load(arguments.config), arguments.corner)
        log = Path(arguments.run) / "spec" / "selfheat" / arguments.corner / "run.log"
        rise = crossings.read_figures(log, [RISE])[RISE]
        print(f"{junction_temperature(celsius, rise):g}")
    except CrossingError as error:
        print(f"junction.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

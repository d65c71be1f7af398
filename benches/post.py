#!/usr/bin/env python3
# ============================================================================
# post.py   Figures from a bench's ngspice log
# ============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

import measure


def vco(text):
    low, high, overlap = measure.band_figures(measure.read_band_points(text))
    return {"f_low_ghz": f"{low:.4f}", "f_high_ghz": f"{high:.4f}", "overlap_pct": f"{overlap:.2f}"}


REPLICA = re.compile(r"^REPLICA band=(\d+) file=(\S+)\s*$", re.M)
RING_START = 2e-9           # the kick's false crossings have passed


def replica(text, folder):
    runs = REPLICA.findall(text)
    if len(runs) < 3:
        raise measure.MeasureError(f"{len(runs)} bands stepped, 3 or more expected")
    figures, worst, ringing = {}, 0.0, 0.0
    for band, name in runs:
        table = measure.read_table(folder / name, ["vd", "v(vz)"])
        vz = table["v(vz)"]
        step = measure.crossings(table["time"], vz, (vz[0] + vz[-1]) / 2, rising=vz[-1] > vz[0])
        if step.size != 1:
            raise measure.MeasureError(f"{name}: {step.size} VZ steps, one expected")
        starts, ends = measure.ring_periods(table["time"], table["vd"], RING_START)
        tau, low, high, overshoot = measure.step_time_constant(starts, ends, step[0])
        figures[f"tau_band{band}_ns"] = f"{tau * 1e9:.3f}"
        figures[f"step_band{band}_pct"] = f"{100 * (high / low - 1):.2f}"
        worst, ringing = max(worst, tau), max(ringing, overshoot)
    figures["tau_max_ns"] = f"{worst * 1e9:.3f}"
    figures["overshoot_max_pct"] = f"{100 * ringing:.1f}"
    return figures


POWERUP_CASES = 6            # together, VCC first, VDD first; 1 us and 100 us
POWERUP_ORDERS = ("together", "vcc_first", "vdd_first")
SETTLED_SHARE = 0.01         # of the pump reference's final current


def powerup(text, folder):
    celsius = os.environ.get("SIGNOFF_TEMP")
    if celsius is None:
        raise measure.MeasureError("SIGNOFF_TEMP unset")
    try:
        celsius = float(celsius)
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_TEMP = {celsius!r} is not a number") from None
    cases = measure.read_powerup(text)
    if len(cases) != POWERUP_CASES:
        raise measure.MeasureError(f"{len(cases)} power-up cases, {POWERUP_CASES} expected")
    shares = [measure.ptat_share(case[2], celsius) for case in cases]
    drifts = [abs(measure.ptat_share(case[2] - case[3], celsius)) for case in cases]
    figures = {"iref_min_pct": f"{100 * min(shares):.1f}", "iref_max_pct": f"{100 * max(shares):.1f}",
               "iref_drift_pct": f"{100 * max(drifts):.2f}"}

    # Pump reference settling after both supplies are in range
    settled = []
    for ramp, order, _, _, ready, name in cases:
        if order not in range(len(POWERUP_ORDERS)):
            raise measure.MeasureError(f"power-up order {order} is not one of the deck's")
        table = measure.read_table(folder / name, ["i(vibm)"])
        settled.append(measure.settled_after(table["time"], table["i(vibm)"], ready, SETTLED_SHARE))
        figures[f"ibm_settled_{ramp * 1e6:g}us_{POWERUP_ORDERS[order]}_us"] = f"{settled[-1] * 1e6:.3f}"
    figures["ibm_settled_max_us"] = f"{max(settled) * 1e6:.3f}"
    return figures


def main():
    parser = argparse.ArgumentParser(description="figures from a bench's ngspice log")
    parser.add_argument("bench", choices=["vco", "replica", "powerup"])
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post.py: SIGNOFF_DIR unset: run the bench through signoff", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        if not log.is_file():
            raise measure.MeasureError(f"{log}: no such file")
        text = log.read_text(errors="replace")
        if arguments.bench in ("replica", "powerup"):
            figures = {"replica": replica, "powerup": powerup}[arguments.bench](text, Path(folder))
        else:
            figures = vco(text)
    except measure.MeasureError as error:
        print(f"post.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# post.py   Figures from a bench's ngspice log
# ============================================================================

import argparse
import math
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
VCC_FIRST = 1
NREF_OFF = re.compile(r"^NREF ramp=(\S+) order=1 main=(\S*) aux=(\S*)\s*$", re.M)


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
    shares = [measure.ptat_share(late, celsius) for _, _, late, _ in cases]
    drifts = [abs(measure.ptat_share(late - early, celsius)) for _, _, late, early in cases]
    figures = {"iref_min_pct": f"{100 * min(shares):.1f}", "iref_max_pct": f"{100 * max(shares):.1f}",
               "iref_drift_pct": f"{100 * max(drifts):.2f}"}

    # pump NREF with VCC up and VDD still off
    expected = [ramp for ramp, order, *_ in cases if order == VCC_FIRST]
    levels, notes = [], []
    for ramp, main, aux in NREF_OFF.findall(text):
        try:
            values = [float(main), float(aux)]
        except ValueError:
            raise measure.MeasureError(f"unreadable NREF line for ramp {ramp}") from None
        if not all(map(math.isfinite, values)):
            raise measure.MeasureError(f"NREF of ramp {ramp} is not a number")
        levels.append(values)
        notes.append(f"NREF with VDD off, ramp {float(ramp) * 1e6:g} us: main {values[0]:.3f} V, aux {values[1]:.3f} V")
    if len(levels) != len(expected):
        raise measure.MeasureError(f"{len(levels)} NREF lines, {len(expected)} expected (VCC first)")
    figures["nref_off_max_v"] = f"{max(max(pair) for pair in levels):.3f}"
    return figures, notes


VDDOFF = re.compile(r"^VDDOFF temp=(\S+) file=(\S+)\s*$", re.M)
VDDOFF_TEMPS = [-40.0, 125.0]
DUT = "xpll"


def vddoff(text, folder):
    runs = VDDOFF.findall(text)
    try:
        temperatures = sorted(float(celsius) for celsius, _ in runs)
    except ValueError:
        raise measure.MeasureError(f"unreadable temperature in {runs}") from None
    if temperatures != VDDOFF_TEMPS:
        raise measure.MeasureError(f"operating points at {temperatures} C, {VDDOFF_TEMPS} expected")
    listing = folder / "vddoff_listing.txt"
    if not listing.is_file():
        raise measure.MeasureError(f"{listing}: no such file")
    devices = measure.read_lv_devices(listing.read_text(errors="replace"), DUT)

    worst, notes = {}, [f"{len(devices)} sg13_lv devices under {DUT}"]
    for celsius, name in runs:
        table = folder / name
        if not table.is_file():
            raise measure.MeasureError(f"{table}: no such file")
        stress = measure.lv_stress(devices, measure.read_node_voltages(table.read_text(errors="replace")))
        for kind, (volts, instance, first, second) in stress.items():
            notes.append(f"largest |{kind}| at {float(celsius):g} C: {volts:.3f} V on {instance} "
                         f"({kind[1]} {first}, {kind[2]} {second})")
            if kind not in worst or volts > worst[kind]:
                worst[kind] = volts
    figures = {f"lv_{kind}_max_v": f"{volts:.3f}" for kind, volts in worst.items()}
    figures["lv_max_v"] = f"{max(worst.values()):.3f}"
    return figures, notes


def main():
    parser = argparse.ArgumentParser(description="figures from a bench's ngspice log")
    parser.add_argument("bench", choices=["vco", "replica", "powerup", "vddoff"])
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post.py: SIGNOFF_DIR unset: run the bench through signoff", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    notes = []
    try:
        if not log.is_file():
            raise measure.MeasureError(f"{log}: no such file")
        text = log.read_text(errors="replace")
        if arguments.bench == "replica":
            figures = replica(text, Path(folder))
        elif arguments.bench in ("powerup", "vddoff"):
            figures, notes = {"powerup": powerup, "vddoff": vddoff}[arguments.bench](text, Path(folder))
        else:
            figures = vco(text)
    except measure.MeasureError as error:
        print(f"post.py: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

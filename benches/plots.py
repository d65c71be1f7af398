#!/usr/bin/env python3
# ============================================================================
# plots.py   Datasheet plots from bench runs
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import measure  # noqa: E402


def finish(figure, axes, labels, caption, output):
    axes.set_xlabel(labels[0])
    axes.set_ylabel(labels[1])
    axes.set_title(caption, fontsize=8)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def tuning(log, output, caption):
    points = measure.read_band_points(Path(log).read_text(errors="replace"))
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for band in sorted(points):
        vctrl, ghz = np.array(sorted(points[band])).T
        axes.plot(vctrl, ghz, marker=".", linewidth=1, color=plt.cm.viridis(band / 15))
        axes.annotate(str(band), (vctrl[-1], ghz[-1]), fontsize=6, xytext=(2, 0), textcoords="offset points")
    axes.axhspan(2.4, 3.2, color="0.9", zorder=0)
    finish(figure, axes, ("VCTRL (V)", "Frequency (GHz)"), caption, output)


def lock(waves, output, caption, vdd=None):
    table = measure.read_table(waves, ["v(ref)", "v(fb)", "v(enable)", "v(xpll.vctrl)"])
    reference, feedback = measure.loop_edges(table, vdd or measure.run_vdd(Path(waves).parent))
    offsets = measure.edge_offsets(reference, feedback)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=110, sharex=True)
    upper.plot(reference * 1e9, offsets * 1e12, marker=".", linewidth=1)
    upper.axhline(0, color="0.5", linewidth=0.5)
    upper.set_ylabel("FB - REF (ps)")
    upper.set_title(caption, fontsize=8)
    upper.grid(linewidth=0.3)
    lower.plot(table["time"] * 1e9, table["v(xpll.vctrl)"], linewidth=1)
    lower.set_xlabel("Time (ns)")
    lower.set_ylabel("VCTRL (V)")
    lower.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def deadzone(log, output, caption):
    phase, charge = np.array(measure.read_sweep(Path(log).read_text(errors="replace"))).T
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    axes.plot(phase, charge, marker=".", linewidth=1)
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.axvline(0, color="0.5", linewidth=0.5)
    finish(figure, axes, ("FB - REF (ps)", "Net pump charge per comparison (fC)"), caption, output)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from bench runs")
    parser.add_argument("plot", choices=["tuning", "lock", "deadzone"])
    parser.add_argument("source", help="the vco or deadzone bench's run.log, or the loop bench's loop_waves.txt")
    parser.add_argument("output")
    parser.add_argument("--caption", required=True, help="names the run and says model, schematic or extracted")
    parser.add_argument("--vdd", type=float, help="the corner's VDD, read from the run's header.spice when not given")
    arguments = parser.parse_args()
    try:
        if arguments.plot == "tuning":
            tuning(arguments.source, arguments.output, arguments.caption)
        elif arguments.plot == "deadzone":
            deadzone(arguments.source, arguments.output, arguments.caption)
        else:
            lock(arguments.source, arguments.output, arguments.caption, arguments.vdd)
    except (OSError, measure.MeasureError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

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

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import behaviour  # noqa: E402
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


def run_offsets(waves, vdd):
    reference, feedback = measure.loop_edges(measure.read_table(waves, ["v(ref)", "v(fb)", "v(enable)"]), vdd)
    return measure.edge_offsets(reference, feedback)


def model_offsets(folder, step):
    reference = behaviour.rising(behaviour.read_events(folder / "ref_d_events.txt"))
    feedback = behaviour.rising(behaviour.read_events(folder / "fb_d_events.txt"))
    return measure.edge_offsets(reference[reference >= behaviour.STEP_AT - step], feedback)


def lock(folder, output, caption, vdd=None):
    """FB - REF after the 200 ps step in the three runs of bench loop, from its run folder."""
    folder = Path(folder)
    vdd = vdd or measure.run_vdd(folder)
    runs = {"settling run": run_offsets(folder / "settling_waves.txt", vdd),
            "transistor run": run_offsets(folder / "loop_waves.txt", vdd),
            "model": model_offsets(folder / "behaviour/step", behaviour.STEP_S)}
    figure, (whole, start) = plt.subplots(2, 1, figsize=(5.5, 4.6), dpi=110)
    for name, offsets in runs.items():
        style = {"linewidth": 1, "marker": "." if name == "transistor run" else None, "markersize": 4}
        whole.plot(np.arange(offsets.size), offsets * 1e12, label=name, **style)
        first = offsets[:12]
        start.plot(np.arange(first.size), first * 1e12, label=name, **style)
    for axes in (whole, start):
        axes.axhline(0, color="0.5", linewidth=0.5)
        axes.set_ylabel("FB - REF (ps)")
        axes.grid(linewidth=0.3)
    whole.set_title(caption, fontsize=8)
    whole.legend(fontsize=7)
    start.set_xlabel("Reference cycle after the step")
    figure.tight_layout()
    figure.savefig(output)


def deadzone(log, output, caption):
    phase, charge = np.array(measure.read_sweep(Path(log).read_text(errors="replace"))).T
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    axes.plot(phase, charge, marker=".", linewidth=1)
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.axvline(0, color="0.5", linewidth=0.5)
    finish(figure, axes, ("FB - REF (ps)", "Net pump charge per comparison (fC)"), caption, output)


def corner_logs(text):
    """{corner: log path} from CORNER=PATH,CORNER=PATH, each corner once."""
    logs = {}
    for source in text.split(","):
        corner, _, path = source.partition("=")
        if not corner or not path or corner in logs:
            raise measure.MeasureError(f"{source!r} is not CORNER=LOG of a corner not given before")
        logs[corner] = Path(path)
    return logs


def charge_curves(source, output, caption):
    """The detector's net charge against phase error at several corners, one bench detector log each."""
    curves = {corner: np.array(measure.read_sweep(path.read_text(errors="replace")))
              for corner, path in corner_logs(source).items()}
    for corner, points in curves.items():
        if points.ndim != 2 or len(points) < 2:
            raise measure.MeasureError(f"{corner}: no charge sweep in the log")
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for corner, points in curves.items():
        phase, charge = points.T
        axes.plot(phase, charge, marker=".", markersize=4, linewidth=1, label=corner)
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.axvline(0, color="0.5", linewidth=0.5)
    axes.legend(fontsize=7)
    finish(figure, axes, ("FB - REF (ps)", "Net charge per comparison (fC)"), caption, output)


def read_spectra(path):
    """Offsets and the dBc/Hz column of each source and the total from bench jitter's phase_noise.txt."""
    lines = Path(path).read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("offset_hz ") or lines[0].split()[-1] != "total":
        raise measure.MeasureError(f"{path}: no header of offsets, sources and total")
    names = lines[0].split()
    try:
        values = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise measure.MeasureError(f"{path}: a line that is not numbers") from None
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"{path}: {len(names)} columns expected on every line")
    return values[:, 0], {name: values[:, k] for k, name in enumerate(names) if k}


def phase_noise(path, output, caption):
    offsets, columns = read_spectra(path)
    figure, axes = plt.subplots(figsize=(6.0, 4.2), dpi=110)
    sources = [name for name in columns if name != "total"]
    for k, name in enumerate(sources):
        axes.semilogx(offsets, columns[name], linewidth=0.9, color=plt.cm.tab20(k % 20),
                      linestyle=("-", "--")[k // 10 % 2], label=name.replace("_", " "))
    axes.semilogx(offsets, columns["total"], linewidth=1.6, color="k", label="total")
    axes.set_ylim(max(min(columns["total"]) - 60, -200), max(columns["total"]) + 10)
    axes.legend(fontsize=6, ncol=3, loc="lower left")
    finish(figure, axes, ("Offset (Hz)", "Phase noise L(f) (dBc/Hz)"), caption, output)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from bench runs")
    parser.add_argument("plot", choices=["tuning", "lock", "deadzone", "charge", "phase_noise"])
    parser.add_argument("source", help="the vco bench's run.log, the detector bench's command.log, the loop bench's run folder, "
                        "or the jitter bench's phase_noise.txt; for charge, CORNER=LOG,CORNER=LOG of bench detector")
    parser.add_argument("output")
    parser.add_argument("--caption", required=True, help="names the run and says model, schematic or extracted")
    parser.add_argument("--vdd", type=float, help="the corner's VDD, read from the run folder's header.spice when not given")
    arguments = parser.parse_args()
    try:
        if arguments.plot == "charge":
            charge_curves(arguments.source, arguments.output, arguments.caption)
        elif arguments.plot == "tuning":
            tuning(arguments.source, arguments.output, arguments.caption)
        elif arguments.plot == "deadzone":
            deadzone(arguments.source, arguments.output, arguments.caption)
        elif arguments.plot == "phase_noise":
            phase_noise(arguments.source, arguments.output, arguments.caption)
        else:
            lock(arguments.source, arguments.output, arguments.caption, arguments.vdd)
    except (OSError, measure.MeasureError, behaviour.ModelError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# pfdnoise.py   Detector jitter under supply noise
# ============================================================================

import dataclasses
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
from runner import REFERENCE_HZ, ROOT, BenchError, kit_cells, simulate

NOISE_RMS = 10e-3
NOISE_BAND = 500e6
NOISE_STEP = 0.25e-9
NOISE_SEED = 20261221
COMPARISONS = 200
PARTS = 2
SKIPPED = 2                 # comparisons after the release that each part does not count
FIRST_EDGE = 10e-9
EDGE = 80e-12
MAX_STEP = 250e-12
OUTPUTS = {"": ("v(upi)", "v(dni)"), "plain_": ("v(upp)", "v(dnp)")}
DETECTOR = "ipfd"
LOADS = ("pfd_plain", "cp", "loop_filter")
SCHEMATIC = "build/xschem/{}.spice"


# ----------------------------------------------------------------------------
# Supply noise
# ----------------------------------------------------------------------------

def band_limited_noise(rms, band, step, count, seed):
    """count samples, step apart, of seeded white noise of the given rms, flat from 0 to band.

    Gaussian samples are cut to the band in the frequency domain. A PWL source
    joins them by straight lines, which carry less power than the samples, so
    the samples are scaled until the lines carry the rms exactly. The step
    should be a quarter of 1 / (2 band) or less, so the lines lose little of
    the band.
    """
    if not (rms > 0 and band > 0 and step > 0 and count >= 16):
        raise BenchError("the noise needs a positive rms, band and step, and 16 samples or more")
    if band > 0.5 / step:
        raise BenchError(f"a step of {step:g} s cannot carry a band of {band:g} Hz")
    spectrum = np.fft.rfft(np.random.default_rng(seed).standard_normal(count))
    frequencies = np.fft.rfftfreq(count, step)
    spectrum[(frequencies == 0) | (frequencies > band)] = 0
    value = np.fft.irfft(spectrum, count)
    lines = (value[:-1] ** 2 + value[:-1] * value[1:] + value[1:] ** 2) / 3
    return value * rms / np.sqrt(np.mean(lines))


def write_source(path, name, plus, minus, step, value):
    """One PWL voltage source, a sample every step from time 0, as an include file."""
    lines = [f"{name} {plus} {minus} pwl("]
    lines += [f"+ {k * step:.6e} {v:.6e}" for k, v in enumerate(value)]
    lines.append("+ )")
    path.write_text("\n".join(lines) + "\n")


def combined_noise(figures):
    """(rms, band) of parts of equal length from each part's (rms, band): the joint rms and the lowest band."""
    if not figures:
        raise BenchError("no part measured its supply noise")
    return float(np.sqrt(np.mean(np.square([rms for rms, _ in figures])))), min(band for _, band in figures)


# ----------------------------------------------------------------------------
# Bench pfdnoise
# ----------------------------------------------------------------------------

def load_cells(corner):
    """An include file of the load cells that the corner's netlist lacks, from their schematics.

    The drawn PFD's own configuration hands over the PFD alone; the plain PFD
    and the pumps then come from their schematic netlists, with the kit cells
    that they use. The PFD itself must be in the corner's netlist.
    """
    have = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", corner.netlist.read_text())}
    if DETECTOR not in have:
        raise BenchError(f"{corner.netlist} holds no {DETECTOR}")
    missing = [name for name in LOADS if name not in have]
    for name in missing:
        if not (ROOT / SCHEMATIC.format(name)).is_file():
            raise BenchError(f"{SCHEMATIC.format(name)} is missing: run make netlists")
    if missing:
        print(f"pfdnoise.py: {', '.join(missing)} from the schematic", file=sys.stderr)
    path = corner.folder / "load_cells.spice"
    if not missing:
        path.write_text("* none\n")
        return path
    text = "".join((ROOT / SCHEMATIC.format(name)).read_text() for name in missing)
    kit = kit_cells(corner, text, "kit_cells_loads")
    path.write_text(f'.include "{kit}"\n' + "".join(f'.include "{ROOT / SCHEMATIC.format(name)}"\n' for name in missing))
    return path


def simulate_part(corner, loads, noise, period, stop):
    """One part's run in its own folder; returns (table, CPU seconds)."""
    corner.folder.mkdir(exist_ok=True)
    source = corner.folder / "supply_noise.inc"
    write_source(source, "vnoise", "vdd_pfd", "vdd_dc", NOISE_STEP, noise)
    parameters = {"tfirst": FIRST_EDGE, "period": period, "edge": EDGE, "tstop": stop, "maxstep": MAX_STEP}
    _, cpu = simulate(corner, "pfdnoise", "benches/pfdnoise.sp", parameters, includes=(loads, "spice/pump_core.sp", source))
    columns = [name for pair in OUTPUTS.values() for name in pair]
    return measure.read_table(corner.folder / "pfdnoise_waves.txt", [*columns, "v(vdd_pfd)"]), cpu


def run(corner):
    """Both PFDs on one noisy supply, the comparisons shared by PARTS runs side by side.

    Each part has its own stretch of one seeded noise record, and does not
    count the first SKIPPED comparisons after its release.
    """
    period = 1 / REFERENCE_HZ
    first = FIRST_EDGE + SKIPPED * period
    stop = first + COMPARISONS / PARTS * period
    samples = int(np.ceil(stop / NOISE_STEP)) + 1
    noise = band_limited_noise(NOISE_RMS, NOISE_BAND, NOISE_STEP, PARTS * samples, NOISE_SEED)
    loads = load_cells(corner)
    folders = [dataclasses.replace(corner, folder=corner.folder / f"part{k + 1}") for k in range(PARTS)]

    with ThreadPoolExecutor(max_workers=PARTS) as pool:
        runs = [pool.submit(simulate_part, part, loads, noise[k * samples:(k + 1) * samples], period, stop)
                for k, part in enumerate(folders)]
        tables, cpu = zip(*[done.result() for done in runs])

    rms, band = combined_noise([measure.noise_figures(table["time"], table["v(vdd_pfd)"], corner.vdd, NOISE_STEP / 4)
                                for table in tables])
    print(f"noise_rms_mv = {rms * 1e3:.3f}")
    print(f"noise_band_mhz = {band / 1e6:.1f}")

    for prefix, (up_name, dn_name) in OUTPUTS.items():
        up, dn = [], []
        for table in tables:
            windows = measure.comparison_windows(first, period, table["time"][-1])
            up.append(measure.pulse_widths(table["time"], table[up_name], corner.vdd / 2, windows))
            dn.append(measure.pulse_widths(table["time"], table[dn_name], corner.vdd / 2, windows))
        up, dn = np.concatenate(up), np.concatenate(dn)
        difference = measure.width_differences(up, dn, COMPARISONS)
        print(f"{prefix}comparisons = {difference.size}")
        print(f"{prefix}up_width_ps = {np.mean(up) * 1e12:.2f}")
        print(f"{prefix}dn_width_ps = {np.mean(dn) * 1e12:.2f}")
        print(f"{prefix}updn_mean_ps = {np.mean(difference) * 1e12:.3f}")
        print(f"{prefix}updn_sigma_ps = {np.std(difference) * 1e12:.3f}")
        print(f"{prefix}jitter_ps = {np.sqrt(np.mean(difference ** 2)) * 1e12:.3f}")
    print(f"cpu_pfdnoise_s = {sum(cpu):.1f}")

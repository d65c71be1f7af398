# ============================================================================
# jitter.py   Random jitter estimate from sensitivities and device noise
# ============================================================================

import numpy as np

import loop_noise
import phase_noise as pn
import ring_noise
from model_bench import in_parallel
from runner import RATIO, TARGET_HZ, BenchError, find_operating_point, limit_processes

# ngspice processes of one corner at once
PROCESSES = 2
SPECTRA = "phase_noise.txt"


def run(corner):
    """Jitter at 2.8 GHz, 10 kHz to 50 MHz, of every source shaped by the corner's loop.

    ngspice has no periodic noise analysis and its devices are silent in
    transient, so each figure is an estimate from the ring's impulse
    sensitivity and the .noise of the blocks at their bias points.
    """
    limit_processes(PROCESSES)
    band, vctrl, vmid, kvco, bias = find_operating_point(corner)
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")

    results = in_parallel({
        "ring": lambda: ring_noise.ring_sources(corner, band, vctrl, vmid, bias, kvco),
        "loop": lambda: loop_noise.loop_sources(corner, band, vctrl, vmid, bias, kvco),
    })
    ring_sources, ring_figures = results["ring"]
    parameters, loop_sources, loop_figures = results["loop"]

    sources = dict(ring_sources) | dict(loop_sources)
    if clash := set(ring_sources) & set(loop_sources):
        raise BenchError(f"sources named twice: {', '.join(sorted(clash))}")
    sources["reference"] = ("reference", pn.floor_phase_noise(pn.OFFSETS_HZ, pn.REFERENCE_FLOOR_DBC))
    try:
        shaped = pn.closed_loop_noise(parameters, RATIO, band, pn.OFFSETS_HZ, sources)
        total = np.sum(list(shaped.values()), axis=0)
        jitter = {name: pn.integrated_jitter_s(pn.OFFSETS_HZ, density, TARGET_HZ) for name, density in shaped.items()}
        rj = pn.integrated_jitter_s(pn.OFFSETS_HZ, total, TARGET_HZ)
    except pn.NoiseError as error:
        raise BenchError(str(error)) from None

    for name, value in {**ring_figures, **loop_figures}.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in jitter.items():
        print(f"rj_{name}_ps = {seconds * 1e12:.4f}")
    print(f"rj_ps = {rj * 1e12:.4f}")
    write_spectra(corner.folder / SPECTRA, shaped, total)


def write_spectra(path, shaped, total):
    """Single-sideband phase noise of each source and the total, dBc/Hz by offset."""
    names = list(shaped)
    columns = [pn.OFFSETS_HZ] + [pn.single_sideband_dbc(shaped[name]) for name in names] + [pn.single_sideband_dbc(total)]
    header = "offset_hz " + " ".join(names) + " total"
    np.savetxt(path, np.column_stack(columns), fmt="%.6e", header=header, comments="")

#!/usr/bin/env python3
# ============================================================================
# characterise.py   Block measurements and the closed-loop run
# ============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
TARGET_HZ = 2.8e9
REFERENCE_HZ = 100e6
RATIO = 28
PHASE_STEP = 200e-12
SETTLED = 45e-9             # feedback edges before this are the divider chain's power-up
LOOP_CYCLES = 50
LAST_CYCLES = 10
WINDOW_LOW = 0.8
WINDOW_TOP = 0.9
NSEL_OF_RATIO = {24: (0, 0), 28: (1, 0), 32: (0, 1)}
BIAS_NODES = ("pa", "ptg", "nref", "npt")   # the ring bias reference, a hint for the loop's operating point

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|undefined parameter|could not find|is not a valid", re.I | re.M)


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner and simulation
# ----------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    vdd: float
    vcc: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} unset: run this script through signoff (for example make lock)")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"]),
                   Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))


def kit_cells(corner, text):
    """The kit's standard cells that a bench uses and the cells' netlist lacks, as one file."""
    have = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", corner.netlist.read_text())}
    wanted = {name.lower() for name in re.findall(r"(?im)^x\S*\s.*\s(sg13g2_\w+)\s*$", text)} - have
    library = KIT_CELLS.read_text()
    found = {match[1].lower(): match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", library)}
    if missing := sorted(wanted - set(found)):
        raise BenchError(f"the kit has no cell {', '.join(missing)}")
    path = corner.folder / "kit_cells.spice"
    path.write_text("\n".join(found[name] for name in sorted(wanted)) + "\n")
    return path


def simulate(corner, name, body, parameters, includes=("spice/surlock.sp",), control=""):
    """Run one deck in the corner's folder; returns (log text, CPU seconds)."""
    text = (ROOT / body).read_text()
    lines = [f"* {name} at corner {corner.name}", f'.include "{corner.header}"', f'.include "{corner.netlist}"',
             f'.include "{kit_cells(corner, text)}"']
    lines += [f'.include "{ROOT / path}"' for path in includes]
    lines += [f".param {key}={value!r}" if isinstance(value, float) else f".param {key}={value}" for key, value in parameters.items()]
    lines += [text, control, ".end", ""]
    deck = corner.folder / f"{name}.sp"
    deck.write_text("\n".join(lines))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (corner.folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or ERRORS.search(log):
        found = ERRORS.search(log)
        raise BenchError(f"ngspice failed on {deck.name} (exit {done.returncode})" + (f": {found.group(0).strip()}" if found else ""))
    return log, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def measured(log, name):
    """The value of a .meas result in an ngspice log."""
    if re.search(rf"(?im)^\s*\.?meas\w*\s+\w+\s+{name}\b.*failed", log) or re.search(rf"(?im)^\s*error:? measure\s+{name}\b", log):
        raise MeasureError(f"the measure {name} failed")
    found = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)", log)
    if not found:
        raise MeasureError(f"no value of {name} in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} = {found[-1]} is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


# ----------------------------------------------------------------------------
# Ring at the corner
# ----------------------------------------------------------------------------

def band_bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(4)}


def ring_points(corner, name, points, ratio=RATIO):
    """Frequencies in the order of the points, and VMID, from one run that steps through them.

    A point's VCTRL of None stands for VMID, read from the operating point.
    Each point starts from the last one, as the band search does.
    """
    nsel0, nsel1 = NSEL_OF_RATIO[ratio]
    # VMID and the bias reference's nodes are kept in the const plot, which
    # every later plot can read.
    control = [".control", "op", "setplot const", "let middle = op1.v(vmid)"]
    control += [f"let {node} = op1.v(xring.xbias.{node})" for node in BIAS_NODES]
    control += ["setplot op1", "print const.middle"] + [f"print const.{node}" for node in BIAS_NODES]
    for band, vctrl in points:
        control += [f"alter vband{bit} dc = {corner.vcc * ((band >> bit) & 1)!r}" for bit in range(4)]
        control += [f"let level = {'const.middle' if vctrl is None else repr(float(vctrl))}", "alter vctrl dc = $&level",
                    "tran 1p 12n 0 6p",
                    "let vd = v(ringp) - v(ringn)",
                    "meas tran first when vd=0 rise=2 from=1.5n",
                    "meas tran last when vd=0 rise=12 from=1.5n",
                    "let f_ghz = 10 / (last - first) / 1e9",
                    f"echo RING band={band} f_ghz=$&f_ghz"]
    control += ["quit", ".endc"]
    log, _ = simulate(corner, name, "benches/ring_search.sp", {"nsel0": nsel0, "nsel1": nsel1},
                      includes=("spice/vco_ring.sp", "spice/fbdiv.sp"), control="\n".join(control))
    found = []
    for match in re.finditer(r"(?m)^RING band=(\d+) f_ghz=(\S+)\s*$", log):
        try:
            found.append((int(match[1]), float(match[2]) * 1e9))
        except ValueError:
            raise MeasureError(f"unreadable line: {match[0]!r}") from None
    if [band for band, _ in found] != [band for band, _ in points] or not all(np.isfinite(value) and value > 0 for _, value in found):
        raise MeasureError(f"{name}: {len(found)} of {len(points)} ring points gave a frequency")
    bias = {node: measured(log, f"const.{node}") for node in BIAS_NODES}
    return [value for _, value in found], measured(log, "const.middle"), bias


def find_operating_point(corner, target=TARGET_HZ):
    """Band nearest the target at VMID, and the VCTRL that gives the target in it."""
    by_band, vmid, bias = ring_points(corner, "ring_bands", [(band, None) for band in range(16)])
    band = min(range(16), key=lambda one: abs(by_band[one] - target))

    step = 0.25
    (low, high), _, _ = ring_points(corner, "ring_slope", [(band, vmid - step), (band, vmid + step)])
    kvco = (high - low) / (2 * step)
    if kvco == 0:
        raise BenchError(f"band {band} does not tune")
    vctrl = vmid - step + (target - low) / kvco
    if not WINDOW_LOW <= vctrl <= corner.vcc - WINDOW_TOP:
        raise BenchError(f"band {band} reaches {target / 1e9:g} GHz at VCTRL = {vctrl:.3f} V, outside the control window")
    return band, vctrl, vmid, kvco, bias


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def loop_parameters(band, vctrl, vmid, bias, ref_delay, t_enable, t_stop):
    nsel0, nsel1 = NSEL_OF_RATIO[RATIO]
    return band_bits(band) | {"nsel0": nsel0, "nsel1": nsel1, "vctrl0": float(vctrl), "vz0": float(vmid),
                              "ref_delay": float(ref_delay), "t_enable": float(t_enable), "t_stop": float(t_stop)} | {
                              f"{node}0": float(value) for node, value in bias.items()}


def loop_waves(corner):
    return measure.read_table(corner.folder / "loop_waves.txt", ["v(ref)", "v(fb)", "v(xpll.vctrl)", "i(vcc)", "i(vdd)"])


def start_timing(corner, band, vctrl, vmid, bias):
    """Reference delay and release time that put the first compared edges PHASE_STEP apart."""
    period = 1 / REFERENCE_HZ
    probe_delay, t_probe = 1e-9, 70e-9
    simulate(corner, "loop_start", "benches/loop.sp", loop_parameters(band, vctrl, vmid, bias, probe_delay, 1.0, t_probe))
    waves = loop_waves(corner)
    threshold = corner.vdd / 2
    feedback = measure.crossings(waves["time"], waves["v(fb)"], threshold)
    reference = measure.crossings(waves["time"], waves["v(ref)"], threshold)
    ref_delay, compared = measure.step_timing(reference, feedback, probe_delay, period, PHASE_STEP, SETTLED)
    return ref_delay, compared - period / 2, compared


def run_loop(corner):
    band, vctrl, vmid, kvco, bias = find_operating_point(corner)
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")

    ref_delay, t_enable, compared = start_timing(corner, band, vctrl, vmid, bias)
    period = 1 / REFERENCE_HZ
    t_stop = compared + LOOP_CYCLES * period + period / 2
    _, cpu = simulate(corner, "loop", "benches/loop.sp", loop_parameters(band, vctrl, vmid, bias, ref_delay, t_enable, t_stop))
    waves = loop_waves(corner)

    threshold = corner.vdd / 2
    reference = measure.crossings(waves["time"], waves["v(ref)"], threshold)
    feedback = measure.crossings(waves["time"], waves["v(fb)"], threshold)
    reference = reference[reference > t_enable]
    if reference.size < LOOP_CYCLES:
        raise BenchError(f"{reference.size} reference edges after the release, {LOOP_CYCLES} expected")
    first = measure.edge_offsets(reference[:1], feedback)[0]
    error = measure.lock_error(reference, feedback, LAST_CYCLES)
    start, stop = reference[-LAST_CYCLES] - period / 2, reference[-1] + period / 2
    count = measure.count_error(reference, feedback, start, stop)
    control = np.interp([reference[0], reference[0] + 3 * period], waves["time"], waves["v(xpll.vctrl)"])
    sign = measure.correction_sign(control[1] - control[0], first, np.sign(kvco))
    power = measure.average_power(waves["time"], [(corner.vcc, -waves["i(vcc)"]), (corner.vdd, -waves["i(vdd)"])], start, stop)

    print(f"first_offset_ps = {first * 1e12:.1f}")
    print(f"lock_error_ps = {error * 1e12:.2f}")
    print(f"count_error = {count}")
    print(f"correction_sign = {sign}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"cpu_per_cycle_s = {cpu / (t_stop * REFERENCE_HZ):.2f}")


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="surlock block measurements and the closed loop")
    parser.add_argument("bench", choices=["loop", "model"])
    arguments = parser.parse_args()
    try:
        corner = Corner.from_environment()
        if arguments.bench == "model":
            import model_bench
            model_bench.run(corner)
        else:
            run_loop(corner)
    except (BenchError, MeasureError) as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

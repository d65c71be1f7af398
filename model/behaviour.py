# ============================================================================
# behaviour.py   Runs of the behavioural loop model
# ============================================================================

import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# A hand run starts here in model/, and the bench library sits in benches/.
if __name__ == "__main__":
    sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, edge_offsets, read_table           # noqa: E402
from parameters import BANDS, EXTREMES, NSEL_OF_RATIO, REFERENCE_HZ, LoopParameters  # noqa: E402
from runner import run_counted                                      # noqa: E402

OSDI          = (ROOT / "build/osdi/vco.osdi", ROOT / "build/osdi/pump.osdi")
LOGIC         = ROOT / "build/cosim/surlock_ctrl_cosim.so"
MASTER        = ROOT / "build/cosim/bringup.so"
HEADER        = ROOT / "sw/bringup.h"

# ----------------------------------------------------------------------------
# Fixed model values
# ----------------------------------------------------------------------------

PHASE_DIVIDE  = 4            # the oscillator's output runs at the ring over 4, for the two CML /2
COUNTER_DELAY = 180e-12      # TSPC CK to FB, for parameter sets fitted without it
GATE_DELAY    = 20e-12
BRIDGE_EDGE   = 20e-12
REF_EDGE      = 50e-12
PCLK_HZ       = 50e6
RESET_LOW     = 100e-9       # PRESETN
LOGIC_DELAY   = 100e-12
MASTER_DELAY  = 1e-9
CHARGE_BAND   = 8            # band of the detector bench's charge sweep, unless the parameters give it
CHARGE_LIMIT  = 0.10         # largest charge error over the sweep, share of its span
SETTLED_PS    = 30.0
HOLD_CYCLES   = 50           # reference cycles the error must stay settled
STEP_S        = 200e-12
STEP_RATIO    = 28
STEP_RELEASE  = 0.1e-6
STEP_AT       = 3e-6
STEP_CYCLES   = 100

# Longest runs; a run with the bus master ends when its program has returned,
# except the antiphase start, which is watched for its whole length.
RUN_US = {"bringup": 30.0, "noref": 10.0, "relock": 50.0, "reach": 10.0, "early": 30.0, "antiphase": 10.0,
          "drift": 40.0}
REACH_SHARE = 0.9            # top band at the window's top, over 3.2 GHz, in the out-of-reach case
NOREF_STOP = 3e-6

# Drift cases: LOCK rises 6.7 to 7.6 us after reset, and the ramp starts
# after it, inside the bring-up's hold. A case ends at the first time from
# DRIFT_JUDGE on that LOCK is high with VCTRL at least RAIL_MARGIN inside the
# window.
DRIFT_AT      = 8.5e-6       # s
DRIFT_RAMP    = 3e-6         # s
DRIFT_JUDGE   = 13.5e-6      # s, three windows after the ramp
RAIL_MARGIN   = 0.05         # V, VCTRL nearer a window edge than this at the end counts as railed
SLIP_LIMIT    = 3

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|undefined parameter|could not find|is not a valid|cannot open|"
                    r"d_cosim failed|no entry function|singular matrix|mismatched|\bwarning\b|master: ", re.I | re.M)


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Detector charge curve
# ----------------------------------------------------------------------------

def charge_curve(phase, gain, reach, offset, current):
    """Net charge per comparison of the model's detector: both pulses lose the
    same width, so the narrower vanishes beyond reach from the lock point."""
    error = np.asarray(phase, float) - offset
    return gain * current * (np.maximum(0.0, reach + error) - np.maximum(0.0, reach - error))


def charge_fit(phase, charge, current):
    """Gain, reach and offset that fit a measured net charge sweep, and the
    largest error of the fit as a share of the sweep's span."""
    phase, charge = np.asarray(phase, float), np.asarray(charge, float)
    if phase.size < 5 or phase.size != charge.size or not np.all(np.isfinite(charge)) or not np.all(np.isfinite(phase)):
        raise ModelError("the charge sweep needs five finite points or more, phase and charge alike")
    if not current > 0:
        raise ModelError("the pump current of the charge sweep must be positive")
    span = charge.max() - charge.min()
    if not span > 0 or np.corrcoef(phase, charge)[0, 1] <= 0:
        raise ModelError("the net charge does not rise with phase error")

    reaches = np.arange(1e-12, 200e-12, 0.5e-12)
    offsets = np.arange(-30e-12, 30.01e-12, 0.25e-12)
    error = phase[None, None, :] - offsets[None, :, None]
    shape = np.maximum(0.0, reaches[:, None, None] + error) - np.maximum(0.0, reaches[:, None, None] - error)
    gain = np.sum(shape * charge, axis=2) / np.maximum(np.sum(shape * shape, axis=2), 1e-60) / current
    residue = np.max(np.abs(gain[..., None] * current * shape - charge), axis=2)
    best = np.unravel_index(np.argmin(residue), residue.shape)
    return float(gain[best]), float(reaches[best[0]]), float(offsets[best[1]]), float(residue[best] / span)


def charge_band(params):
    return getattr(params, "charge_band", CHARGE_BAND)


def detector_fit(params):
    gain, reach, offset, miss = charge_fit(params.charge_phase_s, params.charge_c, params.icp_main_a[charge_band(params)])
    if miss > CHARGE_LIMIT:
        raise ModelError(f"the detector model misses the charge sweep by {100 * miss:.1f} % of its span")
    return gain, reach, offset, miss


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def ref_source(edges, period, stop=None):
    """PWL of REF rising at each given time; each edge has a breakpoint at its
    threshold crossing, so the bridge switches exactly there."""
    points = ["0 0"]
    half, ramp = period / 2, REF_EDGE / 2
    for rise in edges:
        if stop is not None and rise + half > stop:
            break
        points += [f"{rise - ramp:.6e} 0", f"{rise:.6e} {{vup}}", f"{rise + ramp:.6e} {{vdd}}",
                   f"{rise + half - ramp:.6e} {{vdd}}", f"{rise + half:.6e} {{vdown}}", f"{rise + half + ramp:.6e} 0"]
    lines = ["vref ref 0 pwl("]
    for start in range(0, len(points), 6):
        lines.append("+ " + " ".join(points[start:start + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def table_parameters(prefix, values):
    return " ".join(f"{prefix}{band}={value:.6e}" for band, value in enumerate(values))


def counter_delay(params):
    """The counter's CK to FB delay: the fitted one, or COUNTER_DELAY where the parameter set has none."""
    delay = getattr(params, "counter_delay_s", 0.0) or COUNTER_DELAY
    if not (np.isfinite(delay) and 2 * GATE_DELAY < delay < 2e-9):
        raise ModelError(f"the counter delay {delay * 1e12:.0f} ps is outside the model's reach")
    return delay


def loop_deck(params, name, stop, ref_edges, control, ref_stop=None, master_args=None, band=None, ratio=None,
              fb_edges=None, antiphase=False, until_done=False, drift=None):
    """The loop's deck text. control is "logic" (control logic and bus master
    through d_cosim) or "static" (band and ratio fixed, released at STEP_RELEASE).
    Given fb_edges, FB comes from a source instead of the oscillator. With
    antiphase, the reset sets FB's divide-by-2 flop where it clears REF's.
    With until_done, the run ends when the bus master's program has returned.
    Given drift as (band shifts in Hz, start, length, judgement time in s),
    the oscillator's drift input ramps from 0 to 1 V, moving each band by its
    shift, and the run also ends when LOCK is high from the judgement time on
    with VCTRL at least RAIL_MARGIN inside the window."""
    gain, reach, offset, _ = detector_fit(params)
    # The net charge depends on the reach alone. Where the fitted reach exceeds
    # t_d, the network's leg takes the reach and the pulses lose no width.
    leg = max(params.detector_td_s, reach)
    shrink = leg - reach
    flop = params.detector_delay_s - (3 * GATE_DELAY + GATE_DELAY + shrink + BRIDGE_EDGE / 2 + GATE_DELAY)
    if flop < GATE_DELAY:
        raise ModelError(f"the detector delay {params.detector_delay_s * 1e12:.0f} ps is shorter than the model's gates")
    if control == "logic" and not (LOGIC.is_file() and MASTER.is_file()):
        raise ModelError(f"{LOGIC.name} or {MASTER.name} is missing: run make all")
    for path in OSDI:
        if not path.is_file():
            raise ModelError(f"{path} is missing: run make all")

    lines = [f"* surlock behavioural loop, {name} at {params.corner}",
             f".param vdd={params.vdd} vcc={params.vcc}",
             ".param vup={vdd / 2 + 1m} vdown={vdd / 2 - 1m}",
             ""]

    # reference
    lines += ["* reference", ref_source(ref_edges, 1 / REFERENCE_HZ, ref_stop),
              "aref [ref] [ref_d] ref_bridge",
              ".model ref_bridge adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
              ""]

    lines += [f".model inverter d_inverter(rise_delay={GATE_DELAY:.3e} fall_delay={GATE_DELAY:.3e})",
              f".model gate_and d_and(rise_delay={GATE_DELAY:.3e} fall_delay={GATE_DELAY:.3e})",
              f".model gate_or d_or(rise_delay={GATE_DELAY:.3e} fall_delay={GATE_DELAY:.3e})",
              ""]

    if fb_edges is not None:
        lines += ["* feedback from a source",
                  ref_source(fb_edges, 1 / REFERENCE_HZ).replace("vref ref 0", "vfb fb 0"),
                  "afb [fb] [fb_d] ref_bridge",
                  ""]
    else:
        # oscillator, its phase already divided by PHASE_DIVIDE
        counter = counter_delay(params)
        lines += ["* oscillator and counter",
                  f"nvco vctrl vz b0 b1 b2 b3 {'drift' if drift else '0'} outp outn ring",
                  f".model ring surlock_vco {table_parameters('f', params.band_hz)}",
                  f"+ {table_parameters('kv', params.kvco_hz_per_v)}",
                  f"+ {table_parameters('kz', params.kz_hz_per_v)}",
                  *([f"+ {table_parameters('df', drift[0])}"] if drift else []),
                  f"+ vmid={params.vmid} vth={{vdd / 2}} tau={params.replica_tau_s:.6e} divide={PHASE_DIVIDE}",
                  "aclock [%vd(outp outn)] [quarter] clock_bridge",
                  ".model clock_bridge adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)"]
        for count in (6, 7, 8):
            lines += [f"adiv{count} quarter fb{count} divide{count}",
                      f".model divide{count} d_fdiv(div_factor={count} high_cycles={count // 2} i_count=0"
                      f" rise_delay={counter - 2 * GATE_DELAY:.3e} fall_delay={counter - 2 * GATE_DELAY:.3e})"]
        lines += ["ansel0 nsel0 nsel0_n inverter",
                  "ansel1 nsel1 nsel1_n inverter",
                  "apick6 [fb6 nsel1_n nsel0_n] pick6 gate_and",
                  "apick7 [fb7 nsel1_n nsel0] pick7 gate_and",
                  "apick8 [fb8 nsel1 nsel0_n] pick8 gate_and",
                  "afb [pick6 pick7 pick8] fb_d gate_or",
                  ""]
        if drift:
            shifts, start, length, judge = drift
            if len(shifts) != BANDS or not (0 < start < start + length <= judge < stop):
                raise ModelError(f"a drift ramp needs {BANDS} band shifts, a start, a length and a judgement time in order")
            lines += ["* temperature and supply drift",
                      f"vdrift drift 0 pwl(0 0 {start:.6e} 0 {start + length:.6e} 1)",
                      ""]

    # interleaved detector
    lines += ["* interleaved PFD",
              "ahigh high tie_high",
              ".model tie_high d_pullup",
              "aclear enable clear inverter",
              f"arefdelay ref_d ref_p ref_delay",
              f".model ref_delay d_buffer(rise_delay={GATE_DELAY + max(offset, 0):.4e} fall_delay={GATE_DELAY + max(offset, 0):.4e})",
              f"afbdelay fb_d fb_p fb_delay",
              f".model fb_delay d_buffer(rise_delay={GATE_DELAY - min(offset, 0):.4e} fall_delay={GATE_DELAY - min(offset, 0):.4e})",
              "arefhalf ref_low ref_p NULL clear ref_half ref_low half_flop",
              f"afbhalf fb_low fb_p {'clear NULL' if antiphase else 'NULL clear'} fb_half fb_low half_flop",
              f".model half_flop d_dff(clk_delay={GATE_DELAY:.3e} set_delay={GATE_DELAY:.3e} reset_delay={GATE_DELAY:.3e}"
              f" rise_delay={GATE_DELAY:.3e} fall_delay={GATE_DELAY:.3e})",
              "auprise high ref_half NULL reset_rise up_rise NULL pfd_flop",
              "adnrise high fb_half NULL reset_rise dn_rise NULL pfd_flop",
              "aupfall high ref_low NULL reset_fall up_fall NULL pfd_flop",
              "adnfall high fb_low NULL reset_fall dn_fall NULL pfd_flop",
              f".model pfd_flop d_dff(clk_delay={flop:.4e} set_delay={GATE_DELAY:.3e} reset_delay={GATE_DELAY:.3e}"
              f" rise_delay={GATE_DELAY:.3e} fall_delay={GATE_DELAY:.3e})",
              "abothrise [up_rise dn_rise] both_rise reset_and",
              "abothfall [up_fall dn_fall] both_fall reset_and",
              f".model reset_and d_and(rise_delay={2 * leg + 100e-12:.4e} fall_delay={GATE_DELAY:.3e})",
              "aresetrise [both_rise clear] reset_rise gate_or",
              "aresetfall [both_fall clear] reset_fall gate_or",
              "aupmerge [up_rise up_fall] up_merged gate_or",
              "adnmerge [dn_rise dn_fall] dn_merged gate_or",
              "aupleg dn_merged dn_late_n delay_leg",
              "adnleg up_merged up_late_n delay_leg",
              f".model delay_leg d_inverter(rise_delay={leg:.4e} fall_delay={leg:.4e})",
              "aupgate [up_merged dn_late_n] up_wide gate_and",
              "adngate [dn_merged up_late_n] dn_wide gate_and",
              # Each pulse loses the same width through an AND with its own
              # delayed copy. A buffer whose rise is slower than its fall would
              # do the same, but XSPICE left its output high after a runt.
              "aupslow up_wide up_slow shrink",
              "adnslow dn_wide dn_slow shrink",
              f".model shrink d_buffer(rise_delay={max(shrink, 1e-12):.4e} fall_delay={max(shrink, 1e-12):.4e})",
              "aupshrink [up_wide up_slow] up_d gate_and",
              "adnshrink [dn_wide dn_slow] dn_d gate_and",
              "aactive [up_merged dn_merged] active_d gate_or",
              "apump [up_d dn_d active_d] [up dn active] pump_bridge",
              f".model pump_bridge dac_bridge(out_low=0 out_high={{vdd}} t_rise={BRIDGE_EDGE:.3e} t_fall={BRIDGE_EDGE:.3e})",
              ""]

    # pumps and filter
    high = params.window_high_v
    lines += ["* pumps and loop filter",
              "npump up dn active presetv b0 b1 b2 b3 vctrl vz pumps",
              f".model pumps surlock_pump {table_parameters('im', params.icp_main_a)}",
              f"+ {table_parameters('ia', params.icp_aux_a)}",
              f"+ gain={gain:.6f} c1={params.c1_f:.6e} c2={params.c2_f:.6e} rz={params.rz_ohm:.6e} vmid={params.vmid}",
              f"+ low={params.window_low_v} high={{vcc - {params.vcc - high:.4f}}} vth={{vdd / 2}}",
              "acontrols [preset band0 band1 band2 band3] [presetv b0 b1 b2 b3] control_bridge",
              f".model control_bridge dac_bridge(out_low=0 out_high={{vdd}} t_rise={BRIDGE_EDGE:.3e} t_fall={BRIDGE_EDGE:.3e})",
              ""]

    if control == "logic":
        lines += logic_lines(master_args)
        if until_done:
            lines += ["adone [done] [done_a] control_bridge", ""]
        if drift:
            lines += ["* end of a drift case, LOCK high with VCTRL off the window's edges",
                      f"vjudge judge 0 pwl(0 0 {drift[3]:.6e} 0 {drift[3] + REF_EDGE:.6e} {{vdd}})",
                      "ajudge [judge] [judge_d] ref_bridge",
                      "aabove [vctrl] [above_low] above_bridge",
                      f".model above_bridge adc_bridge(in_low={params.window_low_v + RAIL_MARGIN:.4f}"
                      f" in_high={params.window_low_v + RAIL_MARGIN:.4f} rise_delay=1p fall_delay=1p)",
                      "anear [vctrl] [near_high] near_bridge",
                      f".model near_bridge adc_bridge(in_low={params.window_high_v - RAIL_MARGIN:.4f}"
                      f" in_high={params.window_high_v - RAIL_MARGIN:.4f} rise_delay=1p fall_delay=1p)",
                      "abelow near_high below_high inverter",
                      "asettled [lock judge_d above_low below_high] settled gate_and",
                      "asettledout [settled] [settled_a] control_bridge",
                      ""]
    elif control == "static":
        lines += static_lines(band, ratio)
    else:
        raise ModelError(f"unknown control {control}")

    events = ("ref_d fb_d" + (" lock enable" if control == "logic" else "") + (" ref_half fb_half" if antiphase else "")
              + (" band0 band1 band2 band3" if drift and control == "logic" else ""))
    lines += [".control",
              "set num_threads=1",
              *[f"pre_osdi {path}" for path in OSDI],
              # The stop conditions read nodes, so they must be saved too.
              "save vctrl vz" + (" done_a" if until_done and control == "logic" else "")
              + (" settled_a" if drift and control == "logic" else ""),
              *([f"stop when v(done_a) > {params.vdd / 2}"] if until_done and control == "logic" else []),
              *([f"stop when v(settled_a) > {params.vdd / 2}"] if drift and control == "logic" else []),
              f"tran 10n {stop:.6e}",
              # linearize pads a stopped run to its full length
              *(["let run_end = time[length(time) - 1]", "echo run_end = $&run_end"] if drift else []),
              *[f"eprint {node} > {node}_events.txt" for node in events.split()],
              "linearize v(vctrl) v(vz)",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata filter.txt v(vctrl) v(vz)",
              "rusage cputime",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


def bus_names():
    inputs = ["ref_d", "fb_d", "pclk_d", "presetn_d", "psel", "penable", "pwrite",
              *[f"paddr{bit}" for bit in range(3, -1, -1)], *[f"pwdata{bit}" for bit in range(15, -1, -1)]]
    outputs = [*[f"prdata{bit}" for bit in range(15, -1, -1)], "pready", "pslverr", "lock", "enable", "preset",
               *[f"band{bit}" for bit in range(3, -1, -1)], "nsel1", "nsel0", "trim2", "trim1", "trim0"]
    return inputs, outputs


def logic_lines(master_args):
    inputs, outputs = bus_names()
    period = 1 / PCLK_HZ
    arguments = " ".join(f'"{word}"' for word in master_args)
    master_in = ["pclk_d", "presetn_d", *[f"prdata{bit}" for bit in range(15, -1, -1)], "pready", "pslverr"]
    master_out = ["psel", "penable", "pwrite", *[f"paddr{bit}" for bit in range(3, -1, -1)],
                  *[f"pwdata{bit}" for bit in range(15, -1, -1)], "done"]
    return ["* bus clock and reset",
            f"vpclk pclk 0 pulse(0 {{vdd}} {period / 4:.4e} {REF_EDGE:.3e} {REF_EDGE:.3e} {period / 2 - REF_EDGE:.4e} {period:.4e})",
            f"vpresetn presetn 0 pwl(0 0 {RESET_LOW:.4e} 0 {RESET_LOW + REF_EDGE:.4e} {{vdd}})",
            "abus [pclk presetn] [pclk_d presetn_d] bus_bridge",
            ".model bus_bridge adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
            "",
            "* control logic",
            "alogic [" + " ".join(inputs) + "]",
            "+ [" + " ".join(outputs) + "] logic",
            f'.model logic d_cosim simulation="{LOGIC}" delay={LOGIC_DELAY:.3e}',
            "",
            "* bring-up code as bus master",
            "amaster [" + " ".join(master_in) + "]",
            "+ [" + " ".join(master_out) + "] master",
            f'.model master d_cosim simulation="{MASTER}" delay={MASTER_DELAY:.3e} irreversible=2 sim_args=[{arguments}]',
            ""]


def static_lines(band, ratio):
    nsel = NSEL_OF_RATIO[ratio]
    lines = ["* fixed controls, released together"]
    for bit in range(4):
        lines.append(f"aband{bit} band{bit} {'tie_high' if band >> bit & 1 else 'tie_low'}")
    for bit in range(2):
        lines.append(f"ansel{bit}fix nsel{bit} {'tie_high' if nsel >> bit & 1 else 'tie_low'}")
    return lines + [".model tie_low d_pulldown",
                    f"venable release 0 pwl(0 0 {STEP_RELEASE:.4e} 0 {STEP_RELEASE + REF_EDGE:.4e} {{vdd}})",
                    "arelease [release release] [enable preset_n] ref_bridge",
                    "apreset preset_n preset inverter",
                    ""]


# ----------------------------------------------------------------------------
# Running and reading
# ----------------------------------------------------------------------------

def simulate(text, folder, name):
    """Write and run one deck; returns the log and the CPU seconds of ngspice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    code, log, cpu = run_counted(["ngspice", "-b", deck.name], folder)
    (folder / f"{name}.log").write_text(log)
    found = ERRORS.search(log)
    if code != 0 or found:
        raise ModelError(f"ngspice failed on {deck} (exit {code})" + (f": {found.group(0).strip()}" if found else ""))
    return log, cpu


def read_events(path):
    """(time, state) pairs of one digital node printed by eprint."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = re.findall(r"(?m)^\s*([-+0-9.eE]+)\s+([01U])([srzu]?)\s*$", path.read_text(errors="replace"))
    if not rows:
        raise MeasureError(f"{path}: no events")
    times = np.array([float(row[0]) for row in rows])
    if np.any(np.diff(times) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return [(time, row[1]) for time, row in zip(times, rows)]


def rising(events):
    return np.array([time for (time, state), (_, last) in zip(events[1:], events[:-1]) if state == "1" and last != "1"])


def master_reports(log):
    """Bus writes and bring-up results that the bus master printed."""
    writes = [(int(address), int(data, 16), float(time)) for address, data, time in
              re.findall(r"\bbus write (\d+) 0x([0-9a-fA-F]{4}) at (\S+) s$", log, re.M)]
    results = [(int(ratio), int(code), float(time)) for ratio, code, time in
               re.findall(r"\bbringup (\d+) returned (-?\d+) at (\S+) s$", log, re.M)]
    return writes, results



def error_codes(header=HEADER):
    """Result codes of the bring-up code, from its header."""
    text = Path(header).read_text()
    codes = {name: int(value) for name, value in re.findall(r"(?m)^#define\s+SURLOCK_(\w+)\s+\(?(-?\d+)\)?\s*$", text)}
    for name in ("OK", "ERR_CAL", "ERR_REF", "ERR_TIMEOUT"):
        if name not in codes:
            raise ModelError(f"{header}: no code SURLOCK_{name}")
    return codes


def settle_time(reference, feedback, start, limit_ps=SETTLED_PS, hold=HOLD_CYCLES):
    """First reference edge after start from which every offset stays within limit_ps to the end."""
    reference = np.asarray(reference, float)
    reference = reference[reference > start]
    if reference.size < hold:
        raise MeasureError(f"{reference.size} reference edges after {start * 1e6:.3f} us, {hold} needed")
    outside = np.nonzero(np.abs(edge_offsets(reference, feedback)) > limit_ps * 1e-12)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if reference.size - first < hold:
        raise MeasureError(f"the offset stays within {limit_ps} ps for only {reference.size - first} cycles at the end")
    return float(reference[first])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def reference_edges(stop, step_at=None, step=0.0):
    period = 1 / REFERENCE_HZ
    edges = np.arange(period / 2, stop, period)
    if step_at is not None:
        edges = np.where(edges >= step_at, edges - step, edges)
    return edges


def run_logic(params, folder, name, master_args, stop, ref_stop=None, antiphase=False, drift=None):
    text = loop_deck(params, name, stop, reference_edges(stop + 1 / REFERENCE_HZ), "logic",
                     ref_stop=ref_stop, master_args=master_args, antiphase=antiphase, until_done=not antiphase,
                     drift=drift)
    folder = Path(folder) / name
    log, cpu = simulate(text, folder, name)
    print(f"{name}_cpu_s = {cpu:.1f}")
    return folder, log, cpu


def relock_us(params, folder):
    """Relock time from the DIVIDE write for N = 32, the loop locked at N = 24."""
    folder, log, _ = run_logic(params, folder, "relock", ["24", "32"], RUN_US["relock"] * 1e-6)
    writes, results = master_reports(log)
    codes = error_codes()
    if len(results) != 2 or any(code != codes["OK"] for _, code, _ in results):
        raise ModelError(f"the bring-up results are {results}, two locks expected")
    divides = [time for address, data, time in writes if address == 1 and data == NSEL_OF_RATIO[32]]
    if not divides:
        raise ModelError("no DIVIDE write for N = 32 in the log")
    start = divides[-1]
    reference, feedback = rising(read_events(folder / "ref_d_events.txt")), rising(read_events(folder / "fb_d_events.txt"))
    locked = [time for time in rising(read_events(folder / "lock_events.txt")) if time > start]
    if not locked:
        raise ModelError("LOCK did not rise after the DIVIDE write")
    settled = settle_time(reference, feedback, start)
    return 1e6 * (max(settled, locked[0]) - start)


def bringup(params, folder):
    """Bring-up at N = 24, 28 and 32 from reset, and with REF removed.
    Returns (ratios that reached lock, 1 when the REF_LOST error was returned).
    A bring-up that has not returned by the end of its run counts as failed."""
    codes = error_codes()
    reached = 0
    for ratio in (24, 28, 32):
        run_folder, log, _ = run_logic(params, folder, f"bringup{ratio}", [str(ratio)], RUN_US["bringup"] * 1e-6)
        _, results = master_reports(log)
        locked = rising(read_events(run_folder / "lock_events.txt"))
        if locked.size:
            print(f"bringup{ratio}_lock_us = {locked[0] * 1e6:.3f}")
        if len(results) > 1 or any(result[0] != ratio for result in results):
            raise ModelError(f"bring-up at N = {ratio} reported {results}")
        if not results:
            print(f"bringup{ratio}_returned = 0")
            continue
        print(f"bringup{ratio}_code = {results[0][1]}")
        print(f"bringup{ratio}_us = {results[0][2] * 1e6:.3f}")
        reached += results[0][1] == codes["OK"]

    _, log, _ = run_logic(params, folder, "noref", ["28"], RUN_US["noref"] * 1e-6, ref_stop=NOREF_STOP)
    _, results = master_reports(log)
    if len(results) > 1:
        raise ModelError(f"bring-up without REF reported {results}")
    if not results:
        print("noref_returned = 0")
        return reached, 0
    print(f"noref_code = {results[0][1]}")
    print(f"noref_us = {(results[0][2] - NOREF_STOP) * 1e6:.3f}")
    return reached, int(results[0][1] == codes["ERR_REF"])


def out_of_reach(params, folder):
    """Bring-up at N = 32 with the band tables scaled so that the top band at
    the top of the window gives REACH_SHARE of 3.2 GHz. Returns 1 when the
    bring-up code returns its CAL_FAIL error."""
    top = params.band_hz[-1] + params.kvco_hz_per_v[-1] * (params.window_high_v - params.vmid)
    share = REACH_SHARE * 32 * REFERENCE_HZ / top
    if not 0 < share < 1:
        raise ModelError(f"the band tables cannot be scaled below 3.2 GHz (share {share:.3f})")
    scaled = LoopParameters(**{**vars(params), **{name: [share * value for value in getattr(params, name)]
                                                  for name in ("band_hz", "kvco_hz_per_v", "kz_hz_per_v")}})
    _, log, _ = run_logic(scaled, folder, "reach", ["32"], RUN_US["reach"] * 1e-6)
    _, results = master_reports(log)
    if len(results) > 1:
        raise ModelError(f"bring-up out of reach reported {results}")
    if not results:
        print("reach_returned = 0")
        return 0
    print(f"reach_code = {results[0][1]}")
    return int(results[0][1] == error_codes()["ERR_CAL"])


def early_cal(params, folder, ratio, before):
    """Bring-up code called right after an ENABLE write, with DIVIDE first written for the ratio before.

    The CAL then lands inside the first settling step, which runs at the
    ratio before. Returns the bring-up's result code and its time from reset,
    or None when it has not returned by the end of the run.
    """
    _, log, _ = run_logic(params, folder, f"early{ratio}", [f"divide={before}", "enable", str(ratio)],
                          RUN_US["early"] * 1e-6)
    _, results = master_reports(log)
    if len(results) > 1 or any(result[0] != ratio for result in results):
        raise ModelError(f"bring-up right after ENABLE at N = {ratio} reported {results}")
    return (results[0][1], results[0][2]) if results else None


def high_intervals(events, stop):
    """(start, end) of each stretch in which a digital node is high, the last ending at stop."""
    intervals, start = [], None
    for time, state in events:
        if state == "1" and start is None:
            start = time
        elif state != "1" and start is not None:
            intervals.append((start, time))
            start = None
    if start is not None:
        intervals.append((start, stop))
    return intervals


def half_states(reference_half, feedback_half, period=1 / REFERENCE_HZ, tolerance=0.25):
    """State of the PFD halves at each rise of REF's half: 1 in phase, -1 in antiphase, 0 neither.

    In phase FB's half rises within tolerance of a period of REF's; in
    antiphase one period away, FB's edges then aligned with REF's but
    compared with the other half.
    """
    reference_half, feedback_half = np.asarray(reference_half, float), np.asarray(feedback_half, float)
    if reference_half.size == 0 or feedback_half.size == 0:
        raise MeasureError("a PFD half never rose")
    states = []
    for edge in reference_half:
        offset = np.min(np.abs(feedback_half - edge))
        states.append(1 if offset < tolerance * period else -1 if abs(offset - period) < tolerance * period else 0)
    return np.array(states)


def antiphase_figures(reference_half, feedback_half, lock_events, stop):
    """Figures of a start in antiphase: (time from the first antiphase edge to the last, in s, or to stop
    when the halves never leave it; 1 when they left it for phase; 1 when LOCK was high in antiphase)."""
    reference_half = np.asarray(reference_half, float)
    states = half_states(reference_half, feedback_half)
    inside = np.flatnonzero(states == -1)
    if inside.size == 0:
        raise MeasureError("the halves never sat in antiphase")
    first, last = reference_half[inside[0]], reference_half[inside[-1]]
    after = states[inside[-1] + 1:]
    left = int(after.size >= 10 and np.all(after[-10:] == 1))
    end = last if left else stop
    high = [(start, finish) for start, finish in high_intervals(lock_events, stop) if start < end and finish > first]
    in_antiphase = [edge for edge in reference_half[inside] if any(start <= edge <= finish for start, finish in high)]
    return end - first, left, int(bool(in_antiphase))


def antiphase_start(params, folder, ratio=STEP_RATIO):
    """Bring-up at the ratio with the PFD halves released in antiphase; antiphase_figures and the result code."""
    stop = RUN_US["antiphase"] * 1e-6
    folder, log, _ = run_logic(params, folder, "antiphase", [str(ratio)], stop, antiphase=True)
    _, results = master_reports(log)
    if len(results) > 1:
        raise ModelError(f"bring-up in antiphase reported {results}")
    reference, feedback = (rising(read_events(folder / f"{node}_events.txt")) for node in ("ref_half", "fb_half"))
    figures = antiphase_figures(reference, feedback, read_events(folder / "lock_events.txt"), stop)
    return figures, results[0][1] if results else None


# ----------------------------------------------------------------------------
# Drift over temperature and supply
# ----------------------------------------------------------------------------

def drift_parameters(params, start, end):
    """The parameter set on the band table of one end of the range, and each band's shift to the other's.

    The model's VMID and compliance window do not move with the supplies, so
    the window is held at the narrower end's margins about VMID throughout.
    """
    if start not in EXTREMES or end not in EXTREMES or start == end:
        raise ModelError(f"no drift from {start!r} to {end!r}")
    tables = {name: [float(value) for value in getattr(params, f"{name}_band_hz")] for name in (start, end)}
    middles = {name: float(getattr(params, f"{name}_vmid")) for name in (start, end)}
    for name, table in tables.items():
        if len(table) != BANDS or not all(np.isfinite(table)) or min(table) <= 0 or not middles[name] > 0:
            raise ModelError(f"the parameter set holds no band table or VMID at the {name} end")
    headroom = params.vcc - params.window_high_v
    below = min(middles[name] - params.window_low_v for name in tables)
    above = min(EXTREMES[name][2] - headroom - middles[name] for name in tables)
    if not (below > 0 and above > 0):
        raise ModelError("VMID lies outside the compliance window at an end of the range")
    drifted = replace(params, band_hz=tables[start], window_low_v=params.vmid - below,
                      window_high_v=params.vmid + above)
    return drifted, [late - early for early, late in zip(tables[start], tables[end])]


def slip_count(reference, feedback, start, end):
    """Largest number of whole cycles by which FB gained on REF or fell behind it from start to end.

    The edge counts are compared in the middle of each reference period, away
    from the edges of a locked FB.
    """
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size < 3 or feedback.size < 2 or np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise MeasureError("the slip count needs REF and FB edges in time order")
    if not end > start:
        raise MeasureError("the slip count needs an end after its start")
    middles = (reference[1:] + reference[:-1]) / 2
    middles = middles[(middles >= start) & (middles <= end)]
    if middles.size < 2:
        raise MeasureError(f"fewer than two reference periods from {start * 1e6:.3f} to {end * 1e6:.3f} us")
    gained = np.searchsorted(feedback, middles) - np.searchsorted(reference, middles)
    return int(np.max(np.abs(gained - gained[0])))


def band_at(band_events, time):
    """Band code that the logic drove at the given time, from the events of band0 to band3."""
    code = 0
    for bit, events in enumerate(band_events):
        states = [state for when, state in events if when <= time]
        if not states or states[-1] not in ("0", "1"):
            raise MeasureError(f"band bit {bit} has no level at {time * 1e6:.3f} us")
        code |= int(states[-1]) << bit
    return code


def run_end(log):
    """Time at which a stopped run ended, as its deck echoed it."""
    found = re.findall(r"(?m)^\s*run_end = (\S+)\s*$", log)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} run_end lines in the log, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"unreadable run_end {found[0]!r}") from None
    if not (np.isfinite(value) and value > 0):
        raise MeasureError(f"run_end {value} is not a positive time")
    return value


def cal_writes(writes):
    """Times of the bus writes of CTRL that set CAL."""
    return [time for address, data, time in writes if address == 0 and data & 0x2]


def drift_case(params, folder, ratio, start, end):
    """Bring-up at the ratio at the start end of the range, with the bands ramped to the end's from DRIFT_AT.

    The master brings the loop up again where the bring-up returned an error,
    which recalibrates. The run ends at DRIFT_JUDGE when LOCK is still high
    with VCTRL off the window's edges, otherwise once it is so again, or when
    the master has returned. Returns the case's figures by name. handled is 1
    when the loop held lock without LOST to the end, or lost it within
    SLIP_LIMIT slips, the bring-up returned LOST and LOCK rose again after a
    new CAL. railed is 1 when VCTRL ends within RAIL_MARGIN of the window's
    edges, where the loop can still hold lock on VZ.
    """
    drifted, shifts = drift_parameters(params, start, end)
    name = f"drift{ratio}_{start}"
    folder, log, _ = run_logic(drifted, folder, name, [str(ratio), f"retry={ratio}"], RUN_US["drift"] * 1e-6,
                               drift=(shifts, DRIFT_AT, DRIFT_RAMP, DRIFT_JUDGE))
    codes = error_codes()
    writes, results = master_reports(log)
    if len(results) > 2 or any(result[0] != ratio for result in results):
        raise ModelError(f"{name}: the master reported bring-ups {results}")

    table = read_table(folder / "filter.txt", ["v(vctrl)"])
    stop = run_end(log)
    before = table["time"] <= stop
    if not np.any(before):
        raise MeasureError(f"{name}: no VCTRL point before the end of the run")
    lock = read_events(folder / "lock_events.txt")
    reference, feedback = (rising(read_events(folder / f"{node}_events.txt")) for node in ("ref_d", "fb_d"))
    bands = [read_events(folder / f"band{bit}_events.txt") for bit in range(4)]
    intervals = high_intervals(lock, stop)
    held = [(rise, fall) for rise, fall in intervals if rise < DRIFT_AT < fall]
    if not held:
        raise ModelError(f"{name}: LOCK was low when the drift ramp started")
    rise, fall = held[0]

    vctrl = float(table["v(vctrl)"][before][-1])
    figures = {"band_start": band_at(bands, DRIFT_AT), "band_end": band_at(bands, stop), "vctrl_end_v": vctrl,
               "vctrl_margin_v": min(vctrl - drifted.window_low_v, drifted.window_high_v - vctrl),
               "end_us": 1e6 * stop}
    figures["railed"] = int(figures["vctrl_margin_v"] < RAIL_MARGIN)
    locked_at_end = lock[-1][1] == "1"
    if fall >= stop:
        figures["held"] = int(stop >= DRIFT_JUDGE and all(result[1] == codes["OK"] for result in results))
        return figures | {"lost": 0, "handled": figures["held"]}

    slips = slip_count(reference, feedback, rise, fall)
    reported = bool(results) and results[0][1] == codes["ERR_LOST"]
    again = [time for time in cal_writes(writes) if time > fall]
    relocked = int(bool(again) and locked_at_end and intervals[-1][0] > again[0])
    return figures | {"held": 0, "lost": 1, "lost_us": 1e6 * (fall - DRIFT_AT), "slips": slips,
                      "reported": int(reported), "relocked": relocked,
                      "handled": int(slips <= SLIP_LIMIT and reported and relocked)}


def step_response(params, folder, step=STEP_S, band=None, name="step", cycles=STEP_CYCLES, ratio=STEP_RATIO):
    """Reference edge times and FB minus REF offsets of cycles - 2 or more
    cycles after a phase step at the ratio, by default 2.8 GHz (REF moves step
    earlier, so FB lags first). The band is the one nearest the ratio's
    frequency at VMID unless given."""
    band = params.band_for(ratio * REFERENCE_HZ) if band is None else band
    stop = STEP_AT + cycles / REFERENCE_HZ
    edges = reference_edges(stop + 1 / REFERENCE_HZ, STEP_AT, step)
    text = loop_deck(params, name, stop, edges, "static", band=band, ratio=ratio)
    folder = Path(folder) / name
    _, cpu = simulate(text, folder, name)
    print(f"{name}_cpu_s = {cpu:.1f}")
    reference, feedback = rising(read_events(folder / "ref_d_events.txt")), rising(read_events(folder / "fb_d_events.txt"))
    before = reference[(reference > STEP_AT - 20 / REFERENCE_HZ) & (reference < STEP_AT - step)]
    if before.size < 10 or np.max(np.abs(edge_offsets(before, feedback))) > SETTLED_PS * 1e-12:
        raise ModelError("the loop is not locked before the step")
    after = reference[reference >= STEP_AT - step]
    if after.size < cycles - 2:
        raise ModelError(f"{after.size} reference edges after the step, {cycles - 2} expected")
    return after, edge_offsets(after, feedback)


def model_charge(params, folder):
    """Net main pump charge per comparison of the model's detector and pump,
    at the phase errors of the charge sweep, in the sweep's band."""
    period = 1 / REFERENCE_HZ
    phases = np.asarray(params.charge_phase_s, float)
    start = STEP_RELEASE + 4 * period
    reference = np.arange(period / 2, start + (4 * phases.size + 2) * period, period)
    feedback = reference.copy()
    for index, phase in enumerate(phases):
        chosen = (reference >= start + 4 * index * period) & (reference < start + 4 * (index + 1) * period)
        feedback[chosen] += phase
    stop = reference[-1] + period / 2
    text = loop_deck(params, "charge", stop, reference, "static", band=charge_band(params), ratio=STEP_RATIO,
                     fb_edges=feedback)
    folder = Path(folder) / "charge"
    _, cpu = simulate(text, folder, "charge")
    print(f"charge_cpu_s = {cpu:.1f}")
    table = read_table(folder / "filter.txt", ["v(vctrl)"])
    sample = lambda time: float(np.interp(time, table["time"], table["v(vctrl)"]))
    charge = []
    for index in range(phases.size):
        # the last two of four comparisons, one in each half of the detector
        first = start + (4 * index + 2) * period
        charge.append(params.c1_f * (sample(first + 2 * period) - sample(first)) / 2)
    return phases, np.array(charge)


def charge_miss(measured, model):
    """Largest difference of two charge sweeps, as a share of the measured span."""
    measured, model = np.asarray(measured, float), np.asarray(model, float)
    if measured.size != model.size or measured.size < 2 or not np.all(np.isfinite(model)):
        raise MeasureError("the charge sweeps differ in length or hold a value that is not finite")
    span = measured.max() - measured.min()
    if not span > 0:
        raise MeasureError("the measured charge sweep is flat")
    return float(np.max(np.abs(model - measured)) / span)


# ----------------------------------------------------------------------------
# Sampled loop equations
# ----------------------------------------------------------------------------

def loop_equations(params, band, ratio, cycles, step=STEP_S, linear=True):
    """FB minus REF offset at each comparison after a REF step, from the
    model's own equations sampled once a reference cycle. The detector is its
    small-signal gain when linear, otherwise its fitted charge curve."""
    from scipy.linalg import expm

    gain, reach, offset, _ = detector_fit(params)
    main, aux = params.icp_main_a[band], params.icp_aux_a[band]
    ring = ratio * REFERENCE_HZ
    period = 1 / REFERENCE_HZ
    delay = params.detector_delay_s

    # state: VCTRL and VZ from rest, ring frequency change, FB minus REF time
    a = np.zeros((4, 4))
    a[1, 1] = -1 / (params.rz_ohm * params.c2_f)
    a[2, 0] = params.kvco_hz_per_v[band] / params.replica_tau_s
    a[2, 1] = params.kz_hz_per_v[band] / params.replica_tau_s
    a[2, 2] = -1 / params.replica_tau_s
    a[3, 2] = -1 / ring
    before, after = expm(a * delay), expm(a * (period - delay))

    state = np.array([0.0, 0.0, 0.0, step])
    offsets = []
    for _ in range(cycles):
        error = state[3]
        offsets.append(error)
        if linear:
            share = 2 * gain * (error - offset)
        else:
            share = float(charge_curve(error, gain, reach, offset, 1.0))
        state = before @ state
        state[0] += share * main / params.c1_f
        state[1] += share * aux / params.c2_f
        state = after @ state
    return np.array(offsets)


def step_check(params, offsets, band=None, ratio=STEP_RATIO):
    """Largest difference of a step run's offsets from the sampled equations
    with the fitted detector curve, and from those with its small-signal gain."""
    offsets = np.asarray(offsets, float)
    if offsets.size < 10 or not np.all(np.isfinite(offsets)):
        raise MeasureError("a step check needs ten finite offsets or more")
    band = params.band_for(ratio * REFERENCE_HZ) if band is None else band
    sampled = loop_equations(params, band, ratio, offsets.size, step=offsets[0], linear=False)
    linear = loop_equations(params, band, ratio, offsets.size, step=offsets[0], linear=True)
    return float(np.max(np.abs(offsets - sampled))), float(np.max(np.abs(offsets - linear)))


# ----------------------------------------------------------------------------
# Hand runs
# ----------------------------------------------------------------------------

def main():
    import argparse

    parser = argparse.ArgumentParser(description="Run the behavioural loop on a parameter file")
    parser.add_argument("parameters", help="LoopParameters as JSON")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("runs", nargs="*", default=["charge", "step", "bringup", "reach", "relock"])
    arguments = parser.parse_args()
    params = LoopParameters.load(arguments.parameters)

    if "charge" in arguments.runs:
        phases, charge = model_charge(params, arguments.folder)
        print(f"charge_miss_pct = {100 * charge_miss(params.charge_c, charge):.2f}")
    if "step" in arguments.runs:
        band = params.band_for(STEP_RATIO * REFERENCE_HZ)
        reference, offsets = step_response(params, arguments.folder)
        for cycle, (time, offset) in enumerate(zip(reference, offsets)):
            print(f"step_cycle{cycle} = {offset * 1e12:.2f}")
        sampled, linear = step_check(params, offsets)
        print(f"step_undershoot_ps = {-1e12 * offsets.min():.2f}")
        print(f"step_equations_miss_ps = {1e12 * sampled:.2f}")
        print(f"step_linear_miss_ps = {1e12 * linear:.2f}")
    if "bringup" in arguments.runs:
        reached, reported = bringup(params, arguments.folder)
        print(f"bringup_ratios = {reached}")
        print(f"noref_reported = {reported}")
    if "reach" in arguments.runs:
        print(f"reach_reported = {out_of_reach(params, arguments.folder)}")
    if "relock" in arguments.runs:
        print(f"relock_us = {relock_us(params, arguments.folder):.3f}")
    if "drift" in arguments.runs:
        for start, end in (("cold", "hot"), ("hot", "cold")):
            for name, value in drift_case(params, arguments.folder, 32, start, end).items():
                print(f"drift32_{start}_{name} = {value}")


if __name__ == "__main__":
    main()

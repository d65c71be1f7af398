# ============================================================================
# detector.py   Static phase error, spurs and dead zone at the lock point
# ============================================================================

import math
import os
import re
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError
from runner import (ENABLE_EDGE, TARGET_HZ, WINDOW_LOW, WINDOW_TOP, BenchError, Session, band_bits, measured,
                    reference_pulse, vector)

PERIOD = 10e-9              # one comparison, by one PFD half
LOCKED_CYCLE = 2 * PERIOD   # the two PFD halves take turns
REF_DELAY = 5e-9            # first compared REF edge
T_ENABLE = 2e-9
IDLE = 1e-6                 # REF and ENABLE stay low this long in a ring run
BOUNDARY_LEAD = 2.5e-9      # cycles start this far before a compared edge, with REF and FB low
WARM_PERIODS = 4
MAX_PERIODS = 72
SEARCH_STEPS = 10
SEARCH_STEP = 1e-12         # first step out from the search's start
TOLERANCE = 1.5e-12         # s of FB offset across the bracket, which a straight line then closes
CHANGE_TOLERANCE = 0.2e-6   # V of VCTRL over a cycle, about 0.05 ps at the detector's slope near lock
# A move of FB by more than one sweep step gets one cycle that is not read,
# since the first cycle after a move differs from the settled one by about
# 1.3 uV after 10 ps.
SETTLE_MOVE = 6e-12
# Charge of a locked cycle per second of FB offset near lock: two
# comparisons at 2.4 times 50 uA. It only places a sample's search.
NEAR_LOCK_CURRENT = 240e-6
# A 20 ps step moved VCTRL's change over a cycle by up to 17 uV, several ps of
# offset; 10 ps agrees with 5 ps within 0.15 uV.
MAX_STEP = 10e-12
FILTER_HZ = 10e6
SWEEP_PS = tuple(range(-60, 61, 5))
HOLD_TAILS = 1.5            # stage tails drawn out of RINGP through the detector's cycles
STAGES = 3
HELD_LEAST = 0.1            # V of RINGN over RINGP while held
TAILS = ("i(vtail1)", "i(vtail2)", "i(vtail3)")
COLUMNS = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)", "v(vz)", "v(ringp)", "v(ringn)", *TAILS]


def boundary(period):
    return REF_DELAY - BOUNDARY_LEAD + period * PERIOD


def sample_run():
    """True in a mismatch sample, which signoff marks by a seed; a corner run has it empty."""
    seed = os.environ.get("SIGNOFF_SEED")
    if seed is None:
        raise BenchError("SIGNOFF_SEED unset: run this script through signoff")
    if seed.strip() and not seed.strip().isdigit():
        raise BenchError(f"SIGNOFF_SEED = {seed!r} is not a seed")
    return bool(seed.strip())


def process_cpu(pid):
    """CPU seconds that a running process has used so far."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


# ----------------------------------------------------------------------------
# Ring point
# ----------------------------------------------------------------------------

# The search starts in the band where the corner locked in the last runs. It
# asks that band and its neighbour towards the target, and steps on only
# while the target lies beyond both, so the start saves runs but never sets
# the answer.
FIRST_BAND = {"tt": 5, "ss": 9, "ff": 1}
MIDDLE_BAND = 8
KVCO_GUESS = 0.15           # Kvco per volt as a share of the target, places the second VCTRL of the band
LEAST_SPAN = 0.1            # V between the band's two VCTRL points
RING_LINE = re.compile(r"(?m)^RING band=(\d+) vctrl=(\S+) f_ghz=(\S*) tail_ma=(\S*)\s*$")


def read_ring_point(reply, band):
    """(Hz, A) of one ring run from its RING line."""
    found = RING_LINE.findall(reply)
    try:
        (number, _, ghz, milliamps), = found
        ghz, milliamps = float(ghz), float(milliamps)
    except ValueError:
        raise MeasureError(f"band {band}: no readable ring point") from None
    if int(number) != band or not (math.isfinite(ghz) and ghz > 0 and math.isfinite(milliamps) and milliamps > 0):
        raise MeasureError(f"band {band}: no ring frequency or tail current")
    return ghz * 1e9, milliamps * 1e-3


def second_vctrl(vmid, f_mid, target, vcc):
    """VCTRL of the band's second ring run: near the lock point by a rough Kvco, at least LEAST_SPAN from VMID."""
    span = (target - f_mid) / (KVCO_GUESS * target)
    if abs(span) < LEAST_SPAN:
        span = math.copysign(LEAST_SPAN, target - f_mid)
    return float(np.clip(vmid + span, WINDOW_LOW, vcc - WINDOW_TOP))


def lock_point(first, second, target):
    """(VCTRL at the target, Kvco, df/dI) from two ring points (VCTRL, Hz, A) of one band.

    The fine tuning is close to straight: in the runs that centred Kvco on the
    lock point, a secant over 0.25 V from VMID agreed with it within 0.6 %.
    """
    (v_first, f_first, i_first), (v_second, f_second, i_second) = first, second
    if not all(map(math.isfinite, (*first, *second))):
        raise MeasureError("a ring point is not finite")
    if v_second == v_first or i_second == i_first:
        raise MeasureError("the two ring points need different VCTRL and tail current")
    kvco = (f_second - f_first) / (v_second - v_first)
    dfdi = (f_second - f_first) / (i_second - i_first)
    if not kvco > 0 or not dfdi > 0:
        raise MeasureError(f"the ring does not speed up with VCTRL and tail current (Kvco {kvco:g} Hz/V, df/dI {dfdi:g} Hz/A)")
    return v_first + (target - f_first) / kvco, kvco, dfdi


# ----------------------------------------------------------------------------
# Detector session
# ----------------------------------------------------------------------------

class DetectorRun:
    """The detector deck in pipe mode: ring runs first, then reference periods with FB at a chosen offset.

    Every change of parameters goes through alterparam and reset, which keep
    a mismatch sample's draw, so the ring and the detector share their devices.
    """

    def __init__(self, corner):
        self.corner = corner
        self.period = 0
        self.offset = 0.0
        rest = (corner.vcc - 0.1) / 2
        _, _, _, edge, _, width, period = reference_pulse(corner, REF_DELAY)
        self.parameters = band_bits(MIDDLE_BAND) | {
            "vctrl0": rest, "vz0": rest, "hold": 0.0, "ref_delay": IDLE, "fb_offset": 0.0, "t_enable": IDLE,
            "enable_edge": ENABLE_EDGE, "max_step": MAX_STEP, "t_stop": boundary(MAX_PERIODS) + 1e-9,
            "ref_edge": edge, "ref_width": width, "ref_period": period}
        self.session = Session(corner, "detector", "benches/detector.sp", self.parameters, includes=("spice/pump_core.sp",))
        self.session.send(["set wr_singlescale", "set wr_vecnames"])
        self.vmid = None

    def cpu(self):
        return process_cpu(self.session.process.pid)

    def set(self, **changes):
        commands = [f"alterparam {name} = {value!r}" for name, value in changes.items() if self.parameters[name] != value]
        self.parameters |= changes
        if commands:
            self.session.send([*commands, "reset"])

    def find_vmid(self):
        reply = self.session.send(["op", "print v(vmid)"])
        self.vmid = measured(reply, r"v\(vmid\)")
        return self.vmid

    def filter_c1(self):
        """C1 of the spare loop filter at the corner's capacitor models, from its current at FILTER_HZ."""
        reply = self.session.send(["destroy all",
                                   f"ac lin 1 {FILTER_HZ!r} {FILTER_HZ!r}",
                                   f"let c1_pf = abs(imag(i(vfc))) / (2 * pi * {FILTER_HZ!r}) * 1e12",
                                   "echo FILTER c1_pf = $&c1_pf",
                                   "destroy all"])
        return read_filter_c1(reply)

    def ring_point(self, band, vctrl):
        """Ring frequency and the stages' summed tail current, mean over ten periods, at one band and VCTRL."""
        self.set(**band_bits(band), vctrl0=float(vctrl), vz0=self.vmid, hold=0.0, ref_delay=IDLE, t_enable=IDLE)
        reply = self.session.send(["destroy all",
                                   "tran 1p 8n 0 6p",
                                   "let vd = v(ringp) - v(ringn)",
                                   "meas tran first when vd=0 rise=2 from=1.5n",
                                   "meas tran last when vd=0 rise=12 from=1.5n",
                                   "let tail = i(vtail1) + i(vtail2) + i(vtail3)",
                                   "meas tran tail_mean avg tail from=$&first to=$&last",
                                   "let f_ghz = 10 / (last - first) / 1e9",
                                   "let tail_ma = tail_mean * 1e3",
                                   f"echo RING band={band} vctrl={float(vctrl)!r} f_ghz=$&f_ghz tail_ma=$&tail_ma"])
        if re.search(r"(?im)^\s*meas\w*\s.*failed|^\s*error:? measure", reply):
            raise MeasureError(f"band {band} at {vctrl:.3f} V: a ring measure failed")
        return read_ring_point(reply, band)

    def start_locked(self, band, vctrl, offset, hold):
        """Set the lock point with the ring held, ready for the first period at the given FB offset."""
        self.set(**band_bits(band), vctrl0=float(vctrl), vz0=self.vmid, hold=float(hold), ref_delay=REF_DELAY,
                 t_enable=T_ENABLE, fb_offset=float(offset))
        self.session.send(["destroy all"])
        self.period, self.offset = 0, float(offset)

    def run_to(self, period, offset):
        """Move FB to offset and run to the end of the given period, keeping VCTRL there."""
        if period > MAX_PERIODS:
            raise BenchError(f"period {period} lies past the run's {MAX_PERIODS}")
        commands = []
        if offset != self.offset:
            commands.append(f"alter @vfb[pulse] = {vector(reference_pulse(self.corner, REF_DELAY + offset))}")
        # A stop at an exact time was once passed over at 502.5 ns, and the run
        # went on to its end; the second condition stops it one step later.
        commands += ["delete all", f"stop when time = {boundary(period)!r}", f"stop when time > {boundary(period)!r}",
                     "resume" if self.period else "run",
                     "let last = length(time) - 1",
                     f"let vctrl_at{period} = v(vctrl)[last]",
                     "let stopped_ns = time[last] * 1e9",
                     "echo STOP stopped_ns = $&stopped_ns"]
        reply = self.session.send(commands)
        stopped = measured(reply, "STOP stopped_ns") * 1e-9
        if not -1e-12 <= stopped - boundary(period) <= MAX_STEP + 1e-12:
            raise BenchError(f"the run stopped at {stopped * 1e9:.4f} ns, not at {boundary(period) * 1e9:.4f} ns")
        self.period, self.offset = period, offset

    def change(self, first, last):
        """VCTRL's change from the end of one period to the end of a later one, read in ngspice to keep its precision."""
        reply = self.session.send([f"let change_uv = (vctrl_at{last} - vctrl_at{first}) * 1e6",
                                   "echo CHANGE change_uv = $&change_uv"])
        return measured(reply, "CHANGE change_uv") * 1e-6

    def read_change(self, offset, periods, warm=WARM_PERIODS):
        """VCTRL's change over the next periods at offset, after the warm periods or a settling cycle."""
        last = max(self.period + periods, warm)
        if self.period and abs(offset - self.offset) > SETTLE_MOVE:
            last += 2
        for one in range(self.period + 1, last + 1):
            self.run_to(one, offset)
        return self.change(last - periods, last)

    def cycle_change(self, offset, warm=WARM_PERIODS):
        """VCTRL's change over the next locked cycle at offset: both halves compare once."""
        return self.read_change(offset, 2, warm)

    def finish(self, name="detector_waves.txt"):
        """Run 1 ns past the last period, so that the record holds it whole, then write the table and return it."""
        self.session.send(["delete all", f"stop when time > {boundary(self.period) + 1e-9!r}", "resume",
                           f"wrdata {name} " + " ".join(COLUMNS)])
        return measure.read_table(self.corner.folder / name, COLUMNS)

    def close(self):
        return self.session.close()


# ----------------------------------------------------------------------------
# Charge sweep and the zero of the charge
# ----------------------------------------------------------------------------

def read_filter_c1(reply):
    """C1 in farads from the FILTER line of the spare filter's AC run, refused outside 10 to 100 pF."""
    value = measured(reply, "FILTER c1_pf") * 1e-12
    if not 10e-12 <= value <= 100e-12:
        raise MeasureError(f"C1 of {value * 1e12:g} pF is not a loop filter's")
    return value


def charge_fc(change, capacitance, comparisons=1):
    """Net main-pump charge of one comparison, in fC, from VCTRL's change on C1 over the given comparisons."""
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise MeasureError(f"C1 of {capacitance!r} F converts no charge")
    return capacitance * change / comparisons * 1e15


def sweep_zero(points):
    """FB offset where the swept charge crosses zero upwards, nearest zero offset, by linear interpolation."""
    offsets, values = np.array(points, float).T
    if offsets.size < 2 or np.any(np.diff(offsets) <= 0) or not np.all(np.isfinite(values)):
        raise MeasureError("the sweep needs two or more finite points in rising offset")
    index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    if index.size == 0:
        raise MeasureError("the swept charge never crosses zero upwards")
    zeros = offsets[index] - values[index] * (offsets[index + 1] - offsets[index]) / (values[index + 1] - values[index])
    return float(zeros[np.argmin(np.abs(zeros))])


def hold_current(tails):
    """Current that holds the ring switched: HOLD_TAILS stage tails, from the largest summed tail measured."""
    tails = [float(tail) for tail in tails]
    if not tails or not all(math.isfinite(tail) and tail > 0 for tail in tails):
        raise MeasureError(f"summed tail currents {tails} give no hold current")
    return HOLD_TAILS * max(tails) / STAGES


def held_margin(table):
    """Least RINGN over RINGP through the locked cycles; the ring must stay switched by the hold."""
    for name in ("time", "v(ringp)", "v(ringn)"):
        if name not in table:
            raise MeasureError(f"the detector table has no column {name}")
    least = float(np.min(table["v(ringn)"] - table["v(ringp)"]))
    if not least >= HELD_LEAST:
        raise MeasureError(f"the ring left its held state: RINGN - RINGP fell to {least:.3f} V")
    return least


def bracket_estimate(points):
    """Zero of the narrowest bracket among the searched points, by a straight line; a point near zero stands."""
    points = [(float(x), float(y)) for x, y in points]
    if not points or not all(math.isfinite(x) and math.isfinite(y) for x, y in points):
        raise MeasureError("the search has no finite points")
    x_last, y_last = points[-1]
    if abs(y_last) <= CHANGE_TOLERANCE:
        return x_last
    pairs = [(abs(x_b - x_a), (x_a, y_a), (x_b, y_b)) for (x_a, y_a) in points for (x_b, y_b) in points
             if x_a < x_b and y_a < 0 < y_b]
    if not pairs:
        raise MeasureError(f"no bracket of the zero among {points}")
    _, (x_a, y_a), (x_b, y_b) = min(pairs)
    return x_a - y_a * (x_b - x_a) / (y_b - y_a)


def locked_offset(run, start):
    """FB offset at which VCTRL ends a locked cycle where it began, by a bracketing search from start.

    Each value is the cycle right after FB moves, which differed from the
    settled one by 0.1 uV after a sub-picosecond move. The search closes the
    bracket by its signs to 1.5 ps, and a straight line across it gives the
    offset.
    """
    _, _, points = measure.bracket_zero(run.cycle_change, start, SEARCH_STEP, SEARCH_STEPS, TOLERANCE, CHANGE_TOLERANCE)
    return bracket_estimate(points), points


# ----------------------------------------------------------------------------
# Figures of the last cycle
# ----------------------------------------------------------------------------

def last_cycle_figures(table, vdd, start, dfdi):
    """Phase error at the ports, the halves' VCTRL changes and the spurs of the cycle from start."""
    if missing := [name for name in ("time", "v(ref)", "v(fb)", "v(vctrl)", "v(vz)", *TAILS) if name not in table]:
        raise MeasureError(f"the detector table has no column {', '.join(missing)}")
    stop = start + LOCKED_CYCLE
    reference, feedback = measure.ref_fb_edges(table, vdd)
    compared = reference[(reference > start) & (reference < stop)]
    if compared.size != 2:
        raise MeasureError(f"{compared.size} REF edges in the last locked cycle, 2 expected")
    offsets = measure.edge_offsets(compared, feedback)

    time = table["time"]
    vctrl = np.interp([start, start + LOCKED_CYCLE / 2, stop], time, table["v(vctrl)"])
    halves = np.diff(vctrl)
    tail = sum(table[name] for name in TAILS)

    figures = {"phase_error_signed_ps": float(np.mean(offsets)) * 1e12,
               "edge_skew_ps": float(offsets[1] - offsets[0]) * 1e12,
               "residual_uv": float(vctrl[-1] - vctrl[0]) * 1e6,
               "half_first_uv": halves[0] * 1e6,
               "half_second_uv": halves[1] * 1e6,
               "half_worst_uv": measure.worst_half(halves[0] * 1e6, halves[1] * 1e6),
               "tail_ma": float(np.interp(start, time, tail)) * 1e3}
    for harmonic, label in ((1, "half"), (2, "ref")):
        ripple = measure.fourier_amplitude(time, tail, start, LOCKED_CYCLE, harmonic)
        offset_hz = harmonic / LOCKED_CYCLE
        figures[f"ripple_{label}_ua"] = ripple * 1e6
        figures[f"vctrl_{label}_uv"] = measure.fourier_amplitude(time, table["v(vctrl)"], start, LOCKED_CYCLE, harmonic) * 1e6
        figures[f"vz_{label}_uv"] = measure.fourier_amplitude(time, table["v(vz)"], start, LOCKED_CYCLE, harmonic) * 1e6
        figures[f"spur_{label}_dbc"] = measure.fm_spur(abs(dfdi) * ripple, offset_hz)
    return figures


# ----------------------------------------------------------------------------
# Bench detector
# ----------------------------------------------------------------------------

def ring_of_run(run, corner):
    """Band, VCTRL at the target, Kvco and df/dI from ring runs in the detector's own session."""
    run.find_vmid()
    points = {}

    def frequency(band):
        points[band] = run.ring_point(band, run.vmid)
        return points[band][0]

    band, asked = measure.nearest_band_from(frequency, TARGET_HZ, FIRST_BAND.get(corner.name, MIDDLE_BAND))
    for one, value in sorted(asked.items()):
        print(f"RING band={one} vctrl={run.vmid:.4f} f_ghz={value / 1e9:.4f} tail_ma={points[one][1] * 1e3:.4f}")
    f_mid, i_mid = points[band]
    vctrl = second_vctrl(run.vmid, f_mid, TARGET_HZ, corner.vcc)
    f_side, i_side = run.ring_point(band, vctrl)
    print(f"RING band={band} vctrl={vctrl:.4f} f_ghz={f_side / 1e9:.4f} tail_ma={i_side * 1e3:.4f}")
    vlock, kvco, dfdi = lock_point((run.vmid, f_mid, i_mid), (vctrl, f_side, i_side), TARGET_HZ)
    if not WINDOW_LOW <= vlock <= corner.vcc - WINDOW_TOP:
        raise BenchError(f"band {band} reaches {TARGET_HZ / 1e9:g} GHz at VCTRL = {vlock:.3f} V, outside the control window")
    print(f"ring_runs = {len(asked) + 1}")
    return band, vlock, kvco, dfdi, hold_current([i_mid, i_side])


def print_cpu(part, now, before):
    print(f"cpu_{part}_s = {now - before:.1f}", flush=True)
    return now


def sweep(run):
    """[(FB offset, VCTRL change over one comparison)] from -60 to +60 ps, one reference period a point.

    The halves take the points in turn. At the corners they differ by a few
    tenths of a picosecond, a twentieth of a step, and a locked cycle a point
    would double the sweep's cost.
    """
    return [(ps * 1e-12, run.read_change(ps * 1e-12, 1)) for ps in SWEEP_PS]


def run(corner):
    sample = sample_run()
    detector = DetectorRun(corner)
    try:
        c1 = detector.filter_c1()
        print(f"c1_pf = {c1 * 1e12:.3f}")
        band, vlock, kvco, dfdi, hold = ring_of_run(detector, corner)
        print(f"band = {band}")
        print(f"vctrl_lock_v = {vlock:.4f}")
        print(f"vz_lock_v = {detector.vmid:.4f}")
        print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
        print(f"dfdi_mhz_per_ma = {dfdi / 1e9:.2f}")
        print(f"hold_ma = {hold * 1e3:.4f}")
        spent = detector.cpu()
        print(f"cpu_ring_s = {spent:.1f}", flush=True)

        # the sweep at a corner, one cycle at zero after one period in a sample
        detector.start_locked(band, vlock, 0.0 if sample else SWEEP_PS[0] * 1e-12, hold)
        if sample:
            start = -detector.cycle_change(0.0, warm=3) * c1 / NEAR_LOCK_CURRENT
        else:
            swept = sweep(detector)
            for offset, change in swept:
                print(f"DEADZONE phase_ps={offset * 1e12:g} charge_fc={charge_fc(change, c1):.4f}")
            print(f"flat_steps = {measure.flat_steps([(offset * 1e12, charge_fc(change, c1)) for offset, change in swept])}")
            start = sweep_zero(swept)
        spent = print_cpu("start" if sample else "sweep", detector.cpu(), spent)

        offset, points = locked_offset(detector, start)
        spent = print_cpu("search", detector.cpu(), spent)
        residual = detector.cycle_change(offset)
        last = detector.period
        table = detector.finish()
        print_cpu("ripple", detector.cpu(), spent)
    finally:
        print(f"cpu_detector_s = {detector.close():.1f}")

    for number, (x, y) in enumerate(points):
        print(f"SEARCH step={number} fb_offset_ps={x * 1e12:.3f} vctrl_change_uv={y * 1e6:.3f}")
    print(f"search_start_ps = {start * 1e12:.3f}")
    print(f"search_steps = {len(points)}")
    print(f"periods = {last}")
    print(f"fb_source_offset_ps = {offset * 1e12:.3f}")
    print(f"vctrl_change_uv = {residual * 1e6:.3f}")
    print(f"ring_held_v = {held_margin(table):.3f}")
    figures = last_cycle_figures(table, corner.vdd, boundary(last - 2), dfdi)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"phase_error_ps = {abs(figures['phase_error_signed_ps']):.3f}")

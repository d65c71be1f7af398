# ============================================================================
# drift.py   Held band over temperature and supply
# ============================================================================

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

import measure
from measure import MeasureError
from runner import REFERENCE_HZ, WINDOW_LOW, WINDOW_TOP, BenchError, Session, limit_processes, measured


@dataclass(frozen=True)
class Extreme:
    name: str
    celsius: float
    vdd: float
    vcc: float

    @property
    def window(self):
        return WINDOW_LOW, self.vcc - WINDOW_TOP


COLD = Extreme("cold", -40.0, 1.26, 3.465)
HOT = Extreme("hot", 125.0, 1.14, 3.135)
DIRECTIONS = ((COLD, HOT), (HOT, COLD))
RATIOS = (24, 28, 32)

SEARCH_WINDOW = 64          # reference cycles of one count of the band search
BITS = 4

START = 1.5e-9              # s, the ring has settled from its kick by 1.2 ns
PERIODS = 5                 # measured after the first rising edge past START
STEPS_PER_CYCLE = 50
SLOWEST = 0.75              # lowest ring frequency that a first run allows for, share of the target
FASTEST = 1.2               # highest ring frequency that its step allows for, share of the target
RERUNS = 2
SWING_LEAST = 0.2           # V peak to peak of RINGP - RINGN over the measured periods
TOLERANCE = 5e-4            # share of the target, about 3 mV of VCTRL, at which the held VCTRL counts as found
HOLD_RUNS = 8

TEMPERATURE_LINE = re.compile(r"(?m)^Doing analysis at TEMP = (\S+)")


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

def window_count(ring_hz, target_hz, window=SEARCH_WINDOW):
    """FB edges that a window of W reference cycles counts when it opens on an edge.

    A window that opens at another phase can count one edge more.
    """
    if not (math.isfinite(ring_hz) and ring_hz > 0 and math.isfinite(target_hz) and target_hz > 0):
        raise MeasureError(f"no count for a ring at {ring_hz!r} Hz and a target of {target_hz!r} Hz")
    return math.floor(window * ring_hz / target_hz)


def pick_band(count_of, window=SEARCH_WINDOW, bits=BITS):
    """Band that the logic's search keeps, and {band: count} of the bands it counted.

    Bits are tried from the top and kept while the count is below W. With no
    bit kept, band 0 is counted as well. The kept band b and the last refused
    code, b + 1 when the bands rise, are compared, and b + 1 is taken only
    when its count is strictly nearer W.
    """
    counts = {}

    def count(band):
        value = count_of(band)
        if not (isinstance(value, (int, np.integer)) and value >= 0):
            raise MeasureError(f"band {band} gave the count {value!r}")
        counts[band] = int(value)
        return counts[band]

    band, refused = 0, None
    for bit in reversed(range(bits)):
        trial = band | (1 << bit)
        if count(trial) < window:
            band = trial
        else:
            refused = trial
    if band == 0 and 0 not in counts:
        count(0)
    if refused is not None and abs(counts[refused] - window) < abs(counts[band] - window):
        return band + 1, counts
    return band, counts


# ----------------------------------------------------------------------------
# Ring frequency
# ----------------------------------------------------------------------------

def ring_frequency(time, difference, start=START, periods=PERIODS):
    """(Hz, least steps a cycle) over whole periods of RINGP - RINGN after the first rising edge past start.

    Returns (None, None) when the run holds too few edges, so that the
    caller can run longer.
    """
    time, difference = np.asarray(time, float), np.asarray(difference, float)
    edges = measure.crossings(time, difference, 0.0)
    edges = edges[edges > start]
    if edges.size < periods + 2:
        return None, None
    first, last = edges[1], edges[1 + periods]
    inside = (time >= first) & (time <= last)
    if np.ptp(difference[inside]) < SWING_LEAST:
        raise MeasureError(f"the ring swings {np.ptp(difference[inside]):.3f} V peak to peak, "
                           f"{SWING_LEAST} V at least expected")
    span = (time >= first - (last - first) / periods) & (time <= last)
    widest = np.diff(time[span]).max()
    hz = float(periods / (last - first))
    return hz, float(1 / (hz * widest))


def check_temperature(reply, celsius):
    found = TEMPERATURE_LINE.findall(reply)
    try:
        values = [float(value) for value in found]
    except ValueError:
        raise MeasureError(f"unreadable analysis temperature in {found}") from None
    if not values or any(abs(value - celsius) > 1e-6 for value in values):
        raise BenchError(f"analyses ran at {values} C, {celsius:g} C expected")


class HeldRing:
    """The drift deck in pipe mode, moved between the temperature and supply extremes.

    The supplies are the deck's {vcc} and {vdd}, changed by alterparam and
    reset, and the temperature is the circuit's option, set after the
    reset. Every analysis prints the temperature that it ran at, and each
    one is checked.
    """

    def __init__(self, corner, name):
        self.folder = corner.folder
        self.name = name
        self.extreme = None
        self.runs = 0
        self.session = Session(corner, name, "benches/drift.sp", {}, includes=("spice/vco_ring.sp",))
        self.session.send(["set wr_singlescale", "set wr_vecnames"])

    def settle(self, extreme):
        """Move to an extreme and return VMID there."""
        reply = self.session.send([f"alterparam vdd={extreme.vdd!r}", f"alterparam vcc={extreme.vcc!r}", "reset",
                                   f"option temp={extreme.celsius!r}", "op", "print v(vcc) v(vdd) v(vmid)"])
        check_temperature(reply, extreme.celsius)
        supplies = measured(reply, r"v\(vcc\)"), measured(reply, r"v\(vdd\)")
        if not np.allclose(supplies, (extreme.vcc, extreme.vdd), rtol=1e-9):
            raise BenchError(f"{self.name}: supplies {supplies} at the {extreme.name} extreme")
        self.extreme = extreme
        return measured(reply, r"v\(vmid\)")

    def frequency(self, band, vctrl, target):
        """Ring frequency in one band at one VCTRL, from a run long and fine enough for the target's ring."""
        stop = START + (PERIODS + 2.5) / (SLOWEST * target)
        step = 1 / (STEPS_PER_CYCLE * FASTEST * target)
        for _ in range(RERUNS + 1):
            hz, steps = self.run(band, vctrl, stop, step)
            if hz is None:
                stop = START + 2 * (stop - START)
            elif steps < STEPS_PER_CYCLE:
                step = 1 / (STEPS_PER_CYCLE * 1.05 * hz)
            else:
                return hz
        raise MeasureError(f"{self.name}: band {band} at {vctrl:.4f} V gave no frequency in {RERUNS + 1} runs")

    def run(self, band, vctrl, stop, step):
        levels = [self.extreme.vdd * ((band >> bit) & 1) for bit in range(BITS)]
        table = f"{self.name}_ring.txt"
        reply = self.session.send([*(f"alter vband{bit} dc = {level!r}" for bit, level in enumerate(levels)),
                                   f"alter vctrl dc = {float(vctrl)!r}",
                                   f"tran 1p {float(stop)!r} 0 {float(step)!r}",
                                   "let vd = v(ringp) - v(ringn)",
                                   f"wrdata {table} vd",
                                   "destroy all"])
        check_temperature(reply, self.extreme.celsius)
        self.runs += 1
        waves = measure.read_table(self.folder / table, ["vd"])
        return ring_frequency(waves["time"], waves["vd"])

    def close(self):
        return self.session.close()


# ----------------------------------------------------------------------------
# Held VCTRL and its margins
# ----------------------------------------------------------------------------

@dataclass
class Hold:
    vctrl: float
    middle_hz: float
    end: str
    end_hz: float
    other_hz: float | None
    extrapolated: bool
    runs: int


def window_margins(vctrl, window):
    """V from VCTRL to the low and to the high end of the control window, negative outside it."""
    low, high = window
    if not (math.isfinite(vctrl) and low < high):
        raise MeasureError(f"VCTRL {vctrl!r} V in the window {window}")
    return vctrl - low, high - vctrl


def headroom_pct(end, end_hz, target):
    """How far the band reaches past the target at one window end, in % of the target; negative when short."""
    if not (math.isfinite(end_hz) and end_hz > 0 and target > 0):
        raise MeasureError(f"no headroom from {end_hz!r} Hz at the {end} end")
    if end == "top":
        return 100 * (end_hz / target - 1)
    if end == "bottom":
        return 100 * (1 - end_hz / target)
    raise MeasureError(f"no window end {end!r}")


def solve_vctrl(frequency_at, target, vmid, window, tolerance=TOLERANCE, most=HOLD_RUNS):
    """VCTRL at which the held band gives the target, with the frequency at the window end nearer it.

    The first run is at VMID and the second at the window end towards the
    target. A target inside that span is closed by secants through the two
    runs nearest it, kept inside the bracket, and a target beyond it is
    placed by the straight line through the two runs, with the end run
    giving the headroom.
    """
    runs = 0

    def ask(vctrl):
        nonlocal runs
        if runs == most:
            raise MeasureError(f"the held VCTRL did not close on {target / 1e9:g} GHz in {most} runs")
        runs += 1
        value = float(frequency_at(vctrl))
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"no frequency at VCTRL = {vctrl:.4f} V")
        return value

    low, high = window
    middle = ask(vmid)
    end, end_v = ("top", high) if middle < target else ("bottom", low)
    end_hz = ask(end_v)
    if (end_hz - middle) * (end_v - vmid) <= 0:
        raise MeasureError(f"the band does not speed up with VCTRL ({middle / 1e9:.4f} GHz at {vmid:.3f} V, "
                           f"{end_hz / 1e9:.4f} GHz at {end_v:.3f} V)")

    if (end_hz - target) * (middle - target) > 0:
        vctrl = end_v + (target - end_hz) * (end_v - vmid) / (end_hz - middle)
        return Hold(vctrl, middle, end, end_hz, None, True, runs)

    points = [(vmid, middle - target), (end_v, end_hz - target)]
    while min(abs(error) for _, error in points) > tolerance * target:
        (x1, e1), (x2, e2) = sorted(points, key=lambda point: abs(point[1]))[:2]
        below = max((point for point in points if point[1] < 0), key=lambda point: point[1])[0]
        above = min((point for point in points if point[1] > 0), key=lambda point: point[1])[0]
        guess = x1 - e1 * (x1 - x2) / (e1 - e2) if e1 != e2 else math.nan
        if not min(below, above) < guess < max(below, above):
            guess = (below + above) / 2
        points.append((guess, ask(guess) - target))
    vctrl = min(points, key=lambda point: abs(point[1]))[0]

    other_hz = None
    to_low, to_high = window_margins(vctrl, window)
    if (to_low < to_high) != (end == "bottom"):
        other_hz, end_hz = end_hz, ask(low if to_low < to_high else high)
        end = "bottom" if to_low < to_high else "top"
    return Hold(vctrl, middle, end, end_hz, other_hz, False, runs)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@dataclass
class Case:
    ratio: int
    search: str
    hold: str
    band: int
    counts: dict
    table: dict
    hold_window: tuple
    held: Hold

    @property
    def target(self):
        return self.ratio * REFERENCE_HZ

    @property
    def name(self):
        return f"n{self.ratio}_{self.search}_{self.hold}"

    @property
    def margins(self):
        return window_margins(self.held.vctrl, self.hold_window)

    @property
    def headroom(self):
        return headroom_pct(self.held.end, self.held.end_hz, self.target)

    def line(self):
        """One DRIFT line: counts, search residue, band step, the held band's drift and fine range, margins."""
        searched = self.table[self.band]
        neighbour = self.band + 1 if self.band + 1 in self.table else self.band - 1
        step = (self.table[max(self.band, neighbour)] / self.table[min(self.band, neighbour)] - 1
                if neighbour in self.table else math.nan)
        held = self.held
        to_low, to_high = self.margins
        fields = {"n": self.ratio, "search": self.search, "hold": self.hold, "band": self.band,
                  "counts": ",".join(f"{band}:{count}" for band, count in self.counts.items()),
                  "search_ghz": f"{searched / 1e9:.4f}",
                  "residue_pct": f"{100 * (searched / self.target - 1):.3f}",
                  "step_pct": f"{100 * step:.3f}",
                  "held_mid_ghz": f"{held.middle_hz / 1e9:.4f}",
                  "drift_pct": f"{100 * (held.middle_hz / searched - 1):.3f}",
                  "vctrl_v": f"{held.vctrl:.4f}",
                  "extrapolated": int(held.extrapolated),
                  "to_low_v": f"{to_low:.4f}",
                  "to_high_v": f"{to_high:.4f}",
                  "end": held.end,
                  "end_ghz": f"{held.end_hz / 1e9:.4f}",
                  "fine_pct": f"{100 * (held.end_hz / held.middle_hz - 1):.3f}",
                  "headroom_pct": f"{self.headroom:.3f}",
                  "runs": held.runs}
        if held.other_hz is not None:
            fields["other_end_ghz"] = f"{held.other_hz / 1e9:.4f}"
        return "DRIFT " + " ".join(f"{key}={value}" for key, value in fields.items())

    def figures(self):
        to_low, to_high = self.margins
        return {f"{self.name}_band": self.band, f"{self.name}_vctrl_v": self.held.vctrl,
                f"{self.name}_low_margin_v": to_low, f"{self.name}_high_margin_v": to_high,
                f"{self.name}_headroom_pct": self.headroom}


def worst(cases):
    """(case with the least headroom, least VCTRL, greatest VCTRL) over the cases."""
    if not cases:
        raise MeasureError("no drift case to judge")
    headrooms = [case.headroom for case in cases]
    vctrls = [case.held.vctrl for case in cases]
    if not all(map(math.isfinite, headrooms + vctrls)):
        raise MeasureError("a drift case holds a headroom or VCTRL that is not finite")
    return cases[int(np.argmin(headrooms))], min(vctrls), max(vctrls)


def direction(corner, search, hold):
    """The three targets searched at one extreme and held at the other, in one session."""
    ring = HeldRing(corner, f"drift_{search.name}_{hold.name}")
    try:
        vmid = ring.settle(search)
        table = {}
        found = {}
        for ratio in RATIOS:
            target = ratio * REFERENCE_HZ

            def count_of(band):
                if band not in table:
                    table[band] = ring.frequency(band, vmid, target)
                return window_count(table[band], target)

            found[ratio] = pick_band(count_of)

        vmid = ring.settle(hold)
        cases = []
        for ratio in RATIOS:
            target = ratio * REFERENCE_HZ
            band, counts = found[ratio]
            held = solve_vctrl(lambda vctrl: ring.frequency(band, vctrl, target), target, vmid, hold.window)
            cases.append(Case(ratio, search.name, hold.name, band, counts, table, hold.window, held))
    finally:
        cpu = ring.close()
    return cases, {band: table[band] for band in sorted(table)}, ring.runs, cpu


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run(corner):
    limit_processes(2)
    with ThreadPoolExecutor(max_workers=len(DIRECTIONS)) as pool:
        results = list(pool.map(lambda pair: direction(corner, *pair), DIRECTIONS))

    cases = []
    for (search, hold), (found, table, runs, cpu) in zip(DIRECTIONS, results):
        bands = " ".join(f"{band}:{hz / 1e9:.4f}" for band, hz in table.items())
        print(f"TABLE search={search.name} vmid_bands_ghz={bands}")
        print(f"ring_runs_{search.name}_{hold.name} = {runs}")
        print(f"cpu_{search.name}_{hold.name}_s = {cpu:.1f}")
        cases += found

    for case in cases:
        print(case.line())
        for name, value in case.figures().items():
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")

    least, vctrl_min, vctrl_max = worst(cases)
    print(f"WORST {least.line()}")
    print(f"drift_margin_pct = {least.headroom:.3f}")
    print(f"drift_vctrl_min_v = {vctrl_min:.4f}")
    print(f"drift_vctrl_max_v = {vctrl_max:.4f}")

# ============================================================================
# measure.py   Edge, count, power and band measurements
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np
from scipy import optimize


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Waveform tables
# ----------------------------------------------------------------------------

def read_rows(path, lines, width):
    """The rows of numbers after a header line, two or more, each of the given width."""
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != width:
            raise MeasureError(f"{path}:{number}: {len(row)} values for {width} columns")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return np.array(rows)


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first line is not a header that starts with time")
    columns = {name.lower(): index for index, name in enumerate(header)}
    missing = [name for name in ("time", *names) if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    data = read_rows(path, lines, len(header))
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a finite number")
    table = {name: data[:, columns[name.lower()]] for name in ("time", *names)}
    if np.any(np.diff(table["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value need the same length, two points or more")
    above = value >= level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(edges):
    """Mean frequency of a train of same-direction edges."""
    edges = np.asarray(edges, float)
    if edges.size < 3:
        raise MeasureError(f"{edges.size} edges are too few for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_offsets(reference, feedback):
    """For each reference edge, the nearest feedback edge minus it (positive when feedback lags)."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to compare")
    place = np.clip(np.searchsorted(feedback, reference), 1, max(feedback.size - 1, 1))
    before, after = feedback[place - 1], feedback[np.minimum(place, feedback.size - 1)]
    return np.where(np.abs(after - reference) < np.abs(before - reference), after, before) - reference


def ref_fb_edges(table, vdd):
    """Every rising REF and FB edge of a loop table (columns v(ref) and v(fb)), at half VDD."""
    if not vdd > 0:
        raise MeasureError("VDD must be positive")
    for name in ("time", "v(ref)", "v(fb)"):
        if name not in table:
            raise MeasureError(f"the loop table has no column {name}")
    return (crossings(table["time"], table["v(ref)"], vdd / 2),
            crossings(table["time"], table["v(fb)"], vdd / 2))


def run_vdd(folder):
    """VDD of the corner that a run folder was made at, from its header."""
    header = Path(folder) / "header.spice"
    if not header.is_file():
        raise MeasureError(f"{header}: no such file")
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$", header.read_text())
    try:
        return float(found[-1])
    except (IndexError, ValueError):
        raise MeasureError(f"{header}: no readable vdd") from None


def loop_edges(table, vdd):
    """Rising REF edges after ENABLE rises (column v(enable)), and every rising FB edge."""
    reference, feedback = ref_fb_edges(table, vdd)
    if "v(enable)" not in table:
        raise MeasureError("the loop table has no column v(enable)")
    release = crossings(table["time"], table["v(enable)"], vdd / 2)
    if release.size == 0:
        raise MeasureError("ENABLE never rises in the loop table")
    return reference[reference > release[0]], feedback


def driver_delay(reference, source_delay, period):
    """Delay from a REF source edge, started at source_delay, to the rising REF edges seen."""
    reference = np.asarray(reference, float)
    if reference.size == 0:
        raise MeasureError("no reference edge before the release")
    if not period > 0:
        raise MeasureError("the period must be positive")
    return float(np.median(reference - (source_delay + period * np.round((reference - source_delay) / period))))


def next_feedback_edge(feedback, settled, earliest, period):
    """First FB edge after earliest, extrapolated from the last two edges after settled."""
    feedback = np.asarray(feedback, float)
    feedback = feedback[feedback > settled]
    if feedback.size < 2:
        raise MeasureError("fewer than two settled feedback edges")
    spacing = feedback[-1] - feedback[-2]
    if not 0.5 * period < spacing < 1.5 * period:
        raise MeasureError(f"feedback edges {spacing * 1e9:.3f} ns apart, {period * 1e9:g} ns expected")
    return float(feedback[-1] + spacing * max(1, math.ceil((earliest - feedback[-1]) / spacing)))


def feedback_period(feedback, settled):
    """Spacing of the last two FB edges after settled."""
    feedback = np.asarray(feedback, float)
    feedback = feedback[feedback > settled]
    if feedback.size < 2:
        raise MeasureError("fewer than two settled feedback edges")
    spacing = float(feedback[-1] - feedback[-2])
    if not spacing > 0:
        raise MeasureError("the feedback edges are out of order")
    return spacing


def ring_halves(time, difference, start, stop):
    """Mean frequency of a differential ring output over the first and the second half of start to stop."""
    if not start < stop:
        raise MeasureError("the ring window is empty")
    edges = crossings(time, difference, 0.0)
    middle = (start + stop) / 2
    return tuple(frequency(edges[(edges >= low) & (edges <= high)]) for low, high in ((start, middle), (middle, stop)))


def phase_ramp(ring_hz, ratio, period):
    """FB's phase gain on REF a cycle for a ring at ring_hz, positive when FB falls behind."""
    if not (np.isfinite(ring_hz) and ring_hz > 0) or not ratio > 0 or not period > 0:
        raise MeasureError("the ring frequency, ratio and period must be positive")
    return ratio / ring_hz - period


def feedback_edge_from_clock(clock, feedback, rough):
    """The FB edge near rough, timed from the counter clock's last edges.

    An FB edge follows a counter clock edge by the counter's own delay, read at
    the last FB edge seen. The clock period is read from the last two clock
    edges, so the FB period's drift over one reference cycle does not enter.
    """
    clock, feedback = np.asarray(clock, float), np.asarray(feedback, float)
    if clock.size < 2 or feedback.size == 0:
        raise MeasureError("too few clock or feedback edges")
    before = clock[clock < feedback[-1]]
    if before.size == 0:
        raise MeasureError("no clock edge before the last feedback edge")
    delay = feedback[-1] - before[-1]
    period = clock[-1] - clock[-2]
    if not 0 < delay < period * 1.5:
        raise MeasureError(f"the counter delay of {delay * 1e12:.0f} ps does not fit the clock period")
    cycles = round((rough - delay - clock[-1]) / period)
    if cycles < 0:
        raise MeasureError("the feedback edge has already passed")
    return float(clock[-1] + cycles * period + delay)


def lock_error(reference, feedback, cycles=10):
    """Largest magnitude of the edge offset over the last cycles reference edges."""
    reference = np.asarray(reference, float)
    if reference.size < cycles:
        raise MeasureError(f"{reference.size} reference edges, {cycles} needed")
    return float(np.max(np.abs(edge_offsets(reference[-cycles:], feedback))))


def settle_trend(reference, feedback, cycles=50, span=10):
    """(line, ringing) of the FB offsets at the last cycles reference edges, both magnitudes.

    line is the change over span cycles of the straight line fitted to the
    offsets by least squares, which a loop at rest holds at zero whatever its
    static offset. ringing is the largest departure from that line of the
    offsets averaged in pairs, each pair a locked cycle of both detector
    halves: the halves' alternation cancels in a pair, while a loop that keeps
    ringing with a period of a few cycles keeps most of its swing.

    The edges count from the release, whose first edge is the rising half's,
    so a pair is a rising half's comparison and the falling half's after it.
    An odd count ahead of the window would pair across two locked cycles and
    is refused.
    """
    reference = np.asarray(reference, float)
    if cycles < 4 or cycles % 2 or not span > 0:
        raise MeasureError(f"a trend needs an even count of four cycles or more and a positive span, "
                           f"not {cycles} and {span}")
    if reference.size < cycles:
        raise MeasureError(f"{reference.size} reference edges, {cycles} needed")
    if (reference.size - cycles) % 2:
        raise MeasureError(f"{reference.size} reference edges leave the last {cycles} starting on the falling half")
    if not np.all(np.isfinite(reference)) or np.any(np.diff(reference) <= 0):
        raise MeasureError("the reference edges are not finite and rising")
    offsets = edge_offsets(reference[-cycles:], feedback)
    if not np.all(np.isfinite(offsets)):
        raise MeasureError("an edge offset is not finite")
    cycle = np.arange(cycles, dtype=float)
    slope, intercept = np.polyfit(cycle, offsets, 1)
    pairs = (offsets - (slope * cycle + intercept)).reshape(-1, 2).mean(axis=1)
    return float(abs(slope) * span), float(np.max(np.abs(pairs)))


def settle_figure(reference, feedback, cycles=50, span=10):
    """The larger of settle_trend's line and ringing."""
    return max(settle_trend(reference, feedback, cycles, span))


def last_count_error(reference, feedback, cycles=50):
    """count_error over the last cycles reference edges, from half a period before the first to half after the last."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if cycles < 2 or reference.size < cycles:
        raise MeasureError(f"{reference.size} reference edges, {max(cycles, 2)} needed")
    last = reference[-cycles:]
    if not np.all(np.isfinite(last)) or np.any(np.diff(last) <= 0):
        raise MeasureError("the reference edges are not finite and rising")
    if not np.all(np.isfinite(feedback)):
        raise MeasureError("a feedback edge is not finite")
    half = float(np.median(np.diff(last))) / 2
    return count_error(last, feedback, last[0] - half, last[-1] + half)


def halves_paired(release, reference, feedback):
    """True when the first FB edge after the release is the one nearest the first REF edge after it.

    Both halves' divide-by-2 flops leave reset at the release. Any other FB
    edge first would give the rising half's first comparison the wrong FB
    edge, and an extra one starts the halves in antiphase.
    """
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if not math.isfinite(release):
        raise MeasureError("the release time is not finite")
    if not np.all(np.isfinite(reference)) or not np.all(np.isfinite(feedback)) or np.any(np.diff(feedback) <= 0):
        raise MeasureError("the reference and feedback edges must be finite, feedback rising")
    later = reference[reference > release]
    if later.size == 0:
        raise MeasureError("no reference edge after the release")
    compared = later[0] + edge_offsets(later[:1], feedback)[0]
    after = feedback[feedback > release]
    return bool(after.size > 0 and after[0] == compared)


def count_error(reference, feedback, start, stop):
    """Feedback edges minus reference edges in [start, stop), magnitude."""
    if stop <= start:
        raise MeasureError("the count window is empty")
    inside = lambda edges: int(np.count_nonzero((np.asarray(edges) >= start) & (np.asarray(edges) < stop)))
    if inside(reference) == 0:
        raise MeasureError("no reference edge in the count window")
    return abs(inside(feedback) - inside(reference))


def pump_step_change(offsets, current, capacitance, td):
    """Control voltage change that a pump of the given current moves on capacitance over the given FB offsets.

    Each comparison's UP minus DN time is twice the offset within td of lock
    and the offset plus td beyond it, where the narrower pulse has vanished.
    """
    offsets = np.asarray(offsets, float)
    if offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise MeasureError("the offsets must be finite, one or more")
    if not all(math.isfinite(value) and value > 0 for value in (current, capacitance, td)):
        raise MeasureError("the pump current, capacitance and td must be positive")
    widths = np.where(np.abs(offsets) <= td, 2 * offsets, offsets + np.sign(offsets) * td)
    return float(current * np.sum(widths) / capacitance)


def correction_sign(vctrl_change, expected_change, first_offset, last_offset, step, kvco_sign=1):
    """1 when the pumps correct a phase step, 0 when they move too little, -1 when they move the wrong way.

    The control voltage must move the way that reduces first_offset (FB minus
    REF: a late FB needs a faster oscillator) by at least half of
    expected_change in magnitude, and FB's offset at the end must be smaller
    than the step; a change that is right but short, or an offset that has
    not shrunk, gives 0.
    """
    try:
        values = [float(value) for value in (vctrl_change, expected_change, first_offset, last_offset, step)]
    except (TypeError, ValueError):
        raise MeasureError("the changes and offsets must be numbers") from None
    if not all(math.isfinite(value) for value in values) or first_offset == 0 or expected_change == 0 or kvco_sign == 0:
        raise MeasureError("the changes and offsets need finite values, the first offset and expected change nonzero")
    if not step > 0:
        raise MeasureError("the step must be positive")
    if vctrl_change != 0 and np.sign(vctrl_change) * np.sign(kvco_sign) != np.sign(first_offset):
        return -1
    if abs(vctrl_change) < abs(expected_change) / 2 or abs(last_offset) >= step:
        return 0
    return 1


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

class BandFrequencies(dict):
    """{band: frequency} of the bands asked, each asked once and checked."""

    def __init__(self, frequency_of):
        super().__init__()
        self.frequency_of = frequency_of

    def ask(self, band):
        if band not in self:
            try:
                value = float(self.frequency_of(band))
            except (TypeError, ValueError):
                raise MeasureError(f"band {band} gave no frequency") from None
            if not (math.isfinite(value) and value > 0):
                raise MeasureError(f"band {band} gave no frequency")
            self[band] = value
        return self[band]

    def rising(self):
        """These frequencies, refused unless they rise with the band."""
        if any(self[low] >= self[high] for low in self for high in self if low < high):
            raise MeasureError(f"band frequencies do not rise with the band: {sorted(self.items())}")
        return dict(self)


def nearest_band(frequency_of, target, bits=4):
    """Band whose frequency is nearest the target, by a binary search and a look at the next band.

    frequency_of(band) gives a band's frequency, which must rise with the band. Each
    band is asked for once at most. Returns the band and {band: frequency} of those asked.
    """
    asked = BandFrequencies(frequency_of)
    band = 0
    for bit in reversed(range(bits)):
        if asked.ask(band + (1 << bit)) < target:
            band += 1 << bit
    if band < (1 << bits) - 1 and abs(asked.ask(band + 1) - target) < abs(asked.ask(band) - target):
        band += 1
    asked.ask(band)
    return band, asked.rising()


def nearest_band_from(frequency_of, target, first, bands=16):
    """Band whose frequency is nearest the target, stepping from a first band until the target is passed.

    frequency_of(band) must rise with the band. The first band's neighbour
    towards the target is always asked, so the answer never rests on a
    guessed band step. Each band is asked once at most, and the lower band
    wins a tie. Returns the band and {band: frequency}.
    """
    if not 0 <= first < bands:
        raise MeasureError(f"band {first} is not one of the {bands} bands")
    asked = BandFrequencies(frequency_of)
    step = 1 if asked.ask(first) < target else -1
    band = first
    while 0 <= band + step < bands and (asked.ask(band + step) < target) == (step > 0):
        band += step
    candidates = sorted(one for one in (band, band + step) if 0 <= one < bands)
    asked = asked.rising()
    return min(candidates, key=lambda one: abs(asked[one] - target)), asked


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def average_power(time, supplies, start, stop):
    """Mean power in [start, stop] of {volts: current drawn} pairs, in watts."""
    time = np.asarray(time, float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasureError("the power window holds fewer than two points")
    total = 0.0
    for volts, current in supplies:
        current = np.asarray(current, float)
        if current.shape != time.shape:
            raise MeasureError("a supply current has another length than time")
        total += volts * np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    return total


# ----------------------------------------------------------------------------
# Oscillator bands
# ----------------------------------------------------------------------------

POINT = re.compile(r"^VCO band=(\S+) vctrl=(\S+) f_ghz=(\S+)\s*$")


def read_band_points(text):
    """{band: [(vctrl, GHz)]} from the oscillator bench's VCO lines."""
    points = {}
    for line in text.split("\n"):
        if not line.startswith("VCO "):
            continue
        match = POINT.match(line)
        if not match:
            raise MeasureError(f"unreadable line: {line!r}")
        try:
            band, vctrl, ghz = int(match[1]), float(match[2]), float(match[3])
        except ValueError:
            raise MeasureError(f"unreadable line: {line!r}") from None
        if not (math.isfinite(ghz) and ghz > 0):
            raise MeasureError(f"band {band} at {vctrl} V has no frequency")
        points.setdefault(band, []).append((vctrl, ghz))
    return points


def band_figures(points, bands=16, per_band=5):
    """(lowest GHz, highest GHz, smallest overlap of adjacent bands in % of frequency)."""
    if sorted(points) != list(range(bands)):
        raise MeasureError(f"bands {sorted(points)} measured, 0 to {bands - 1} needed")
    spans = []
    for band in range(bands):
        if len(points[band]) != per_band:
            raise MeasureError(f"band {band} has {len(points[band])} points, {per_band} needed")
        values = [ghz for _, ghz in points[band]]
        spans.append((min(values), max(values)))
    overlaps = []
    for (low, high), (next_low, next_high) in zip(spans, spans[1:]):
        top, bottom = min(high, next_high), max(low, next_low)
        overlaps.append(200 * (top - bottom) / (top + bottom))
    return min(low for low, _ in spans), max(high for _, high in spans), min(overlaps)


# ----------------------------------------------------------------------------
# Detector dead zone
# ----------------------------------------------------------------------------

SWEEP = re.compile(r"^DEADZONE phase_ps=(\S+) charge_fc=(\S+)\s*$")


def read_sweep(text):
    """[(phase error in ps, net charge in fC)] from the dead-zone deck's lines, in phase order."""
    points = []
    for line in text.split("\n"):
        if not line.startswith("DEADZONE "):
            continue
        match = SWEEP.match(line)
        try:
            point = (float(match[1]), float(match[2])) if match else None
        except ValueError:
            point = None
        if point is None or not all(map(math.isfinite, point)):
            raise MeasureError(f"unreadable line: {line!r}")
        points.append(point)
    return sorted(points)


def flat_steps(points, share=0.25, least=5):
    """Steps of the sweep whose charge rises by less than share of the mean slope.

    Every step counts as flat when the charge does not rise with the phase error
    across the sweep, since then the pump corrects the wrong way.
    """
    if len(points) < least:
        raise MeasureError(f"{len(points)} points in the sweep, {least} or more needed")
    phases, charges = np.array(points).T
    if np.any(np.diff(phases) <= 0):
        raise MeasureError("the sweep repeats a phase error")
    slope = (charges[-1] - charges[0]) / (phases[-1] - phases[0])
    if slope <= 0:
        return len(points) - 1
    return int(np.count_nonzero(np.diff(charges) / np.diff(phases) < share * slope))


# ----------------------------------------------------------------------------
# Replica loop settling
# ----------------------------------------------------------------------------

def ring_periods(time, difference, start=0.0):
    """(start, end) of every full period of a differential ring output after start.

    Both directions of the zero crossing are used, so periods overlap by half.
    """
    edges = np.sort(np.concatenate([crossings(time, difference, 0.0), crossings(time, difference, 0.0, rising=False)]))
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} zero crossings after {start:g} s, too few for a period")
    return edges[:-2], edges[2:]


def lag_phase(time, step_time, f_before, f_after, tau):
    """Cycles of a first-order frequency lag from f_before to f_after, starting at step_time."""
    late = np.maximum(np.asarray(time, float) - step_time, 0.0)
    return f_before * np.minimum(time, step_time) + f_after * late + (f_before - f_after) * tau * (1 - np.exp(-late / tau))


def step_time_constant(starts, ends, step_time, least_change=0.002):
    """(time constant, frequency before, frequency after, overshoot share) of a frequency step.

    Each period must hold exactly one cycle of a first-order lag that starts at
    step_time, so the fit has no bias from averaging over a period. The
    overshoot is the largest period frequency past the final one, as a share of
    the change.
    """
    starts, ends = np.asarray(starts, float), np.asarray(ends, float)
    if starts.shape != ends.shape or np.any(ends <= starts):
        raise MeasureError("periods need matching starts and later ends")
    before, after = ends < step_time, starts > step_time
    if np.count_nonzero(before) < 5 or np.count_nonzero(after) < 10:
        raise MeasureError("the record needs five periods before the step and ten after it")
    rate = 1 / (ends - starts)
    f_before = float(np.mean(rate[before]))
    tail = after & (starts > starts[after][0] + 0.7 * (ends[-1] - starts[after][0]))
    f_guess = float(np.mean(rate[tail]))
    if abs(f_guess - f_before) < least_change * f_before:
        raise MeasureError(f"the frequency moved by {abs(f_guess / f_before - 1):.2%} after the step, too little to fit")

    span = ends[-1] - step_time

    def residual(unknown):
        low, high, tau = unknown
        return lag_phase(ends, step_time, low, high, tau) - lag_phase(starts, step_time, low, high, tau) - 1

    guess = [f_before, f_guess, span / 10]
    bounds = ([0.5 * f_before, min(0.5 * f_guess, 2 * f_guess), span / 1e4], [2 * f_before, max(0.5 * f_guess, 2 * f_guess), span])
    fit = optimize.least_squares(residual, guess, bounds=bounds, x_scale=[f_before, abs(f_guess), span / 10])
    if not fit.success:
        raise MeasureError(f"the step fit did not converge: {fit.message}")
    low, high, tau = fit.x
    if tau > span / 3:
        raise MeasureError(f"time constant {tau:g} s has not settled in the {span:g} s after the step")
    overshoot = max(0.0, float(np.max((rate[after] - high) / (high - low))))
    return float(tau), float(low), float(high), overshoot


# ----------------------------------------------------------------------------
# Ring bias start-up
# ----------------------------------------------------------------------------

BOLTZMANN_OVER_CHARGE = 8.617333e-5
PTAT_AREA_RATIO = 8
POWERUP = re.compile(r"^POWERUP ramp=(\S+) order=(\S+) pe_v=(\S*) pe_early_v=(\S*) vcc_v=(\S*) vdd_v=(\S*) "
                     r"ready=(\S*) file=(\S+)\s*$")


def read_powerup(text):
    """[(ramp in s, order, PTAT emitter volts at the end, 1 us before, both supplies in range, wave file)]."""
    cases = []
    for line in text.split("\n"):
        if not line.startswith("POWERUP "):
            continue
        match = POWERUP.match(line)
        try:
            case = (float(match[1]), int(match[2]), float(match[3]), float(match[4]), float(match[7]), match[8]) if match else None
        except ValueError:
            case = None
        if case is None or not all(map(math.isfinite, (case[0], case[2], case[3], case[4]))):
            raise MeasureError(f"unreadable or failed case: {line!r}")
        cases.append(case)
    return cases


def settled_after(time, value, start, tolerance):
    """Time after start from which value stays within tolerance (a share) of its last value.

    The last value stands for the final one, so the record must hold on well
    past the settling: it fails when settling ends in the later half of the
    time after start.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise MeasureError("the record needs finite values, one for each time point")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the record's time does not rise")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the record")
    if not 0 < tolerance < 1:
        raise MeasureError(f"a tolerance of {tolerance:g} is not a share")
    final = value[-1]
    if final == 0:
        raise MeasureError("the record ends at zero, so no share of it can be held")
    band = tolerance * abs(final)
    outside = np.nonzero((np.abs(value - final) > band) & (time > start))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    edge = final + np.sign(value[last] - final) * band
    moment = time[last] + (edge - value[last]) * (time[last + 1] - time[last]) / (value[last + 1] - value[last])
    if moment - start > (time[-1] - start) / 2:
        raise MeasureError(f"still settling {(moment - start) * 1e6:.2f} us after the start, in the later half of the record")
    return float(moment - start)


def ptat_share(emitter_volts, celsius):
    """Share of the PTAT core's nominal current, from the voltage on its emitter resistor.

    The core forces Vt ln 8 across the resistor when it runs, whatever the
    resistor's corner.
    """
    if not -60 <= celsius <= 200:
        raise MeasureError(f"temperature {celsius} C is outside the kit's range")
    return emitter_volts / (BOLTZMANN_OVER_CHARGE * (celsius + 273.15) * math.log(PTAT_AREA_RATIO))


# ----------------------------------------------------------------------------
# Detector pulses under supply noise
# ----------------------------------------------------------------------------

def comparison_windows(first, period, stop):
    """[start, end) of every whole comparison period from first up to stop."""
    if not period > 0:
        raise MeasureError("the period must be positive")
    count = int(np.floor((stop - first) / period + 1e-9))
    return [(first + k * period, first + (k + 1) * period) for k in range(max(count, 0))]


def pulse_widths(time, value, level, windows):
    """Width of the one pulse that rises and then falls inside each window."""
    rises = crossings(time, value, level)
    falls = crossings(time, value, level, rising=False)
    widths = []
    for start, end in windows:
        rise = rises[(rises >= start) & (rises < end)]
        fall = falls[(falls >= start) & (falls < end)]
        if rise.size != 1 or fall.size != 1 or fall[0] <= rise[0]:
            raise MeasureError(f"{rise.size} rising and {fall.size} falling edges from {start * 1e9:.2f} to "
                               f"{end * 1e9:.2f} ns, where one pulse was expected")
        widths.append(fall[0] - rise[0])
    return np.array(widths)


def width_differences(up, dn, least=200):
    """UP width minus DN width, comparison by comparison; fewer than least comparisons fail."""
    up, dn = np.asarray(up, float), np.asarray(dn, float)
    if up.shape != dn.shape:
        raise MeasureError(f"{up.size} UP pulses against {dn.size} DN pulses")
    if up.size < least:
        raise MeasureError(f"{up.size} comparisons were measured, {least} are needed")
    if not np.all(np.isfinite(up)) or not np.all(np.isfinite(dn)) or np.any(up <= 0) or np.any(dn <= 0):
        raise MeasureError("a pulse width is not a positive number")
    return up - dn


def noise_figures(time, value, nominal, step, share=0.99):
    """(rms, band) of a supply's deviation from nominal, resampled every step.

    The band is the frequency below which share of the noise power lies.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or time.shape != value.shape or not step > 0:
        raise MeasureError("the supply record needs matching time and value and a positive step")
    grid = np.arange(time[0], time[-1], step)
    if grid.size < 64:
        raise MeasureError(f"the supply record holds {grid.size} steps, too few for a spectrum")
    deviation = np.interp(grid, time, value) - nominal
    power = np.abs(np.fft.rfft(deviation - deviation.mean())) ** 2
    frequencies = np.fft.rfftfreq(grid.size, step)
    cumulative = np.cumsum(power[1:])
    if not cumulative[-1] > 0:
        raise MeasureError("the supply carries no noise")
    band = frequencies[1:][np.searchsorted(cumulative, share * cumulative[-1])]
    return float(np.sqrt(np.mean(deviation ** 2))), float(band)


# ----------------------------------------------------------------------------
# Static phase error and spurs
# ----------------------------------------------------------------------------

def bracket_zero(evaluate, start, step, steps, tolerance, value_tolerance):
    """Zero of a function that rises across its zero, by steps out from start to a bracket, then bisection.

    The net pump charge rises with FB's lag on the large scale, but a
    sub-picosecond wiggle can make it fall locally, so the bracket is closed
    by bisection, which needs only the sign. The search stops when a value is
    within value_tolerance of zero or the bracket is narrower than tolerance,
    and fails after steps evaluations. Returns (x, its value, [(x, value)] of
    every evaluation), x the end of the last bracket nearer zero in value.
    """
    if not steps >= 2 or not tolerance > 0 or not step > 0 or not value_tolerance > 0:
        raise MeasureError("the search needs two steps or more and positive step and tolerances")
    points = []

    def ask(x):
        if len(points) == steps:
            raise MeasureError(f"no zero within {tolerance:g} after {steps} steps: {points}")
        value = float(evaluate(x))
        if not math.isfinite(value):
            raise MeasureError(f"no finite value at {x:g}")
        points.append((float(x), value))
        return value

    # out from start, doubling, until the sign changes
    value = ask(start)
    if abs(value) <= value_tolerance:
        return start, value, points
    direction = -1.0 if value > 0 else 1.0
    x, reach = start, step
    while True:
        x_next = start + direction * reach
        value_next = ask(x_next)
        if abs(value_next) <= value_tolerance:
            return x_next, value_next, points
        if np.sign(value_next) != np.sign(value):
            break
        if (value_next - value) * direction <= 0:
            raise MeasureError(f"the value does not rise between {x:g} and {x_next:g} ({value:g}, {value_next:g})")
        x, value, reach = x_next, value_next, 2 * reach

    # bisection
    (low, y_low), (high, y_high) = sorted([(x, value), (x_next, value_next)])
    if not y_low < 0 < y_high:
        raise MeasureError(f"the value falls across its zero between {low:g} and {high:g} ({y_low:g}, {y_high:g})")
    while high - low >= tolerance:
        middle = (low + high) / 2
        y = ask(middle)
        if abs(y) <= value_tolerance:
            return middle, y, points
        if y < 0:
            low, y_low = middle, y
        else:
            high, y_high = middle, y
    return (low, y_low, points) if abs(y_low) < abs(y_high) else (high, y_high, points)


def fourier_amplitude(time, value, start, period, harmonic, points=4096):
    """Amplitude of one harmonic of value over [start, start + period], its drift across the window removed.

    The drift is the straight line from the window's first value to its last,
    so a value that ends where it began keeps its waveform unchanged.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value need the same length, two points or more")
    if not np.all(np.isfinite(value)) or not period > 0 or harmonic < 1:
        raise MeasureError("the waveform must be finite, the period positive and the harmonic 1 or more")
    if start < time[0] or start + period > time[-1]:
        raise MeasureError(f"the window {start:g} to {start + period:g} s lies outside the record")
    grid = start + period * np.arange(points + 1) / points
    window = np.interp(grid, time, value)
    window = window - window[0] - (window[-1] - window[0]) * np.arange(points + 1) / points
    turn = np.exp(-2j * np.pi * harmonic * np.arange(points) / points)
    return float(2 * abs(np.sum(window[:-1] * turn)) / points)


def fm_spur(deviation_hz, offset_hz):
    """Sideband of a sinusoidal frequency deviation of the given amplitude at the given offset, in dBc."""
    if not (math.isfinite(deviation_hz) and deviation_hz > 0) or not offset_hz > 0:
        raise MeasureError(f"a deviation of {deviation_hz:g} Hz at {offset_hz:g} Hz gives no spur")
    return 20 * math.log10(deviation_hz / (2 * offset_hz))


def worst_half(first, second):
    """The larger in magnitude of two halves' values, sign kept."""
    if not all(map(math.isfinite, (first, second))):
        raise MeasureError("both halves need a finite value")
    return first if abs(first) >= abs(second) else second

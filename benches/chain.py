# ============================================================================
# chain.py   Divider chain at the ring's reach
# ============================================================================

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy import optimize

import measure
from measure import MeasureError
from runner import NSEL_OF_RATIO, BenchError, Session, limit_processes, measured, simulate

RATIOS = (24, 32)
SWEEP_RATIOS = (24, 32)
TRIM = 7                    # the largest pump current, which drives VZ furthest
SKIP = 2                    # FB periods left out after the start
CHECKED = 20                # FB periods counted
STEPS_PER_CYCLE = 50
STEP_MARGIN = 1.02          # the counted run's step allows the ring to run this much faster than its start
RATE_MARGIN = 1.1           # and its windows this much slower, as VZ settles under the held pumps
START = 1e-9                # s before the first FB period
FIRST_STOP = 3e-9           # s, the short run that finds the ring's period
FIRST_STEP = 2.5e-12
DUTY_LEAST = 4 * CHECKED    # converter periods that the duty cycle is read over

PROBE_CURRENT = 50e-6       # A drawn from each output to read their resistance
PROBE_SETTLE = 0.3e-9       # s after each probe edge
PROBE_CYCLES = 10           # ring periods averaged before, during and after the probe
EDGE_LEAST = 0.05           # clipping of a plain sine
EDGE_MOST = 20.0

SWEEP_UP = (1.1, 1.4)       # shares of the ring's frequency, tried upward while the count is exact
SWEEP_DOWN = (1.0, 0.8, 0.6)

INCLUDES = ("spice/vco_ring.sp", "spice/pump_core.sp")
COLUMNS = ("v(outp)", "v(outn)", "v(fb)", "v(clock)")


# ----------------------------------------------------------------------------
# Counting
# ----------------------------------------------------------------------------

@dataclass
class Count:
    error: int
    first: float = math.nan
    last: float = math.nan
    edges: int = 0


def count_error(clock_edges, feedback_edges, ratio, skip=SKIP, checked=CHECKED):
    """Largest difference of an FB period from ratio input periods, over the checked FB periods after skip.

    An FB that stops, or runs too few periods, counts as a whole ratio wrong.
    """
    clock, feedback = np.sort(np.asarray(clock_edges, float)), np.sort(np.asarray(feedback_edges, float))
    if ratio < 1 or checked < 1:
        raise MeasureError(f"no count for a ratio of {ratio} over {checked} periods")
    if clock.size < 2:
        raise MeasureError("the input has fewer than two edges")
    if feedback.size < skip + checked + 1:
        return Count(ratio)
    chosen = feedback[skip:skip + checked + 1]
    if chosen[-1] > clock[-1]:
        return Count(ratio)
    counted = np.searchsorted(clock, chosen)
    periods = np.diff(counted)
    return Count(int(np.max(np.abs(periods - ratio))), float(chosen[0]), float(chosen[-1]),
                 int(counted[-1] - counted[0]))


def duty_range(time, value, threshold, start, stop, least=DUTY_LEAST):
    """(least, greatest) duty cycle in % of the whole periods of value between start and stop."""
    rises = measure.crossings(time, value, threshold)
    falls = measure.crossings(time, value, threshold, rising=False)
    rises = rises[(rises >= start) & (rises <= stop)]
    duties = []
    for rise, next_rise in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > rise) & (falls < next_rise)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges in the period from {rise * 1e9:.4f} ns")
        duties.append(100 * (inside[0] - rise) / (next_rise - rise))
    if len(duties) < least:
        raise MeasureError(f"{len(duties)} converter periods, {least} at least")
    return min(duties), max(duties)


# ----------------------------------------------------------------------------
# Ring outputs
# ----------------------------------------------------------------------------

def cycle_mean(time, value, start, stop):
    """Mean of value from start to stop, by the trapezoid rule on the samples and the interpolated ends."""
    if not start < stop:
        raise MeasureError("an empty averaging window")
    time, value = np.asarray(time, float), np.asarray(value, float)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start * 1e9:.4f} to {stop * 1e9:.4f} ns is outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def whole_cycles(edges, start, stop, cycles=None, from_end=False):
    """(first edge, last edge) spanning whole periods between start and stop, all of them or the given count."""
    edges = np.asarray(edges, float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 2 or (cycles is not None and edges.size < cycles + 1):
        raise MeasureError(f"too few periods from {start * 1e9:.4f} to {stop * 1e9:.4f} ns")
    if cycles is None:
        return float(edges[0]), float(edges[-1])
    if from_end:
        return float(edges[-cycles - 1]), float(edges[-1])
    return float(edges[0]), float(edges[cycles])


def edge_factor(slope_ratio, least=EDGE_LEAST, most=EDGE_MOST):
    """Clipping k of tanh(k sin)/tanh(k) whose slope at the crossing is slope_ratio times a sine's."""
    if not (math.isfinite(slope_ratio) and slope_ratio > 0):
        raise MeasureError(f"a crossing slope of {slope_ratio!r} times a sine's")
    shape = lambda k: k / math.tanh(k) - slope_ratio
    if shape(least) >= 0:
        return least
    if shape(most) <= 0:
        raise MeasureError(f"edges {slope_ratio:.2f} times as steep as a sine's are beyond a clipped sine")
    return float(optimize.brentq(shape, least, most, xtol=1e-6))


@dataclass
class Levels:
    hz: float
    swing: float            # V peak to peak on each output
    level: float            # V, common mode
    edge: float             # clipping of the source's sine
    slope_ratio: float


def output_levels(time, positive, negative, start, stop):
    """Frequency, single-ended swing, common mode and edge shape of a differential output over whole periods."""
    time, positive, negative = (np.asarray(values, float) for values in (time, positive, negative))
    difference = positive - negative
    edges = measure.crossings(time, difference, 0.0)
    first, last = whole_cycles(edges, start, stop)
    edges = edges[(edges >= first) & (edges <= last)]
    hz = measure.frequency(edges)

    swings, spans = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (time >= low) & (time <= high)
        if np.count_nonzero(inside) < 3:
            raise MeasureError(f"fewer than three samples in the period from {low * 1e9:.4f} ns")
        swings += [np.ptp(positive[inside]), np.ptp(negative[inside])]
        spans.append(np.ptp(difference[inside]))

    place = np.searchsorted(time, edges)
    slopes = (difference[place] - difference[place - 1]) / (time[place] - time[place - 1])
    slope_ratio = float(np.mean(slopes) / (math.pi * hz * np.mean(spans)))
    level = cycle_mean(time, (positive + negative) / 2, first, last)
    return Levels(hz, float(np.mean(swings)), level, edge_factor(slope_ratio), slope_ratio)


def output_resistance(time, positive, negative, probe_start, probe_stop, current,
                      settle=PROBE_SETTLE, cycles=PROBE_CYCLES):
    """Ohm by which the outputs' common mode falls per A drawn from each.

    The level without the probe is interpolated from the periods before and
    after it to the middle of those under it, so a steady drift cancels.
    """
    if not current > 0:
        raise MeasureError(f"a probe current of {current!r} A")
    time = np.asarray(time, float)
    common = (np.asarray(positive, float) + np.asarray(negative, float)) / 2
    edges = measure.crossings(time, np.asarray(positive, float) - np.asarray(negative, float), 0.0)
    windows = (whole_cycles(edges, time[0], probe_start, cycles, from_end=True),
               whole_cycles(edges, probe_start + settle, probe_stop, cycles),
               whole_cycles(edges, probe_stop + settle, time[-1], cycles))
    before, during, after = (cycle_mean(time, common, *window) for window in windows)
    centres = [(low + high) / 2 for low, high in windows]
    baseline = before + (after - before) * (centres[1] - centres[0]) / (centres[2] - centres[0])
    ohm = (baseline - during) / current
    if not (math.isfinite(ohm) and ohm > 0):
        raise MeasureError(f"the outputs' common mode moved by {(during - before) * 1e3:+.3f} mV "
                           f"under the probe, no resistance")
    return ohm


# ----------------------------------------------------------------------------
# Sweep plan
# ----------------------------------------------------------------------------

def next_share(tried, up=SWEEP_UP, down=SWEEP_DOWN):
    """Next share of the ring's frequency to sweep, or None when the sweep is done.

    tried is the list of (share, exact) so far. Shares go upward while the
    count is exact. When the first fails they go downward to the first exact one.
    """
    if not tried:
        return up[0]
    shares = [share for share, _ in tried]
    exact = tried[-1][1]
    if shares == list(up[:len(shares)]):
        if exact:
            return up[len(shares)] if len(shares) < len(up) else None
        return down[0] if len(shares) == 1 else None
    if exact:
        return None
    below = len(shares) - 1
    return down[below] if below < len(down) else None


def reach(tried, up=SWEEP_UP):
    """(highest exact share or 0, 1 when every upward share was exact)."""
    exact = [share for share, passed in tried if passed]
    capped = int(len(tried) == len(up) and all(passed for _, passed in tried))
    return (max(exact) if exact else 0.0), capped


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Ring:
    ratio: int
    count: Count
    hz: float
    duty: tuple
    levels: Levels
    vctrl: float
    vz_rise: float
    vmid: float
    ohm: float | None
    cpu: float


def clock_edges(table):
    return measure.crossings(table["time"], table["v(outp)"] - table["v(outn)"], 0.0)


def feedback_edges(table, vdd):
    return measure.crossings(table["time"], table["v(fb)"], vdd / 2)


def check_steps(table, hz, start, stop):
    inside = (table["time"] >= start) & (table["time"] <= stop)
    widest = float(np.max(np.diff(table["time"][inside])))
    if 1 / (hz * widest) < STEPS_PER_CYCLE - 1e-6:
        raise BenchError(f"{1 / (hz * widest):.1f} steps a cycle at {hz / 1e9:.4f} GHz, {STEPS_PER_CYCLE} at least")


def ring_run(corner, ratio, probe):
    """The ring in band 15 with the pumps held UP, through the chain at one ratio."""
    nsel0, nsel1 = NSEL_OF_RATIO[ratio]
    name = f"chain_ring_n{ratio}"
    parameters = {"trim0": TRIM & 1, "trim1": (TRIM >> 1) & 1, "trim2": (TRIM >> 2) & 1,
                  "nsel0": nsel0, "nsel1": nsel1, "iprobe": 0.0, "tprobe": 1.0, "wprobe": 1.0}
    with Session(corner, name, "benches/chain.sp", parameters, includes=INCLUDES) as session:
        session.send(["set wr_singlescale", "set wr_vecnames"])
        reply = session.send([f"tran {FIRST_STEP!r} {FIRST_STOP!r} 0 {FIRST_STEP!r}",
                              "let vd = v(outp) - v(outn)",
                              "meas tran ta when vd=0 rise=3",
                              "meas tran tb when vd=0 rise=8",
                              "let start_ghz = 5 / (tb - ta) / 1e9",
                              "print start_ghz",
                              "destroy all"])
        start_hz = measured(reply, "start_ghz") * 1e9
        if not start_hz > 0:
            raise MeasureError(f"{name}: the ring does not run")

        step = 1 / (STEPS_PER_CYCLE * STEP_MARGIN * start_hz)
        counted = START + (SKIP + CHECKED + 1.5) * ratio * RATE_MARGIN / start_hz
        stop, probe_stop = counted, None
        commands = []
        if probe:
            width = PROBE_SETTLE + (PROBE_CYCLES + 1.5) * RATE_MARGIN / start_hz
            probe_stop = counted + width
            stop = probe_stop + width
            commands += [f"alterparam iprobe = {PROBE_CURRENT!r}", f"alterparam tprobe = {counted!r}",
                         f"alterparam wprobe = {width!r}", "reset"]
        session.send(commands + [f"tran {step!r} {stop!r} 0 {step!r}",
                                 f"wrdata {name}.txt {' '.join(COLUMNS)} v(vctrl) v(vz) v(vmid)",
                                 "destroy all"])
        cpu = session.close()

    table = measure.read_table(corner.folder / f"{name}.txt", [*COLUMNS, "v(vctrl)", "v(vz)", "v(vmid)"])
    count = count_error(clock_edges(table), feedback_edges(table, corner.vdd), ratio)
    window = (count.first, count.last) if count.error == 0 else (START, counted)
    levels = output_levels(table["time"], table["v(outp)"], table["v(outn)"], *window)
    check_steps(table, levels.hz, *window)
    duty = duty_range(table["time"], table["v(clock)"], corner.vdd / 2, *window)
    ohm = None
    if probe:
        ohm = output_resistance(table["time"], table["v(outp)"], table["v(outn)"], counted, probe_stop, PROBE_CURRENT)
    means = {name: cycle_mean(table["time"], table[name], *window) for name in ("v(vctrl)", "v(vz)", "v(vmid)")}
    return Ring(ratio, count, levels.hz, duty, levels, means["v(vctrl)"], means["v(vz)"] - means["v(vmid)"],
                means["v(vmid)"], ohm, cpu)


def sweep_run(corner, ratio, hz, levels, ohm):
    """The chain alone at one ratio from a source of the ring's swing, level, edges and resistance."""
    hz = float(hz)
    nsel0, nsel1 = NSEL_OF_RATIO[ratio]
    name = f"chain_sweep_n{ratio}_{hz / 1e6:.0f}mhz"
    step = 1 / (STEPS_PER_CYCLE * hz)
    stop = START + (SKIP + CHECKED + 1.5) * ratio / hz
    parameters = {"fin": hz, "swing": float(levels.swing), "level": float(levels.level), "edge": float(levels.edge),
                  "rout": float(ohm),
                  "nsel0": nsel0, "nsel1": nsel1}
    control = "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                         f"tran {step!r} {stop!r} 0 {step!r}", f"wrdata {name}.txt {' '.join(COLUMNS)}",
                         "quit", ".endc"])
    _, cpu = simulate(corner, name, "benches/chain_sweep.sp", parameters, includes=(), control=control)
    table = measure.read_table(corner.folder / f"{name}.txt", list(COLUMNS))
    return count_error(clock_edges(table), feedback_edges(table, corner.vdd), ratio), cpu


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run(corner):
    limit_processes(2)
    with ThreadPoolExecutor(max_workers=2) as pool:
        rings = list(pool.map(lambda ratio: ring_run(corner, ratio, ratio == RATIOS[0]), RATIOS))
    first = rings[0]

    for ring in rings:
        n = ring.ratio
        print(f"RING n={n} ghz={ring.hz / 1e9:.4f} count_error={ring.count.error} "
              f"duty_pct={ring.duty[0]:.2f},{ring.duty[1]:.2f} vctrl_v={ring.vctrl:.4f} "
              f"vz_rise_v={ring.vz_rise:.4f} vmid_v={ring.vmid:.4f} swing_v={ring.levels.swing:.4f} "
              f"level_v={ring.levels.level:.4f} slope_ratio={ring.levels.slope_ratio:.3f}")
        print(f"count_error_n{n} = {ring.count.error}")
        print(f"cpu_ring_n{n}_s = {ring.cpu:.1f}")
    print(f"ring_ghz = {first.hz / 1e9:.4f}")
    print(f"count_error = {max(ring.count.error for ring in rings)}")
    print(f"duty_min_pct = {min(ring.duty[0] for ring in rings):.2f}")
    print(f"duty_max_pct = {max(ring.duty[1] for ring in rings):.2f}")
    print(f"vctrl_v = {first.vctrl:.4f}")
    print(f"vz_rise_v = {first.vz_rise:.4f}")
    print(f"swing_v = {first.levels.swing:.4f}")
    print(f"level_v = {first.levels.level:.4f}")
    print(f"edge_factor = {first.levels.edge:.3f}")
    print(f"rout_ohm = {first.ohm:.1f}")

    tried, sweep_cpu = [], 0.0
    while (share := next_share(tried)) is not None:
        hz = share * first.hz
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(lambda ratio: sweep_run(corner, ratio, hz, first.levels, first.ohm), SWEEP_RATIOS))
        errors = {ratio: count.error for ratio, (count, _) in zip(SWEEP_RATIOS, results)}
        sweep_cpu += sum(cpu for _, cpu in results)
        tried.append((share, all(error == 0 for error in errors.values())))
        print(f"SWEEP share={share} ghz={hz / 1e9:.4f} " + " ".join(f"error_n{n}={e}" for n, e in errors.items()))

    best, capped = reach(tried)
    print(f"fmax_ghz = {best * first.hz / 1e9:.4f}")
    print(f"fmax_capped = {capped}")
    print(f"reach_ratio = {best:.2f}")
    print(f"cpu_sweep_s = {sweep_cpu:.1f}")

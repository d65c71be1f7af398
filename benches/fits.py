# ============================================================================
# fits.py   Block fits of the loop model at one corner
# ============================================================================

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import curve_fit

import measure
from measure import MeasureError
from parameters import BANDS, EXTREMES, RATIOS, REFERENCE_HZ, LoopParameters
from runner import ROOT, BenchError, Session, measured, simulate, thread_cpu

TABLE_RUN = 7.5e-9          # s, five periods of the slowest band after the 1.5 ns start
TABLE_START = 1.5e-9        # s, ring start-up before the first measured crossing
GAIN_STEP = 0.2             # V either side of VMID for the VCTRL and VZ gains
GAIN_RUN = 6.5e-9           # s, eight periods at 2.2 GHz after the 1.5 ns start
REPLICA_STEP = 0.1          # V on VZ
REPLICA_AT = 2.5e-9         # s
REPLICA_RUN = 14e-9         # s, three time constants of the slowest replica loop
SWEEP_BAND = 8              # band of the dead-zone deck's ring bias
SWEEP_C1 = 40e-12           # capacitance by which the dead-zone deck converts VCTRL to charge
SWEEP_PS = (-60, -45, -30, -20, -10, -5, 0, 5, 10, 20, 30, 45, 60)
FILTER_HZ = 10e6
GAIN_POINTS = (("ctrl_low", -1, 0), ("ctrl_high", 1, 0), ("z_low", 0, -1), ("z_high", 0, 1))


# ----------------------------------------------------------------------------
# Ring: bands, gains and the replica pole
# ----------------------------------------------------------------------------

def offset(volts):
    return f" + {volts!r}" if volts > 0 else f" - {-volts!r}" if volts < 0 else ""


def band_control(corner):
    """Control block that reads every band's frequency at VMID."""
    control = [".control", "op", "setplot const", "let middle = op1.v(vmid)", "setplot op1", "print const.middle",
               "let level = const.middle", "alter vctrl dc = $&level"]
    for band in range(BANDS):
        control += [f"alter vband{bit} dc = {corner.vcc * ((band >> bit) & 1)!r}" for bit in range(4)]
        control += [f"tran 1p {TABLE_RUN!r} 0 6p",
                    "let vd = v(ringp) - v(ringn)",
                    "meas tran first when vd=0 rise=2 from=1.5n",
                    "meas tran last when vd=0 rise=7 from=1.5n",
                    "let f_ghz = 5 / (last - first) / 1e9",
                    f"echo GAIN band={band} point=table f_ghz=$&f_ghz"]
    return "\n".join(control + ["quit", ".endc"])


def gain_control(corner, bands, points=GAIN_POINTS):
    """Control block that steps VCTRL and VZ about VMID in each band, then steps VZ in each band."""
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op", "setplot const", "let middle = op1.v(vmid)",
               "setplot op1", "print const.middle"]
    for band in bands:
        control += [f"alter vband{bit} dc = {corner.vcc * ((band >> bit) & 1)!r}" for bit in range(4)]
        for name, control_step, zero_step in points:
            control += [f"let level = const.middle{offset(control_step * GAIN_STEP)}", "alter vctrl dc = $&level",
                        f"let zlevel = const.middle{offset(zero_step * GAIN_STEP)}",
                        "alter @vzset[pwl] = [ 0 $&zlevel 1 $&zlevel ]",
                        f"tran 1p {GAIN_RUN!r} 0 6p",
                        "let vd = v(ringp) - v(ringn)",
                        "meas tran first when vd=0 rise=2 from=1.5n",
                        "meas tran last when vd=0 rise=10 from=1.5n",
                        "let f_ghz = 8 / (last - first) / 1e9",
                        f"echo GAIN band={band} point={name} f_ghz=$&f_ghz"]
        control += ["let level = const.middle", "alter vctrl dc = $&level",
                    "let zlow = const.middle", f"let zhigh = const.middle + {REPLICA_STEP!r}",
                    f"alter @vzset[pwl] = [ 0 $&zlow {REPLICA_AT!r} $&zlow {REPLICA_AT + 20e-12!r} $&zhigh 1 $&zhigh ]",
                    f"tran 1p {REPLICA_RUN!r} 0 6p",
                    "let vd = v(ringp) - v(ringn)",
                    f"wrdata replica_band{band}.txt vd"]
    return "\n".join(control + ["quit", ".endc"])


def read_gain_points(log, bands, names=tuple(point[0] for point in GAIN_POINTS)):
    points = {}
    for match in re.finditer(r"(?m)^GAIN band=(\d+) point=(\w+) f_ghz=(\S+)\s*$", log):
        try:
            value = float(match[3]) * 1e9
        except ValueError:
            raise MeasureError(f"unreadable line: {match[0]!r}") from None
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"no ring frequency in {match[0]!r}")
        points[int(match[1]), match[2]] = value
    wanted = {(band, name) for band in bands for name in names}
    if missing := sorted(wanted - set(points)):
        raise MeasureError(f"no ring frequency for {missing[0]} and {len(missing) - 1} more")
    return points


def replica_tau(time, difference, step_at):
    """Time constant of the ring frequency after a step at step_at, from its half-period crossings."""
    rising = measure.crossings(time, difference, 0.0, rising=True)
    falling = measure.crossings(time, difference, 0.0, rising=False)
    edges = np.sort(np.concatenate([rising, falling]))
    edges = edges[edges > 1.5e-9]
    if edges.size < 20:
        raise MeasureError(f"{edges.size} ring crossings after the start, at least 20 expected")
    middle = (edges[1:] + edges[:-1]) / 2
    frequency = 0.5 / np.diff(edges)
    # A half period's width varies with the crossing's direction, so pairs of
    # half periods are averaged.
    middle = (middle[1:] + middle[:-1]) / 2
    frequency = 2 / (1 / frequency[1:] + 1 / frequency[:-1])
    before = frequency[middle < step_at]
    if before.size < 3:
        raise MeasureError("fewer than three ring periods before the VZ step")
    start = before[-4:].mean()
    after = middle >= step_at
    t, f = middle[after] - step_at, frequency[after]
    if t.size < 8:
        raise MeasureError("fewer than eight ring periods after the VZ step")

    # Fitted in ns and in parts of the starting frequency, so both parameters
    # are near 1 and the solver's tolerances mean the same for each.
    scale = start / 100

    def first_order(t_ns, moved, tau_ns):
        return moved * (1 - np.exp(-t_ns / tau_ns))

    try:
        (moved, tau_ns), _ = curve_fit(first_order, t * 1e9, (f - start) / scale, p0=((f[-3:].mean() - start) / scale, 2.0),
                                       bounds=([-np.inf, 1e-3], [np.inf, 1e3]))
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"no first-order fit of the VZ step: {error}") from None
    if abs(moved * scale) < 1e-4 * start:
        raise MeasureError("the ring frequency did not move after the VZ step")
    return float(tau_ns * 1e-9), float(moved * scale)


def fit_ring(corner):
    """Band table at VMID, VCTRL and VZ gains with the replica pole in the bands of the ratios, and the CPU seconds."""
    log, cpu = simulate(corner, "fit_bands", "benches/ring_search.sp", {"nsel0": 1, "nsel1": 0},
                      includes=("spice/vco_ring.sp", "spice/fbdiv.sp"), control=band_control(corner))
    table = read_gain_points(log, range(BANDS), ("table",))
    band_hz = [table[band, "table"] for band in range(BANDS)]
    vmid = measured(log, "const.middle")
    table = LoopParameters(corner=corner.name, vdd=corner.vdd, vcc=corner.vcc, vmid=vmid, band_hz=band_hz,
                           kvco_hz_per_v=[0.0] * BANDS, kz_hz_per_v=[0.0] * BANDS,
                           icp_main_a=[0.0] * BANDS, icp_aux_a=[0.0] * BANDS)
    bands = sorted({table.band_for(ratio * REFERENCE_HZ) for ratio in RATIOS})

    with ThreadPoolExecutor(max_workers=len(bands)) as pool:
        runs = dict(zip(bands, pool.map(lambda band: band_gains(corner, band), bands)))
    kvco = {band: run[0][0] for band, run in runs.items()}
    kz = {band: run[0][1] for band, run in runs.items()}
    tau = {band: run[0][2] for band, run in runs.items()}
    middle = measured(runs[bands[0]][1], "const.middle")
    return band_hz, middle, kvco, kz, tau, cpu + sum(run[2] for run in runs.values())


def band_gains(corner, band, klu=False, kvco=None):
    """VCTRL and VZ gains and the replica pole of one band from a ring run about VMID, its log and its CPU seconds.

    VZ gets a source of its own. The deck's resistor from VZ to VMID then
    loads the VMID buffer with at most 10 uA, a few mV, and VMID is not in the
    ring's frequency path. The ring divides by 28, as in the loop. A VCTRL
    gain already measured in the band may be given, and the run then steps
    VZ alone.
    """
    steps = GAIN_POINTS if kvco is None else [step for step in GAIN_POINTS if not step[1]]
    deck = ("vzset vz 0 dc {(vcc - 0.1) / 2} pwl(0 {(vcc - 0.1) / 2} 1 {(vcc - 0.1) / 2})\n"
            + gain_control(corner, [band], steps))
    log, cpu = simulate(corner, f"ring_gains{band}", "benches/ring_search.sp", {"nsel0": 1, "nsel1": 0},
                        includes=("spice/vco_ring.sp", "spice/fbdiv.sp", *solver_include(corner, klu)), control=deck)
    points = read_gain_points(log, [band], [step[0] for step in steps])
    if kvco is None:
        kvco = (points[band, "ctrl_high"] - points[band, "ctrl_low"]) / (2 * GAIN_STEP)
    kz = (points[band, "z_high"] - points[band, "z_low"]) / (2 * GAIN_STEP)
    waves = measure.read_table(corner.folder / f"replica_band{band}.txt", ["vd"])
    tau, moved = replica_tau(waves["time"], waves["vd"], REPLICA_AT)
    if np.sign(moved) != np.sign(kz) or kvco == 0:
        raise MeasureError(f"band {band}: the ring gains are {kvco / 1e6:.1f} and {kz / 1e6:.1f} MHz/V, "
                           f"and the VZ step moved it by {moved / 1e6:.1f} MHz")
    return (kvco, kz, tau), log, cpu


def fill_bands(band_hz, measured_gains):
    """Gains of every band, each unmeasured one scaled by frequency from the nearest measured band."""
    bands = sorted(measured_gains)
    filled = []
    for band in range(BANDS):
        nearest = min(bands, key=lambda one: (abs(one - band), one))
        filled.append(measured_gains[nearest] * band_hz[band] / band_hz[nearest])
    return filled


# ----------------------------------------------------------------------------
# Pumps and filter
# ----------------------------------------------------------------------------

def pump_control(corner, bands=range(BANDS)):
    """Operating points idle, with UP on and with DN on in each of the given bands, by default every band.

    Each op is a new plot (op1, op2, ...), so the currents are combined in the
    const plot by plot name.
    """
    control = [".control", "op", "let mid = v(vmid)", "alter vhc dc = $&mid", "alter vhz dc = $&mid"]
    plot = 1
    for band in bands:
        idle, up, down = plot + 1, plot + 2, plot + 3
        plot = down
        control += [f"alter vband{bit} dc = {corner.vcc * ((band >> bit) & 1)!r}" for bit in range(4)]
        control += ["op",
                    f"alter vup dc = {corner.vdd!r}", "alter vupb dc = 0", "op",
                    "alter vup dc = 0", f"alter vupb dc = {corner.vdd!r}",
                    f"alter vdn dc = {corner.vdd!r}", "alter vdnb dc = 0", "op",
                    "alter vdn dc = 0", f"alter vdnb dc = {corner.vdd!r}",
                    "setplot const",
                    f"let mu = (op{up}.i(vhc) - op{idle}.i(vhc)) * 1e6",
                    f"let md = (op{idle}.i(vhc) - op{down}.i(vhc)) * 1e6",
                    f"let au = (op{up}.i(vhz) - op{idle}.i(vhz)) * 1e6",
                    f"let ad = (op{idle}.i(vhz) - op{down}.i(vhz)) * 1e6",
                    f"let ibm = op{idle}.i(vibm) * 1e6",
                    f"let iba = op{idle}.i(viba) * 1e6",
                    f"echo PUMP band={band} main_up=$&mu main_dn=$&md aux_up=$&au aux_dn=$&ad ibm=$&ibm iba=$&iba",
                    f"setplot op{down}"]
    control += ["op", "let rz = 1 / abs(i(vfm))", "echo FILTER rz_ohm=$&rz",
                f"ac lin 1 {FILTER_HZ!r} {FILTER_HZ!r}",
                f"let c1 = abs(imag(i(vfc))) / (2 * pi * {FILTER_HZ!r})",
                f"let c2 = abs(imag(i(vfm))) / (2 * pi * {FILTER_HZ!r})",
                "echo FILTER c1_f=$&c1 c2_f=$&c2", "quit", ".endc"]
    return "\n".join(control)


def read_pumps(log, bands=range(BANDS)):
    rows = {}
    for match in re.finditer(r"(?m)^PUMP band=(\d+) (.*)$", log):
        try:
            values = {key: float(value) * 1e-6 for key, value in re.findall(r"(\w+)=(\S+)", match[2])}
        except ValueError:
            raise MeasureError(f"unreadable line: {match[0]!r}") from None
        if set(values) != {"main_up", "main_dn", "aux_up", "aux_dn", "ibm", "iba"}:
            raise MeasureError(f"unreadable line: {match[0]!r}")
        pumps = [values[key] for key in ("main_up", "main_dn", "aux_up", "aux_dn")]
        if not all(np.isfinite(value) and value > 0 for value in pumps):
            raise MeasureError(f"band {match[1]}: a pump gives no current ({match[2].strip()})")
        rows[int(match[1])] = values
    if sorted(rows) != sorted(bands):
        raise MeasureError(f"pump currents for bands {sorted(rows)}, {sorted(bands)} expected")
    return rows


def read_filter(log):
    values = {}
    for match in re.finditer(r"(?m)^FILTER (.*)$", log):
        for key, value in re.findall(r"(\w+)=(\S+)", match[1]):
            try:
                values[key] = float(value)
            except ValueError:
                raise MeasureError(f"unreadable line: {match[0]!r}") from None
    if set(values) != {"rz_ohm", "c1_f", "c2_f"} or not all(np.isfinite(v) and v > 0 for v in values.values()):
        raise MeasureError(f"filter values incomplete: {values}")
    return values


def fit_pumps(corner):
    log, _ = simulate(corner, "fit_pumps", "benches/pump_bands.sp", {}, control=pump_control(corner))
    return read_pumps(log), read_filter(log)


# ----------------------------------------------------------------------------
# Detector
# ----------------------------------------------------------------------------

def read_detector(log, least_width=60e-12):
    """REF to UP delay and UP's width at the last run of a charge sweep, in s."""
    match = re.search(r"(?m)^DETECTOR delay_ps=(\S+) up_width_ps=(\S+)\s*$", log)
    if not match:
        raise MeasureError("no detector delay in the log")
    try:
        delay, width = float(match[1]) * 1e-12, float(match[2]) * 1e-12
    except ValueError:
        raise MeasureError(f"unreadable line: {match[0]!r}") from None
    if not (0 < delay < 5e-9 and least_width < width < 1e-9):
        raise MeasureError(f"detector delay {delay * 1e12:g} ps or UP width {width * 1e12:g} ps out of reason")
    return delay, width


def detector_band(text, band):
    """The dead-zone deck's text with its ring bias in the given band rather than SWEEP_BAND."""
    source, pins = r"(?m)^vband b3 0 \{vcc\}\s*$", r"(?m)^(xbias vctrl vz) 0 0 0 b3 "
    if len(re.findall(source, text)) != 1 or len(re.findall(pins, text)) != 1:
        raise BenchError(f"the dead-zone deck has no single band {SWEEP_BAND} source and ring bias line")
    sources = "\n".join(f"vband{bit} b{bit} 0 {{{(band >> bit) & 1} * vcc}}" for bit in range(4))
    return re.sub(pins, r"\1 b0 b1 b2 b3 ", re.sub(source, sources, text))


DETECTOR_BLOCK = re.compile(r"(?ms)^\* REF to UP delay.*?(?=^\.endc)")


def detector_decks(text, phases, parts):
    """The dead-zone deck's text split into parts that sweep consecutive runs of the phases.

    Only the last part, which ends at +60 ps, keeps the REF to UP delay and
    UP width measures of its last run. The deck includes the pump core by a
    path relative to itself, so each copy drops that line.
    """
    text = re.sub(r"(?im)^\.include\s+\S*pump_core\.sp\s*$", "", text)
    if len(re.findall(r"(?m)^foreach step .*$", text)) != 1:
        raise BenchError("the dead-zone deck has no single foreach line of phase steps")
    if len(DETECTOR_BLOCK.findall(text)) != 1:
        raise BenchError("the dead-zone deck has no single block of REF to UP measures before .endc")
    groups = [list(group) for group in np.array_split(np.asarray(phases), min(parts, len(phases))) if group.size]
    decks = []
    for index, group in enumerate(groups):
        deck = re.sub(r"(?m)^foreach step .*$", "foreach step " + " ".join(str(int(phase)) for phase in group), text)
        decks.append((group, deck if index == len(groups) - 1 else DETECTOR_BLOCK.sub("", deck)))
    return decks


def fit_detector(corner, c1_f, phases=SWEEP_PS, parts=3, band=SWEEP_BAND, klu=False):
    """Charge curve from the dead-zone deck, the REF to UP delay, t_d from UP's width at +60 ps, and the CPU seconds.

    The copies sweep the given phases in ps, by default 13 of the deck's 25,
    dense near lock, because each costs about a CPU-minute, in parts that run
    side by side. The last phase must be +60 ps, where UP's width gives t_d.
    The ring bias runs in the given band.
    """
    phases = [int(phase) for phase in phases]
    if len(phases) < 5 or phases != sorted(set(phases)) or phases[-1] != 60:
        raise BenchError(f"the detector sweep needs five or more rising phases ending at +60 ps, not {phases}")
    text = (ROOT / "benches/deadzone.sp").read_text()
    decks = detector_decks(text if band == SWEEP_BAND else detector_band(text, band), phases, parts)

    def sweep(index):
        group, text = decks[index]
        deck = corner.folder / f"deadzone_fit{index}.sp"
        deck.write_text(text)
        log, cpu = simulate(corner, f"fit_deadzone{index}", deck, {},
                            includes=("spice/pump_core.sp", *solver_include(corner, klu)))
        points = measure.read_sweep(log)
        if [point[0] for point in points] != group:
            raise MeasureError(f"{len(points)} points in part {index} of the charge sweep, {len(group)} expected")
        return points, log, cpu

    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = list(pool.map(sweep, range(len(decks))))
    points = [point for run in runs for point in run[0]]
    phase = [point[0] * 1e-12 for point in points]
    charge = [point[1] * 1e-15 * c1_f / SWEEP_C1 for point in points]
    delay, width = read_detector(runs[-1][1])
    return phase, charge, delay, width - 60e-12, sum(run[2] for run in runs)


# ----------------------------------------------------------------------------
# Whole fit
# ----------------------------------------------------------------------------

def fit(corner):
    """LoopParameters of the corner from its own block runs, and the CPU seconds they took.

    The ring runs go on beside the pump and detector runs, in two threads,
    and each of them runs its bands or phases in processes side by side.
    """
    def ring():
        *ring, spent = fit_ring(corner)
        return ring, {"ring": spent}

    def pumps_and_detector():
        pumps, passives = fit_pumps(corner)
        spent = thread_cpu()
        *detector, detector_cpu = fit_detector(corner, passives["c1_f"])
        return (pumps, passives, detector), {"pumps": spent, "detector": detector_cpu}

    with ThreadPoolExecutor(max_workers=2) as pool:
        ring_run, detector_run = pool.submit(ring), pool.submit(pumps_and_detector)
        (band_hz, vmid, kvco, kz, tau), cpu = ring_run.result()
        (pumps, passives, (phase, charge, delay, td)), more = detector_run.result()
    cpu |= more

    parameters = LoopParameters(
        corner=corner.name, vdd=corner.vdd, vcc=corner.vcc, vmid=vmid, band_hz=band_hz,
        kvco_hz_per_v=fill_bands(band_hz, kvco), kz_hz_per_v=fill_bands(band_hz, kz),
        icp_main_a=[(pumps[band]["main_up"] + pumps[band]["main_dn"]) / 2 for band in range(BANDS)],
        icp_aux_a=[(pumps[band]["aux_up"] + pumps[band]["aux_dn"]) / 2 for band in range(BANDS)],
        replica_tau_s=max(tau.values()), detector_td_s=td, detector_delay_s=delay,
        charge_phase_s=phase, charge_c=charge, charge_band=SWEEP_BAND,
        c1_f=passives["c1_f"], c2_f=passives["c2_f"], rz_ohm=passives["rz_ohm"])
    return parameters, {"kvco": kvco, "kz": kz, "tau": tau, "pumps": pumps}, cpu


def lock_band(parameters, measured_bands, ratio):
    """Band where ratio times the reference locks: nearest at VMID, with VCTRL inside the window."""
    target = ratio * REFERENCE_HZ
    band = parameters.band_for(target)
    if band not in measured_bands:
        raise BenchError(f"band {band} for N = {ratio} has no measured gain")
    vctrl = parameters.vmid + (target - parameters.band_hz[band]) / parameters.kvco_hz_per_v[band]
    if not parameters.window_low_v <= vctrl <= parameters.window_high_v:
        raise BenchError(f"N = {ratio}: band {band} reaches {target / 1e9:g} GHz at VCTRL = {vctrl:.3f} V, outside the window")
    return band, vctrl


# ----------------------------------------------------------------------------
# Lean fits of bench model
# ----------------------------------------------------------------------------

SEARCH_WINDOW = 64          # reference cycles of one count of the band search
COUNTER_HZ = 700e6          # counter clock at 2.8 GHz
COUNTER_SETTLE = 10         # counter clock cycles after the supply ramp
COUNTER_EDGES = 3           # FB edges whose delay is averaged
COUNTER_RAMP = 2e-9         # s, the counter deck's supply ramp


def search_walk(frequency_of, target_hz, bits=4, window=SEARCH_WINDOW, ends=None):
    """Bands that the logic's band search may count for one target, given frequency_of(band) at VMID.

    A bit is kept while its band runs below the target. A band within one and
    a half counts of the window (1.5 / window of the target) may count either
    side of it, so both ways are walked there. The search ends on the kept band b and
    counts b + 1 as well, or band 0 when no bit was kept. Given a set as ends,
    the bands that the search may pick in the end are added to it.
    """
    walked = set()
    margin = 1.5 / window

    def frequency(band):
        value = float(frequency_of(band))
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"band {band} gave no frequency")
        walked.add(band)
        return value

    def walk(band, bit):
        value = frequency(band)
        outcomes = [keep for keep, possible in ((True, value < target_hz * (1 + margin)),
                                                (False, value > target_hz * (1 - margin))) if possible]
        for keep in outcomes:
            kept = band if keep else band & ~(1 << bit)
            if bit > 0:
                walk(kept | (1 << (bit - 1)), bit - 1)
                continue
            frequency(kept)
            if kept + 1 < 1 << bits:
                frequency(kept + 1)
            if ends is not None:
                ends.update(band for band in (kept, kept + 1) if band < 1 << bits)

    walk(1 << (bits - 1), bits - 1)
    return walked


def fill_by_band(measured, bands=BANDS):
    """A value for every band code, linear in the code through the measured bands and beyond them."""
    known = sorted(measured)
    if len(known) < 2 or known[0] < 0 or known[-1] >= bands:
        raise MeasureError(f"{len(known)} measured bands, two or more from 0 to {bands - 1} needed")
    values = np.array([measured[band] for band in known], float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a measured band holds a value that is not finite")
    filled = []
    for band in range(bands):
        if band in measured:
            filled.append(float(measured[band]))
            continue
        above = np.searchsorted(known, band)
        low, high = (0, 1) if above == 0 else (len(known) - 2, len(known) - 1) if above == len(known) else (above - 1, above)
        share = (band - known[low]) / (known[high] - known[low])
        filled.append(float(values[low] + share * (values[high] - values[low])))
    return filled


def table_commands(corner, band, vcc=None, run=TABLE_RUN):
    """Session commands that read one band's frequency at VMID, as the band table run does.

    The band bits are driven to the given VCC, by default the corner's, and
    the run lasts the given time, which must hold seven periods after TABLE_START.
    """
    vcc = corner.vcc if vcc is None else vcc
    commands = [f"alter vband{bit} dc = {vcc * ((band >> bit) & 1)!r}" for bit in range(4)]
    return commands + [f"tran 1p {run!r} 0 6p",
                       "let vd = v(ringp) - v(ringn)",
                       f"meas tran first when vd=0 rise=2 from={TABLE_START!r}",
                       f"meas tran last when vd=0 rise=7 from={TABLE_START!r}",
                       "let f_ghz = 5 / (last - first) / 1e9",
                       f"echo GAIN band={band} point=table f_ghz=$&f_ghz",
                       "destroy all"]


def fit_walked_table(corner, ratios=RATIOS, klu=True):
    """Frequencies at VMID of the bands that the search walks for the ratios, VMID, and the CPU seconds."""
    with Session(corner, "fit_table", "benches/ring_search.sp", {"nsel0": 1, "nsel1": 0},
                 includes=("spice/vco_ring.sp", "spice/fbdiv.sp", *solver_include(corner, klu))) as session:
        reply = session.send(["op", "print v(vmid)"])
        vmid = measured(reply, r"v\(vmid\)")
        session.send([f"alter vctrl dc = {vmid!r}"])
        table = {}

        def frequency_of(band):
            if band not in table:
                reply = session.send(table_commands(corner, band))
                if re.search(r"(?im)^\s*meas\w*\s.*failed|^\s*error:? measure", reply):
                    raise MeasureError(f"band {band}: a ring measure failed")
                table[band] = read_gain_points(reply, [band], ("table",))[band, "table"]
            return table[band]

        for ratio in ratios:
            search_walk(frequency_of, ratio * REFERENCE_HZ)
        cpu = session.close()
    if any(table[low] >= table[high] for low in table for high in table if low < high):
        raise MeasureError(f"band frequencies do not rise with the band: {sorted(table.items())}")
    return table, vmid, cpu


# ----------------------------------------------------------------------------
# Band tables at the ends of the temperature and supply range
# ----------------------------------------------------------------------------

DRIFT_RATIOS = (28, 32)
NEAR_SHARE = 0.06           # a band estimated nearer a target than this is run at an end
EXTREME_PERIODS = 9         # ring periods of a band's estimate in its run after TABLE_START
TEMPERATURE_LINE = re.compile(r"(?m)^\s*Doing analysis at TEMP = (\S+) and TNOM")


def extreme_commands(name):
    """Session commands that move the deck to one end of EXTREMES and take its operating point.

    alterparam acts only through reset, and reset reloads the deck with the
    header's own .temp, so the temperature is set after it.
    """
    temperature, vdd, vcc = EXTREMES[name]
    return [f"alterparam vdd={vdd!r}", f"alterparam vcc={vcc!r}", "reset", f"option temp={temperature!r}",
            "op", "print v(vmid) v(vcc)"]


def check_temperature(reply, temperature):
    """Every analysis in a session's reply ran at the given temperature; the count of analyses."""
    found = TEMPERATURE_LINE.findall(reply)
    if not found:
        raise MeasureError("no analysis temperature in the reply")
    for text in found:
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"unreadable analysis temperature {text!r}") from None
        if not abs(value - temperature) < 1e-6:
            raise MeasureError(f"an analysis ran at {value:g} C, {temperature:g} C expected")
    return len(found)


def scaled_table(measured, corner_hz):
    """A frequency for every band at an end of the range: the measured ones, and each other band's
    frequency in the corner's table scaled as the measured band nearest it was."""
    if not measured or any(not (np.isfinite(value) and value > 0) for value in measured.values()):
        raise MeasureError("an end of the range needs measured band frequencies, each finite and positive")
    if len(corner_hz) != BANDS or not all(np.isfinite(value) and value > 0 for value in corner_hz):
        raise MeasureError(f"the corner's band table needs {BANDS} finite positive frequencies")
    table = []
    for band in range(BANDS):
        nearest = min(measured, key=lambda one: (abs(one - band), one))
        table.append(float(measured[band]) if band in measured else corner_hz[band] * measured[nearest] / corner_hz[nearest])
    if np.any(np.diff(table) <= 0):
        raise MeasureError(f"the band table at an end does not rise with the band: {np.round(np.array(table) / 1e9, 4)}")
    return table


def fit_extreme_tables(corner, corner_hz, ratios=DRIFT_RATIOS, klu=False):
    """Band tables at VMID at each end of EXTREMES, VMID there, and the CPU seconds.

    At each end the search is walked for the ratios on band frequencies
    scaled from the corner's table, corner_hz, by the nearest band run there.
    Band 8, where every search starts, is run, and so is every band estimated
    within NEAR_SHARE of a target, and every band that the search may pick at
    the other end, which a band held from there drifts into. Each run lasts
    EXTREME_PERIODS of the band's estimate. KLU is off by default: at tt it
    lost the operating point of band 10 at 125 C and saved nothing on these
    runs. Returns ({name: measured {band: Hz}}, {name: every band's Hz},
    {name: VMID}, CPU seconds).
    """
    with Session(corner, "fit_extremes", "benches/ring_search.sp", {"nsel0": 1, "nsel1": 0},
                 includes=("spice/vco_ring.sp", "spice/fbdiv.sp", *solver_include(corner, klu))) as session:
        tables = {name: {} for name in EXTREMES}
        middles, ends, at = {}, {name: set() for name in EXTREMES}, [None]

        def move_to(name):
            if at[0] == name:
                return
            reply = session.send(extreme_commands(name))
            check_temperature(reply, EXTREMES[name][0])
            if abs(measured(reply, r"v\(vcc\)") - EXTREMES[name][2]) > 1e-6:
                raise MeasureError(f"VCC did not follow the {name} end")
            middles[name] = measured(reply, r"v\(vmid\)")
            session.send([f"alter vctrl dc = {middles[name]!r}"])
            at[0] = name

        def estimate(name, band):
            table = tables[name]
            if not table:
                return corner_hz[band]
            nearest = min(table, key=lambda one: (abs(one - band), one))
            return corner_hz[band] * table[nearest] / corner_hz[nearest]

        def run_band(name, band):
            if band in tables[name]:
                return tables[name][band]
            move_to(name)
            run = TABLE_START + EXTREME_PERIODS / estimate(name, band)
            reply = session.send(table_commands(corner, band, EXTREMES[name][2], run))
            check_temperature(reply, EXTREMES[name][0])
            if re.search(r"(?im)^\s*meas\w*\s.*failed|^\s*error:? measure", reply):
                raise MeasureError(f"band {band} at the {name} end: a ring measure failed")
            tables[name][band] = read_gain_points(reply, [band], ("table",))[band, "table"]
            return tables[name][band]

        def frequency_at(name, band, target):
            if band in tables[name]:
                return tables[name][band]
            guess = estimate(name, band)
            if band == BANDS // 2 or abs(guess / target - 1) < NEAR_SHARE:
                return run_band(name, band)
            return guess

        names = list(EXTREMES)
        for name in names:
            for ratio in ratios:
                target = ratio * REFERENCE_HZ
                search_walk(lambda band: frequency_at(name, band, target), target, ends=ends[name])
        # the other end's picks, the end run last first to save a move
        for name, other in ((names[1], names[0]), (names[0], names[1])):
            for band in sorted(ends[other]):
                run_band(name, band)
        cpu = session.close()

    filled = {name: scaled_table(table, corner_hz) for name, table in tables.items()}
    return tables, filled, middles, cpu


def solver_include(corner, klu):
    """An include that turns KLU on, or none."""
    if not klu:
        return ()
    path = corner.folder / "klu.sp"
    path.write_text(".option klu\n")
    return (path,)


def fit_pump_bands(corner, bands, klu=True):
    """Pump currents in the given bands, the filter's values, and the CPU seconds."""
    bands = sorted(set(bands))
    log, cpu = simulate(corner, "fit_pumps", "benches/pump_bands.sp", {},
                        includes=("spice/surlock.sp", *solver_include(corner, klu)), control=pump_control(corner, bands))
    return read_pumps(log, bands), read_filter(log), cpu


# ----------------------------------------------------------------------------
# Counter delay
# ----------------------------------------------------------------------------

def counter_deck(text, ratio=28):
    """The counter deck's circuit with a control block that writes CK and FB of one short run.

    The counter divides by ratio / 4 with CK at COUNTER_HZ; the run covers the
    supply ramp, COUNTER_SETTLE clock cycles and COUNTER_EDGES + 1 FB periods.
    """
    modulus = ratio // 4
    nsel1, nsel0 = divmod(RATIOS.index(ratio), 2)
    period = 1 / COUNTER_HZ
    stop = COUNTER_RAMP + (COUNTER_SETTLE + (COUNTER_EDGES + 1) * modulus) * period
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               f"tran {period / 200:.4g} {stop:.4g} 0 {period / 50:.4g}",
               "linearize v(ck) v(fb)", "wrdata counter.txt v(ck) v(fb)", ".endc"]
    lines = text.split("\n")
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith(("*", ".")):
        raise BenchError("the counter deck does not start with its title line")
    body = "\n".join(lines[1:])
    for pattern, new in ((r"(?m)^\.param\s+fck=.*$",
                          f".param fck={COUNTER_HZ!r} sel0={nsel0} sel1={nsel1} swing=0.35"),
                         (r"(?ms)^\.control\b.*?^\.endc\b[^\n]*", "\n".join(control))):
        body, count = re.subn(pattern, lambda _: new, body)
        if count != 1:
            raise BenchError(f"the counter deck has {count} blocks of {pattern!r}, one expected")
    return body, stop


def counter_delay(time, clock, feedback, threshold, start):
    """Mean delay from each FB rise after start to the CK rise before it."""
    clock_edges = measure.crossings(time, clock, threshold, rising=True)
    feedback_edges = measure.crossings(time, feedback, threshold, rising=True)
    feedback_edges = feedback_edges[feedback_edges > start]
    if feedback_edges.size < 2:
        raise MeasureError(f"{feedback_edges.size} FB edges after {start * 1e9:.2f} ns, two or more expected")
    delays = []
    for edge in feedback_edges:
        before = clock_edges[clock_edges < edge]
        if before.size == 0:
            raise MeasureError(f"no CK edge before the FB edge at {edge * 1e9:.3f} ns")
        delays.append(edge - before[-1])
    delays = np.array(delays)
    period = np.median(np.diff(clock_edges)) if clock_edges.size > 1 else np.inf
    if not (np.all(delays > 0) and np.ptp(delays) < 0.1 * period):
        raise MeasureError(f"the CK to FB delays {np.round(delays * 1e12, 1)} ps do not agree")
    return float(delays.mean())


def fit_counter(corner, ratio=28):
    """The counter's CK to FB delay at the clock of the given ratio, and the CPU seconds."""
    body, stop = counter_deck((ROOT / "benches/tspc_div678.sp").read_text(), ratio)
    deck = corner.folder / "counter_delay.sp"
    deck.write_text(body)
    _, cpu = simulate(corner, "fit_counter", deck, {}, includes=())
    waves = measure.read_table(corner.folder / "counter.txt", ["v(ck)", "v(fb)"])
    start = COUNTER_RAMP + COUNTER_SETTLE / COUNTER_HZ
    return counter_delay(waves["time"], waves["v(ck)"], waves["v(fb)"], corner.vdd / 2, start), cpu


# ----------------------------------------------------------------------------
# Whole lean fit
# ----------------------------------------------------------------------------

def fit_lean(corner, klu=True):
    """LoopParameters of the corner from the block runs that bench model's rows use, and the CPU seconds.

    The band table holds the bands that the search walks for N = 24, 28 and
    32, the gains, replica pole and pump currents the bands where those
    ratios lock (with the sweep's band), and every other band is filled
    linearly in the band code. The band tables at the ends of EXTREMES
    follow the corner's table. The detector sweep runs beside the ring.
    """
    def ring():
        table, vmid, table_cpu = fit_walked_table(corner, klu=klu)
        band_hz = fill_by_band(table)
        rough = LoopParameters(corner=corner.name, vdd=corner.vdd, vcc=corner.vcc, vmid=vmid, band_hz=band_hz,
                               kvco_hz_per_v=[0.0] * BANDS, kz_hz_per_v=[0.0] * BANDS,
                               icp_main_a=[0.0] * BANDS, icp_aux_a=[0.0] * BANDS)
        bands = sorted({rough.band_for(ratio * REFERENCE_HZ) for ratio in RATIOS})
        with ThreadPoolExecutor(max_workers=len(bands) + 2) as pool:
            pumps = pool.submit(fit_pump_bands, corner, [*bands, SWEEP_BAND], klu)
            extremes = pool.submit(fit_extreme_tables, corner, band_hz)
            runs = dict(zip(bands, pool.map(lambda band: band_gains(corner, band, klu), bands)))
            pumps, passives, pump_cpu = pumps.result()
            *extremes, extremes_cpu = extremes.result()
        gains = {band: run[0] for band, run in runs.items()}
        cpu = {"ring": table_cpu + sum(run[2] for run in runs.values()), "pumps": pump_cpu, "extremes": extremes_cpu}
        return table, band_hz, vmid, gains, pumps, passives, extremes, cpu

    def detector():
        # The sweep's charge is scaled to C1 once the filter is read, so it starts at once.
        return fit_detector(corner, SWEEP_C1, SWEEP_PS, klu=klu)

    with ThreadPoolExecutor(max_workers=3) as pool:
        ring_run, detector_run, counter_run = pool.submit(ring), pool.submit(detector), pool.submit(fit_counter, corner)
        table, band_hz, vmid, gains, pumps, passives, (measured_ends, ends, middles), cpu = ring_run.result()
        phase, charge, delay, td, detector_cpu = detector_run.result()
        counter, counter_cpu = counter_run.result()
    cpu |= {"detector": detector_cpu, "counter": counter_cpu}

    kvco = {band: gain[0] for band, gain in gains.items()}
    kz = {band: gain[1] for band, gain in gains.items()}
    tau = {band: gain[2] for band, gain in gains.items()}
    main = {band: (pumps[band]["main_up"] + pumps[band]["main_dn"]) / 2 for band in pumps}
    aux = {band: (pumps[band]["aux_up"] + pumps[band]["aux_dn"]) / 2 for band in pumps}
    parameters = LoopParameters(
        corner=corner.name, vdd=corner.vdd, vcc=corner.vcc, vmid=vmid, band_hz=band_hz,
        kvco_hz_per_v=fill_bands(band_hz, kvco), kz_hz_per_v=fill_bands(band_hz, kz),
        icp_main_a=fill_by_band(main), icp_aux_a=fill_by_band(aux),
        replica_tau_s=max(tau.values()), detector_td_s=td, detector_delay_s=delay, counter_delay_s=counter,
        charge_phase_s=phase, charge_c=[value * passives["c1_f"] / SWEEP_C1 for value in charge],
        charge_band=SWEEP_BAND, c1_f=passives["c1_f"], c2_f=passives["c2_f"], rz_ohm=passives["rz_ohm"],
        cold_band_hz=ends["cold"], hot_band_hz=ends["hot"], cold_vmid=middles["cold"], hot_vmid=middles["hot"])
    details = {"kvco": kvco, "kz": kz, "tau": tau, "pumps": pumps, "table": table, "extremes": measured_ends}
    return parameters, details, cpu

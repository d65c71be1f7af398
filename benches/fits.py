# ============================================================================
# fits.py   Block fits of the loop model at one corner
# ============================================================================

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import curve_fit

import measure
from measure import MeasureError
from parameters import BANDS, RATIOS, REFERENCE_HZ, LoopParameters
from runner import ROOT, BenchError, measured, simulate, thread_cpu

TABLE_RUN = 7.5e-9          # s, five periods of the slowest band after the 1.5 ns start
GAIN_STEP = 0.2             # V either side of VMID for the VCTRL and VZ gains
GAIN_RUN = 6.5e-9           # s, eight periods at 2.2 GHz after the 1.5 ns start
REPLICA_STEP = 0.1          # V on VZ
REPLICA_AT = 2.5e-9         # s
REPLICA_RUN = 14e-9         # s, three time constants of the slowest replica loop
SWEEP_BAND = 8              # band of the dead-zone deck's ring bias
SWEEP_C1 = 40e-12           # capacitance by which the dead-zone deck converts VCTRL to charge
SWEEP_PS = (-60, -45, -30, -20, -10, -5, 0, 5, 10, 20, 30, 45, 60)
FILTER_HZ = 10e6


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


def gain_control(corner, bands):
    """Control block that steps VCTRL and VZ about VMID in each band, then steps VZ in each band."""
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op", "setplot const", "let middle = op1.v(vmid)",
               "setplot op1", "print const.middle"]
    for band in bands:
        control += [f"alter vband{bit} dc = {corner.vcc * ((band >> bit) & 1)!r}" for bit in range(4)]
        for name, control_step, zero_step in (("ctrl_low", -1, 0), ("ctrl_high", 1, 0), ("z_low", 0, -1), ("z_high", 0, 1)):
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


def read_gain_points(log, bands, names=("ctrl_low", "ctrl_high", "z_low", "z_high")):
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


def band_gains(corner, band):
    """VCTRL and VZ gains and the replica pole of one band from a ring run about VMID, its log and its CPU seconds.

    VZ gets a source of its own. The deck's resistor from VZ to VMID then
    loads the VMID buffer with at most 10 uA, a few mV, and VMID is not in the
    ring's frequency path. The ring divides by 28, as in the loop.
    """
    deck = ("vzset vz 0 dc {(vcc - 0.1) / 2} pwl(0 {(vcc - 0.1) / 2} 1 {(vcc - 0.1) / 2})\n"
            + gain_control(corner, [band]))
    log, cpu = simulate(corner, f"ring_gains{band}", "benches/ring_search.sp", {"nsel0": 1, "nsel1": 0},
                        includes=("spice/vco_ring.sp", "spice/fbdiv.sp"), control=deck)
    points = read_gain_points(log, [band])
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
    """Operating points idle, with UP on and with DN on in each of the given bands.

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

def read_detector(log):
    match = re.search(r"(?m)^DETECTOR delay_ps=(\S+) up_width_ps=(\S+)\s*$", log)
    if not match:
        raise MeasureError("no detector delay in the log")
    try:
        delay, width = float(match[1]) * 1e-12, float(match[2]) * 1e-12
    except ValueError:
        raise MeasureError(f"unreadable line: {match[0]!r}") from None
    if not (0 < delay < 5e-9 and 60e-12 < width < 1e-9):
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


def fit_detector(corner, c1_f, phases=SWEEP_PS, parts=3, band=SWEEP_BAND):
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
        log, cpu = simulate(corner, f"fit_deadzone{index}", deck, {}, includes=("spice/pump_core.sp",))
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

# ============================================================================
# ring_noise.py   Ring impulse sensitivity and its device noise
# ============================================================================

import re

import numpy as np

import loop_noise
import measure
import phase_noise as pn
from measure import MeasureError
from runner import NSEL_OF_RATIO, RATIO, TARGET_HZ, BenchError, Session, simulate

# ----------------------------------------------------------------------------
# Charge kicks
# ----------------------------------------------------------------------------

KICK_CHARGE       = 0.2e-15       # C, about 1 % of a ring node's swing charge
CHECK_FACTOR      = 2             # charge of the linearity check kicks
KICKS             = 24
CHECK_KICKS       = 8
KICK_EDGE         = 1e-12
KICK_FLAT         = 1e-12
HARMONICS         = 5
STEPS_PER_CYCLE   = 210           # at least 200 for a ring a little above 2.8 GHz
REFERENCE_CYCLES  = 3
END_CYCLES        = 6
SETTLE_CYCLES     = 2.0
GUARD_CYCLES      = 0.05

# The replica loop settles VPL for about 7 ns after the ring starts, which
# drifted the period by 62 ppm at ss with the kicks from 3.7 ns on, so the
# kicks begin later.
FIRST_KICK_CYCLES = 22.5

# Kicks go alternately into OUTP and OUTN, 3.118 cycles apart. A kick into
# OUTN is a kick into OUTP half a cycle on, so the pooled phases step by the
# golden ratio and cover the cycle evenly whatever the ring's exact period.
GOLDEN            = (np.sqrt(5) - 1) / 2
GAP_CYCLES        = 3 + (GOLDEN + 0.5) % 1

KICKED            = ("xring.ring2p", "xring.ring2n")
WAVES             = "ring_isf_waves.txt"
COLUMNS           = ("v(xring.ring2p)", "v(xring.ring2n)", "v(xring.ring1p)", "v(xring.ring1n)")
STATE_COLUMNS     = ("v(xring.ring1p)", "v(xring.ring1n)", "v(xring.ring2p)", "v(xring.ring2n)")

# ----------------------------------------------------------------------------
# Frozen stage and ring bias
# ----------------------------------------------------------------------------

BIAS_POINTS       = 16
STAGES            = 3
STAGE_SWEEP       = "dec 2 1e4 1e8 1"     # its top point, past the flicker, gives the white part
BIAS_SWEEP        = "dec 5 1e4 1e8 1"
AC_HZ             = 1e3
STAGE_DEVICES     = ("xdut", "xnext", "xthird")
REPORT_OFFSETS_HZ = (1e6, 10e6)
REPORTED_DEVICES  = 6

# Devices of vco_bias by source; every device not named here is in bias_core.
BIAS_SOURCES = {
    "tail_reference": ("xq90", "xr90"),
    "vtoi_inputs":    ("xm80", "xr80", "xm81", "xr81", "xm82", "xr82", "xm83", "xr83"),
    "band_bank":      ("xm31", "xr31", "xm35", "xr35", "xr36", "xr37", "xm50", "xr50", "xm51", "xr51", "xm52",
                       "xr52", "xm53", "xm54", "xm55", "xm56", "xr56", "xm57", "xm58", "xm59", "xm60", "xr60",
                       "xm61", "xm62", "xm63", "xm64", "xr64", "xm65", "xm66", "xm67", "xm70", "xm71", "xm72",
                       "xm73", "xm140", "xr140", "xm141", "xr141", "xm142"),
    "replica":        ("xm30", "xr30", "xr40", "xm32", "xr32", "xm33", "xr33", "xm100", "xr100", "xq100", "xr101",
                       "xq101", "xr102", "xq110", "xq111", "xq112", "xq113", "xq114", "xq115", "xm110", "xr110",
                       "xm111", "xm112", "xm113", "xm114", "xm115", "xm116"),
}
OTHER_BIAS = "bias_core"


# ----------------------------------------------------------------------------
# Kick schedule and phase shifts
# ----------------------------------------------------------------------------

def kick_schedule(period, count=KICKS + CHECK_KICKS):
    """Centre times, kicked node (0 OUTP, 1 OUTN) and charge of each kick."""
    index = np.arange(count)
    times = (FIRST_KICK_CYCLES + GAP_CYCLES * index) * period
    nodes = index % 2
    charges = np.where(index < KICKS, KICK_CHARGE, CHECK_FACTOR * KICK_CHARGE)
    return times, nodes, charges


def kick_sources(times, nodes, charges):
    """Two PWL current sources, one into each kicked node, as netlist lines.

    The kicked nodes lie inside the ring's subcircuit. A top-level element
    reaches them by their flattened names (xring.ring2p), which ngspice
    joins to the subcircuit's own nodes.
    """
    lines = []
    for node, name in enumerate(KICKED):
        points = [(0.0, 0.0)]
        for time, charge in zip(times[nodes == node], charges[nodes == node]):
            level = charge / (KICK_EDGE + KICK_FLAT)
            start = time - KICK_EDGE - KICK_FLAT / 2
            points += [(start, 0.0), (start + KICK_EDGE, level), (start + KICK_EDGE + KICK_FLAT, level),
                       (start + 2 * KICK_EDGE + KICK_FLAT, 0.0)]
        body = " ".join(f"{float(t)!r} {float(v)!r}" for t, v in points)
        lines.append(f"ikick{node} 0 {name} pwl({body})")
    return lines


def reference_period(crossings):
    if crossings.size < REFERENCE_CYCLES + 1:
        raise MeasureError(f"{crossings.size} clean crossings are too few for the period")
    stretch = crossings[-(REFERENCE_CYCLES + 1):]
    return float(np.polyfit(np.arange(stretch.size), stretch, 1)[0]), float(np.mean(stretch))


def kick_shifts(time, difference, kick_times, settle_cycles=SETTLE_CYCLES, guard_cycles=GUARD_CYCLES):
    """Phase (rad) and phase shift (rad, late negative) of each kick, and the period before and after.

    The phases are read from the rising zero crossings of the kicked stage's
    differential output. Each shift compares the crossing that opens a kick's
    window with the one that closes it, against the ring's own period: that
    of the clean cycles before the first kick, moved linearly in time to that
    of the clean cycles after the last. A window closes at the last crossing
    that comes guard_cycles or more before the next kick, since a kick's
    pulse begins before its centre and moves a crossing that it overlaps;
    the last kick's window closes settle_cycles after it.
    """
    time, difference = np.asarray(time, float), np.asarray(difference, float)
    kicks = np.asarray(kick_times, float)
    if time.shape != difference.shape or time.size < 2 or not np.all(np.isfinite(difference)):
        raise MeasureError("the waveform needs finite values, one for each time point")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform's time does not rise")
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0) or kicks[0] <= time[0] or kicks[-1] >= time[-1]:
        raise MeasureError("the kicks must rise in time and lie inside the waveform")
    crossings = measure.crossings(time, difference, 0.0)
    if crossings.size < 3:
        raise MeasureError("the waveform has no cycles")
    rough = float(np.median(np.diff(crossings)))
    if np.any(np.diff(crossings) < rough / 2) or np.any(np.diff(crossings) > 1.5 * rough):
        raise MeasureError("the crossings are not one a cycle")
    period_start, middle_start = reference_period(crossings[crossings < kicks[0] - guard_cycles * rough])
    period_end, middle_end = reference_period(crossings[crossings > kicks[-1] + settle_cycles * rough])

    def period_at(moment):
        share = (moment - middle_start) / (middle_end - middle_start)
        return period_start + share * (period_end - period_start)

    phases, shifts = [], []
    before = np.nonzero(crossings < kicks[0] - guard_cycles * rough)[0][-1]
    for k, kick in enumerate(kicks):
        if k + 1 < kicks.size:
            after = np.nonzero(crossings < kicks[k + 1] - guard_cycles * rough)[0][-1]
        else:
            after = np.nonzero(crossings > kick + settle_cycles * rough)[0][0]
        last = np.nonzero(crossings < kick)[0][-1]
        if crossings[after] - kick < settle_cycles * rough:
            raise MeasureError(f"kick {k} is followed by the next too soon to settle")
        period = period_at(kick)
        phases.append(2 * np.pi * (kick - crossings[last]) / period)
        late = crossings[after] - crossings[before] - (after - before) * period_at((crossings[after] + crossings[before]) / 2)
        shifts.append(-2 * np.pi * late / period)
        before = after
    return np.array(phases), np.array(shifts), period_start, period_end


def pooled_phase(phases, nodes):
    """Phase of each kick as a kick into OUTP: a kick into OUTN counts half a cycle later."""
    return np.mod(np.asarray(phases, float) + np.pi * np.asarray(nodes), 2 * np.pi)


def largest_gap(phases):
    ordered = np.sort(np.mod(phases, 2 * np.pi))
    return float(np.max(np.diff(np.r_[ordered, ordered[0] + 2 * np.pi])))


def cycle_states(time, difference, nodes, before, points=BIAS_POINTS):
    """Node voltages at evenly spaced phases of the kicked stage's last clean cycle before a time."""
    crossings = measure.crossings(time, difference, 0.0)
    crossings = crossings[crossings < before]
    if crossings.size < 2:
        raise MeasureError("no whole cycle before the first kick")
    start, stop = crossings[-2:]
    moments = start + (stop - start) * np.arange(points) / points
    return [np.interp(moments, time, value) for value in nodes]


# ----------------------------------------------------------------------------
# Noise tables
# ----------------------------------------------------------------------------

def device_noise(path, wanted):
    """Densities (V/rtHz) of the wanted devices in a wrdata file of a whole noise plot: {device: density}."""
    frequencies, columns = loop_noise.read_noise_table(path)
    densities = {device: value for device, value in loop_noise.device_densities(columns).items() if wanted(device)}
    return frequencies, densities


# ----------------------------------------------------------------------------
# Node currents
# ----------------------------------------------------------------------------

def cross_spectra(outp, outn, difference):
    """2 x 2 real cross-spectra of OUTP and OUTN from the densities at each, and at their difference.

    The real part of the cross-spectrum is (|p|^2 + |n|^2 - |p - n|^2) / 2,
    which is all that a real weighting of the two reads.
    """
    pp, nn, dd = (np.asarray(value, float) ** 2 for value in (outp, outn, difference))
    cross = (pp + nn - dd) / 2
    return np.stack([np.stack([pp, cross], -1), np.stack([cross, nn], -1)], -2)


def components(matrices):
    """Eigenvalues (clipped at 0) and unit vectors of 2 x 2 symmetric matrices, largest first."""
    values, vectors = np.linalg.eigh(matrices)
    return np.maximum(values[..., ::-1], 0), vectors[..., :, ::-1]


def white_phase_noise(offsets, isf_nodes, currents):
    """S_phi of noise currents white over the cycle: isf_nodes (points x 2), currents (points x 2 x 2)."""
    values, vectors = components(currents)
    total = np.zeros_like(np.asarray(offsets, float))
    for m in range(2):
        total = total + pn.node_phase_noise(offsets, np.sum(isf_nodes * vectors[:, :, m], axis=1), values[:, m])
    return total


def flicker_phase_noise(offsets, isf_nodes, frequencies, currents):
    """S_phi of one device's flicker: currents (points x frequencies x 2 x 2), the excess over white.

    The device's flicker is taken as one source whose reach into OUTP and OUTN
    follows the principal vector at each point. The vector's sign is held to
    that of the cycle's mean, so the source keeps its sense over the cycle.
    """
    lowest = currents[:, 0]
    _, reference = components(np.sum(lowest, axis=0))
    _, vectors = components(lowest)
    direction = vectors[:, :, 0] * np.where(vectors[:, :, 0] @ reference[:, 0] < 0, -1.0, 1.0)[:, None]
    strength = np.einsum("pi,pfij,pj->pf", direction, currents, direction)

    # power law between the frequencies, none where the excess is none
    tiny = np.finfo(float).tiny
    logs = [np.interp(np.log(offsets), np.log(frequencies), np.log(np.maximum(row, tiny))) for row in strength]
    density = np.where(np.array(logs) > np.log(tiny) / 2, np.exp(logs), 0.0)
    return pn.node_phase_noise(offsets, np.sum(isf_nodes * direction, axis=1), np.zeros(len(isf_nodes)), density)


def bias_frequency_noise(gain_vbt, gain_vpl, vbt, vpl, difference):
    """Frequency noise (Hz^2/Hz) of one device from its densities (V/rtHz) at VBT, VPL and v(vbt,vpl)."""
    bb, ll, dd = (np.asarray(value, float) ** 2 for value in (vbt, vpl, difference))
    return np.maximum(gain_vbt ** 2 * bb + gain_vpl ** 2 * ll + gain_vbt * gain_vpl * (bb + ll - dd), 0)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def isf_run(corner, band, vctrl):
    """The kicked ring's transient; returns the waveform table, the kick schedule and its CPU seconds."""
    period = 1 / TARGET_HZ
    times, nodes, charges = kick_schedule(period)
    source = corner.folder / "ring_isf_kicks.inc"
    source.write_text("\n".join(kick_sources(times, nodes, charges)) + "\n")
    step = period / STEPS_PER_CYCLE
    stop = float(times[-1] + (SETTLE_CYCLES + END_CYCLES) * period)
    control = [".control"]
    control += [f"alter vband{bit} dc = {corner.vcc * ((band >> bit) & 1)!r}" for bit in range(4)]
    control += [f"alter vctrl dc = {float(vctrl)!r}",
                f"save {' '.join(COLUMNS)}",
                f"tran {step!r} {stop!r} 0 {step!r}",
                "set wr_singlescale", "set wr_vecnames",
                f"wrdata {WAVES} {' '.join(COLUMNS)}",
                ".endc"]
    nsel0, nsel1 = NSEL_OF_RATIO[RATIO]
    (corner.folder / WAVES).unlink(missing_ok=True)
    _, cpu = simulate(corner, "ring_isf", "benches/ring_search.sp", {"nsel0": nsel0, "nsel1": nsel1},
                      includes=("spice/vco_ring.sp", "spice/fbdiv.sp", source), control="\n".join(control))
    return measure.read_table(corner.folder / WAVES, COLUMNS), (times, nodes, charges), cpu


class FrozenStage:
    """The ring bias and three stages, the first held by DC sources at a point of the cycle."""

    def __init__(self, corner, band, vctrl, vmid):
        parameters = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
        parameters |= {"vctrl": float(vctrl), "vz": float(vmid)}
        parameters |= {node: corner.vcc for node in ("inp", "inn", "outp", "outn")}
        self.folder = corner.folder
        self.session = Session(corner, "ring_stage_noise", "benches/ring_stage_noise.sp", parameters, includes=())
        self.session.send(["set wr_singlescale", "set wr_vecnames"])

    def noise(self, output, sweep, wanted, name):
        """Densities (V/rtHz) at one output of the wanted devices: {device: density by frequency}."""
        path = self.folder / f"{name}.txt"
        path.unlink(missing_ok=True)
        self.session.send(["destroy all", f"noise {output} vctrl {sweep}", "setplot noise1", f"wrdata {path.name} all"])
        frequencies, densities = device_noise(path, wanted)
        if not densities:
            raise BenchError(f"no device of the noise plot belongs to {name}")
        return frequencies, densities

    def transfers(self, sources, outputs):
        """Real transfers at AC_HZ from one or two sources to each output: {source: [output values]}.

        A second source runs in quadrature with the first, so one .ac gives
        both: at AC_HZ the stage and the bias are resistive.
        """
        commands = ["destroy all"] + (["alter vctrl acmag = 0"] if "vctrl" not in sources else [])
        for k, source in enumerate(sources):
            commands += [f"alter {source} acmag = 1", f"alter {source} acphase = {90 * k}"]
        commands.append(f"ac lin 1 {AC_HZ!r} {AC_HZ!r}")
        for k, output in enumerate(outputs):
            commands += [f"let in_phase{k} = real({output})", f"let quadrature{k} = imag({output})",
                         f"echo TRANSFER {k} $&in_phase{k} $&quadrature{k}"]
        for source in sources:
            commands += [f"alter {source} acmag = 0", f"alter {source} acphase = 0"]
        commands.append("alter vctrl acmag = 1")
        reply = self.session.send(commands)
        found = {int(k): (a, b) for k, a, b in re.findall(r"(?m)^TRANSFER (\d+) (\S+) (\S+)\s*$", reply)}
        try:
            values = np.array([[float(part) for part in found[k]] for k in range(len(outputs))])
        except (KeyError, ValueError):
            raise MeasureError("an AC transfer of the frozen stage was not printed") from None
        if not np.all(np.isfinite(values)):
            raise MeasureError("an AC transfer of the frozen stage is not a number")
        return {source: values[:, k] for k, source in enumerate(sources)}

    def hold(self, inp, inn, outp, outn):
        levels = {"vinp": inp, "vinn": inn, "vholdp": outp, "vholdn": outn}
        self.session.send([f"alter {source} dc = {float(level)!r}" for source, level in levels.items()])

    def close(self):
        return self.session.close()


def in_stage(device):
    return device.split(".")[0] in STAGE_DEVICES


def in_bias(device):
    return device.startswith("xbias.")


def bias_source(device):
    instance = device.split(".")[1]
    return next((name for name, members in BIAS_SOURCES.items() if instance in members), OTHER_BIAS)


def source_of(device):
    return "ring_stages" if in_stage(device) else bias_source(device)


def stage_point(frozen, index):
    """Device cross-spectra of the node currents at OUTP and OUTN, and the bias lines' reach, at one point."""
    frequencies, outp = frozen.noise("v(obsp)", STAGE_SWEEP, in_stage, f"stage_noise_{index}_p")
    _, outn = frozen.noise("v(obsn)", STAGE_SWEEP, in_stage, f"stage_noise_{index}_n")
    _, both = frozen.noise("v(obsp,obsn)", STAGE_SWEEP, in_stage, f"stage_noise_{index}_d")
    currents = {device: cross_spectra(outp[device], outn[device], both[device]) for device in outp}
    reach = frozen.transfers(("vtbt", "vtpl"), ("v(obsp)", "v(obsn)"))
    return frequencies, currents, reach


# ----------------------------------------------------------------------------
# Ring half of bench jitter
# ----------------------------------------------------------------------------

def fitted_isf(table, schedule):
    """ISF of OUTP (rad/C, Fourier coefficients), the kicked stage's states at the bias points, and figures."""
    times, nodes, charges = schedule
    difference = table["v(xring.ring2p)"] - table["v(xring.ring2n)"]
    phases, shifts, period, period_end = kick_shifts(table["time"], difference, times)
    pooled = pooled_phase(phases, nodes)
    main = charges == KICK_CHARGE
    if largest_gap(pooled[main]) > 2 * np.pi / 6:
        raise MeasureError("the kicks leave a sixth of the cycle unvisited")
    try:
        isf = pn.isf_from_kicks(pooled[main], shifts[main], charges[main], HARMONICS)
    except pn.NoiseError as error:
        raise MeasureError(str(error)) from None
    scale = pn.isf_rms(isf)
    residual = shifts[main] / charges[main] - pn.isf_at(isf, pooled[main])
    check = shifts[~main] / charges[~main] - pn.isf_at(isf, pooled[~main])
    states = cycle_states(table["time"], difference, [table[name] for name in STATE_COLUMNS], times[0])
    figures = {
        "isf_rms_rad_per_fc": scale * 1e-15,
        "isf_dc_rad_per_fc": pn.isf_dc(isf) * 1e-15,
        "isf_fit_residual_pct": 100 * np.sqrt(np.mean(residual ** 2)) / scale,
        "isf_kick_difference_pct": 100 * np.sqrt(np.mean(check ** 2)) / scale,
        "isf_kicks": int(np.sum(main)),
        "isf_check_kicks": int(np.sum(~main)),
        "ring_period_ps": period * 1e12,
        "ring_period_drift_ppm": 1e6 * (period_end - period) / period,
    }
    return isf, states, figures


def frozen_runs(corner, band, vctrl, vmid, states):
    """The ring bias's noise and VCTRL transfer, then the stage at each point; and the session's CPU seconds."""
    frozen = FrozenStage(corner, band, vctrl, vmid)
    try:
        bias = {line: frozen.noise(output, BIAS_SWEEP, in_bias, f"bias_noise_{line}")
                for line, output in (("vbt", "v(vbt)"), ("vpl", "v(vpl)"), ("lines", "v(vbt,vpl)"))}
        control = frozen.transfers(("vctrl",), ("v(vbt)", "v(vpl)"))["vctrl"]
        stage = []
        for index, state in enumerate(zip(*states)):
            frozen.hold(*state)
            stage.append(stage_point(frozen, index))
    finally:
        cpu = frozen.close()
    return bias, control, stage, cpu


def stage_phase_noise(isf_nodes, stage):
    """S_phi of the three stages by device, from the kicked stage's node currents at each point."""
    frequencies = stage[0][0]
    by_device = {}
    for device in stage[0][1]:
        matrices = np.stack([point[1][device] for point in stage])
        white = matrices[:, -1]
        flicker = matrices[:, :-1] - white[:, None]
        by_device[device] = STAGES * (white_phase_noise(pn.OFFSETS_HZ, isf_nodes, white)
                                      + flicker_phase_noise(pn.OFFSETS_HZ, isf_nodes, frequencies[:-1], flicker))
    return by_device


def bias_phase_noise(bias, gain, kvco_isf, kvco):
    """S_phi by device of the ring bias, as VCTRL noise of the ISF's gain through the measured gain."""
    frequencies, vbt = bias["vbt"]
    _, vpl = bias["vpl"]
    _, lines = bias["lines"]
    by_device = {}
    for device in vbt:
        frequency_noise = bias_frequency_noise(gain["vtbt"], gain["vtpl"], vbt[device], vpl[device], lines[device])
        control_noise = np.interp(np.log(pn.OFFSETS_HZ), np.log(frequencies), frequency_noise) / kvco_isf ** 2
        by_device[device] = pn.fm_phase_noise(pn.OFFSETS_HZ, kvco, control_noise)
    return by_device


def report_devices(by_device, total):
    """Print the devices with the largest shares of the ring's phase noise."""
    report = [np.argmin(np.abs(pn.OFFSETS_HZ - offset)) for offset in REPORT_OFFSETS_HZ]
    share = {device: 100 * density[report] / total[report] for device, density in by_device.items()}
    for device in sorted(share, key=lambda one: -np.max(share[one]))[:REPORTED_DEVICES]:
        shares = " ".join(f"share_{offset / 1e6:g}mhz_pct={value:.1f}" for offset, value in zip(REPORT_OFFSETS_HZ, share[device]))
        print(f"RING_NOISE device={device} source={source_of(device)} {shares}")


def ring_sources(corner, band, vctrl, vmid, bias, kvco):
    """Free-running phase noise of the ring's own sources: ({name: ("vco", S_phi)}, {figure: value}).

    One ring stage (the second, whose load is the third stage alone) is
    kicked at both outputs, OUTP and OUTN. Every current of the stage reaches
    the ring through these two nodes, the tail's included, since the pair
    steers the tail current into one output or the other. The frozen stage
    therefore takes the tail devices' noise as the node currents that they
    give at OUTP and OUTN at each point, and the tail node is not kicked.
    The stage is symmetric, so a kick into OUTN acts as one into OUTP half a
    cycle later and both sets of kicks give one ISF. The three stages are
    taken as alike and their noise as independent, so the stage source is
    three times that of the kicked stage. The third stage also drives the
    output buffer and divider, and its share is then somewhat smaller than
    taken.

    The ring bias reaches all three stages together through VBT and VPL. Its
    devices' noise at those lines is taken as frequency noise by the ring's
    gain from each line, which the ISF gives from the kicked stage's node
    currents per volt on that line, and is given as VCTRL noise by the gain
    that the ISF predicts from VCTRL, converted by the measured VCTRL gain.
    """
    table, schedule, cpu_isf = isf_run(corner, band, vctrl)
    isf, states, figures = fitted_isf(table, schedule)
    points = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    isf_nodes = np.stack([pn.isf_at(isf, points), pn.isf_at(isf, points + np.pi)], -1)
    noise, control, stage, cpu_noise = frozen_runs(corner, band, vctrl, vmid, states)

    # Ring gains from the bias lines
    reach = {line: np.array([point[2][line] for point in stage]) for line in ("vtbt", "vtpl")}
    gain = {line: STAGES / (2 * np.pi) * np.mean(np.sum(isf_nodes * value, axis=1)) for line, value in reach.items()}
    kvco_isf = gain["vtbt"] * control[0] + gain["vtpl"] * control[1]
    if not (np.isfinite(kvco_isf) and kvco_isf * kvco > 0):
        raise MeasureError(f"the ISF predicts a VCTRL gain of {kvco_isf / 1e6:.1f} MHz/V against {kvco / 1e6:.1f} MHz/V")

    # Sources
    stage_devices = stage_phase_noise(isf_nodes, stage)
    bias_devices = bias_phase_noise(noise, gain, kvco_isf, kvco)
    sources = {"ring_stages": np.sum(list(stage_devices.values()), axis=0)}
    for device, density in bias_devices.items():
        sources[bias_source(device)] = sources.get(bias_source(device), 0) + density
    total = np.sum(list(sources.values()), axis=0)
    report_devices(stage_devices | bias_devices, total)

    # Figures
    currents = np.array([np.sum([point[1][device] for device in point[1]], axis=0) for point in stage])
    at = np.argmin(np.abs(pn.OFFSETS_HZ - 1e6))
    figures |= {
        "bias_points": BIAS_POINTS,
        "node_white_a2_hz": float(np.mean(currents[:, -1, 0, 0])),
        "node_flicker_10khz_a2_hz": float(np.mean(currents[:, 0, 0, 0] - currents[:, -1, 0, 0])),
        "kvco_mhz_per_v": kvco / 1e6,
        "kvco_isf_mhz_per_v": kvco_isf / 1e6,
        "ring_l1mhz_dbc": float(pn.single_sideband_dbc(total)[at]),
        "cpu_isf_s": cpu_isf,
        "cpu_ring_noise_s": cpu_noise,
    }
    return {name: ("vco", density) for name, density in sources.items()}, figures

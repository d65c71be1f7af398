# ============================================================================
# loop_noise.py   Loop transfer and the noise of the in-loop blocks
# ============================================================================

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import fits
import loop
import measure
import phase_noise as pn
from measure import MeasureError
from parameters import LoopParameters
from runner import KIT_CELLS, RATIO, REFERENCE_HZ, ROOT, TARGET_HZ, BenchError, simulate

# The lock point runs last, so the deck's UP width there is the pumps' on-time
# at lock and its waves hold both halves' lock comparisons.
DETECTOR_PS = (-10, 10, 0)
DETECTOR_PARTS = 2
LOCK_FROM_S = 9e-9          # the dead-zone deck compares at 10 and 20 ns

NOISE_LOW_HZ = 1e3          # pump and filter sweep
NOISE_HIGH_HZ = 1e8
NOISE_PER_DECADE = 20
REPORT_HZ = 1e6

EDGE_LOW_HZ = 1e4           # node noise sweep of the timing stages
EDGE_HIGH_HZ = 1e12
EDGE_PER_DECADE = 5
CHAIN_RUN_S = 4e-9          # chain run from its crossing point, 200 steps a ring period
CHAIN_SETTLED_S = 1e-9      # after which its edges are steady
STAGE_LOOKBACK_S = 1.5e-9   # longest delay of one channel group, the delay cells' included

# Timing nodes of the CML stages as (plus, minus) pairs of the fbdiv instance xdiv
CML_STAGES = {
    "div1": [("xdiv.xhalf.clkp", "xdiv.xhalf.clkn"), ("xdiv.halfp", "xdiv.halfn")],
    "div2": [("xdiv.xquarter.clkp", "xdiv.xquarter.clkn"), ("xdiv.quarterp", "xdiv.quartern")],
    "converter": [("xdiv.xconvert.ap", "xdiv.xconvert.an"), ("xdiv.xconvert.bp", "xdiv.xconvert.bn"),
                  ("xdiv.xconvert.cp", "xdiv.xconvert.cn"), ("xdiv.clock", None)],
}
COUNTER = "xdiv.xcount"

# Device families by model: the terminals that only sense (gates, bases, bulks
# and bodies), whose noise does not flow into the node
SENSING = {"sg13_lv_nmos": (1, 3), "sg13_lv_pmos": (1, 3), "sg13_hv_nmos": (1, 3), "sg13_hv_pmos": (1, 3),
           "npn13g2": (1, 3), "npn13g2l": (1, 3), "npn13g2v": (1, 3), "rppd": (2,), "rhigh": (2,), "rsil": (2,)}
NOISELESS = {"c", "cparasitic"}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


# ----------------------------------------------------------------------------
# Loop transfer
# ----------------------------------------------------------------------------

def read_lock_pulse(log):
    """REF to UP delay and UP's width at the lock run, which may be narrower than the sweep's widest."""
    return fits.read_detector(log, least_width=20e-12)


def with_waves(text, path, vectors):
    """A deck's text that writes the given vectors of its last run to path before its .endc."""
    if text.count("\n.endc") != 1:
        raise BenchError("the deck has no single .endc")
    lines = ["set wr_singlescale", "set wr_vecnames", f"wrdata {path} {' '.join(vectors)}"]
    return text.replace("\n.endc", "\n" + "\n".join(lines) + "\n.endc")


def detector_sweep(corner, waves, phases=DETECTOR_PS, parts=DETECTOR_PARTS, klu=True):
    """Charge curve near lock on the dead-zone deck's C1, the REF to UP delay, UP's width, and the CPU seconds.

    The phases run in the order given, in parts side by side. The deck's
    delay and width measures read the last phase, and the given vectors of
    that run go to pfd_waves.txt.
    """
    phases = [int(phase) for phase in phases]
    if len(phases) < 3 or len(set(phases)) != len(phases) or phases[-1] != 0:
        raise BenchError(f"the charge sweep needs three or more distinct phases ending at lock, not {phases}")
    decks = fits.detector_decks((ROOT / "benches/deadzone.sp").read_text(), phases, parts)
    group, text = decks[-1]
    decks[-1] = group, with_waves(text, "pfd_waves.txt", waves)

    def sweep(index):
        group, text = decks[index]
        deck = corner.folder / f"lock_sweep{index}.sp"
        deck.write_text(text)
        log, cpu = simulate(corner, f"lock_sweep{index}", deck, {},
                            includes=("spice/pump_core.sp", *fits.solver_include(corner, klu)))
        points = measure.read_sweep(log)
        if sorted(point[0] for point in points) != sorted(group):
            raise MeasureError(f"{len(points)} points in part {index} of the charge sweep, {len(group)} expected")
        return points, log, cpu

    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        runs = list(pool.map(sweep, range(len(decks))))
    points = sorted(point for run in runs for point in run[0])
    delay, width = read_lock_pulse(runs[-1][1])
    phase = [point[0] * 1e-12 for point in points]
    charge = [point[1] * 1e-15 for point in points]
    return phase, charge, delay, width, sum(run[2] for run in runs)


def pump_bands(band):
    """The band of the loop and a second band, so that the currents can be filled by band code."""
    other = fits.SWEEP_BAND if band != fits.SWEEP_BAND else fits.SWEEP_BAND + 1
    return sorted({band, other})


def loop_parameters(corner, band, vctrl, vmid, kvco, gains, currents, passives, sweep):
    """LoopParameters of the corner from the fits in the band where 2.8 GHz locks.

    The VCTRL gain is the one that the ring search measured across the lock
    point, and the band frequency at VMID follows from it. The pump currents are filled linearly by band
    code, and the other bands' frequencies scale with the main pump current,
    which the ring bias makes a fixed share of its tail current. Only the
    band of the loop is read by the shaping.
    """
    ring_kvco, kz, tau = gains
    phase, charge, delay, width = sweep
    main = {one: (currents[one]["main_up"] + currents[one]["main_dn"]) / 2 for one in currents}
    aux = {one: (currents[one]["aux_up"] + currents[one]["aux_dn"]) / 2 for one in currents}
    icp_main, icp_aux = fits.fill_by_band(main), fits.fill_by_band(aux)
    if min(icp_main) <= 0:
        raise MeasureError(f"the main pump current filled from bands {sorted(main)} falls to zero")
    middle_hz = TARGET_HZ - kvco * (vctrl - vmid)
    band_hz = [middle_hz * current / icp_main[band] for current in icp_main]
    return LoopParameters(
        corner=corner.name, vdd=corner.vdd, vcc=corner.vcc, vmid=vmid, band_hz=band_hz,
        kvco_hz_per_v=fits.fill_bands(band_hz, {band: ring_kvco}), kz_hz_per_v=fits.fill_bands(band_hz, {band: kz}),
        icp_main_a=icp_main, icp_aux_a=icp_aux, replica_tau_s=tau,
        detector_td_s=width, detector_delay_s=delay,
        charge_phase_s=phase, charge_c=[value * passives["c1_f"] / fits.SWEEP_C1 for value in charge],
        charge_band=fits.SWEEP_BAND, c1_f=passives["c1_f"], c2_f=passives["c2_f"], rz_ohm=passives["rz_ohm"])


# ----------------------------------------------------------------------------
# Noise tables
# ----------------------------------------------------------------------------

def read_noise_table(path):
    """Frequencies and every density column of a wrdata file of a noise1 plot.

    Some of the kit's noise sources carry spaces in their names, so a header
    word that does not begin a vector name belongs to the name before it.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")
    names = []
    for word in lines[0].split():
        if word.startswith(("onoise_", "inoise_", "frequency")) or not names:
            names.append(word)
        else:
            names[-1] += " " + word
    if not names or names[0] != "frequency":
        raise MeasureError(f"{path}: the first line is not a header that starts with frequency")
    data = measure.read_rows(path, lines, len(names))
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] < 0):
        raise MeasureError(f"{path}: a density is negative or not a finite number")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: the frequencies do not rise from above zero")
    return frequency, {name: data[:, index] for index, name in enumerate(names) if index}


def device_densities(columns):
    """Output noise density (V/sqrt(Hz)) of each device, by instance path, from a noise table's columns.

    A device's total is the column that no other column's name extends by
    "_" and a suffix; its parts are left out. The totals of one instance
    (the kit's npn13G2 holds a transistor, Rsub and Rt) add in power, and all
    of them must add up to onoise_spectrum. The instance path drops the
    simulator's device letter before the first dot and the model's device
    after the last one (n.xpump.xmain.xmtu.nsg13_lv_nmos is xpump.xmain.xmtu).
    """
    names = [name for name in columns if name.startswith("onoise_") and name != "onoise_spectrum"]
    present = set(names)
    densities = {}
    for name in names:
        if any(name[:k] in present for k in range(len(name)) if name[k] == "_"):
            continue
        device = name[len("onoise_"):]
        if "." in device:
            device = device.split(".", 1)[1].rsplit(".", 1)[0]
        densities[device] = densities.get(device, 0.0) + columns[name] ** 2
    if not densities:
        raise MeasureError("the noise table holds no device contributions")
    if "onoise_spectrum" not in columns:
        raise MeasureError("the noise table has no onoise_spectrum to check the devices against")
    total = np.sqrt(sum(densities.values()))
    if not np.allclose(total, columns["onoise_spectrum"], rtol=1e-3, atol=1e-30):
        raise MeasureError("the device contributions do not add up to the output noise")
    return {device: np.sqrt(power) for device, power in densities.items()}


def band_power(frequency, density):
    """Integral of density^2 over the frequencies, each segment taken as a power law."""
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float) ** 2
    if f.size < 2 or s.shape != f.shape or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("a noise integral needs rising frequencies above zero, one density each")
    if not np.all(np.isfinite(s)):
        raise MeasureError("a noise density is not a finite number")
    return pn.power_law_integral(f, s)


def on_offsets(frequency, density, offsets=pn.OFFSETS_HZ):
    """A density (A^2/Hz) read from a noise sweep onto the offsets, interpolated in log-log."""
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float) ** 2
    if f[0] > offsets[0] * (1 + 1e-9) or f[-1] < offsets[-1] * (1 - 1e-9):
        raise MeasureError(f"the noise sweep from {f[0]:g} to {f[-1]:g} Hz does not span the offsets")
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(offsets), np.log(f), np.log(np.maximum(s, floor))))


# ----------------------------------------------------------------------------
# Pump and filter noise
# ----------------------------------------------------------------------------

def sweep_words():
    return f"dec {NOISE_PER_DECADE} {NOISE_LOW_HZ!r} {NOISE_HIGH_HZ!r} 1"


def pump_noise_control(corner):
    """Noise of the current into VCTRL and into VZ with UP and DN idle, then with both on."""
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op", "let middle = v(vmid)",
               "alter vhz dc = $&middle"]
    plot = 0
    for state, level in (("idle", 0.0), ("on", corner.vdd)):
        control += [f"alter vup dc = {level!r}", f"alter vupb dc = {corner.vdd - level!r}",
                    f"alter vdn dc = {level!r}", f"alter vdnb dc = {corner.vdd - level!r}"]
        for probe, source in (("main", "vhc"), ("aux", "vhz")):
            plot += 2
            control += [f"noise v({probe}_probe) {source} {sweep_words()}",
                        f"setplot noise{plot - 1}",
                        f"wrdata pump_noise_{probe}_{state}.txt all",
                        "setplot const"]
    return "\n".join(control + ["quit", ".endc"])


def pump_source(probe, device):
    """Source name of one device's current at one probe.

    The ring bias reaches VCTRL only through the main pump's reference, so
    there it counts with that pump. At VZ nearly all of it is the VMID
    buffer's noise through the filter's resistor.
    """
    if device.startswith("xpump.xfilt."):
        return "ctrl_filter" if probe == "main" else "vz_filter"
    if probe == "aux" and device.startswith(("xbias.", "xstage")):
        return "vmid_buffer"
    return f"{probe}_pump"


def pump_sources(tables, duty):
    """Current noise (A^2/Hz on the offsets) of each source from the idle and on tables of both probes.

    tables maps (probe, state) to (frequency, {device: density}). Each
    device's density is weighted as duty * on + (1 - duty) * idle.
    """
    if not 0 < duty < 1:
        raise MeasureError(f"a pump duty of {duty!r}")
    sources = {}
    for probe in ("main", "aux"):
        (frequency, idle), (on_frequency, on) = tables[probe, "idle"], tables[probe, "on"]
        if set(idle) != set(on) or not np.array_equal(frequency, on_frequency):
            raise MeasureError(f"the idle and on noise of the {probe} probe hold different devices or frequencies")
        for device in idle:
            density = duty * on_offsets(frequency, on[device]) + (1 - duty) * on_offsets(frequency, idle[device])
            name = pump_source(probe, device)
            sources[name] = sources.get(name, 0.0) + density
    return sources


def dominant(frequency, densities, at_hz, count=3):
    """The devices of largest density at one frequency, each with its share of the power there."""
    power = {device: float(np.interp(np.log(at_hz), np.log(frequency), np.log(np.maximum(density ** 2, 1e-300))))
             for device, density in densities.items()}
    total = sum(np.exp(value) for value in power.values())
    ranked = sorted(power, key=power.get, reverse=True)[:count]
    return [(device, np.exp(power[device]) / total) for device in ranked]


def pump_noise(corner, band, vctrl, duty):
    """Sources of the pumps and filter, their figures and the CPU seconds of the .noise run."""
    bits = {f"bit{bit}": (band >> bit) & 1 for bit in range(4)}
    _, cpu = simulate(corner, "pump_noise", "benches/pump_noise.sp", {"lock_vctrl": float(vctrl), **bits},
                      control=pump_noise_control(corner))
    tables = {}
    for probe in ("main", "aux"):
        for state in ("idle", "on"):
            frequency, columns = read_noise_table(corner.folder / f"pump_noise_{probe}_{state}.txt")
            tables[probe, state] = frequency, device_densities(columns)
    sources = pump_sources(tables, duty)

    figures = {}
    at = int(np.argmin(np.abs(pn.OFFSETS_HZ - REPORT_HZ)))
    for name, density in sources.items():
        figures[f"{name}_pa"] = float(np.sqrt(density[at]) * 1e12)
    for (probe, state), (frequency, densities) in tables.items():
        total = np.sqrt(sum(density ** 2 for density in densities.values()))
        figures[f"{probe}_{state}_pa"] = float(np.exp(np.interp(np.log(REPORT_HZ), np.log(frequency), np.log(total))) * 1e12)
        shares = ", ".join(f"{device} {share * 100:.0f} %" for device, share in dominant(frequency, densities, REPORT_HZ))
        print(f"dominant {probe} {state} at 1 MHz: {shares}")
    return sources, figures, cpu


# ----------------------------------------------------------------------------
# Netlist connectivity
# ----------------------------------------------------------------------------

def subcircuits(*texts):
    """{name: (ports, element lines)} of every .subckt in the texts, continuation lines joined."""
    found = {}
    for text in texts:
        joined = re.sub(r"\n\+", " ", text)
        for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", joined):
            ports = [word for word in match[2].split() if "=" not in word]
            lines = [line.split() for line in match[3].split("\n")
                     if line.strip() and not line.lstrip().startswith(("*", "."))]
            found[match[1].lower()] = ports, lines
    return found


def flatten(library, cell, prefix, pins):
    """Leaf devices of one instance as (instance path, model, nets), nets named as the simulator names them.

    pins maps the cell's ports to the nets they join. A leaf is an element
    line or an instance of a subcircuit that the library does not hold (a
    kit device).
    """
    if cell.lower() not in library:
        raise BenchError(f"no subcircuit {cell} to flatten")
    ports, lines = library[cell.lower()]
    if len(ports) != len(pins):
        raise BenchError(f"{cell} has {len(ports)} ports, {len(pins)} given")
    outside = {port.lower(): net for port, net in zip(ports, pins)}

    def net(name):
        name = name.lower()
        return "0" if name == "0" else outside.get(name, f"{prefix}.{name}")

    devices = []
    for words in lines:
        name = words[0].lower()
        if name[0] == "x":
            terminals = [word for word in words[1:] if "=" not in word]
            model, terminals = terminals[-1].lower(), terminals[:-1]
            if model in library:
                devices += flatten(library, model, f"{prefix}.{name}", [net(word) for word in terminals])
            else:
                devices.append((f"{prefix}.{name}", model, [net(word) for word in terminals]))
        elif name[0] in "rc":
            devices.append((f"{prefix}.{name}", name[0], [net(word) for word in words[1:3]]))
    return devices


def own_devices(devices, nodes):
    """Instance paths of the noisy devices whose current terminals touch any of the nodes."""
    nodes = {node for node in nodes if node}
    owned = set()
    for path, model, nets in devices:
        if model in NOISELESS:
            continue
        sensing = SENSING.get(model, ())
        if any(net in nodes for index, net in enumerate(nets) if index not in sensing):
            owned.add(path)
    return owned


def cell_nets(devices):
    return sorted({net for _, _, nets in devices for net in nets} - {"0"})


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def edge_slopes(time, value, level):
    """Times and slopes (V/s, signed) of every crossing of the level, each by the samples either side."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    above = value > 0
    index = np.flatnonzero(above[1:] != above[:-1])
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    slope = (v1 - v0) / (t1 - t0)
    return t0 - v0 / slope, slope


def settled_slope(time, value, level, after):
    """Median slope magnitude of the crossings after the given time."""
    times, slopes = edge_slopes(time, value, level)
    slopes = np.abs(slopes[times > after])
    if slopes.size < 2:
        raise MeasureError(f"{slopes.size} edges after {after * 1e9:g} ns, two or more expected")
    return float(np.median(slopes))


def edge_bandwidth(slope, swing):
    """Noise bandwidth (Hz) of a window as long as an edge: 1 / (2 t), t the swing over the crossing's slope.

    Noise much faster than the edge averages out over it, so the node noise
    that moves a crossing is taken through this bandwidth.
    """
    if not (np.isfinite(slope) and slope != 0 and swing > 0):
        raise MeasureError(f"an edge of slope {slope!r} V/s over a swing of {swing!r} V")
    return abs(float(slope)) / (2 * swing)


def windowed(frequency, density, bandwidth):
    """A density through the first-order low-pass whose noise bandwidth is the given one."""
    corner_hz = 2 * bandwidth / np.pi
    return np.asarray(density, dtype=float) / np.sqrt(1 + (np.asarray(frequency, dtype=float) / corner_hz) ** 2)


def crossings_of(table, nets, level):
    """{net: (times, slopes)} of every crossing of the level in a wave table."""
    return {net: edge_slopes(table["time"], table[f"v({net})"], level) for net in nets}


def channel_groups(devices, rails):
    """{net: (nets joined to it through MOS channels, gate nets of those channels)}, rails left out.

    Only nets that drive a gate are kept as joined nets, so the inner node of
    a series stack, whose level follows its gates, is never a cause.
    """
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    channels = [(nets[0], nets[1], nets[2]) for _, model, nets in devices if model in MOS]
    for drain, _, source in channels:
        if drain not in rails and source not in rails:
            parent[root(drain)] = root(source)
    members, gates = {}, {}
    for drain, gate, source in channels:
        for net in (drain, source):
            if net not in rails:
                members.setdefault(root(net), set()).add(net)
                if gate not in rails:
                    gates.setdefault(root(net), set()).add(gate)
    driving = {gate for _, gate, _ in channels}
    return {net: (members[group] & driving, gates.get(group, set())) for group in members for net in members[group]}


def trace(crossings, groups, net, time, stops, lookback=STAGE_LOOKBACK_S):
    """Crossings [(net, time)] that time one crossing, from it back to a stop net or a node with no cause.

    The cause of a crossing is the latest earlier crossing, within the
    lookback, of a gate that drives the node's channel group or of another
    node of that group (data passing an open transmission gate).
    """
    path = [(net, time)]
    while net not in stops:
        joined, driving = groups.get(net, (set(), set()))
        best = None
        for other in (joined | driving) - {net}:
            times = crossings.get(other, (np.empty(0), None))[0]
            earlier = times[(times < time) & (times > time - lookback)]
            if earlier.size and (best is None or earlier.max() > best[1]):
                best = other, float(earlier.max())
        if best is None:
            break
        net, time = best
        path.append(best)
    return path


def crossing_weights(crossings, paths):
    """Weight (s/V) of each node for one probe that sums the timing noise of the weighted paths, and its median slope.

    paths is [(coefficient, path)]. A crossing on several paths moves them all,
    so its coefficients add before they are squared, and each crossing counts
    over its slope.
    """
    shared = {}
    for coefficient, path in paths:
        for net, time in path:
            shared[net, time] = shared.get((net, time), 0.0) + coefficient
    weights, slopes_of = {}, {}
    for (net, time), coefficient in shared.items():
        times, slopes = crossings[net]
        slope = slopes[int(np.argmin(np.abs(times - time)))]
        if coefficient:
            weights[net] = weights.get(net, 0.0) + coefficient ** 2 / slope ** 2
            slopes_of.setdefault(net, []).append(abs(slope))
    return {net: float(np.sqrt(weight)) for net, weight in weights.items()}, \
        {net: float(np.median(values)) for net, values in slopes_of.items()}


def comparison_paths(crossings, groups, first):
    """[(coefficient, path)] of the two comparisons of a lock run, each coefficient the edge's share of UP minus DN.

    The steering pairs switch where each output crosses its complement, so
    UP and UPB each time half of an UP edge, and DN and DNB of a DN edge.
    Each comparison runs from a rising REF edge at the PFD after the given
    time to the next. Every coefficient carries 1/sqrt(2), so that the
    squares of the two halves' comparisons average.
    """
    times, slopes = crossings["ref"]
    starts = list(times[(slopes > 0) & (times > first)])
    if len(starts) < 2:
        raise MeasureError(f"{len(starts)} rising REF edges in the lock run, two expected")
    paths = []
    for start, stop in zip(starts, starts[1:] + [np.inf]):
        for pin, rising_sign in (("up", -1), ("upb", 1), ("dn", 1), ("dnb", -1)):
            times, slopes = crossings[pin]
            inside = (times > start) & (times < stop)
            if np.count_nonzero(inside) != 2:
                raise MeasureError(f"{pin} crosses {np.count_nonzero(inside)} times in the comparison at "
                                   f"{start * 1e9:.2f} ns, twice expected")
            for time, slope in zip(times[inside], slopes[inside]):
                sign = rising_sign if slope > 0 else -rising_sign
                path = trace(crossings, groups, pin, float(time), {"ref", "fb"})
                paths.append((sign / 2 / np.sqrt(2), [(net, at) for net, at in path if net not in ("ref", "fb")]))
    return paths


# ----------------------------------------------------------------------------
# Detector and divider edges
# ----------------------------------------------------------------------------

def edge_words():
    return f"dec {EDGE_PER_DECADE} {EDGE_LOW_HZ!r} {EDGE_HIGH_HZ!r} 1"


def probe_lines(weights, bandwidths, scale=1e12):
    """A noiseless probe that sums weight * v(node), each through its edge's low-pass and scaled to ps, into probe_sum.

    Each node's controlled source drives a noiseless 1 kOhm and a capacitor
    whose first-order pole gives the node's edge bandwidth as its noise
    bandwidth, and a chain of unity sources adds the filtered voltages.
    """
    lines, previous = [], "0"
    for index, (node, weight) in enumerate(sorted(weights.items())):
        here = "probe_sum" if index == len(weights) - 1 else f"probe{index}"
        capacitance = 1 / (2 * np.pi * 1e3 * (2 * bandwidths[node] / np.pi))
        lines += [f"eweight{index} weighted{index} 0 {node} 0 {float(weight * scale)!r}",
                  f"rwindow{index} weighted{index} windowed{index} 1k noisy=0",
                  f"cwindow{index} windowed{index} 0 {float(capacitance)!r}",
                  f"eprobe{index} {here} {previous} windowed{index} 0 1"]
        previous = here
    if not lines:
        raise MeasureError("no PFD node switches in a comparison")
    return lines


def pfd_jitter(corner, table, devices, nets, gain):
    """Rms jitter (s) of one comparison referred to the reference edge, its figures, and the CPU seconds.

    Every crossing on the paths that time UP's and DN's edges, traced back to
    REF and FB through the lock run of the sweep, moves UP minus DN by its share of those
    edges, and UP minus DN near lock is the detector gain times the phase
    error. A crossing before the OR merge times both outputs and counts
    twice, which is how FB and REF edges themselves act. The PFD's nodes are
    static CMOS nodes, so held in reset each carries the noise of its
    capacitance through the device that holds it, and that noise through
    the edge's bandwidth over the crossing's slope is the crossing's jitter.
    In reset the nodes do not
    amplify one another, so one probe weighted by those factors sums every
    node in a single .noise run, in which only the PFD's own devices count.
    """
    crossings = crossings_of(table, [*nets, "ref", "fb"], corner.vdd / 2)
    paths = comparison_paths(crossings, channel_groups(devices, {"vdd", "0"}), LOCK_FROM_S)
    weights, slopes = crossing_weights(crossings, paths)
    bandwidths = {net: edge_bandwidth(slope, corner.vdd) for net, slope in slopes.items()}
    probe = corner.folder / "pfd_probe.inc"
    probe.write_text("\n".join(probe_lines(weights, bandwidths)) + "\n")
    control = "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "op",
                         f"noise v(probe_sum) vinput {edge_words()}", "setplot noise1",
                         "wrdata pfd_noise.txt all", "quit", ".endc"])
    _, cpu = simulate(corner, "pfd_noise", "benches/pfd_noise.sp", {},
                      includes=("spice/pump_core.sp", probe), control=control)
    frequency, columns = read_noise_table(corner.folder / "pfd_noise.txt")
    densities = {device: density for device, density in device_densities(columns).items() if device.startswith("xpfd.")}
    powers = {device: band_power(frequency, density) for device, density in densities.items()}
    total = sum(powers.values())
    if not total > 0:
        raise MeasureError("the PFD's devices give no noise at the probe")
    ranked = sorted(powers, key=powers.get, reverse=True)[:3]
    print("dominant pfd: " + ", ".join(f"{device} {powers[device] / total * 100:.0f} %" for device in ranked))
    width = np.sqrt(total) * 1e-12
    figures = {"pfd_nodes": len(weights), "pfd_width_fs": width * 1e15}
    return width / gain, figures, cpu


def chain_nodes(chain, counter):
    """Timing nodes as (stage, plus, minus): the CML pairs and the converter's, then every net of the counter.

    Counter nets are named as in the counter bench (instance xdut) and map to
    the chain's by counter_net.
    """
    nodes = [(stage, plus, minus) for stage, pairs in CML_STAGES.items() for plus, minus in pairs]
    nets = [net for net in cell_nets(counter) if net.startswith("xdut.")] + ["fb"]
    return nodes + [("counter", net, None) for net in nets]


def counter_net(net):
    """A counter bench net's name in the chain."""
    return f"{COUNTER}.{net[len('xdut.'):]}" if net.startswith("xdut.") else net


def wave_names(nodes):
    return sorted({f"v({net})" for _, plus, minus in nodes for net in (plus, minus) if net})


def difference(table, plus, minus):
    return table[f"v({plus})"] - (table[f"v({minus})"] if minus else 0.0)


def stage_slopes(corner, chain_table, counter_table, nodes, counter):
    """Slope (V/s) and swing (V) of each timing node's edge that leads to one FB edge: [(stage, plus, minus, slope, swing)].

    Each FB edge follows one edge of each CML and converter node, taken at
    their median slope once the chain runs steadily. In the counter the
    crossings traced back from a settled FB rise to the CK rise that causes
    it time that edge, each at its own slope. CMOS nodes swing over VDD.
    """
    result = []
    for stage, plus, minus in nodes:
        if stage != "counter":
            level = 0.0 if minus else corner.vdd / 2
            value = difference(chain_table, plus, minus)
            swing = float(np.ptp(value[chain_table["time"] > CHAIN_SETTLED_S])) if minus else corner.vdd
            slope = settled_slope(chain_table["time"], value, level, CHAIN_SETTLED_S)
            result.append((stage, plus, minus, slope, swing))

    settled = fits.COUNTER_RAMP + fits.COUNTER_SETTLE / fits.COUNTER_HZ
    nets = [plus for stage, plus, _ in nodes if stage == "counter"]
    crossings = crossings_of(counter_table, [*nets, "ck"], corner.vdd / 2)
    times, slopes = crossings["fb"]
    rises = times[(slopes > 0) & (times > settled)]
    if rises.size == 0:
        raise MeasureError(f"no FB rise after {settled * 1e9:.1f} ns in the counter run")
    path = trace(crossings, channel_groups(counter, {"vdut", "0"}), "fb", float(rises[0]), {"ck"})
    if path[-1][0] != "ck":
        raise MeasureError(f"the FB rise at {rises[0] * 1e9:.2f} ns traces back to {path[-1][0]}, not to CK")
    for net, time in path[:-1]:
        times, slopes = crossings[net]
        slope = slopes[int(np.argmin(np.abs(times - time)))]
        result.append(("counter", counter_net(net), None, abs(float(slope)), corner.vdd))
    return result


def chain_edges(corner, nodes):
    """Waves of the chain's first nanoseconds from its crossing point and of the counter bench, and each run's CPU seconds.

    The chain's run also writes its operating point, which the noise run
    takes as node hints.
    """
    period = 1 / TARGET_HZ
    chain_waves = wave_names([node for node in nodes if node[0] != "counter"])
    control = "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "op", "wrdata chain_op.txt all",
                         f"tran {period / 200!r} {CHAIN_RUN_S!r} 0 {period / 200!r}",
                         f"wrdata chain_waves.txt {' '.join(chain_waves)}", "quit", ".endc"])

    def chain():
        return simulate(corner, "chain_edges", "benches/chain_noise.sp", {"fring": TARGET_HZ},
                        includes=("spice/fbdiv.sp",), control=control)[1]

    counter_waves = ["v(ck)", *wave_names([node for node in nodes if node[0] == "counter"])]

    def counter():
        body, _ = fits.counter_deck((ROOT / "benches/tspc_div678.sp").read_text(), RATIO)
        stop = fits.COUNTER_RAMP + (fits.COUNTER_SETTLE + RATIO // 4 + 2) / fits.COUNTER_HZ
        body, count = re.subn(r"(?m)^(tran \S+ )\S+( 0 \S+)$", lambda match: f"{match[1]}{stop:.4g}{match[2]}", body)
        body, more = re.subn(r"(?m)^linearize .*\n^wrdata .*$", f"wrdata counter_waves.txt {' '.join(counter_waves)}", body)
        if count != 1 or more != 1:
            raise BenchError("the counter deck has no single tran and wrdata line")
        deck = corner.folder / "counter_edges.sp"
        deck.write_text(body)
        return simulate(corner, "counter_edges", deck, {}, includes=())[1]

    with ThreadPoolExecutor(max_workers=2) as pool:
        chain_run, counter_run = pool.submit(chain), pool.submit(counter)
        cpu = {"chain_edges": chain_run.result(), "counter_edges": counter_run.result()}
    chain_table = measure.read_table(corner.folder / "chain_waves.txt", chain_waves)
    counter_table = measure.read_table(corner.folder / "counter_waves.txt", counter_waves)
    return chain_table, counter_table, cpu


def chain_jitter(corner, devices, counter, nodes):
    """Rms jitter (s) that each stage of the chain adds to one FB edge, and each run's CPU seconds.

    The source holds the ring's output at its crossing, where the latches and
    the converter rest with their outputs crossing and the counter's clock
    sits at the converter's own level. Each node's noise from its own
    devices, integrated over its edge's bandwidth, over its edge's slope is
    that node's edge jitter.
    """
    chain_table, counter_table, cpu = chain_edges(corner, nodes)

    # Every .noise finds its operating point again. Started from the first
    # one as node hints, it takes a few iterations at tt rather than a
    # second of gmin stepping; at ss it steps all the same.
    hints = corner.folder / "chain_hints.inc"
    voltages = read_op(corner.folder / "chain_op.txt")
    hints.write_text("".join(f".nodeset v({node})={value!r}\n" for node, value in voltages.items()))

    slopes = stage_slopes(corner, chain_table, counter_table, nodes, counter)
    measured = sorted({(plus, minus) for _, plus, minus, *_ in slopes}, key=lambda pair: (pair[0], pair[1] or ""))
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (plus, minus) in enumerate(measured):
        output = f"v({plus},{minus})" if minus else f"v({plus})"
        control += [f"noise {output} vinput {edge_words()}", f"setplot noise{2 * index + 1}",
                    f"wrdata chain_noise{index}.txt all", "setplot const"]
    _, more = simulate(corner, "chain_noise", "benches/chain_noise.sp", {"fring": TARGET_HZ},
                       includes=("spice/fbdiv.sp", hints), control="\n".join(control + ["quit", ".endc"]))

    densities_of = {}
    for index, (plus, minus) in enumerate(measured):
        frequency, columns = read_noise_table(corner.folder / f"chain_noise{index}.txt")
        densities = device_densities(columns)
        owned = own_devices(devices, (plus, minus))
        if missing := sorted(owned - set(densities)):
            raise MeasureError(f"the noise at {plus} lacks its own device {missing[0]} and {len(missing) - 1} more")
        if not owned:
            raise MeasureError(f"no device of the chain drives {plus}")
        densities_of[plus, minus] = frequency, {device: densities[device] for device in owned}

    stages = dict.fromkeys(CML_STAGES, 0.0) | {"counter": 0.0}
    by_device = {}
    for stage, plus, minus, slope, swing in slopes:
        frequency, densities = densities_of[plus, minus]
        bandwidth = edge_bandwidth(slope, swing)
        for device, density in densities.items():
            jitter = band_power(frequency, windowed(frequency, density, bandwidth)) / slope ** 2
            stages[stage] += jitter
            by_device[device] = by_device.get(device, 0.0) + jitter
    total = sum(by_device.values())
    ranked = sorted(by_device, key=by_device.get, reverse=True)[:3]
    print("dominant dividers: " + ", ".join(f"{device} {by_device[device] / total * 100:.0f} %" for device in ranked))
    return {stage: float(np.sqrt(power)) for stage, power in stages.items()}, cpu | {"chain_noise": more}


def read_op(path):
    """Node voltages of a wrdata file of an op plot, without branch currents and device internals."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names, values = lines[0].split(), lines[1].split() if len(lines) > 1 else []
    if len(names) != len(values) or not names:
        raise MeasureError(f"{path}: {len(names)} names and {len(values)} values")
    try:
        voltages = {name: float(value) for name, value in zip(names, values)
                    if not re.search(r"[#()\[\]@]", name)}
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not voltages or not all(np.isfinite(list(voltages.values()))):
        raise MeasureError(f"{path}: no finite node voltages")
    return voltages


# ----------------------------------------------------------------------------
# Loop half of bench jitter
# ----------------------------------------------------------------------------

def loop_sources(corner, band, vctrl, vmid, bias, kvco):
    """LoopParameters of the corner's loop, its in-loop sources {name: (kind, density)}, and figures.

    main_pump, ctrl_filter: current into VCTRL (A^2/Hz). aux_pump, vz_filter
    and vmid_buffer: current into VZ, the last being the ring bias's VMID
    noise that reaches VZ through the filter's resistor. The switched pump
    currents flow only while UP and DN are on, for UP's width at lock in
    each comparison, so their on-state noise is weighted by that duty and the
    idle noise (keep-alive currents and leakage) by the rest of the period.
    pfd and dividers: white edge jitter at the detector input, in reference
    radians. FB edges are reference-edge timing as they stand, so the
    chain's jitter enters whole. In the PFD each crossing that times UP's or
    DN's edges moves UP minus DN by its share of them, and that width over
    the detector gain near lock is the phase. The ring bias nodes are not
    used: every deck finds its own operating point.
    """
    library = subcircuits(corner.netlist.read_text(), (ROOT / "spice/fbdiv.sp").read_text(), KIT_CELLS.read_text())
    chain = flatten(library, "fbdiv", "xdiv", ["ckp", "ckn", "nsel0", "nsel1", "fb", "vcc", "vdd", "0"])
    counter = flatten(library, "tspc_div678", "xdut", ["ck", "nsel0", "nsel1", "fb", "vdut", "0"])
    pfd = flatten(library, "ipfd", "xpfd", ["ref", "fb", "enable", "up", "upb", "dn", "dnb", "vdd", "0"])
    nodes = chain_nodes(chain, counter)
    pfd_nodes = [net for net in cell_nets(pfd) if net not in ("ref", "fb", "enable", "vdd")]
    pfd_waves = ["v(ref)", "v(fb)", *[f"v({net})" for net in pfd_nodes]]

    with ThreadPoolExecutor(max_workers=4) as pool:
        gains_run = pool.submit(fits.band_gains, corner, band, True, kvco)
        sweep_run = pool.submit(detector_sweep, corner, pfd_waves)
        pumps_run = pool.submit(fits.fit_pump_bands, corner, pump_bands(band), True)
        chain_run = pool.submit(chain_jitter, corner, chain, counter, nodes)
        gains, _, gains_cpu = gains_run.result()
        phase, charge, delay, width, detector_cpu = sweep_run.result()
        currents, passives, pumps_cpu = pumps_run.result()
        stages, chain_cpu = chain_run.result()

    parameters = loop_parameters(corner, band, vctrl, vmid, kvco, gains, currents, passives, (phase, charge, delay, width))
    gain = loop.detector_gain(parameters)
    duty = width * REFERENCE_HZ

    pfd_table = measure.read_table(corner.folder / "pfd_waves.txt", pfd_waves)
    with ThreadPoolExecutor(max_workers=2) as pool:
        pump_run = pool.submit(pump_noise, corner, band, vctrl, duty)
        pfd_run = pool.submit(pfd_jitter, corner, pfd_table, pfd, pfd_nodes, gain)
        pump_densities, pump_figures, pump_noise_cpu = pump_run.result()
        pfd_seconds, pfd_figures, pfd_cpu = pfd_run.result()
    dividers = float(np.sqrt(sum(value ** 2 for value in stages.values())))

    sources = {name: ("main" if name in ("main_pump", "ctrl_filter") else "aux", density)
               for name, density in pump_densities.items()}
    sources["pfd"] = ("reference", pn.timing_phase_noise(pn.OFFSETS_HZ, pfd_seconds))
    sources["dividers"] = ("reference", pn.timing_phase_noise(pn.OFFSETS_HZ, dividers))

    figures = {"bw_mhz": loop.bandwidth_hz(parameters, RATIO, band) / 1e6,
               "peaking_db": loop.peaking_db(parameters, RATIO, band),
               "loop_detector_gain": gain, "loop_detector_delay_ps": delay * 1e12,
               "loop_on_time_ps": width * 1e12, "loop_pump_duty_pct": duty * 100,
               "loop_kvco_mhz_per_v": parameters.kvco_hz_per_v[band] / 1e6,
               "loop_kz_mhz_per_v": parameters.kz_hz_per_v[band] / 1e6,
               "loop_icp_main_ua": parameters.icp_main_a[band] * 1e6,
               "loop_icp_aux_ua": parameters.icp_aux_a[band] * 1e6,
               "loop_replica_tau_ns": parameters.replica_tau_s * 1e9,
               "loop_c1_pf": parameters.c1_f * 1e12, "loop_c2_pf": parameters.c2_f * 1e12,
               "loop_rz_kohm": parameters.rz_ohm / 1e3}
    figures |= pump_figures | pfd_figures
    figures["pfd_fs"] = pfd_seconds * 1e15
    figures |= {f"{stage}_fs": value * 1e15 for stage, value in stages.items()}
    figures["dividers_fs"] = dividers * 1e15
    cpu = {"gains": gains_cpu, "pumps": pumps_cpu, "detector": detector_cpu, "pump_noise": pump_noise_cpu,
           "pfd_noise": pfd_cpu} | chain_cpu
    figures |= {f"cpu_loop_{name}_s": value for name, value in cpu.items()}
    figures["cpu_loop_s"] = sum(cpu.values())
    return parameters, sources, figures

# ============================================================================
# detector.py   Static phase error and spurs with the ring bias load
# ============================================================================

import re

import numpy as np

import measure
from measure import MeasureError
from runner import (ENABLE_EDGE, ROOT, BenchError, Session, band_bits, find_operating_point, measured, reference_pulse,
                    ring_run, vector)

LOCKED_CYCLE = 20e-9        # two reference periods: the two PFD halves take turns
REF_DELAY = 5e-9            # first compared REF edge
T_ENABLE = 2e-9
BOUNDARY_LEAD = 2.5e-9      # cycles start this far before a compared edge, with REF and FB low
WARM_CYCLES = 2
RIPPLE_CYCLES = 2
SEARCH_STEPS = 8
FIRST_STEP = 10e-12
TOLERANCE = 1e-12           # s of FB offset across the bracket
CHANGE_TOLERANCE = 0.2e-6   # V of VCTRL over a cycle, about 0.05 ps at the detector's slope near lock
# A 20 ps step moved VCTRL's change over a cycle by up to 17 uV, several ps of
# offset; 10 ps agrees with 5 ps within 0.15 uV.
MAX_STEP = 10e-12
RING_STEP = 0.1             # V either side of the lock point
TAILS = ("i(vtail1)", "i(vtail2)", "i(vtail3)")
COLUMNS = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(vctrl)", "v(vz)", *TAILS]


# ----------------------------------------------------------------------------
# Ring gains at the lock point
# ----------------------------------------------------------------------------

METERED_LINE = re.compile(r"(?m)^(xring\s.*\s)vco_ring\s*$")
RING_POINT = re.compile(r"(?m)^METER vctrl=(\S+) f_ghz=(\S+) tail_ma=(\S+)\s*$")


def metered_ring_deck(corner):
    """The ring search deck with the ring whose stages carry meters, written into the corner's folder."""
    text = (ROOT / "benches/ring_search.sp").read_text()
    text, count = METERED_LINE.subn(r"\1vco_ring_metered", text)
    if count != 1:
        raise BenchError("the ring search deck has no single xring line")
    deck = corner.folder / "ring_meter_deck.sp"
    deck.write_text(text)
    return deck


def ring_point(session, corner, band, vctrl):
    """Ring frequency and the stages' summed tail current, mean over ten periods, at one VCTRL."""
    measures = ["let tail = i(v.xring.vtail1) + i(v.xring.vtail2) + i(v.xring.vtail3)",
                "meas tran tail_mean avg tail from=$&first to=$&last",
                "let tail_ma = tail_mean * 1e3"]
    reply = ring_run(session, corner, band, vctrl, f"echo METER vctrl={float(vctrl)!r} f_ghz=$&f_ghz tail_ma=$&tail_ma",
                     measures)
    found = RING_POINT.findall(reply)
    try:
        (_, ghz, milliamps), = found
        ghz, milliamps = float(ghz), float(milliamps)
    except ValueError:
        raise MeasureError(f"VCTRL = {vctrl:.3f} V: no readable ring point") from None
    if not (np.isfinite(ghz) and ghz > 0 and np.isfinite(milliamps) and milliamps > 0):
        raise MeasureError(f"VCTRL = {vctrl:.3f} V: no ring frequency or tail current")
    return ghz * 1e9, milliamps * 1e-3


def ring_gains(corner, band, vctrl):
    """Kvco and df/dI of the band from ring runs RING_STEP either side of vctrl, and the CPU seconds."""
    with Session(corner, "ring_meter", metered_ring_deck(corner), {"nsel0": 1, "nsel1": 0},
                 includes=("spice/vco_ring.sp", "spice/fbdiv.sp", "benches/ring_meter.sp")) as session:
        (f_low, i_low), (f_high, i_high) = (ring_point(session, corner, band, vctrl + side * RING_STEP) for side in (-1, 1))
        cpu = session.close()
    if i_high == i_low or f_high == f_low:
        raise MeasureError(f"band {band}: the ring does not tune ({f_low:g} and {f_high:g} Hz, {i_low:g} and {i_high:g} A)")
    kvco = (f_high - f_low) / (2 * RING_STEP)
    dfdi = (f_high - f_low) / (i_high - i_low)
    return kvco, dfdi, (f_low, f_high, i_low, i_high), cpu


# ----------------------------------------------------------------------------
# Locked cycles
# ----------------------------------------------------------------------------

def boundary(cycle):
    return REF_DELAY - BOUNDARY_LEAD + cycle * LOCKED_CYCLE


class LockedRun:
    """The detector deck in pipe mode, run one locked cycle after another with FB at a chosen offset."""

    def __init__(self, corner, band, vctrl, vz, cycles):
        self.corner = corner
        self.cycle = 0
        self.offset = 0.0
        parameters = band_bits(band) | {"vctrl0": float(vctrl), "vz0": float(vz), "ref_delay": REF_DELAY,
                                        "fb_offset": 0.0, "t_enable": T_ENABLE, "enable_edge": ENABLE_EDGE,
                                        "max_step": MAX_STEP, "t_stop": boundary(cycles) + 1e-9}
        _, _, _, edge, _, width, period = reference_pulse(corner, REF_DELAY)
        parameters |= {"ref_edge": edge, "ref_width": width, "ref_period": period}
        self.session = Session(corner, "detector", "benches/detector.sp", parameters, includes=("spice/pump_core.sp",))
        self.session.send(["set wr_singlescale", "set wr_vecnames"])

    def run_to(self, cycle, offset):
        """Move FB to offset and run to the end of the given cycle, keeping VCTRL there."""
        commands = []
        if offset != self.offset:
            commands.append(f"alter @vfb[pulse] = {vector(reference_pulse(self.corner, REF_DELAY + offset))}")
        commands += ["delete all", f"stop when time = {boundary(cycle)!r}", "resume" if self.cycle else "run",
                     "let last = length(time) - 1",
                     f"let vctrl_at{cycle} = v(vctrl)[last]",
                     "let stopped_ns = time[last] * 1e9",
                     "echo STOP stopped_ns = $&stopped_ns"]
        reply = self.session.send(commands)
        stopped = measured(reply, "STOP stopped_ns") * 1e-9
        if abs(stopped - boundary(cycle)) > 1e-12:
            raise BenchError(f"the run stopped at {stopped * 1e9:.4f} ns, not at {boundary(cycle) * 1e9:.4f} ns")
        self.cycle, self.offset = cycle, offset

    def change(self, cycle):
        """VCTRL's change over a cycle that the run has passed, read in ngspice to keep its precision."""
        reply = self.session.send([f"let change_uv = (vctrl_at{cycle} - vctrl_at{cycle - 1}) * 1e6",
                                   "echo CHANGE change_uv = $&change_uv"])
        return measured(reply, "CHANGE change_uv") * 1e-6

    def finish(self, name="detector_waves.txt"):
        """Write the run's table, end ngspice and return the table and the CPU seconds."""
        self.session.send([f"wrdata {name} " + " ".join(COLUMNS)])
        cpu = self.session.close()
        return measure.read_table(self.corner.folder / name, COLUMNS), cpu


def locked_offset(run):
    """FB offset at which VCTRL ends a locked cycle where it began, by a bracketing search on whole cycles.

    The first offset is read after WARM_CYCLES at zero offset, and each next
    one over the cycle right after FB moves. That cycle's change differed from
    the settled one by 0.1 uV after a sub-picosecond move and by 1.3 uV after
    the 10 ps first step, and the search uses only its sign.
    """
    def change(offset):
        cycle = max(run.cycle + 1, WARM_CYCLES)
        for one in range(run.cycle + 1, cycle + 1):
            run.run_to(one, offset)
        return run.change(cycle)

    offset, _, points = measure.bracket_zero(change, 0.0, FIRST_STEP, SEARCH_STEPS, TOLERANCE, CHANGE_TOLERANCE)
    return offset, points


# ----------------------------------------------------------------------------
# Figures of the last cycle
# ----------------------------------------------------------------------------

def last_cycle_figures(table, vdd, start, dfdi):
    """Phase error at the ports, the halves' VCTRL changes and the spurs of the cycle from start."""
    if missing := [name for name in ("time", *COLUMNS) if name not in table]:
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

def detector_chain(corner, band, vctrl, vz):
    cycles = WARM_CYCLES + SEARCH_STEPS + RIPPLE_CYCLES
    run = LockedRun(corner, band, vctrl, vz, cycles)
    try:
        offset, points = locked_offset(run)
        last = run.cycle + RIPPLE_CYCLES
        for cycle in range(run.cycle + 1, last + 1):
            run.run_to(cycle, offset)
        residual = run.change(last)
        table, cpu = run.finish()
    finally:
        run.session.close()
    return offset, points, residual, table, boundary(last - 1), cpu


def run(corner):
    band, vctrl, vmid, kvco_search, _ = find_operating_point(corner)
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    print(f"vz_lock_v = {vmid:.4f}")

    # One process at a time, so that the ten mismatch samples can share the cores.
    kvco, dfdi, (f_low, f_high, i_low, i_high), ring_cpu = ring_gains(corner, band, vctrl)
    offset, points, residual, table, start, detector_cpu = detector_chain(corner, band, vctrl, vmid)

    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"kvco_search_mhz_per_v = {kvco_search / 1e6:.1f}")
    print(f"dfdi_mhz_per_ma = {dfdi / 1e9:.2f}")
    print(f"ring_low_ghz = {f_low / 1e9:.4f}")
    print(f"ring_high_ghz = {f_high / 1e9:.4f}")
    print(f"ring_tail_low_ma = {i_low * 1e3:.4f}")
    print(f"ring_tail_high_ma = {i_high * 1e3:.4f}")
    for number, (x, y) in enumerate(points):
        print(f"SEARCH step={number} fb_offset_ps={x * 1e12:.3f} vctrl_change_uv={y * 1e6:.3f}")
    print(f"search_steps = {len(points)}")
    print(f"fb_source_offset_ps = {offset * 1e12:.3f}")
    print(f"vctrl_change_uv = {residual * 1e6:.3f}")
    figures = last_cycle_figures(table, corner.vdd, start, dfdi)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"phase_error_ps = {abs(figures['phase_error_signed_ps']):.3f}")
    print(f"cpu_ring_meter_s = {ring_cpu:.1f}")
    print(f"cpu_detector_s = {detector_cpu:.1f}")

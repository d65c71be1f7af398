# ============================================================================
# loop_bench.py   Closed loop on transistors, settling run and model
# ============================================================================

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

import behaviour
import fits
import measure
from measure import MeasureError
from parameters import BANDS, LoopParameters
from runner import (ENABLE_EDGE, NSEL_OF_RATIO, RATIO, REFERENCE_HZ, TARGET_HZ, BenchError, Session, band_bits,
                    find_operating_point, reference_pulse, simulate, vector)

PHASE_STEP = 200e-12
LOOP_CYCLES = 10
LAST_CYCLES = 10
CORRECTION_CYCLES = 3
TREND_CYCLES = 50

# FB starts about 34 ns after VDD powers up (tt). The ring then creeps to its
# rest as f_rest + a exp(-t / tau) as the ring bias settles, because the
# operating point starts the ring still, so ENABLE stays low until the
# corner's look time. The run pauses twice: then, while the probe REF (started
# at PROBE_DELAY) is low, to read the ring, stop REF and find the FB edge to
# compare, and PAUSE_LEAD before that edge, to time it from the counter clock.
# After the release REF runs at the ring's frequency over the last half of
# the READ window before the look time divided by the ratio, so the run starts at its
# own locked point without a second operating point, which failed at tt for a
# VCTRL moved by 7 mV instead.
PROBE_DELAY = 1e-9
READ = 28e-9
REST_SPREAD = 0.005         # the most by which REF may leave REFERENCE_HZ
PAUSE_LEAD = 2.5e-9

# The look time puts the creep at the middle of the last half under 0.3 MHz (1.1 ps a
# cycle), from the rest's time constants of 18.1, 24.4 and 15.0 ns at tt, ss
# and ff and the drifts of -0.65, -0.71 and -0.40 ps a cycle between the
# halves when the run looked at 128 ns. Another corner holds as long as ss.
LOOK_BY_CORNER = {"tt": 117e-9, "ss": 125e-9, "ff": 107e-9}


def hold(corner_name):
    """Start and end of the window in which the ring is read with ENABLE low."""
    look = LOOK_BY_CORNER.get(corner_name, max(LOOK_BY_CORNER.values()))
    return look - READ, look


# ----------------------------------------------------------------------------
# Transistor run
# ----------------------------------------------------------------------------

START_COLUMNS = ["v(xpll.ringp)", "v(xpll.ringn)"]
LOOP_COLUMNS = ["v(ref)", "v(fb)", "v(enable)", "v(xpll.vctrl)", "v(xpll.vz)", "i(vcc)", "i(vdd)", *START_COLUMNS]


@dataclass
class Start:
    ring_first: float       # ring frequency over the first half of the window
    ring_last: float        # and over the second half, up to the look time

    def reference_period(self):
        """REF's period that the ring over the last half locks to, refused beyond REST_SPREAD of REFERENCE_HZ."""
        period = float(RATIO / self.ring_last)
        if not abs(period * REFERENCE_HZ - 1) <= REST_SPREAD:
            raise BenchError(f"the ring rests at {self.ring_last / 1e6:.2f} MHz, more than {100 * REST_SPREAD:g} % "
                             f"from {RATIO} times REF")
        return period

    def drift(self):
        """FB's phase gain a cycle on REF at reference_period over the first half; zero at rest."""
        return measure.phase_ramp(self.ring_first, RATIO, self.reference_period())


@dataclass
class LoopRun:
    band: int
    reference: np.ndarray   # REF edges from the release on
    offsets: np.ndarray     # FB minus REF at each of them
    figures: list           # printed lines
    vctrl_change: float = float("nan")     # over the first CORRECTION_CYCLES, transistor run
    counter_delay: float = float("nan")    # counter clock to FB before the release, transistor run


def loop_parameters(corner, band, vctrl, vmid, bias, t_stop):
    nsel0, nsel1 = NSEL_OF_RATIO[RATIO]
    _, _, _, edge, _, width, period = reference_pulse(corner, PROBE_DELAY)
    return band_bits(band) | {"nsel0": nsel0, "nsel1": nsel1, "vctrl0": float(vctrl), "vz0": float(vmid),
                              "ref_delay": PROBE_DELAY, "ref_edge": edge, "ref_width": width, "ref_period": period,
                              "t_enable": 1.0, "enable_edge": ENABLE_EDGE, "t_stop": float(t_stop)} | {
                              f"{node}0": float(value) for node, value in bias.items()}


def read_start(table, settled, look):
    """The ring between settled and look of a loop table, with ENABLE low."""
    if missing := [name for name in ("time", *START_COLUMNS) if name not in table]:
        raise MeasureError(f"the loop table has no column {', '.join(missing)}")
    ring = table["v(xpll.ringp)"] - table["v(xpll.ringn)"]
    return Start(*measure.ring_halves(table["time"], ring, settled, look))


def release(session, corner, ref_delay, t_enable, t_end, waves_name, columns, cycles, period=1 / REFERENCE_HZ):
    """Place REF at ref_delay with the given period, raise ENABLE at t_enable and run to t_end; ends the session.

    Returns the run's table, its REF edges after the release and every FB
    edge, and the session's CPU seconds.
    """
    ref_delay, t_enable, t_end = float(ref_delay), float(t_enable), float(t_end)
    if not t_enable + ENABLE_EDGE < ref_delay:
        raise BenchError(f"the REF edge at {ref_delay * 1e9:.3f} ns comes before the release")
    session.send(["delete all",
                  f"alter @vref[pulse] = {vector(reference_pulse(corner, ref_delay, period))}",
                  f"alter @venable[pwl] = {vector([0, 0, t_enable, 0, t_enable + ENABLE_EDGE, corner.vdd])}",
                  f"stop when time = {t_end!r}",
                  "resume",
                  f"wrdata {waves_name} " + " ".join(columns)])
    cpu = session.close()

    waves = measure.read_table(corner.folder / waves_name, columns)
    if waves["time"][-1] < t_end - 1 / REFERENCE_HZ / 4:
        raise BenchError(f"{waves_name} ends at {waves['time'][-1] * 1e9:.1f} ns, {t_end * 1e9:.1f} ns expected")
    reference, feedback = measure.loop_edges(waves, corner.vdd)
    if reference.size < cycles:
        raise BenchError(f"{reference.size} reference edges after the release in {waves_name}, {cycles} expected")
    return waves, reference, feedback, cpu


def transistor_run(corner, band, vctrl, vz, kvco, bias):
    """The whole loop on transistors from its locked point after a PHASE_STEP step, LOOP_CYCLES reference cycles.

    The run holds ENABLE low while the ring comes to rest, and pauses before
    the release. The ring's rest sets REF's period, and the edges seen by then
    place the first REF edge PHASE_STEP ahead of an FB edge. ENABLE rises just
    after the second pause.
    """
    settled, look = hold(corner.name)
    parameters = loop_parameters(corner, band, vctrl, vz, bias, look + (LOOP_CYCLES + 3) / REFERENCE_HZ * (1 + REST_SPREAD))
    with Session(corner, "loop", "benches/loop.sp", parameters) as session:
        session.send(["set wr_singlescale", "set wr_vecnames", f"stop when time = {look!r}", "run",
                      "wrdata loop_probe.txt v(ref) v(fb) " + " ".join(START_COLUMNS)])
        probe = measure.read_table(corner.folder / "loop_probe.txt", ["v(ref)", "v(fb)", *START_COLUMNS])
        rest = read_start(probe, settled, look)
        period = rest.reference_period()
        reference, feedback = measure.ref_fb_edges(probe, corner.vdd)
        driver = measure.driver_delay(reference, PROBE_DELAY, 1 / REFERENCE_HZ)
        rough = measure.next_feedback_edge(feedback, settled, look + PAUSE_LEAD + period / 10, period)

        pause = rough - PAUSE_LEAD
        session.send(["delete all",
                      f"alter @vref[pulse] = {vector(reference_pulse(corner, 1.0))}",
                      f"stop when time = {pause!r}",
                      "resume",
                      "wrdata loop_probe.txt v(fb) v(xpll.xdiv.clock)"])
        probe = measure.read_table(corner.folder / "loop_probe.txt", ["v(fb)", "v(xpll.xdiv.clock)"])
        clock = measure.crossings(probe["time"], probe["v(xpll.xdiv.clock)"], corner.vdd / 2)
        feedback = measure.crossings(probe["time"], probe["v(fb)"], corner.vdd / 2)
        compared = measure.feedback_edge_from_clock(clock, feedback, rough)
        counter = fits.counter_delay(probe["time"], probe["v(xpll.xdiv.clock)"], probe["v(fb)"], corner.vdd / 2,
                                     settled)
        t_end = compared + LOOP_CYCLES * period + period / 2
        waves, reference, feedback, cpu = release(session, corner, compared - PHASE_STEP - driver, pause + ENABLE_EDGE,
                                                  t_end, "loop_waves.txt", LOOP_COLUMNS, LOOP_CYCLES + 1, period)

    offsets = measure.edge_offsets(reference, feedback)
    start, stop = reference[-LAST_CYCLES] - period / 2, reference[-1] + period / 2
    count = measure.count_error(reference, feedback, start, stop)
    control = np.interp([reference[0], reference[0] + CORRECTION_CYCLES * period], waves["time"], waves["v(xpll.vctrl)"])
    power = measure.average_power(waves["time"], [(corner.vcc, -waves["i(vcc)"]), (corner.vdd, -waves["i(vdd)"])], start, stop)

    figures = [f"cycles = {LOOP_CYCLES}",
               f"hold_ns = {look * 1e9:.0f}",
               f"transistor_vctrl_v = {vctrl:.4f}",
               f"transistor_vz_v = {vz:.4f}",
               f"counter_delay_ps = {counter * 1e12:.1f}",
               f"reference_mhz = {1e-6 / period:.3f}",
               f"release_drift_ps = {rest.drift() * 1e12:.2f}",
               f"first_offset_ps = {offsets[0] * 1e12:.1f}",
               f"last_offset_ps = {offsets[LOOP_CYCLES] * 1e12:.1f}",
               f"transistor_error_ps = {measure.lock_error(reference, feedback, LAST_CYCLES) * 1e12:.2f}",
               f"count_error = {count}",
               f"power_mw = {power * 1e3:.2f}",
               f"cpu_transistor_s = {cpu:.1f}",
               f"cpu_per_cycle_s = {cpu / (t_end * REFERENCE_HZ):.2f}"]
    return LoopRun(band, reference, offsets, figures, float(control[1] - control[0]), counter)


def correction(transistor, kvco, current, capacitance, td, step=PHASE_STEP):
    """Correction sign of the transistor run and its figures.

    The pumps as fitted should move VCTRL by current / capacitance times the
    UP minus DN time of the first CORRECTION_CYCLES comparisons, which the
    run's own FB offsets give, and FB's offset LOOP_CYCLES after the step must
    be smaller than the step.
    """
    if transistor.offsets.size <= LOOP_CYCLES:
        raise BenchError(f"{transistor.offsets.size} offsets in the transistor run, {LOOP_CYCLES + 1} needed")
    expected = measure.pump_step_change(transistor.offsets[:CORRECTION_CYCLES], current, capacitance, td)
    sign = measure.correction_sign(transistor.vctrl_change, expected, transistor.offsets[0],
                                   transistor.offsets[LOOP_CYCLES], step, np.sign(kvco))
    return [f"correction_vctrl_mv = {transistor.vctrl_change * 1e3:.4f}",
            f"correction_pumps_mv = {expected * 1e3:.4f}",
            f"correction_sign = {sign}"]


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------

# The phase integrator turns at FB's rate. At the ring over 4, with the
# model's counter after it, each of its crossings cost about 30 time points of
# the whole deck, and the run cost twice as much.
PHASE_DIVIDE = RATIO

# The offset still creeps back after its undershoot: at tt from -8.6 ps at
# cycle 50 to -2.8 ps at 100 and -1.3 ps at 150, at ss from -6.0 ps to -2.8 ps
# over 50 to 100. A run of 100 cycles gives settle_ps 1.08, 0.62 and 1.04 ps at
# tt, ss and ff, the line's change above the pairs' departure from it.
SETTLING_CYCLES = 100
# VZ and VMID still move by 2 to 4 mV for about 30 ns after the power-up,
# which moves the FB period by a few ps a cycle, so the probe runs longer.
SETTLING_LOOK = 58e-9        # REF low, between the probe's sixth and seventh edges
SETTLING_FROM = 30e-9        # FB edges after the start-up
SETTLING_STEP = 400e-12      # largest time step, between edges
SETTLING_COLUMNS = ["v(ref)", "v(fb)", "v(enable)", "v(vctrl)", "v(vz)"]


@dataclass
class RingLaw:
    band: int
    vmid: float
    f_band: float           # ring frequency at VMID
    kvco: float
    kz: float
    tau: float


def ring_law(corner, band, vmid, f_band):
    """VCTRL and VZ gains and the replica pole of one band, from ring runs about VMID."""
    (kvco, kz, tau), _, cpu = fits.band_gains(corner, band)
    return RingLaw(band, vmid, f_band, kvco, kz, tau), cpu


def locked_control(law, vctrl, vz, measured_hz, vz_at_measure, target=TARGET_HZ):
    """VCTRL that brings a ring measured at measured_hz, with VZ at vz_at_measure, to the target once VZ reaches vz."""
    if not (np.isfinite(measured_hz) and measured_hz > 0) or law.kvco == 0:
        raise MeasureError("no usable ring frequency or VCTRL gain")
    return vctrl + (target - measured_hz - law.kz * (vz - vz_at_measure)) / law.kvco


def settling_parameters(corner, law, vctrl, vz, t_stop):
    _, _, _, edge, _, width, period = reference_pulse(corner, PROBE_DELAY)
    return band_bits(law.band) | {"vctrl0": float(vctrl), "vz0": float(vz), "f_band": law.f_band, "kv": law.kvco,
                                  "kz": law.kz, "tau": law.tau, "vmid_ring": law.vmid, "divide": PHASE_DIVIDE,
                                  "ref_delay": PROBE_DELAY,
                                  "ref_edge": edge, "ref_width": width, "ref_period": period, "t_enable": 1.0,
                                  "enable_edge": ENABLE_EDGE, "t_stop": float(t_stop), "max_step": SETTLING_STEP}


def settling_probe(session, corner):
    """The probe's table and its REF and FB edges, with ENABLE low up to SETTLING_LOOK."""
    session.send(["set wr_singlescale", "set wr_vecnames", f"stop when time = {SETTLING_LOOK!r}", "run",
                  "wrdata settling_probe.txt v(ref) v(fb) v(vz)"])
    probe = measure.read_table(corner.folder / "settling_probe.txt", ["v(ref)", "v(fb)", "v(vz)"])
    return (probe, *measure.ref_fb_edges(probe, corner.vdd))


def settling_run(corner, law, vctrl):
    """Detector, pumps and ring bias on transistors with FB from the ring's law, SETTLING_CYCLES after the step.

    A first probe reads the FB period that the phase integrator gives at the
    locked VCTRL, and where VZ rests while ENABLE is low, so the run proper
    starts at the model's own locked point with VZ at rest.
    """
    period = 1 / REFERENCE_HZ
    t_stop = SETTLING_LOOK + (SETTLING_CYCLES + 3) * period
    with Session(corner, "settling_probe", "benches/settling.sp", settling_parameters(corner, law, vctrl, law.vmid, t_stop),
                 includes=("spice/pump_core.sp",)) as session:
        probe, _, feedback = settling_probe(session, corner)
        probe_cpu = session.close()
    spacing = measure.feedback_period(feedback, SETTLING_FROM)
    vz_then = float(np.interp(feedback[-1] - spacing / 2, probe["time"], probe["v(vz)"]))
    vz = float(probe["v(vz)"][-1])
    vctrl = locked_control(law, vctrl, vz, RATIO / spacing, vz_then)

    with Session(corner, "settling", "benches/settling.sp", settling_parameters(corner, law, vctrl, vz, t_stop),
                 includes=("spice/pump_core.sp",)) as session:
        _, reference, feedback = settling_probe(session, corner)
        driver = measure.driver_delay(reference, PROBE_DELAY, period)
        compared = measure.next_feedback_edge(feedback, SETTLING_FROM, SETTLING_LOOK + 1e-9, period)
        t_end = compared + SETTLING_CYCLES * period + period / 2
        waves, reference, feedback, cpu = release(session, corner, compared - PHASE_STEP - driver,
                                                  SETTLING_LOOK + ENABLE_EDGE, t_end, "settling_waves.txt",
                                                  SETTLING_COLUMNS, SETTLING_CYCLES)

    enabled = measure.crossings(waves["time"], waves["v(enable)"], corner.vdd / 2)[0]
    if not measure.halves_paired(enabled, reference, feedback):
        raise BenchError("the settling run's first FB edge after the release is not the compared one, "
                         "so the detector halves start out of step")
    reference = reference[:SETTLING_CYCLES]
    offsets = measure.edge_offsets(reference, feedback)
    figures = [f"settling_cycles = {SETTLING_CYCLES}",
               f"settling_vctrl_v = {vctrl:.4f}",
               f"settling_vz_v = {vz:.4f}",
               f"settling_first_offset_ps = {offsets[0] * 1e12:.1f}",
               *settling_figures(reference, feedback),
               f"cpu_settling_s = {cpu + probe_cpu:.1f}",
               f"cpu_settling_per_cycle_s = {cpu / (t_end * REFERENCE_HZ):.2f}"]
    return LoopRun(law.band, reference, offsets, figures)


def settling_figures(reference, feedback):
    """Lock error, settle figure and its parts, and FB's count over the last TREND_CYCLES REF edges from the release.

    The count goes with the settle figure because FB's offset to the nearest
    REF edge cannot see a whole cycle slipped.
    """
    line, ringing = measure.settle_trend(reference, feedback, TREND_CYCLES)
    return [f"lock_error_ps = {measure.lock_error(reference, feedback, LAST_CYCLES) * 1e12:.2f}",
            f"settle_line_ps = {line * 1e12:.2f}",
            f"settle_ringing_ps = {ringing * 1e12:.2f}",
            f"settle_ps = {max(line, ringing) * 1e12:.2f}",
            f"settling_count_error = {measure.last_count_error(reference, feedback, TREND_CYCLES)}"]


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

# The fewest phases whose charge curve the model's detector still fits
# within its limit; each costs about 25 CPU-s at tt. Two parts side by side
# keep the bench at four ngspice processes.
MODEL_PHASES_PS = (-60, -30, -15, 15, 30, 60)
DETECTOR_PARTS = 2


def model_parameters(corner, law, pumps, passives, detector, counter_delay):
    """LoopParameters with the locked band's ring law and pumps in every band, which a fixed-band step alone reads."""
    phase, charge, delay, td = detector
    if not (isinstance(counter_delay, float) and np.isfinite(counter_delay) and counter_delay > 0):
        raise BenchError("the model needs the counter delay of the transistor run")
    main = (pumps[law.band]["main_up"] + pumps[law.band]["main_dn"]) / 2
    aux = (pumps[law.band]["aux_up"] + pumps[law.band]["aux_dn"]) / 2
    return LoopParameters(
        corner=corner.name, vdd=corner.vdd, vcc=corner.vcc, vmid=law.vmid, band_hz=[law.f_band] * BANDS,
        kvco_hz_per_v=[law.kvco] * BANDS, kz_hz_per_v=[law.kz] * BANDS,
        icp_main_a=[main] * BANDS, icp_aux_a=[aux] * BANDS,
        replica_tau_s=law.tau, detector_td_s=td, detector_delay_s=delay, counter_delay_s=counter_delay,
        charge_phase_s=phase, charge_c=charge, charge_band=law.band,
        c1_f=passives["c1_f"], c2_f=passives["c2_f"], rz_ohm=passives["rz_ohm"])


def block_fits(corner, band):
    """Pump currents and the detector's charge curve in the locked band, and the filter, with their CPU seconds."""
    log, pump_cpu = simulate(corner, "fit_pumps", "benches/pump_bands.sp", {}, control=fits.pump_control(corner, [band]))
    pumps, passives = fits.read_pumps(log, [band]), fits.read_filter(log)
    *detector, detector_cpu = fits.fit_detector(corner, passives["c1_f"], MODEL_PHASES_PS, DETECTOR_PARTS, band)
    return pumps, passives, detector, [f"cpu_pumps_s = {pump_cpu:.1f}", f"cpu_detector_s = {detector_cpu:.1f}"]


def step_agreement(transistor, model, step, count=None):
    """Largest difference of two step responses, cycle by cycle, as a share of the step.

    Given count, exactly the first count cycles are compared; otherwise the
    shorter response's length, at least twenty cycles.
    """
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    if count is None:
        count = min(transistor.size, model.size)
        if count < 20:
            raise BenchError("the step responses need twenty finite offsets or more each")
    elif count < 1 or transistor.size < count or model.size < count:
        raise BenchError(f"the step responses hold {transistor.size} and {model.size} offsets, {count} needed")
    if not np.all(np.isfinite(transistor[:count])) or not np.all(np.isfinite(model[:count])):
        raise BenchError("the step responses hold an offset that is not finite")
    if not step > 0:
        raise BenchError("the step must be positive")
    return float(np.max(np.abs(transistor[:count] - model[:count])) / step)


def loop_agreement(settling, transistor, model, step=PHASE_STEP):
    """Largest difference of the model's step from the settling run over its length and from the
    transistor run over its cycles, each a share of the step; returns (larger, settling part, transistor part)."""
    against_settling = step_agreement(settling, model, step, count=len(settling))
    against_transistor = step_agreement(transistor, model, step, count=len(transistor))
    return max(against_settling, against_transistor), against_settling, against_transistor


def model_run(corner, law, fitted, settling, transistor):
    parameters = model_parameters(corner, law, *fitted[:3], transistor.counter_delay)
    parameters.save(corner.folder / "loop_parameters.json")
    try:
        _, charge = behaviour.model_charge(parameters, corner.folder / "behaviour")
        _, offsets = behaviour.step_response(parameters, corner.folder / "behaviour", step=PHASE_STEP, band=law.band,
                                             cycles=settling.offsets.size + 2)
    except (behaviour.ModelError, MeasureError) as error:
        raise BenchError(f"model run: {error}") from None
    share, against_settling, against_transistor = loop_agreement(settling.offsets, transistor.offsets, offsets)
    return [f"model_charge_miss_pct = {100 * behaviour.charge_miss(parameters.charge_c, charge):.2f}",
            f"model_first_offset_ps = {offsets[0] * 1e12:.1f}",
            f"model_error_ps = {np.max(np.abs(offsets[-LAST_CYCLES:])) * 1e12:.2f}",
            f"agreement_settling_pct = {100 * against_settling:.2f}",
            f"agreement_transistor_pct = {100 * against_transistor:.2f}",
            f"agreement_pct = {100 * share:.2f}"]


# ----------------------------------------------------------------------------
# Bench loop
# ----------------------------------------------------------------------------

def run(corner):
    """Transistor run beside the settling run and the block fits, then the model's step against both.

    The transistor run goes on in one ngspice process, the ring law and the
    settling run in another, and the block fits beside them, in at most two.
    """
    band, vctrl, vmid, kvco, bias = find_operating_point(corner)
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vctrl:.4f}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    f_band = TARGET_HZ - kvco * (vctrl - vmid)

    def settling_chain():
        law, cpu = ring_law(corner, band, vmid, f_band)
        return law, cpu, settling_run(corner, law, law.vmid + (TARGET_HZ - f_band) / law.kvco)

    with ThreadPoolExecutor(max_workers=3) as pool:
        chains = (pool.submit(transistor_run, corner, band, vctrl, vmid, kvco, bias), pool.submit(settling_chain),
                  pool.submit(block_fits, corner, band))
        transistor = chains[0].result()
        for line in transistor.figures:
            print(line, flush=True)
        law, law_cpu, settling = chains[1].result()
        fitted = chains[2].result()

    print(f"kz_mhz_per_v = {law.kz / 1e6:.1f}")
    print(f"kvco_fit_mhz_per_v = {law.kvco / 1e6:.1f}")
    print(f"replica_tau_ns = {law.tau * 1e9:.3f}")
    print(f"cpu_ring_gains_s = {law_cpu:.1f}")
    for line in settling.figures + fitted[3]:
        print(line)
    pumps, passives, (_, _, _, td) = fitted[:3]
    main = (pumps[band]["main_up"] + pumps[band]["main_dn"]) / 2
    for line in correction(transistor, kvco, main, passives["c1_f"], td):
        print(line)
    for line in model_run(corner, law, fitted, settling, transistor):
        print(line)


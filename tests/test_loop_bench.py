# ============================================================================
# test_loop_bench.py   Start, release, settling and agreement of bench loop
# ============================================================================

import math

import numpy as np
import pytest

import loop_bench
from measure import MeasureError
from runner import BenchError, Corner, Session
from test_runner import rc_corner


# ----------------------------------------------------------------------------
# Settling run and agreement
# ----------------------------------------------------------------------------

def law(kvco=400e6, kz=200e6):
    return loop_bench.RingLaw(6, 1.6, 2.78e9, kvco, kz, 1.5e-9)


def test_locked_control_moves_vctrl_against_the_frequency_error():
    # 4 MHz high at rest needs 10 mV less on VCTRL with 400 MHz/V
    assert loop_bench.locked_control(law(), 1.65, 1.6, 2.804e9, 1.6) == pytest.approx(1.64)
    # a ring 4 MHz low with a negative gain needs 10 mV less as well
    assert loop_bench.locked_control(law(kvco=-400e6), 1.65, 1.6, 2.796e9, 1.6) == pytest.approx(1.64)


def test_locked_control_counts_the_rest_of_vz():
    # VZ was 10 mV below its rest when measured: 2 MHz more to come through 200 MHz/V
    assert loop_bench.locked_control(law(), 1.65, 1.61, 2.8e9, 1.6) == pytest.approx(1.645)
    assert loop_bench.locked_control(law(), 1.65, 1.59, 2.8e9, 1.6) == pytest.approx(1.655)


@pytest.mark.parametrize("measured_hz, kvco", [(float("nan"), 400e6), (0.0, 400e6), (2.8e9, 0.0)])
def test_locked_control_refuses_a_missing_frequency_or_gain(measured_hz, kvco):
    with pytest.raises(MeasureError):
        loop_bench.locked_control(law(kvco=kvco), 1.65, 1.6, measured_hz, 1.6)


def step(size, cycles, rate=0.8):
    return [size * rate ** cycle for cycle in range(cycles)]


def test_loop_agreement_takes_the_larger_part_in_either_order():
    settling = step(200e-12, 200)
    transistor = step(200e-12, 10)
    model = list(settling)
    model[3] += 20e-12      # 10 % from both runs
    model[50] -= 30e-12     # 15 % from the settling run alone
    assert loop_bench.loop_agreement(settling, transistor, model) == pytest.approx((0.15, 0.15, 0.10))
    model[50] += 30e-12
    model[8] += 50e-12      # 25 % from both, then 40 % from the transistor run
    transistor[8] -= 30e-12
    assert loop_bench.loop_agreement(settling, transistor, model) == pytest.approx((0.40, 0.25, 0.40))


def test_loop_agreement_needs_the_model_as_long_as_the_settling_run():
    with pytest.raises(BenchError):
        loop_bench.loop_agreement(step(200e-12, 200), step(200e-12, 10), step(200e-12, 150))


def gain_log(band, low, high, z_low, z_high):
    points = {"ctrl_low": low, "ctrl_high": high, "z_low": z_low, "z_high": z_high}
    return "".join(f"GAIN band={band} point={name} f_ghz={value}\n" for name, value in points.items())


def canned_ring(monkeypatch, tmp_path, log, moved_hz):
    import fits
    from test_fits import ring_wave

    corner = Corner("tt", 1.2, 3.3, None, None, tmp_path)
    time, wave = ring_wave(1.5e-9, moved_hz=moved_hz, step_at=2.5e-9, stop=14e-9)
    (tmp_path / "replica_band6.txt").write_text("time vd\n" + "".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, wave)))
    monkeypatch.setattr(fits, "simulate", lambda *arguments, **options: (log, 12.5))
    return corner


def test_ring_law_reads_both_gains_and_the_replica_pole(monkeypatch, tmp_path):
    corner = canned_ring(monkeypatch, tmp_path, gain_log(6, 2.70, 2.86, 2.74, 2.82), 40e6)
    law, cpu = loop_bench.ring_law(corner, 6, 1.6, 2.78e9)
    assert (law.band, law.vmid, law.f_band, cpu) == (6, 1.6, 2.78e9, 12.5)
    assert law.kvco == pytest.approx(400e6)
    assert law.kz == pytest.approx(200e6)
    assert law.tau == pytest.approx(1.5e-9, rel=0.05)


@pytest.mark.parametrize("log, moved_hz", [
    (gain_log(6, 2.70, 2.86, 2.74, 2.82), -40e6),
    (gain_log(6, 2.70, 2.86, 2.74, "abc"), 40e6),
    (gain_log(7, 2.70, 2.86, 2.74, 2.82), 40e6),
    (gain_log(6, 2.78, 2.78, 2.74, 2.82), 40e6),
])
def test_ring_law_refuses_garbled_missing_or_contrary_gains(monkeypatch, tmp_path, log, moved_hz):
    corner = canned_ring(monkeypatch, tmp_path, log, moved_hz)
    with pytest.raises(MeasureError):
        loop_bench.ring_law(corner, 6, 1.6, 2.78e9)


# ----------------------------------------------------------------------------
# Start of the transistor run
# ----------------------------------------------------------------------------

def start(ring_first=2.8e9, ring_last=2.8e9):
    return loop_bench.Start(ring_first, ring_last)


def test_start_sets_the_reference_period_from_the_last_half():
    # 28 periods of a ring 0.1 % slow are 0.1 % longer than REF's 10 ns
    assert start(2.8e9, 2.8e9 / 1.001).reference_period() == pytest.approx(10.01e-9)
    assert start(2.8e9, 2.8e9 / 0.999).reference_period() == pytest.approx(9.99e-9)


def test_start_drift_is_the_first_half_against_the_last():
    # a first half 0.05 % slower than the last gains 5 ps a cycle on its REF
    assert start(2.8e9 / 1.0005, 2.8e9).drift() == pytest.approx(5e-12, rel=1e-3)
    assert start(2.8e9 / 0.9995, 2.8e9).drift() == pytest.approx(-5e-12, rel=1e-3)
    assert start(2.8e9, 2.8e9).drift() == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("ring_last", [2.8e9 * 1.006, 2.8e9 / 1.006])
def test_start_refuses_a_ring_far_from_its_ratio(ring_last):
    with pytest.raises(BenchError, match="rests at"):
        start(2.8e9, ring_last).reference_period()


SETTLED, LOOK = loop_bench.hold("tt")


def start_table():
    time = np.arange(0.0, LOOK + 2e-9, 2e-12)
    slow = time >= (SETTLED + LOOK) / 2
    frequency = np.where(slow, 2.79e9, 2.8e9)
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * np.diff(time))])
    ring = np.sin(2 * np.pi * phase)
    return {"time": time, "v(xpll.ringp)": 1.5 + ring / 4, "v(xpll.ringn)": 1.5 - ring / 4}


def test_hold_follows_the_corner_and_holds_an_unknown_one_longest():
    assert loop_bench.hold("tt") == pytest.approx((89e-9, 117e-9))
    assert loop_bench.hold("ff") == pytest.approx((79e-9, 107e-9))
    assert loop_bench.hold("ss") == loop_bench.hold("cold") == pytest.approx((97e-9, 125e-9))


def test_read_start_reads_the_ring_in_each_half():
    found = loop_bench.read_start(start_table(), SETTLED, LOOK)
    assert (found.ring_first, found.ring_last) == pytest.approx((2.8e9, 2.79e9), rel=1e-4)
    # REF follows the slower half; the faster first half gains 35.8 ps a cycle on it
    assert found.reference_period() == pytest.approx(28 / 2.79e9, rel=1e-4)
    assert found.drift() == pytest.approx(-35.84e-12, rel=1e-2)


@pytest.mark.parametrize("name", ["v(xpll.ringn)", "v(xpll.ringp)", "time"])
def test_read_start_refuses_a_missing_column(name):
    table = start_table()
    del table[name]
    with pytest.raises(MeasureError):
        loop_bench.read_start(table, SETTLED, LOOK)


def test_read_start_refuses_a_stopped_ring():
    table = start_table()
    table["v(xpll.ringp)"] = table["v(xpll.ringn)"] + 0.1
    with pytest.raises(MeasureError):
        loop_bench.read_start(table, SETTLED, LOOK)


class WrittenRun:
    """Stands in for a Session: each exchange writes the given table."""

    def __init__(self, path, text):
        self.path, self.text, self.sent = path, text, []

    def send(self, commands):
        self.sent += commands
        self.path.write_text(self.text)

    def close(self):
        return 7.0


def short_corner(tmp_path):
    return Corner("tt", 1.2, 3.3, None, None, tmp_path)


def test_release_refuses_a_reference_edge_before_enable(tmp_path):
    with pytest.raises(BenchError, match="before the release"):
        loop_bench.release(None, short_corner(tmp_path), 1e-9, 1e-9, 50e-9, "w.txt", ["v(ref)", "v(fb)", "v(enable)"], 1)


def test_release_refuses_a_run_that_stopped_early(tmp_path):
    table = "time v(ref) v(fb) v(enable)\n0 0 0 0\n20e-9 1.2 1.2 1.2\n"
    session = WrittenRun(tmp_path / "w.txt", table)
    with pytest.raises(BenchError, match="ends at 20.0 ns"):
        loop_bench.release(session, short_corner(tmp_path), 5e-9, 1e-9, 50e-9, "w.txt", ["v(ref)", "v(fb)", "v(enable)"], 1)
    assert "stop when time = 5e-08" in session.sent


RELEASE_DECK = """* release
.param vdd=1.2
vref ref 0 pulse(0 {vdd} 1 80p 80p 4.92n 10n)
venable enable 0 pwl(0 0 1 0)
vfb fb 0 pulse(0 {vdd} 3.2n 80p 80p 4.92n 10n)
rref ref 0 1k
renable enable 0 1k
rfb fb 0 1k
.tran 10p 60n 0 10p
"""


def real_release(tmp_path, *times):
    """release() on RELEASE_DECK after a first stop at 0.5 ns, with the given REF delay, ENABLE time, end and period."""
    corner = rc_corner(tmp_path)
    (tmp_path / "release.sp").write_text(RELEASE_DECK)
    with Session(corner, "release", tmp_path / "release.sp", {}, includes=()) as session:
        session.send(["set wr_singlescale", "set wr_vecnames", "stop when time = 0.5n", "run"])
        ref_delay, t_enable, t_end, *period = times
        return loop_bench.release(session, corner, ref_delay, t_enable, t_end, "w.txt", ["v(ref)", "v(fb)", "v(enable)"],
                                    4, *period)


def test_release_places_reference_and_enable_in_a_real_run(tmp_path):
    waves, reference, feedback, cpu = real_release(tmp_path, 3e-9, 1e-9, 45e-9)
    assert reference[0] == pytest.approx(3.04e-9, abs=2e-12)
    assert np.diff(reference) == pytest.approx([10e-9] * (reference.size - 1), abs=2e-12)
    assert loop_bench.measure.edge_offsets(reference, feedback) * 1e12 == pytest.approx([200] * reference.size, abs=1)
    assert cpu > 0


def test_release_takes_numpy_times_and_another_period(tmp_path):
    _, reference, _, _ = real_release(tmp_path, *map(np.float64, (3e-9, 1e-9, 45e-9, 10.5e-9)))
    assert np.diff(reference) == pytest.approx([10.5e-9] * (reference.size - 1), abs=2e-12)


def test_start_reference_period_is_a_plain_float():
    assert type(start(2.8e9, np.float64(2.79e9)).reference_period()) is float


# ----------------------------------------------------------------------------
# Correction of the step on transistors
# ----------------------------------------------------------------------------

def transistor(vctrl_change, offsets):
    return loop_bench.LoopRun(6, np.arange(len(offsets)) * 10e-9, np.asarray(offsets), [], vctrl_change)


def settling_offsets(last=20e-12):
    return [200e-12, 150e-12, 50e-12] + [30e-12] * 7 + [last]


def test_correction_compares_vctrl_with_what_the_pumps_move():
    # 300, 250 and 100 ps of UP on 40 pF at 50 uA move 0.8125 mV
    lines = loop_bench.correction(transistor(0.7e-3, settling_offsets()), 425e6, 50e-6, 40e-12, 100e-12)
    assert lines == ["correction_vctrl_mv = 0.7000", "correction_pumps_mv = 0.8125", "correction_sign = 1"]


def test_correction_with_dead_pumps_is_not_1():
    lines = loop_bench.correction(transistor(0.01e-3, settling_offsets()), 425e6, 50e-6, 40e-12, 100e-12)
    assert lines[-1] == "correction_sign = 0"
    # half the pumps' move, a factor of 2 short of the fitted current, passes no more
    lines = loop_bench.correction(transistor(0.40e-3, settling_offsets()), 425e6, 50e-6, 40e-12, 100e-12)
    assert lines[-1] == "correction_sign = 0"


def test_correction_with_a_growing_offset_is_not_1():
    lines = loop_bench.correction(transistor(0.7e-3, settling_offsets(last=260e-12)), 425e6, 50e-6, 40e-12, 100e-12)
    assert lines[-1] == "correction_sign = 0"
    lines = loop_bench.correction(transistor(-0.7e-3, settling_offsets()), 425e6, 50e-6, 40e-12, 100e-12)
    assert lines[-1] == "correction_sign = -1"


@pytest.mark.parametrize("run, td", [
    (transistor(float("nan"), settling_offsets()), 100e-12),
    (transistor(0.7e-3, settling_offsets()[:10]), 100e-12),
    (transistor(0.7e-3, settling_offsets()), float("nan")),
])
def test_correction_refuses_missing_or_garbled_input(run, td):
    with pytest.raises((MeasureError, BenchError)):
        loop_bench.correction(run, 425e6, 50e-6, 40e-12, td)


def block_fit():
    pumps = {6: {"main_up": 48e-6, "main_dn": 50e-6, "aux_up": 44e-6, "aux_dn": 46e-6}}
    passives = {"c1_f": 40e-12, "c2_f": 0.76e-12, "rz_ohm": 10e3}
    detector = ([-60e-12, 0.0, 60e-12], [-8e-15, 0.0, 8e-15], 630e-12, 93e-12)
    return Corner("tt", 1.2, 3.3, None, None, None), law(), pumps, passives, detector


def test_model_parameters_carry_the_locked_band_everywhere():
    parameters = loop_bench.model_parameters(*block_fit(), 244e-12)
    assert parameters.icp_main_a == pytest.approx([49e-6] * 16)
    assert parameters.icp_aux_a == pytest.approx([45e-6] * 16)
    assert parameters.charge_band == 6
    assert parameters.detector_td_s == pytest.approx(93e-12)


def test_model_parameters_take_the_transistor_runs_counter_delay():
    import behaviour

    parameters = loop_bench.model_parameters(*block_fit(), 244e-12)
    assert parameters.counter_delay_s == pytest.approx(244e-12)
    assert behaviour.counter_delay(parameters) == pytest.approx(244e-12)
    assert loop_bench.model_parameters(*block_fit(), np.float64(134e-12)).counter_delay_s == pytest.approx(134e-12)


@pytest.mark.parametrize("delay", [None, 0.0, -180e-12, float("nan"), "180e-12"])
def test_model_parameters_refuse_a_missing_counter_delay(delay):
    with pytest.raises(BenchError):
        loop_bench.model_parameters(*block_fit(), delay)


# ----------------------------------------------------------------------------
# Settling figures
# ----------------------------------------------------------------------------

def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def settling_edges(offsets):
    reference = 60e-9 + np.arange(len(offsets)) * 10e-9
    return reference, reference + np.asarray(offsets)


def test_settling_figures_of_a_settled_loop():
    # a static 3 ps offset with the halves 1 ps either side of it
    read = figures(loop_bench.settling_figures(*settling_edges(3e-12 + 1e-12 * (-1.0) ** np.arange(100))))
    assert read["lock_error_ps"] == pytest.approx(4.0)
    assert read["settle_ps"] <= 0.06 and read["settling_count_error"] == 0


def test_settling_figures_of_a_creeping_loop():
    # 0.15 ps a cycle moves the line by 1.5 ps in ten cycles
    read = figures(loop_bench.settling_figures(*settling_edges(-20e-12 + 0.15e-12 * np.arange(100))))
    assert read["settle_line_ps"] == pytest.approx(1.5) and read["settle_ringing_ps"] == pytest.approx(0.0)
    assert read["settle_ps"] == pytest.approx(1.5)


@pytest.mark.parametrize("period", [8, 12.5, 20, 25])
def test_settling_figures_of_a_ringing_loop(period):
    read = figures(loop_bench.settling_figures(*settling_edges(40e-12 * np.cos(2 * np.pi * np.arange(100) / period))))
    assert read["settle_line_ps"] < 2 and 30 < read["lock_error_ps"] <= 40
    assert read["settle_ps"] > 36 and read["settle_ps"] == read["settle_ringing_ps"]


def test_settling_figures_count_a_slipped_cycle():
    reference, feedback = settling_edges(np.full(100, 2e-12))
    read = figures(loop_bench.settling_figures(reference, np.sort(np.append(feedback, reference[80] + 5e-9))))
    assert read["settle_ps"] == 0.0 and read["settling_count_error"] == 1
    read = figures(loop_bench.settling_figures(reference, np.delete(feedback, 80)))
    assert read["settle_ps"] > 2 and read["settling_count_error"] == 1


def test_settling_figures_pair_the_halves_from_the_release():
    # the halves 1 ps either side of 3 ps, and one locked cycle 4 ps late
    offsets = 3e-12 + 1e-12 * (-1.0) ** np.arange(100)
    offsets[74:76] += 4e-12
    assert figures(loop_bench.settling_figures(*settling_edges(offsets)))["settle_ps"] == pytest.approx(3.84, abs=0.02)
    with pytest.raises(MeasureError):
        loop_bench.settling_figures(*settling_edges(offsets[:99]))


def test_settling_figures_refuse_a_short_run():
    with pytest.raises(MeasureError):
        loop_bench.settling_figures(*settling_edges(np.zeros(40)))


# ----------------------------------------------------------------------------
# Agreement of two step responses
# ----------------------------------------------------------------------------

def test_agreement_is_the_largest_difference_over_the_step():
    transistor = [200e-12 * 0.8 ** cycle for cycle in range(40)]
    model = list(transistor)
    model[5] += 30e-12
    model[9] -= 12e-12
    assert loop_bench.step_agreement(transistor, model, 200e-12) == pytest.approx(0.15)
    assert loop_bench.step_agreement(model, transistor, 200e-12) == pytest.approx(0.15)


def test_agreement_is_read_over_the_shorter_response():
    transistor = [10e-12] * 30
    model = [10e-12] * 25 + [90e-12] * 5
    assert loop_bench.step_agreement(transistor, model[:25], 200e-12) == pytest.approx(0.0)
    assert loop_bench.step_agreement(transistor, model, 200e-12) == pytest.approx(0.4)


@pytest.mark.parametrize("transistor, model, step", [
    ([1e-12] * 10, [1e-12] * 30, 200e-12),
    ([1e-12] * 30, [math.nan] * 30, 200e-12),
    ([1e-12] * 30, [1e-12] * 30, 0.0),
])
def test_agreement_refuses_short_garbled_or_stepless_responses(transistor, model, step):
    with pytest.raises(BenchError):
        loop_bench.step_agreement(transistor, model, step)


def test_agreement_over_a_given_count_of_cycles():
    transistor = [200e-12 * 0.8 ** cycle for cycle in range(10)]
    model = [200e-12 * 0.8 ** cycle for cycle in range(200)]
    model[4] += 40e-12
    model[12] += 100e-12
    assert loop_bench.step_agreement(transistor, model, 200e-12, count=10) == pytest.approx(0.2)
    assert loop_bench.step_agreement(model, transistor, 200e-12, count=10) == pytest.approx(0.2)
    assert loop_bench.step_agreement(model, model[:13], 200e-12, count=13) == pytest.approx(0.0)


@pytest.mark.parametrize("transistor, model, count", [
    ([1e-12] * 10, [1e-12] * 30, 11),
    ([1e-12] * 10, [1e-12] * 30, 0),
    ([1e-12] * 9 + [math.nan], [1e-12] * 30, 10),
])
def test_agreement_over_a_count_refuses_short_or_garbled_responses(transistor, model, count):
    with pytest.raises(BenchError):
        loop_bench.step_agreement(transistor, model, 200e-12, count=count)

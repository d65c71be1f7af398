# ============================================================================
# test_ring_noise.py   Known answers for the ring's kicks and noise
# ============================================================================

import re

import numpy as np
import pytest

import phase_noise as pn
import ring_noise as rn
from measure import MeasureError

PERIOD = 357e-12
STEP = PERIOD / 200


# ----------------------------------------------------------------------------
# Phase shifts from zero crossings
# ----------------------------------------------------------------------------

def kicked_sine(kicks, steps, settle=40e-12, lead=0.0, drift=0.0, stop_cycles=None):
    """A sine of PERIOD whose phase steps by each given amount at each kick, settling exponentially.

    Each step starts lead before its kick, as a kick's pulse does before its
    centre. drift is the share by which the period grows over the record.
    """
    stop = (stop_cycles or kicks[-1] / PERIOD + 10) * PERIOD
    time = np.arange(0, stop, STEP)
    period = PERIOD * (1 + drift * time / stop)
    phase = 2 * np.pi * np.r_[0, np.cumsum(STEP / period[:-1])]
    for kick, step in zip(kicks, steps):
        after = time > kick - lead
        phase[after] += step * (1 - np.exp(-(time[after] - kick + lead) / settle))
    return time, np.sin(phase - 0.4)


def rising(time, value):
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    return time[index] - value[index] * STEP / (value[index + 1] - value[index])


def schedule(count=12):
    times, _, _ = rn.kick_schedule(PERIOD, count)
    return times


def test_known_shifts_and_phases_come_back():
    kicks = schedule()
    steps = 0.02 * np.sin(np.arange(kicks.size))
    time, value = kicked_sine(kicks, steps)
    phases, shifts, before, after = rn.kick_shifts(time, value, kicks)
    assert shifts == pytest.approx(steps, abs=2e-5)
    assert before == pytest.approx(PERIOD, rel=1e-6)
    assert after == pytest.approx(PERIOD, rel=1e-6)
    crossing = (0.4 / (2 * np.pi)) * PERIOD
    expected = np.mod(2 * np.pi * (kicks - crossing) / PERIOD + np.r_[0, np.cumsum(steps[:-1])], 2 * np.pi)
    assert phases == pytest.approx(expected, abs=2e-3)


def test_an_advance_is_positive_and_a_delay_negative():
    kicks = schedule(4)
    time, value = kicked_sine(kicks, [0.05, -0.05, 0.1, -0.02])
    _, shifts, _, _ = rn.kick_shifts(time, value, kicks)
    assert np.sign(shifts).tolist() == [1, -1, 1, -1]
    assert shifts[2] == pytest.approx(0.1, rel=1e-3)


def test_a_drifting_period_is_not_read_as_kicks():
    kicks = schedule()
    time, value = kicked_sine(kicks, np.zeros(kicks.size), drift=1e-4)
    _, shifts, before, after = rn.kick_shifts(time, value, kicks)
    assert np.max(np.abs(shifts)) < 2e-5
    assert after > before


def test_a_kick_on_a_crossing_does_not_move_the_reference():
    # Each kick lands 1 ps after the crossing that would otherwise close the
    # previous kick's window, and its pulse has begun 3 ps before its centre.
    steps = np.array([0.03, 0.02, -0.01, 0.04, 0.01])
    kicks = []
    for k in range(steps.size):
        time, value = kicked_sine(np.r_[kicks, 1.0], np.r_[steps[:k], 0.0], settle=5e-12, lead=3e-12, stop_cycles=60)
        kicks.append(rising(time, value)[12 + 4 * k] + 1e-12)
    time, value = kicked_sine(np.array(kicks), steps, settle=5e-12, lead=3e-12, stop_cycles=60)
    _, shifts, _, _ = rn.kick_shifts(time, value, kicks)
    assert shifts == pytest.approx(steps, abs=3e-4)


@pytest.mark.parametrize("garble", ["nan", "backwards", "outside", "crowded", "early", "flat"])
def test_garbled_waveforms_fail(garble):
    kicks = schedule(6)
    time, value = kicked_sine(kicks, np.full(6, 0.01))
    if garble == "nan":
        value[len(value) // 2] = np.nan
    elif garble == "backwards":
        time[100], time[101] = time[101], time[100]
    elif garble == "outside":
        kicks = np.r_[kicks, time[-1] + PERIOD]
    elif garble == "crowded":
        kicks = np.r_[kicks[0], kicks[0] + 0.5 * PERIOD]
    elif garble == "early":
        kicks = kicks - kicks[0] + 1.5 * PERIOD
    elif garble == "flat":
        value = np.full_like(value, 0.1)
    with pytest.raises(MeasureError):
        rn.kick_shifts(time, value, kicks)


def test_kicks_into_outn_count_half_a_cycle_later():
    pooled = rn.pooled_phase([0.5, 0.5, 4.0], [0, 1, 1])
    assert pooled == pytest.approx([0.5, 0.5 + np.pi, 4.0 + np.pi - 2 * np.pi])


def test_the_schedule_covers_the_cycle_and_each_pulse_holds_its_charge():
    times, nodes, charges = rn.kick_schedule(PERIOD)
    phases = rn.pooled_phase(2 * np.pi * np.mod(times / PERIOD, 1), nodes)
    assert rn.largest_gap(phases[charges == rn.KICK_CHARGE]) < 2 * np.pi / 12
    assert np.sum(charges == rn.CHECK_FACTOR * rn.KICK_CHARGE) == rn.CHECK_KICKS
    for line, node in zip(rn.kick_sources(times, nodes, charges), rn.KICKED):
        assert line.split()[2] == node
        values = [float(word) for word in re.search(r"pwl\((.*)\)", line)[1].split()]
        t, i = np.array(values[0::2]), np.array(values[1::2])
        assert np.trapezoid(i, t) == pytest.approx(np.sum(charges[nodes == rn.KICKED.index(node)]), rel=1e-9)


def test_states_are_sampled_at_even_phases_of_the_last_clean_cycle():
    time, value = kicked_sine([0.0], [0.0], stop_cycles=12)
    ramp = time.copy()
    states = rn.cycle_states(time, value, [ramp], before=10.2 * PERIOD, points=8)[0]
    start = (9 + 0.4 / (2 * np.pi)) * PERIOD
    assert states == pytest.approx(start + PERIOD * np.arange(8) / 8, abs=STEP)


# ----------------------------------------------------------------------------
# Node currents and their phase noise
# ----------------------------------------------------------------------------

def test_cross_spectra_recover_a_known_correlation():
    # OUTP carries a + b, OUTN carries c - b, all three independent.
    a, b, c = 2.0, 3.0, 1.0
    matrix = rn.cross_spectra(np.sqrt(a + b), np.sqrt(c + b), np.sqrt(a + c + 4 * b))
    assert matrix == pytest.approx(np.array([[a + b, -b], [-b, c + b]]))


def isf_pair(points=32):
    x = 2 * np.pi * np.arange(points) / points
    isf = 3e13 * np.sin(x) + 4e12
    return np.stack([isf, 3e13 * np.sin(x + np.pi) + 4e12], -1)


def test_a_differential_source_is_weighted_by_the_difference_of_the_isfs():
    isf = isf_pair()
    white = 1e-23
    single = np.zeros((32, 2, 2))
    single[:, 0, 0] = white
    differential = np.tile(white * np.array([[1.0, -1.0], [-1.0, 1.0]]), (32, 1, 1))
    common = np.tile(white * np.ones((2, 2)), (32, 1, 1))
    offsets = pn.OFFSETS_HZ
    base = rn.white_phase_noise(offsets, isf, single)
    assert base == pytest.approx(pn.node_phase_noise(offsets, isf[:, 0], np.full(32, white)), rel=1e-9)
    assert rn.white_phase_noise(offsets, isf, differential) == pytest.approx(
        pn.node_phase_noise(offsets, isf[:, 0] - isf[:, 1], np.full(32, white)), rel=1e-9)
    assert rn.white_phase_noise(offsets, isf, common) == pytest.approx(
        pn.node_phase_noise(offsets, isf[:, 0] + isf[:, 1], np.full(32, white)), rel=1e-9)


def test_flicker_keeps_its_sense_over_the_cycle():
    # A tail current split between the outputs in a share that follows the
    # cycle reaches both with the same sign, whatever sign eigh returns.
    isf = isf_pair()
    x = 2 * np.pi * np.arange(32) / 32
    share = 0.5 + 0.45 * np.sin(x)
    direction = np.stack([share, 1 - share], -1)
    frequencies = np.geomspace(1e4, 3e7, 8)
    strength = 1e-20 / frequencies
    currents = np.einsum("pi,pj,f->pfij", direction, direction, strength)
    result = rn.flicker_phase_noise(pn.OFFSETS_HZ, isf, frequencies, currents)
    weight = np.mean(np.sum(isf * direction, axis=1))
    expected = weight ** 2 * 1e-20 / pn.OFFSETS_HZ / (2 * np.pi * pn.OFFSETS_HZ) ** 2
    inside = pn.OFFSETS_HZ <= 3e7
    assert result[inside] == pytest.approx(expected[inside], rel=1e-6)


def test_bias_lines_add_by_their_correlation():
    # A device that raises VBT by x lowers VPL by x.
    x = np.array([1e-8, 2e-8])
    same = rn.bias_frequency_noise(100e6, -5e9, x, x, 2 * x)
    assert same == pytest.approx((100e6 + 5e9) ** 2 * x ** 2)
    alone = rn.bias_frequency_noise(100e6, -5e9, x, np.zeros(2), x)
    assert alone == pytest.approx(100e6 ** 2 * x ** 2)


def test_bias_devices_go_to_their_sources():
    assert rn.bias_source("xbias.xq90") == "tail_reference"
    assert rn.bias_source("xbias.xm83") == "vtoi_inputs"
    assert rn.bias_source("xbias.xm64") == "band_bank"
    assert rn.bias_source("xbias.xr36") == "band_bank"
    assert rn.bias_source("xbias.xr37") == "band_bank"
    assert rn.bias_source("xbias.xr40") == "replica"
    assert rn.bias_source("xbias.xr23") == rn.OTHER_BIAS


# ----------------------------------------------------------------------------
# Noise tables
# ----------------------------------------------------------------------------

# One npn13G2 of the kit: the transistor and its two resistors, each with a part
NPN = {"onoise_q.xdut.xq1.qnpn13g2": 3e-9, "onoise_q.xdut.xq1.qnpn13g2_ic": 3e-9,
       "onoise_r.xdut.xq1.rsub": 4e-9, "onoise_r.xdut.xq1.rsub_thermal": 4e-9,
       "onoise_r.xdut.xq1.rt": 12e-9, "onoise_r.xdut.xq1.rt_thermal": 12e-9}
OTHERS = {"onoise_n.xdut.xm1.nsg13_hv_pmos": 2e-9, "onoise_n.xdut.xm1.nsg13_hv_pmos_flicker": 1e-9,
          "onoise_q.xbias.xq90.qnpn13g2v": 5e-9, "onoise_q.xbias.xq90.qnpn13g2v_ic": 5e-9}


def noise_table(tmp_path, columns, spectrum=True, scale=1.0):
    totals = [value for name, value in columns.items() if not name.endswith(("_ic", "_thermal", "_flicker"))]
    names = ["frequency", *columns] + (["onoise_spectrum"] if spectrum else [])
    row = [*columns.values()] + ([scale * np.sqrt(np.sum(np.square(totals)))] if spectrum else [])
    path = tmp_path / "stage_noise.txt"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in [f, *row])
                                                        for f in (1e4, 1e8)) + "\n")
    return path


def test_a_kit_npn_keeps_its_transistor_and_both_resistors(tmp_path):
    frequencies, densities = rn.device_noise(noise_table(tmp_path, NPN | OTHERS), rn.in_stage)
    assert frequencies.tolist() == [1e4, 1e8]
    assert set(densities) == {"xdut.xq1", "xdut.xm1"}
    assert densities["xdut.xq1"] == pytest.approx([13e-9] * 2, rel=1e-9)
    assert densities["xdut.xm1"] == pytest.approx([2e-9] * 2, rel=1e-9)


def test_bias_devices_are_kept_apart_from_the_stage(tmp_path):
    _, densities = rn.device_noise(noise_table(tmp_path, NPN | OTHERS), rn.in_bias)
    assert set(densities) == {"xbias.xq90"}
    assert densities["xbias.xq90"] == pytest.approx([5e-9] * 2, rel=1e-9)


@pytest.mark.parametrize("scale", [0.5, 2.0, 1.01])
def test_devices_that_do_not_add_up_to_the_output_fail(tmp_path, scale):
    with pytest.raises(MeasureError):
        rn.device_noise(noise_table(tmp_path, NPN | OTHERS, scale=scale), rn.in_stage)


def test_a_device_left_out_of_the_table_fails(tmp_path):
    path = noise_table(tmp_path, NPN | OTHERS)
    lines = path.read_text().split("\n")
    keep = [k for k, name in enumerate(lines[0].split()) if not name.startswith("onoise_r.xdut.xq1.rt")]
    path.write_text("\n".join(" ".join(line.split()[k] for k in keep) for line in lines if line) + "\n")
    with pytest.raises(MeasureError):
        rn.device_noise(path, rn.in_stage)


def test_a_table_without_its_total_fails(tmp_path):
    with pytest.raises(MeasureError):
        rn.device_noise(noise_table(tmp_path, NPN | OTHERS, spectrum=False), rn.in_stage)


def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        rn.device_noise(tmp_path / "none.txt", rn.in_stage)
    path = noise_table(tmp_path, NPN | OTHERS)
    path.write_text(path.read_text().replace("3.0000000000e-09", "nan", 1))
    with pytest.raises(MeasureError):
        rn.device_noise(path, rn.in_stage)

# ============================================================================
# test_loop_noise.py   Noise tables, edges and paths of the loop's sources
# ============================================================================

import numpy as np
import pytest

import loop_noise as ln
import phase_noise as pn
from measure import MeasureError
from runner import BenchError


def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")
    return path


# ----------------------------------------------------------------------------
# Noise tables
# ----------------------------------------------------------------------------

NAMES = ["frequency", "inoise_spectrum", "onoise_n.xa.xm1.nsg13_lv_nmos", "onoise_n.xa.xm1.nsg13_lv_nmos_idid",
         "onoise_n.xa.xr1.nr1", "onoise_n.xa.xr1.nr1_body", "thermal", "noise", "onoise_rtop", "onoise_spectrum"]


def simple_table(tmp_path, transistor=3e-9, resistor=4e-9, top=12e-9):
    total = np.sqrt(transistor ** 2 + resistor ** 2 + top ** 2)
    rows = [[f, 1.0, transistor, transistor, resistor, resistor, top, total] for f in (1e3, 1e6, 1e9)]
    return write_table(tmp_path / "noise.txt", NAMES, rows)


def test_noise_table_joins_names_that_hold_spaces(tmp_path):
    frequency, columns = ln.read_noise_table(simple_table(tmp_path))
    assert list(frequency) == [1e3, 1e6, 1e9]
    assert "onoise_n.xa.xr1.nr1_body thermal noise" in columns
    assert columns["onoise_n.xa.xr1.nr1"] == pytest.approx([4e-9] * 3)


def test_device_totals_by_instance_path(tmp_path):
    _, columns = ln.read_noise_table(simple_table(tmp_path))
    densities = ln.device_densities(columns)
    assert set(densities) == {"xa.xm1", "xa.xr1", "rtop"}
    assert densities["xa.xm1"] == pytest.approx([3e-9] * 3, rel=1e-9)
    assert densities["rtop"] == pytest.approx([12e-9] * 3, rel=1e-9)


def test_devices_that_do_not_add_up_fail(tmp_path):
    _, columns = ln.read_noise_table(simple_table(tmp_path))
    columns["onoise_spectrum"] = 2 * columns["onoise_spectrum"]
    with pytest.raises(MeasureError):
        ln.device_densities(columns)


@pytest.mark.parametrize("garble", ["missing", "word", "short", "negative", "falling", "header"])
def test_garbled_noise_table_fails(tmp_path, garble):
    path = simple_table(tmp_path)
    lines = path.read_text().split("\n")
    if garble == "missing":
        path = tmp_path / "none.txt"
    elif garble == "word":
        lines[2] = lines[2].replace("4.0000000000e-09", "nan?", 1)
    elif garble == "short":
        lines[2] = " ".join(lines[2].split()[:-1])
    elif garble == "negative":
        lines[2] = lines[2].replace("4.0000000000e-09", "-4.0000000000e-09", 1)
    elif garble == "falling":
        lines[1], lines[3] = lines[3], lines[1]
    elif garble == "header":
        lines[0] = lines[0].replace("frequency", "time", 1)
    if garble != "missing":
        path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        ln.read_noise_table(path)


# ----------------------------------------------------------------------------
# Integrals and offsets
# ----------------------------------------------------------------------------

def test_flat_density_integrates_over_its_band():
    frequency = np.geomspace(1e4, 1e12, 41)
    assert ln.band_power(frequency, np.full(41, 2e-9)) == pytest.approx(4e-18 * (1e12 - 1e4), rel=1e-9)


def test_first_order_roll_off_gives_kt_over_c():
    # 4kTR through R || C integrates to kT/C.
    kt, resistance, capacitance = 4.14e-21, 2e3, 10e-15
    frequency = np.geomspace(1e3, 1e15, 1201)
    density = np.sqrt(4 * kt * resistance / (1 + (2 * np.pi * frequency * resistance * capacitance) ** 2))
    assert ln.band_power(frequency, density) == pytest.approx(kt / capacitance, rel=1e-3)


def test_power_laws_integrate_exactly_on_a_coarse_grid():
    frequency = np.geomspace(1e4, 1e8, 5)
    assert ln.band_power(frequency, np.sqrt(1e-10 / frequency ** 2)) == pytest.approx(1e-10 * (1e-4 - 1e-8), rel=1e-9)
    assert ln.band_power(frequency, np.sqrt(1e-10 / frequency)) == pytest.approx(1e-10 * np.log(1e4), rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    (np.array([1e6, 1e3]), np.ones(2)),
    (np.array([1e3, 1e6]), np.array([1.0, np.nan])),
    (np.array([1e3]), np.ones(1)),
    (np.array([1e3, 1e6, 1e9]), np.ones(2)),
])
def test_garbled_integral_fails(frequency, density):
    with pytest.raises(MeasureError):
        ln.band_power(frequency, density)


def test_offsets_follow_a_power_law_between_points():
    frequency = np.geomspace(1e3, 1e8, 11)
    density = np.sqrt(1e-16 / frequency)
    assert ln.on_offsets(frequency, density) == pytest.approx(1e-16 / pn.OFFSETS_HZ, rel=1e-9)
    with pytest.raises(MeasureError):
        ln.on_offsets(np.geomspace(2e4, 1e8, 11), density)


# ----------------------------------------------------------------------------
# Pump sources
# ----------------------------------------------------------------------------

def pump_tables(on=10e-12, idle=1e-12):
    frequency = np.geomspace(1e3, 1e8, 6)
    devices = {"xpump.xmain.xmtu": on, "xpump.xaux.xmtu": on, "xpump.xfilt.xr1": idle, "xbias.xr120": idle}
    tables = {}
    for probe in ("main", "aux"):
        for state, scale in (("idle", 0.1), ("on", 1.0)):
            tables[probe, state] = frequency, {device: np.full(6, value * scale) for device, value in devices.items()}
    return tables


def test_switched_noise_is_weighted_by_the_duty():
    sources = ln.pump_sources(pump_tables(), 0.02)
    on, idle = 10e-12, 1e-12
    assert sources["main_pump"] == pytest.approx(2 * on ** 2 * (0.02 + 0.98 * 0.01), rel=1e-9)
    assert sources["vz_filter"] == pytest.approx(idle ** 2 * (0.02 + 0.98 * 0.01), rel=1e-9)
    assert sources["vmid_buffer"] == pytest.approx(idle ** 2 * (0.02 + 0.98 * 0.01), rel=1e-9)
    assert sources["ctrl_filter"].shape == pn.OFFSETS_HZ.shape


def test_pump_sources_refuse_a_bad_duty_or_unequal_tables():
    with pytest.raises(MeasureError):
        ln.pump_sources(pump_tables(), 0.0)
    tables = pump_tables()
    frequency, devices = tables["aux", "on"]
    tables["aux", "on"] = frequency, {device: value for device, value in devices.items() if device != "xbias.xr120"}
    with pytest.raises(MeasureError):
        ln.pump_sources(tables, 0.02)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

NETLIST = """
.subckt inv A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.5u
+ l=0.13u
.ends inv
.subckt pair IN OUT VDD VSS
x1 IN mid VDD VSS inv
x2 mid OUT VDD VSS inv
C1 mid VSS 2f
XR OUT VDD VSS rppd w=1u l=2u
.ends pair
"""


def test_flatten_names_nets_as_the_simulator_does():
    devices = ln.flatten(ln.subcircuits(NETLIST), "pair", "xp", ["a", "y", "vdd", "0"])
    assert ("xp.x1.xn", "sg13_lv_nmos", ["xp.mid", "a", "0", "0"]) in devices
    assert ("xp.c1", "c", ["xp.mid", "0"]) in devices
    assert ln.cell_nets(devices) == ["a", "vdd", "xp.mid", "y"]


def test_own_devices_leave_out_gates_and_capacitors():
    devices = ln.flatten(ln.subcircuits(NETLIST), "pair", "xp", ["a", "y", "vdd", "0"])
    assert ln.own_devices(devices, ("xp.mid", None)) == {"xp.x1.xp", "xp.x1.xn"}
    assert ln.own_devices(devices, ("y",)) == {"xp.x2.xp", "xp.x2.xn", "xp.xr"}


def test_flatten_needs_the_cell_and_its_ports():
    library = ln.subcircuits(NETLIST)
    with pytest.raises(BenchError):
        ln.flatten(library, "nocell", "x", [])
    with pytest.raises(BenchError):
        ln.flatten(library, "pair", "xp", ["a", "y"])


def test_operating_point_keeps_node_voltages(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vcc xdiv.clock vcc#branch i(vsp) xq1.n1 @m1[id]\n3.3 0.6 -1e-3 2e-4 1.2 1e-5\n")
    assert ln.read_op(path) == {"vcc": 3.3, "xdiv.clock": 0.6, "xq1.n1": 1.2}
    path.write_text("vcc xdiv.clock\n3.3\n")
    with pytest.raises(MeasureError):
        ln.read_op(path)


# ----------------------------------------------------------------------------
# Edges and paths
# ----------------------------------------------------------------------------

def test_sine_crossings_carry_their_slope_and_sign():
    time = np.arange(0, 2e-9, 1e-13)
    value = 0.6 + 0.5 * np.sin(2 * np.pi * 1e9 * time + 0.3)
    times, slopes = ln.edge_slopes(time, value, 0.6)
    assert times[:2] == pytest.approx([(np.pi - 0.3) / (2 * np.pi * 1e9), (2 * np.pi - 0.3) / (2 * np.pi * 1e9)], abs=1e-15)
    assert slopes[:2] == pytest.approx([-0.5 * 2 * np.pi * 1e9, 0.5 * 2 * np.pi * 1e9], rel=1e-4)
    assert ln.settled_slope(time, value, 0.6, 0.0) == pytest.approx(np.pi * 1e9, rel=1e-4)
    with pytest.raises(MeasureError):
        ln.settled_slope(time, value, 0.6, 1.9e-9)


def edge(at, slope=1e10):
    return np.array([at]), np.array([slope])


def chain_of_inverters():
    # a -> b -> c, and a two-high stack into d whose inner node s never times anything
    devices = [("xb.p", "sg13_lv_pmos", ["b", "a", "vdd", "vdd"]), ("xb.n", "sg13_lv_nmos", ["b", "a", "0", "0"]),
               ("xc.p", "sg13_lv_pmos", ["c", "b", "vdd", "vdd"]), ("xc.n", "sg13_lv_nmos", ["c", "b", "0", "0"]),
               ("xd.p", "sg13_lv_pmos", ["d", "c", "vdd", "vdd"]), ("xd.n1", "sg13_lv_nmos", ["d", "c", "s", "0"]),
               ("xd.n2", "sg13_lv_nmos", ["s", "a", "0", "0"])]
    return ln.channel_groups(devices, {"vdd", "0"})


def test_trace_follows_the_latest_cause_back_to_the_input():
    crossings = {"a": edge(1e-9), "b": edge(1.05e-9), "c": edge(1.1e-9), "d": edge(1.2e-9), "s": edge(1.19e-9)}
    path = ln.trace(crossings, chain_of_inverters(), "d", 1.2e-9, {"a"})
    assert [net for net, _ in path] == ["d", "c", "b", "a"]
    assert path[1][1] == pytest.approx(1.1e-9)


def test_trace_stops_where_no_cause_crossed():
    crossings = {"c": edge(1.1e-9), "d": edge(1.2e-9)}
    assert [net for net, _ in ln.trace(crossings, chain_of_inverters(), "d", 1.2e-9, {"a"})] == ["d", "c"]


def test_shared_crossings_add_before_they_are_squared():
    crossings = {"m": edge(1e-9, 2e10), "u": edge(1.1e-9, 4e10), "v": edge(1.2e-9, -4e10)}
    same, slopes = ln.crossing_weights(crossings, [(0.5, [("u", 1.1e-9), ("m", 1e-9)]), (0.5, [("v", 1.2e-9), ("m", 1e-9)])])
    assert same["m"] == pytest.approx(1 / 2e10, rel=1e-12)
    assert same["u"] == pytest.approx(0.5 / 4e10, rel=1e-12)
    assert slopes == pytest.approx({"m": 2e10, "u": 4e10, "v": 4e10})
    opposed, _ = ln.crossing_weights(crossings, [(0.5, [("u", 1.1e-9), ("m", 1e-9)]), (-0.5, [("v", 1.2e-9), ("m", 1e-9)])])
    assert "m" not in opposed


def test_edge_window_sets_the_noise_bandwidth():
    # 1.2 V at 24 V/ns lasts 50 ps, a window of 10 GHz noise bandwidth.
    bandwidth = ln.edge_bandwidth(-24e9, 1.2)
    assert bandwidth == pytest.approx(10e9, rel=1e-12)
    frequency = np.geomspace(1e4, 1e15, 1101)
    assert ln.band_power(frequency, ln.windowed(frequency, np.full(1101, 1e-9), bandwidth)) == pytest.approx(
        1e-18 * 10e9, rel=2e-3)
    with pytest.raises(MeasureError):
        ln.edge_bandwidth(0.0, 1.2)


def test_comparison_paths_weigh_each_output_edge():
    crossings = {"ref": (np.array([10e-9, 20e-9]), np.array([2e10, 2e10])), "fb": edge(10e-9)}
    for pin in ("up", "upb", "dn", "dnb"):
        crossings[pin] = (np.array([10.8e-9, 10.95e-9, 20.8e-9, 20.95e-9]), np.array([1e10, -1e10, 1e10, -1e10]))
    groups = {pin: (set(), {"ref"}) for pin in ("up", "upb", "dn", "dnb")}
    paths = ln.comparison_paths(crossings, groups, 9e-9)
    assert len(paths) == 16
    signs = [np.sign(coefficient) for coefficient, _ in paths[:8]]
    assert signs == [-1, 1, 1, -1, 1, -1, -1, 1]
    assert all(abs(coefficient) == pytest.approx(0.5 / np.sqrt(2)) for coefficient, _ in paths)
    assert all(net != "ref" for _, path in paths for net, _ in path)
    crossings["dn"] = (np.array([10.8e-9, 20.8e-9, 20.95e-9]), np.array([1e10, 1e10, -1e10]))
    with pytest.raises(MeasureError):
        ln.comparison_paths(crossings, groups, 9e-9)


def test_probe_sums_weighted_nodes_into_one_output():
    lines = ln.probe_lines({"xpfd.a": 1e-11, "up": 2e-11}, {"xpfd.a": 10e9, "up": 5e9})
    assert lines[0] == "eweight0 weighted0 0 up 0 20.0"
    assert lines[3] == "eprobe0 probe0 0 windowed0 0 1"
    assert lines[7] == "eprobe1 probe_sum probe0 windowed1 0 1"
    # The pole of 1 kOhm and C sits at 2 / pi of the noise bandwidth.
    capacitance = float(lines[2].split()[-1])
    assert 1 / (2 * np.pi * 1e3 * capacitance) == pytest.approx(2 * 5e9 / np.pi, rel=1e-12)
    with pytest.raises(MeasureError):
        ln.probe_lines({}, {})


# ----------------------------------------------------------------------------
# Detector pulse
# ----------------------------------------------------------------------------

def test_lock_pulse_is_read_in_seconds():
    assert ln.read_lock_pulse("x\nDETECTOR delay_ps=811.6 up_width_ps=138.4\n") == pytest.approx((811.6e-12, 138.4e-12))


@pytest.mark.parametrize("log", ["", "DETECTOR delay_ps=811.6 up_width_ps=nan?\n", "DETECTOR delay_ps=-5 up_width_ps=138\n",
                                 "DETECTOR delay_ps=811.6 up_width_ps=5\n"])
def test_garbled_lock_pulse_fails(log):
    with pytest.raises(MeasureError):
        ln.read_lock_pulse(log)


def test_waves_go_before_the_end_of_the_control_block():
    text = ln.with_waves(".control\nrun\n.endc\n", "w.txt", ["v(a)", "v(b)"])
    assert text.endswith("wrdata w.txt v(a) v(b)\n.endc\n")
    with pytest.raises(BenchError):
        ln.with_waves(".control\nrun\n", "w.txt", ["v(a)"])


@pytest.mark.parametrize("phases", [(-10, 0), (-10, 0, 10), (-10, -10, 0)])
def test_sweep_needs_distinct_phases_ending_at_lock(phases):
    with pytest.raises(BenchError):
        ln.detector_sweep(None, [], phases)

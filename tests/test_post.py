# ============================================================================
# test_post.py   Bench post scripts on known and broken logs
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import measure
from test_measure import band_text

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "post.py"


def post(folder, bench, text=None):
    if text is not None:
        (folder / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), bench], env=environment, capture_output=True, text=True)


def test_vco_figures_from_a_known_log(tmp_path):
    done = post(tmp_path, "vco", band_text())
    assert done.returncode == 0
    assert "f_low_ghz = 2.0000" in done.stdout
    assert "f_high_ghz = 3.8000" in done.stdout


@pytest.mark.parametrize("bench, text", [
    ("vco", None),
    ("vco", "VCO band=0 vctrl=0.8 f_ghz=2.0\n"),
])
def test_post_fails_on_a_missing_or_garbled_log(tmp_path, bench, text):
    done = post(tmp_path, bench, text)
    assert done.returncode != 0
    assert "post.py:" in done.stderr


# ----------------------------------------------------------------------------
# Replica and power-up benches
# ----------------------------------------------------------------------------

def replica_folder(folder, constants):
    """Ring records with a 0.2 V VZ step at 5 ns and the given time constant per band."""
    lines = []
    for band, tau in constants.items():
        time = np.arange(0, 23e-9, 2e-12)
        phase = measure.lag_phase(time, 5.025e-9, 2.8e9, 2.9e9, tau)
        vz = 1.65 + 0.2 * np.clip((time - 5e-9) / 50e-12, 0, 1)
        rows = "\n".join(f"{t:.6e} {v:.6e} {z:.6e}" for t, v, z in zip(time, np.sin(2 * np.pi * phase), vz))
        (folder / f"replica_band{band}.txt").write_text("time vd v(vz)\n" + rows + "\n")
        lines.append(f"REPLICA band={band} file=replica_band{band}.txt")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("constants, worst", [
    ({0: 1.0e-9, 7: 1.2e-9, 15: 2.0e-9}, 2.0),
    ({0: 2.0e-9, 7: 1.2e-9, 15: 1.0e-9}, 2.0),
])
def test_replica_figures_take_the_slowest_band(tmp_path, constants, worst):
    done = post(tmp_path, "replica", replica_folder(tmp_path, constants))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(figures["tau_max_ns"]) == pytest.approx(worst, rel=0.03)
    assert float(figures["tau_band7_ns"]) == pytest.approx(1.2, rel=0.03)


def test_replica_fails_on_a_garbled_record(tmp_path):
    text = replica_folder(tmp_path, {0: 1e-9, 7: 1e-9, 15: 1e-9})
    (tmp_path / "replica_band7.txt").write_text("time vd v(vz)\n0 1 x\n1e-9 2 3\n")
    done = post(tmp_path, "replica", text)
    assert done.returncode != 0
    assert "post.py:" in done.stderr


def nref_line(ramp, main, aux):
    return f"NREF ramp={ramp} order=1 main={main} aux={aux}\n"


def powerup_text(shares, celsius=27, nref=((0.03, 0.03), (0.03, 0.03))):
    volts = [share * measure.BOLTZMANN_OVER_CHARGE * (celsius + 273.15) * np.log(8) for share in shares]
    cases = [(ramp, order) for ramp in ("1e-6", "1e-4") for order in range(3)]
    text = "".join(f"POWERUP ramp={ramp} order={order} pe_v={value} pe_early_v={value} vcc_v=3.3 vdd_v=1.2\n"
                   for (ramp, order), value in zip(cases, volts))
    return text + "".join(nref_line(ramp, *pair) for ramp, pair in zip(("1e-6", "1e-4"), nref))


def run_powerup(folder, text, temperature="27"):
    (folder / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_TEMP", None)
    if temperature is not None:
        environment["SIGNOFF_TEMP"] = temperature
    return subprocess.run([sys.executable, str(SCRIPT), "powerup"], env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("shares", [[1.0, 0.98, 1.01, 0.5, 1.0, 0.99], [0.5, 0.98, 1.01, 1.0, 1.0, 0.99]])
def test_powerup_reports_the_lowest_case(tmp_path, shares):
    done = run_powerup(tmp_path, powerup_text(shares))
    assert done.returncode == 0, done.stderr
    assert "iref_min_pct = 50.0" in done.stdout
    assert "iref_max_pct = 101.0" in done.stdout


@pytest.mark.parametrize("nref", [((0.04, 2.5), (0.03, 0.05)), ((0.03, 0.05), (2.5, 0.04))])
def test_powerup_takes_the_highest_nref_of_either_ramp_and_pump(tmp_path, nref):
    done = run_powerup(tmp_path, powerup_text([1.0] * 6, nref=nref))
    assert done.returncode == 0, done.stderr
    assert "nref_off_max_v = 2.500" in done.stdout


@pytest.mark.parametrize("text, temperature", [
    (powerup_text([1.0] * 6).replace(" aux=0.03", " aux=", 1), "27"),
    (powerup_text([1.0] * 6).replace(" main=0.03", " main=nan", 1), "27"),
    ("".join(line + "\n" for line in powerup_text([1.0] * 6).split("\n") if line and not line.startswith("NREF")),
     "27"),
    (powerup_text([1.0] * 5), "27"),
    (re.sub(r" pe_v=\S+", " pe_v=", powerup_text([1.0] * 6), count=1), "27"),
    (powerup_text([1.0] * 6), None),
    (powerup_text([1.0] * 6, nref=((0.03, 0.03),)), "27"),
    ("".join(line + "\n" for line in powerup_text([1.0] * 6).split("\n") if line.startswith("POWERUP")), "27"),
])
def test_powerup_fails_on_a_missing_case_nref_or_temperature(tmp_path, text, temperature):
    done = run_powerup(tmp_path, text, temperature)
    assert done.returncode != 0
    assert "post.py:" in done.stderr


# ----------------------------------------------------------------------------
# Device voltages with VDD off
# ----------------------------------------------------------------------------

LISTING = """\t* vddoff
     1 : vdd vdd 0 0
   391 : n.xpll.xpump.xmain.xmrn.nsg13_lv_nmos xpll.xpump.xmain.nr1 xpll.xpump.xmain.nref 0 0 xpll.xpump.xmain.xmrn:sg13g2_lv_nmos_psp w=1e-06 l=2e-06
   518 : n.xpll.xband0.xmi2.nsg13_lv_pmos xpll.xband0.a_bar xpll.band0 vdd vdd xpll.xband0.xmi2:sg13g2_lv_pmos_psp w=1e-06
   391 : n.xpll.xband0.xmn1.nsg13_hv_nmos xpll.xband0.y_bar xpll.band0 0 0 xpll.xband0.xmn1:sg13g2_hv_nmos_psp w=4e-06
   391 : n.xlo.xn0.nsg13_lv_nmos xlo.net3 xlo.net2 0 0 xlo.xn0:sg13g2_lv_nmos_psp w=3.85e-07
"""


def node_table(nref, a_bar):
    return (f"vdd = 0.000000e+00\nxpll.xpump.xmain.nref = {nref}\nxpll.xpump.xmain.nr1 = 1.0e-02\n"
            f"xpll.band0 = 0.0\nxpll.xband0.a_bar = {a_bar}\nxpll.xband0.y_bar = 3.4\n"
            "xlo.net3 = 2.9\nxlo.net2 = 0.0\nvdd#branch = -1.0e-09\n")


def vddoff_folder(folder, tables):
    (folder / "vddoff_listing.txt").write_text(LISTING)
    lines = []
    for celsius, table in tables.items():
        (folder / f"vddoff_nodes_{celsius}").write_text(table)
        lines.append(f"VDDOFF temp={celsius} file=vddoff_nodes_{celsius}")
    return "\n".join(lines) + "\n"


def figures_of(done):
    return dict(line.split(" = ") for line in done.stdout.strip().split("\n") if " = " in line)


@pytest.mark.parametrize("cold, hot", [((0.05, 0.7), (1.3, 0.1)), ((1.3, 0.1), (0.05, 0.7))])
def test_vddoff_takes_the_largest_voltage_of_either_temperature(tmp_path, cold, hot):
    text = vddoff_folder(tmp_path, {"-40": node_table(*cold), "125": node_table(*hot)})
    done = post(tmp_path, "vddoff", text)
    assert done.returncode == 0, done.stderr
    figures = figures_of(done)
    assert float(figures["lv_vgs_max_v"]) == pytest.approx(1.3)
    assert float(figures["lv_vgd_max_v"]) == pytest.approx(1.29)
    assert float(figures["lv_vds_max_v"]) == pytest.approx(0.7)
    assert float(figures["lv_max_v"]) == pytest.approx(1.3)
    assert "xpll.xpump.xmain.xmrn (g xpll.xpump.xmain.nref, s 0)" in done.stdout
    assert "xlo" not in done.stdout


def test_vddoff_reads_magnitudes(tmp_path):
    text = vddoff_folder(tmp_path, {"-40": node_table(-1.4, 0.0), "125": node_table(0.0, 0.0)})
    done = post(tmp_path, "vddoff", text)
    assert done.returncode == 0, done.stderr
    assert float(figures_of(done)["lv_vgs_max_v"]) == pytest.approx(1.4)


@pytest.mark.parametrize("tables, listing", [
    ({"-40": node_table(0.1, 0.1)}, LISTING),
    ({"-40": node_table(0.1, 0.1), "125": node_table(0.1, 0.1).replace("= 0.0\n", "= nan\n", 1)}, LISTING),
    ({"-40": node_table(0.1, 0.1), "125": node_table(0.1, 0.1).replace("xpll.xpump.xmain.nr1 = 1.0e-02\n", "")},
     LISTING),
    ({"-40": node_table(0.1, 0.1), "125": "Index   v-sweep\n0   1.0\n"}, LISTING),
    ({"-40": node_table(0.1, 0.1), "125": node_table(0.1, 0.1)}, LISTING.replace("lv_", "hv_")),
])
def test_vddoff_fails_on_a_missing_or_garbled_input(tmp_path, tables, listing):
    text = vddoff_folder(tmp_path, tables)
    (tmp_path / "vddoff_listing.txt").write_text(listing)
    done = post(tmp_path, "vddoff", text)
    assert done.returncode != 0
    assert "post.py:" in done.stderr


def test_vddoff_fails_without_its_listing(tmp_path):
    text = vddoff_folder(tmp_path, {"-40": node_table(0.1, 0.1), "125": node_table(0.1, 0.1)})
    (tmp_path / "vddoff_listing.txt").unlink()
    done = post(tmp_path, "vddoff", text)
    assert done.returncode != 0

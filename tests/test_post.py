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


def powerup_text(shares, celsius=27):
    volts = [share * measure.BOLTZMANN_OVER_CHARGE * (celsius + 273.15) * np.log(8) for share in shares]
    cases = [(ramp, order) for ramp in ("1e-6", "1e-4") for order in range(3)]
    return "".join(f"POWERUP ramp={ramp} order={order} pe_v={value} pe_early_v={value} vcc_v=3.3 vdd_v=1.2\n"
                   for (ramp, order), value in zip(cases, volts))


@pytest.mark.parametrize("shares", [[1.0, 0.98, 1.01, 0.5, 1.0, 0.99], [0.5, 0.98, 1.01, 1.0, 1.0, 0.99]])
def test_powerup_reports_the_lowest_case(tmp_path, shares):
    (tmp_path / "run.log").write_text(powerup_text(shares))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, str(SCRIPT), "powerup"], env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "iref_min_pct = 50.0" in done.stdout
    assert "iref_max_pct = 101.0" in done.stdout


@pytest.mark.parametrize("text, temperature", [
    (powerup_text([1.0] * 5), "27"),
    (re.sub(r" pe_v=\S+", " pe_v=", powerup_text([1.0] * 6), count=1), "27"),
    (powerup_text([1.0] * 6), None),
])
def test_powerup_fails_on_a_missing_case_or_temperature(tmp_path, text, temperature):
    (tmp_path / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("SIGNOFF_TEMP", None)
    if temperature is not None:
        environment["SIGNOFF_TEMP"] = temperature
    done = subprocess.run([sys.executable, str(SCRIPT), "powerup"], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "post.py:" in done.stderr

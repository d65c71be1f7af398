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


def powerup_text(shares, folder, celsius=27, taus=(0.5e-6,) * 6):
    """Power-up log of six cases and the pump reference's record of each, settling with the given tau."""
    volts = [share * measure.BOLTZMANN_OVER_CHARGE * (celsius + 273.15) * np.log(8) for share in shares]
    cases = [(ramp, order) for ramp in (1e-6, 1e-4) for order in range(3)]
    lines = []
    for (ramp, order), value, tau in zip(cases, volts, taus):
        ready = 1e-9 + ramp * (1 + (order > 0))
        time = np.linspace(0, ready + 6e-6, 4001)
        current = -50e-6 * (1 - np.exp(-np.maximum(time - ready, 0) / tau))
        name = f"powerup_ramp{ramp:g}_order{order}.txt"
        (folder / name).write_text("time i(vibm)\n" + "".join(f"{t:.12e} {i:.12e}\n" for t, i in zip(time, current)))
        lines.append(f"POWERUP ramp={ramp:g} order={order} pe_v={value} pe_early_v={value} vcc_v=3.3 vdd_v=1.2 "
                     f"ready={ready!r} file={name}\n")
    return "".join(lines)


@pytest.mark.parametrize("shares", [[1.0, 0.98, 1.01, 0.5, 1.0, 0.99], [0.5, 0.98, 1.01, 1.0, 1.0, 0.99]])
def test_powerup_reports_the_lowest_case(tmp_path, shares):
    (tmp_path / "run.log").write_text(powerup_text(shares, tmp_path))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, str(SCRIPT), "powerup"], env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "iref_min_pct = 50.0" in done.stdout
    assert "iref_max_pct = 101.0" in done.stdout


@pytest.mark.parametrize("taus", [(0.5e-6, 0.2e-6, 0.2e-6, 0.2e-6, 0.2e-6, 0.3e-6),
                                  (0.3e-6, 0.2e-6, 0.2e-6, 0.2e-6, 0.2e-6, 0.5e-6)])
def test_powerup_reports_each_settling_and_the_largest(tmp_path, taus):
    (tmp_path / "run.log").write_text(powerup_text([1.0] * 6, tmp_path, taus=taus))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    done = subprocess.run([sys.executable, str(SCRIPT), "powerup"], env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    names = [f"ibm_settled_{ramp}us_{order}_us" for ramp in (1, 100) for order in ("together", "vcc_first", "vdd_first")]
    for name, tau in zip(names, taus):
        assert float(figures[name]) == pytest.approx(tau * 1e6 * np.log(100), rel=0.01)
    assert float(figures["ibm_settled_max_us"]) == pytest.approx(0.5 * np.log(100), rel=0.01)


@pytest.mark.parametrize("case", ["five", "blank", "temperature", "record", "unsettled"])
def test_powerup_fails_on_a_missing_case_or_temperature(tmp_path, case):
    text = powerup_text([1.0] * 6, tmp_path, taus=(0.5e-6,) * 5 + ((4e-6,) if case == "unsettled" else (0.5e-6,)))
    if case == "five":
        text = "".join(text.splitlines(keepends=True)[:5])
    elif case == "blank":
        text = re.sub(r" pe_v=\S+", " pe_v=", text, count=1)
    elif case == "record":
        (tmp_path / "powerup_ramp0.0001_order1.txt").unlink()
    (tmp_path / "run.log").write_text(text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    environment.pop("SIGNOFF_TEMP", None)
    if case != "temperature":
        environment["SIGNOFF_TEMP"] = "27"
    done = subprocess.run([sys.executable, str(SCRIPT), "powerup"], env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "post.py:" in done.stderr



# ============================================================================
# test_post.py   Bench post scripts on known and broken logs
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from test_measure import band_text, sweep_text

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


def test_deadzone_figure_from_a_known_log(tmp_path):
    done = post(tmp_path, "deadzone", sweep_text(lambda phase: 0.1 * phase))
    assert done.returncode == 0
    assert done.stdout.strip() == "flat_steps = 0"


@pytest.mark.parametrize("bench, text", [
    ("vco", None),
    ("vco", "VCO band=0 vctrl=0.8 f_ghz=2.0\n"),
    ("deadzone", None),
    ("deadzone", "DEADZONE phase_ps=0 charge_fc=abc\n"),
    ("deadzone", "\n".join(sweep_text(lambda phase: phase).split("\n")[:20])),
])
def test_post_fails_on_a_missing_or_garbled_log(tmp_path, bench, text):
    done = post(tmp_path, bench, text)
    assert done.returncode != 0
    assert "post.py:" in done.stderr

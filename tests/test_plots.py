# ============================================================================
# test_plots.py   Run folder reading of the datasheet plots
# ============================================================================

import pytest

import measure
import plots
from measure import MeasureError


def test_run_vdd_reads_the_corner_header(tmp_path):
    (tmp_path / "header.spice").write_text("* ss\n.temp 125\n.param vdd=1.14\n.param vcc=3.135\n")
    assert measure.run_vdd(tmp_path) == pytest.approx(1.14)


@pytest.mark.parametrize("text", [None, "* tt\n.param vcc=3.3\n", "* tt\n.param vdd=high\n"])
def test_run_vdd_refuses_a_missing_or_garbled_header(tmp_path, text):
    if text is not None:
        (tmp_path / "header.spice").write_text(text)
    with pytest.raises(MeasureError):
        measure.run_vdd(tmp_path)


def events(path, rising_edges):
    lines = [f"{time:.12e} 1\n{time + 2e-9:.12e} 0\n" for time in rising_edges]
    path.write_text("0.0 0\n" + "".join(lines))


def test_model_offsets_start_at_the_stepped_reference_edge(tmp_path):
    period, step = 10e-9, 200e-12
    reference = [plots.behaviour.STEP_AT - 2 * period + k * period for k in range(2)]
    reference += [plots.behaviour.STEP_AT + k * period - step for k in range(4)]
    feedback = [time + 0.0 for time in reference[:2]] + [time + step - 50e-12 * k for k, time in enumerate(reference[2:])]
    events(tmp_path / "ref_d_events.txt", reference)
    events(tmp_path / "fb_d_events.txt", feedback)
    offsets = plots.model_offsets(tmp_path, step)
    assert offsets * 1e12 == pytest.approx([200, 150, 100, 50])


def test_model_offsets_refuse_a_missing_event_file(tmp_path):
    events(tmp_path / "ref_d_events.txt", [1e-9])
    with pytest.raises(MeasureError):
        plots.model_offsets(tmp_path, 200e-12)


def test_spectra_are_read_by_column(tmp_path):
    path = tmp_path / "phase_noise.txt"
    path.write_text("offset_hz ring_stages pfd total\n1e4 -60 -120 -59.9\n1e6 -100 -125 -99.5\n")
    offsets, columns = plots.read_spectra(path)
    assert list(offsets) == [1e4, 1e6]
    assert list(columns) == ["ring_stages", "pfd", "total"]
    assert list(columns["pfd"]) == [-120, -125]


@pytest.mark.parametrize("text", ["", "offset_hz ring total\n1e4 -60\n1e6 -90 -89\n",
                                  "offset_hz ring\n1e4 -60\n1e6 -90\n", "offset_hz ring total\n1e4 -60 x\n1e6 -90 -89\n"])
def test_garbled_spectra_fail(tmp_path, text):
    path = tmp_path / "phase_noise.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        plots.read_spectra(path)


def sweep_log(path, slope):
    path.write_text("".join(f"DEADZONE phase_ps={ps} charge_fc={slope * ps:.4f}\n" for ps in range(-60, 61, 5)))
    return path


def test_charge_curves_read_each_corner(tmp_path):
    logs = {corner: sweep_log(tmp_path / f"{corner}.log", slope) for corner, slope in (("tt", 0.1), ("ss", 0.12))}
    assert plots.corner_logs(f"tt={logs['tt']},ss={logs['ss']}") == logs
    output = tmp_path / "charge.png"
    plots.charge_curves(f"tt={logs['tt']},ss={logs['ss']}", output, "test")
    assert output.stat().st_size > 0


@pytest.mark.parametrize("text", ["", "tt", "tt=", "=a.log", "tt=a.log,tt=b.log"])
def test_corner_logs_refuse_a_garbled_list(text):
    with pytest.raises(MeasureError):
        plots.corner_logs(text)


def test_charge_curves_refuse_a_log_without_its_sweep(tmp_path):
    (tmp_path / "tt.log").write_text("flat_steps = 0\n")
    with pytest.raises(MeasureError):
        plots.charge_curves(f"tt={tmp_path / 'tt.log'}", tmp_path / "charge.png", "test")

# ============================================================================
# test_runner.py   Log reading, sessions and ring runs of the bench runner
# ============================================================================

import sys

import pytest

import runner
from measure import MeasureError
from runner import BenchError

LOG = """Circuit: loop
first               =  1.234500e-09
last                =  4.7e-09
first               =  2.5e-09
"""


def test_measured_reads_the_last_value_of_a_name():
    assert runner.measured(LOG, "first") == pytest.approx(2.5e-9)
    assert runner.measured(LOG, "last") == pytest.approx(4.7e-9)


@pytest.mark.parametrize("log", [
    "",
    "firstly = 3\n",
    "first = nan\n",
    "first = 1.2.3\n",
    " meas tran first when vd=0 rise=2 failed!\nfirst = 1\n",
])
def test_measured_refuses_missing_failed_or_garbled_values(log):
    with pytest.raises(MeasureError):
        runner.measured(log, "first")


def test_corner_needs_every_signoff_variable(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, "1")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST"):
        runner.Corner.from_environment()


# ----------------------------------------------------------------------------
# Pipe-mode sessions
# ----------------------------------------------------------------------------

RC_DECK = """* rc
vin in 0 pulse(0 1 1n 10p 10p 4n 10n)
r1 in out 1k
c1 out 0 1p
.tran 10p 20n
"""


def rc_corner(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    (tmp_path / "rc.sp").write_text(RC_DECK)
    return runner.Corner("tt", 1.2, 3.3, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_session_pauses_and_resumes_a_run(tmp_path):
    corner = rc_corner(tmp_path)
    with runner.Session(corner, "rc", tmp_path / "rc.sp", {}, includes=()) as session:
        session.send(["stop when time = 5n", "run", "print v(in)"])
        session.send(["delete all", "alter @vin[pulse] = [ 0 1 7.5e-09 1e-11 1e-11 4e-09 1e-08 ]", "resume"])
        reply = session.send(["meas tran edge when v(in)=0.5 rise=2"])
        assert runner.measured(reply, "edge") == pytest.approx(7.505e-9, abs=1e-12)
    assert session.cpu > 0
    assert "edge" in (tmp_path / "rc.log").read_text()


def test_session_fails_on_an_ngspice_error(tmp_path):
    corner = rc_corner(tmp_path)
    with runner.Session(corner, "rc", tmp_path / "rc.sp", {}, includes=()) as session:
        with pytest.raises(BenchError):
            session.send(["run", "print v(nowhere)"])
        with pytest.raises(BenchError):
            session.send(["meas tran edge when v(in)=5 rise=1"])


def test_session_fails_when_ngspice_ends(tmp_path):
    corner = rc_corner(tmp_path)
    with runner.Session(corner, "rc", tmp_path / "rc.sp", {}, includes=()) as session:
        with pytest.raises(BenchError):
            session.send(["quit"])


# ----------------------------------------------------------------------------
# Ring search and reference
# ----------------------------------------------------------------------------

class CannedSession:
    def __init__(self, reply):
        self.reply = reply
        self.commands = []

    def send(self, commands):
        self.commands += commands
        return self.reply


def test_ring_frequency_reads_its_line_and_drives_the_band_from_vcc():
    corner = runner.Corner("ss", 1.14, 3.135, None, None, None)
    session = CannedSession("first = 1e-9\nRING band=11 f_ghz=2.7654\n")
    assert runner.ring_frequency(session, corner, 11, 1.6) == pytest.approx(2.7654e9)
    assert "alter vband0 dc = 3.135" in session.commands
    assert "alter vband2 dc = 0.0" in session.commands
    assert "alter vband3 dc = 3.135" in session.commands


@pytest.mark.parametrize("reply", [
    "",
    "RING band=11 f_ghz=\n",
    "RING band=11 f_ghz=abc\n",
    "RING band=10 f_ghz=2.7\n",
    "RING band=11 f_ghz=2.7\nRING band=11 f_ghz=2.8\n",
    "RING band=11 f_ghz=-2.7\n",
    "meas tran first when vd=0 rise=2 from=1.5n failed!\nRING band=11 f_ghz=2.7\n",
])
def test_ring_frequency_refuses_a_missing_failed_or_garbled_reply(reply):
    corner = runner.Corner("tt", 1.2, 3.3, None, None, None)
    with pytest.raises(MeasureError):
        runner.ring_frequency(CannedSession(reply), corner, 11, 1.6)


def test_reference_pulse_keeps_the_period_and_half_duty():
    corner = runner.Corner("ff", 1.26, 3.465, None, None, None)
    low, high, delay, rise, fall, width, period = runner.reference_pulse(corner, 73.5e-9)
    assert (low, high, delay, period) == (0.0, 1.26, 73.5e-9, 10e-9)
    assert width + (rise + fall) / 2 == pytest.approx(5e-9)
    *_, width, period = runner.reference_pulse(corner, 73.5e-9, 10.01e-9)
    assert period == 10.01e-9 and width + (rise + fall) / 2 == pytest.approx(5.005e-9)


# ----------------------------------------------------------------------------
# Counted runs
# ----------------------------------------------------------------------------

def test_run_counted_gives_the_child_its_own_cpu_time(tmp_path):
    busy = [sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass\nprint('done')"]
    before = runner.thread_cpu()
    code, output, cpu = runner.run_counted(busy, tmp_path)
    assert code == 0 and output.strip() == "done"
    assert 0.25 < cpu < 0.6
    assert runner.thread_cpu() - before == pytest.approx(cpu)


def test_run_counted_returns_the_exit_code_and_the_error_output(tmp_path):
    code, output, _ = runner.run_counted([sys.executable, "-c", "import sys; sys.exit('broken deck')"], tmp_path)
    assert code == 1 and "broken deck" in output


def test_run_counted_keeps_error_notes_out_of_output_lines(tmp_path):
    mixed = [sys.executable, "-c", "import sys\nsys.stdout.write('PUMP band=1 ')\nsys.stdout.flush()\n"
             "sys.stderr.write('Note: gmin stepping\\n')\nsys.stderr.flush()\nprint('aux=2')"]
    _, output, _ = runner.run_counted(mixed, tmp_path)
    assert "PUMP band=1 aux=2\n" in output

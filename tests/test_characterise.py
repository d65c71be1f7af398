# ============================================================================
# test_characterise.py   Log reading and corner set-up of the loop bench
# ============================================================================

import pytest

import characterise
from characterise import BenchError
from measure import MeasureError

LOG = """Circuit: loop
first               =  1.234500e-09
last                =  4.7e-09
first               =  2.5e-09
"""


def test_measured_reads_the_last_value_of_a_name():
    assert characterise.measured(LOG, "first") == pytest.approx(2.5e-9)
    assert characterise.measured(LOG, "last") == pytest.approx(4.7e-9)


@pytest.mark.parametrize("log", [
    "",
    "firstly = 3\n",
    "first = nan\n",
    "first = 1.2.3\n",
    " meas tran first when vd=0 rise=2 failed!\nfirst = 1\n",
])
def test_measured_refuses_missing_failed_or_garbled_values(log):
    with pytest.raises(MeasureError):
        characterise.measured(log, "first")


def test_corner_needs_every_signoff_variable(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VCC", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, "1")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(BenchError, match="SIGNOFF_NETLIST"):
        characterise.Corner.from_environment()

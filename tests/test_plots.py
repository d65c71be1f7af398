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

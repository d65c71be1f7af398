# ============================================================================
# test_flow.py   Report parser of the OpenROAD flow
# ============================================================================

from pathlib import Path

import pytest

import logic_flow
from logic_flow import ReportError, figures

CASES = Path(__file__).resolve().parent / "cases" / "flow"

# report_met.log is report.tcl on a routed run of the logic. report_violated.log
# is the same layout and script with FB at 1.6 ns, a hold uncertainty of
# 0.35 ns on PCLK, a fanout limit of 6 and two flops moved by 1.44 um.
MET = (CASES / "report_met.log").read_text()
MET_DRC = (CASES / "drc_met.rpt").read_text()
VIOLATED = (CASES / "report_violated.log").read_text()
VIOLATED_DRC = (CASES / "drc_violated.rpt").read_text()


def section(report, name):
    start = report.index(f"==== {name}\n")
    end = report.find("\n====", start + 1)
    return start, len(report) if end < 0 else end


def edit_section(report, name, old, new, count=1):
    start, end = section(report, name)
    body = report[start:end]
    assert body.count(old) >= count, f"{old!r} not in section {name}"
    return report[:start] + body.replace(old, new, count) + report[end:]


def drop_section(report, name):
    start, end = section(report, name)
    return report[:start] + report[end:]


# ----------------------------------------------------------------------------
# Known reports
# ----------------------------------------------------------------------------

def test_met_report():
    result = figures(MET, MET_DRC)
    assert result["setup_slack_slow_ns"] == 1.365
    assert result["setup_slack_fast_ns"] == 2.960
    assert result["hold_slack_slow_ns"] == 0.260
    assert result["hold_slack_fast_ns"] == 0.108
    assert result["setup_slack_ns"] == 1.365
    assert result["hold_slack_ns"] == 0.108
    assert result["routing_drc"] == 0
    assert result["antenna_nets"] == 0
    assert result["electrical_violations"] == 0
    assert result["violations"] == 0
    assert result["area_um2"] == 31108
    assert result["cells"] == 11759 - 10035
    assert result["power_mw"] == pytest.approx(4.101978, rel=1e-6)


def test_violated_report():
    result = figures(VIOLATED, VIOLATED_DRC)
    assert result["setup_slack_slow_ns"] == -0.359
    assert result["setup_slack_fast_ns"] == 0.828
    assert result["hold_slack_slow_ns"] == -0.090
    assert result["hold_slack_fast_ns"] == -0.242
    assert result["setup_slack_ns"] == -0.359
    assert result["hold_slack_ns"] == -0.242
    assert result["routing_drc"] == 20
    assert result["electrical_violations"] == 124
    assert result["violations"] == 20 + 124


def test_figure_lines():
    lines = logic_flow.format_figures(figures(MET, MET_DRC))
    assert lines[-3:] == ["setup_slack_ns = 1.365", "hold_slack_ns = 0.108", "violations = 0"]
    assert "area_um2 = 31108" in lines
    assert "cells = 1724" in lines
    assert "power_mw = 4.102" in lines


# ----------------------------------------------------------------------------
# Worst of the two corners, either way round
# ----------------------------------------------------------------------------

def test_setup_worst_at_fast():
    report = edit_section(MET, "setup fast", "2.960   slack (MET)", "-0.512   slack (VIOLATED)")
    result = figures(report, MET_DRC)
    assert result["setup_slack_fast_ns"] == -0.512
    assert result["setup_slack_ns"] == -0.512


def test_hold_worst_at_slow():
    report = edit_section(MET, "hold slow", "0.260   slack (MET)", "0.031   slack (MET)")
    result = figures(report, MET_DRC)
    assert result["hold_slack_ns"] == 0.031


def test_violated_orders_swapped():
    report = edit_section(VIOLATED, "setup fast", "0.828   slack (MET)", "-0.700   slack (VIOLATED)")
    report = edit_section(report, "hold slow", "-0.090   slack (VIOLATED)", "-0.300   slack (VIOLATED)")
    result = figures(report, VIOLATED_DRC)
    assert result["setup_slack_ns"] == -0.700
    assert result["hold_slack_ns"] == -0.300


def test_worst_of_many_groups():
    # the worst setup path of the slow corner is in the PCLK group, fourth of five
    report = edit_section(MET, "setup slow", "1.365   slack (MET)", "3.900   slack (MET)")
    assert figures(report, MET_DRC)["setup_slack_slow_ns"] == 2.225


# ----------------------------------------------------------------------------
# Violation counts
# ----------------------------------------------------------------------------

def test_antenna_count_adds():
    report = edit_section(MET, "antenna", "Found 0 net violations", "Found 3 net violations")
    report = edit_section(report, "antenna", "Found 0 pin violations", "Found 4 pin violations")
    result = figures(report, MET_DRC)
    assert result["antenna_nets"] == 3
    assert result["violations"] == 3


def test_drc_markers_add():
    result = figures(MET, VIOLATED_DRC)
    assert result["routing_drc"] == 20
    assert result["violations"] == 20


def test_drc_report_named():
    report = MET.replace("drc report build/flow", f"drc report {CASES}/missing")
    with pytest.raises(ReportError, match="was not written"):
        logic_flow.drc_report_path(report)
    report = MET.replace("drc report build/flow/reports/ihp-sg13g2/surlock_ctrl/base/final_drc.rpt",
                         f"drc report {CASES}/drc_violated.rpt")
    assert logic_flow.drc_report_path(report) == CASES / "drc_violated.rpt"


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", logic_flow.SECTIONS)
def test_missing_section(name):
    with pytest.raises(ReportError, match="no section"):
        figures(drop_section(MET, name), MET_DRC)


def test_empty_report():
    with pytest.raises(ReportError):
        figures("", MET_DRC)


def test_report_cut_short():
    with pytest.raises(ReportError):
        figures(MET[: MET.index("==== power typical")], MET_DRC)


@pytest.mark.parametrize("name, old, new", [
    ("setup slow", "1.365   slack (MET)", "1.3x5   slack (MET)"),
    ("hold fast", "0.108   slack (MET)", "0.108   slack (UNKNOWN)"),
    ("setup fast", "2.960   slack (MET)", "-2.960   slack (MET)"),
    ("hold slow", "0.260   slack (MET)", "0.260   slack (VIOLATED)"),
    ("hold fast", "Corner: fast", "Corner: slow"),
    ("setup slow", "Path Group: asynchronous", "Path Group: other"),
    ("setup fast", "Path Group: path delay", "Path Group: other"),
    ("electrical", "max fanout\n", "fanout\n"),
    ("electrical", "0.239 (MET)", "0.239"),
    ("electrical", "1.299 (MET)", "-1.299 (VIOLATED)"),
    ("antenna", "Found 0 net violations", "Found some net violations"),
    ("antenna", "Found 0 pin violations", "Found 2 pin violations"),
    ("cells", "  Total                                 11759", "  All                                   11759"),
    ("cells", "  Inverter                                 58", "  Inverter                                 59"),
    ("cells", "  Clock buffer                             89    3971.72", "  Clock buffer                             89    n/a"),
    ("area", "Design area 31108 um^2", "Design area 31108 mm^2"),
    ("power typical", "Power (Watts)", "Power (mW)"),
    ("power typical", "4.101978e-03 100.0%", "4.101978e-02 100.0%"),
    ("power typical", "Total                3.390637e-03", "Sum                  3.390637e-03"),
])
def test_garbled_section(name, old, new):
    with pytest.raises(ReportError):
        figures(edit_section(MET, name, old, new), MET_DRC)


def test_section_without_paths():
    start, end = section(MET, "hold slow")
    report = MET[:start] + "==== hold slow\nNo paths found.\n" + MET[end:]
    with pytest.raises(ReportError, match="no timed path"):
        figures(report, MET_DRC)


def test_section_twice():
    start, end = section(MET, "area")
    with pytest.raises(ReportError, match="twice"):
        figures(MET + MET[start:end], MET_DRC)


def test_garbled_drc_report():
    with pytest.raises(ReportError):
        figures(MET, VIOLATED_DRC.replace("violation type: Short", "Short", 1))
    with pytest.raises(ReportError):
        figures(MET, "\tsrcs: net:VDD\n")


def test_constraint_gaps_fail():
    gaps = (CASES / "constraints_gaps.log").read_text()
    assert logic_flow.constraint_gaps(gaps) == 24 + 45
    start, end = section(MET, "constraints")
    report = MET[:start] + "==== constraints\n" + gaps + MET[end:]
    with pytest.raises(ReportError, match="69 pins or ports"):
        figures(report, MET_DRC)
    with pytest.raises(ReportError):
        logic_flow.constraint_gaps("Warning: some endpoints are unconstrained\n")


# ----------------------------------------------------------------------------
# Flow that cannot run or stops
# ----------------------------------------------------------------------------

def fake_flow(tmp_path, monkeypatch, makefile):
    home = tmp_path / "orfs"
    (home / "platforms" / "ihp-sg13g2").mkdir(parents=True)
    (home / "Makefile").write_text(makefile)
    monkeypatch.setattr(logic_flow, "FLOW_HOME", home)
    monkeypatch.setattr(logic_flow, "RUN", tmp_path / "run")


def test_missing_tool(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, "all:\n\ttrue\n")
    monkeypatch.setattr(logic_flow.shutil, "which", lambda tool: None if tool == "openroad" else "/bin/true")
    with pytest.raises(SystemExit, match="openroad is not installed"):
        logic_flow.main()


def test_missing_platform(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, "all:\n\ttrue\n")
    (tmp_path / "orfs" / "platforms" / "ihp-sg13g2").rmdir()
    with pytest.raises(SystemExit, match="no OpenROAD flow"):
        logic_flow.main()


def test_flow_that_stops(tmp_path, monkeypatch, capsys):
    fake_flow(tmp_path, monkeypatch, "all:\n\t@echo placement failed\n\t@false\n")
    with pytest.raises(SystemExit, match="make ended with status"):
        logic_flow.main()
    output = capsys.readouterr().out
    assert "placement failed" in output
    assert " = " not in output

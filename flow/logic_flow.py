#!/usr/bin/env python3
# ============================================================================
# logic_flow.py   OpenROAD flow of the control logic and its figures
# ============================================================================

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "flow"
RUN = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
DESIGN = "surlock_ctrl"

CORNERS = ("slow", "fast")
SECTIONS = [f"{check} {corner}" for corner in CORNERS for check in ("setup", "hold")] + [
    "electrical", "electrical violators", "antenna", "routing", "cells", "area",
    "power typical", "constraints"]
ELECTRICAL = ("max slew", "max fanout", "max capacitance")
PHYSICAL_ONLY = ("Fill cell", "Tap cell", "Endcap cell")


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def split_sections(text):
    sections = {}
    name = None
    for line in text.splitlines():
        marker = re.match(r"^==== (.+?)\s*$", line)
        if marker:
            name = marker.group(1)
            if name in sections:
                raise ReportError(f"section {name} appears twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise ReportError(f"report has no section {', '.join(missing)}")
    return {name: "\n".join(lines) for name, lines in sections.items()}


def worst_slack(body, name, corner, groups):
    """Least slack of the worst paths that report_checks gave for one corner."""
    slacks = []
    for line in body.splitlines():
        if "slack" not in line:
            continue
        match = re.match(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", line)
        if match is None:
            raise ReportError(f"{name}: unreadable slack line: {line.strip()}")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"{name}: slack {value} marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"{name}: no timed path")

    corners = set(re.findall(r"(?m)^Corner: (\S+)\s*$", body))
    if corners != {corner}:
        raise ReportError(f"{name}: paths of corners {sorted(corners)}")
    found = set(re.findall(r"(?m)^Path Group: (.+?)\s*$", body))
    absent = [group for group in groups if group not in found]
    if absent:
        raise ReportError(f"{name}: no path in group {', '.join(absent)}")
    return min(slacks)


def electrical_violations(worst, violators):
    for check in ELECTRICAL:
        match = re.search(rf"(?m)^{check}\s*$(.*?)(?=^max |\Z)", worst, re.S)
        if match is None:
            raise ReportError(f"electrical: no {check} check")
        rows = re.findall(r"\((MET|VIOLATED)\)\s*$", match.group(1), re.M)
        if len(rows) != 1:
            raise ReportError(f"electrical: {check} has {len(rows)} worst rows")
        if rows[0] == "VIOLATED" and "VIOLATED" not in violators:
            raise ReportError(f"electrical: {check} violated but no violator listed")
    return len(re.findall(r"\(VIOLATED\)\s*$", violators, re.M))


def antenna_violations(body):
    nets = re.search(r"\[INFO ANT-0002\] Found (\d+) net violations\.", body)
    pins = re.search(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", body)
    if nets is None or pins is None:
        raise ReportError("antenna: no count of net and pin violations")
    if (int(nets.group(1)) == 0) != (int(pins.group(1)) == 0):
        raise ReportError("antenna: net and pin counts disagree")
    return int(nets.group(1))


def drc_violations(text):
    """Markers in a detailed router DRC report, each opened by its type."""
    count = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line.startswith(("\t", " ")) or count == 0:
            raise ReportError(f"routing: unreadable DRC report line: {line.strip()}")
    return count


def cell_count(body):
    rows = {}
    table = re.split(r"(?m)^Cell type report:\s+Count\s+Area\s*$", body, maxsplit=1)
    if len(table) != 2:
        raise ReportError("cells: no cell type report")
    for line in table[1].splitlines():
        if not line.strip():
            continue
        match = re.match(r"^\s+(\S.*?)\s+(\d+)\s+(\d+\.\d+)\s*$", line)
        if match is None:
            raise ReportError(f"cells: unreadable line: {line.strip()}")
        rows[match.group(1)] = int(match.group(2))
    if "Total" not in rows:
        raise ReportError("cells: no total")
    cells = rows["Total"] - sum(rows.get(kind, 0) for kind in PHYSICAL_ONLY)
    if cells <= 0 or sum(count for kind, count in rows.items() if kind != "Total") != rows["Total"]:
        raise ReportError("cells: rows do not add up to the total")
    return cells


def design_area(body):
    match = re.search(r"(?m)^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.\s*$", body)
    if match is None:
        raise ReportError("area: no design area")
    return float(match.group(1))


def total_power_mw(body):
    if "Power (Watts)" not in body:
        raise ReportError("power: no table in watts")
    number = r"(\d+\.\d+e[-+]\d+)"
    match = re.search(rf"(?m)^Total\s+{number}\s+{number}\s+{number}\s+{number}\s+100\.0%\s*$", body)
    if match is None:
        raise ReportError("power: no total row")
    internal, switching, leakage, total = (float(value) for value in match.groups())
    if abs(internal + switching + leakage - total) > 0.01 * total:
        raise ReportError("power: total is not the sum of its parts")
    return total * 1e3


def constraint_gaps(body):
    """Pins and ports that check_setup finds unclocked or unconstrained."""
    gaps = 0
    for line in body.splitlines():
        if not line.startswith("Warning"):
            continue
        match = re.match(r"^Warning: There (?:are|is) (\d+) (.+)\.\s*$", line)
        if match is None:
            raise ReportError(f"constraints: unreadable warning: {line.strip()}")
        gaps += int(match.group(1))
    return gaps


def figures(report, drc_report):
    """Figures of the routed logic from the report of report.tcl."""
    sections = split_sections(report)
    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = worst_slack(
            sections[f"setup {corner}"], f"setup {corner}", corner, ("asynchronous", "path delay"))
        result[f"hold_slack_{corner}_ns"] = worst_slack(
            sections[f"hold {corner}"], f"hold {corner}", corner, ("asynchronous",))

    result["routing_drc"] = drc_violations(drc_report)
    result["antenna_nets"] = antenna_violations(sections["antenna"])
    result["electrical_violations"] = electrical_violations(
        sections["electrical"], sections["electrical violators"])
    gaps = constraint_gaps(sections["constraints"])
    if gaps:
        raise ReportError(f"constraints: {gaps} pins or ports unclocked or unconstrained, "
                          "so the slack does not cover the design")
    result["area_um2"] = design_area(sections["area"])
    result["cells"] = cell_count(sections["cells"])
    result["power_mw"] = total_power_mw(sections["power typical"])

    result["setup_slack_ns"] = min(result[f"setup_slack_{corner}_ns"] for corner in CORNERS)
    result["hold_slack_ns"] = min(result[f"hold_slack_{corner}_ns"] for corner in CORNERS)
    result["violations"] = result["routing_drc"] + result["antenna_nets"] + result["electrical_violations"]
    return result


def drc_report_path(report):
    sections = split_sections(report)
    match = re.search(r"(?m)^drc report (\S+)\s*$", sections["routing"])
    if match is None:
        raise ReportError("routing: no DRC report named")
    path = Path(match.group(1))
    if not path.is_file():
        raise ReportError(f"routing: {path} was not written")
    return path


def format_figures(result):
    formats = {"_ns": ".3f", "_um2": ".0f", "_mw": ".3f"}
    lines = []
    for key, value in result.items():
        unit = next((suffix for suffix in formats if key.endswith(suffix)), None)
        lines.append(f"{key} = {value:{formats[unit]}}" if unit else f"{key} = {value}")
    return lines


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run(command, log, environment):
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=RUN, env=environment, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail))
        raise SystemExit(f"flow: {command[0]} ended with status {status}, see {log}")


def main():
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise SystemExit(f"flow: {tool} is not installed")
    if not (FLOW_HOME / "Makefile").is_file() or not (FLOW_HOME / "platforms" / PLATFORM).is_dir():
        raise SystemExit(f"flow: no OpenROAD flow with {PLATFORM} in {FLOW_HOME}")

    shutil.rmtree(RUN, ignore_errors=True)
    RUN.mkdir(parents=True)
    start = time.monotonic()

    environment = dict(os.environ, FLOW_HOME=str(FLOW_HOME))
    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={SOURCE / 'config.mk'}"],
        RUN / "flow.log", environment)

    variant = f"{PLATFORM}/{DESIGN}/base"
    environment.update(RESULTS_DIR=str(RUN / "results" / variant),
                       REPORTS_DIR=str(RUN / "reports" / variant),
                       PLATFORM_DIR=str(FLOW_HOME / "platforms" / PLATFORM),
                       SDC_FILE=str(SOURCE / f"{DESIGN}.sdc"))
    run(["openroad", "-no_init", "-no_splash", "-exit", str(SOURCE / "report.tcl")],
        RUN / "report.log", environment)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU-minutes, "
          f"{(time.monotonic() - start) / 60:.1f} minutes of wall time")

    report = (RUN / "report.log").read_text()
    try:
        result = figures(report, drc_report_path(report).read_text())
    except ReportError as error:
        raise SystemExit(f"flow: {error} ({RUN / 'report.log'})")
    print("\n".join(format_figures(result)))


if __name__ == "__main__":
    sys.exit(main())

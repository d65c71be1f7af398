#!/usr/bin/env python3
# ============================================================================
# crossings.py   Bench lists and result table of the crossing runs
# ============================================================================

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

# The characterisation and logic benches run at the three corners alone.
COMMAND_BENCHES = ("loop", "detector", "pfdnoise", "model", "logic")

# Figures shown beside a bench's rows, or in their place
KEY_FIGURES = {
    "replica":  ["tail_v_band15", "tail_vds_band15", "tail_vdsat_band15"],
    "pfd":      ["td_ps", "gain_inner", "power_mw"],
    "pump":     ["icp_over_ib", "icp_aux_up_ua", "narrowest_ps_rup", "narrowest_ps_rdn", "spe_ps_mid"],
    "outbuf":   ["swing_mv", "power_mw"],
    "lvlshift": ["delay_rise_ns", "delay_fall_ns", "y_high_v", "y_low_v"],
    "chain":    ["ring_ghz", "duty_min_pct", "duty_max_pct", "fmax_ghz"],
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"


class CrossingError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def load(path, root=None):
    """A configuration and the files it includes, as one list of tables per file."""
    path = Path(path)
    root = Path(root) if root else Path.cwd()
    file = path if path.is_absolute() else root / path
    if not file.is_file():
        raise CrossingError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(file.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from None
    parts = [data]
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        parts += load(name, root)
    return parts


def bench_names(parts):
    return [bench["name"] for part in parts for bench in part.get("bench", [])]


def corner_names(parts):
    return [corner["name"] for part in parts for corner in part.get("corner", [])]


def rows(parts):
    return [row for part in parts for row in part.get("spec", [])]


def default_benches(parts):
    return [name for name in bench_names(parts) if name not in COMMAND_BENCHES]


def check(parts, benches, corners):
    known_benches, known_corners = bench_names(parts), corner_names(parts)
    unknown = [name for name in benches if name not in known_benches]
    if unknown:
        raise CrossingError(f"no bench {', '.join(unknown)} in the configuration; "
                            f"it holds {', '.join(known_benches)}")
    unknown = [name for name in corners if name not in known_corners]
    if unknown:
        raise CrossingError(f"no corner {', '.join(unknown)} in the configuration; "
                            f"it holds {', '.join(known_corners)}")
    if not benches or not corners:
        raise CrossingError("no bench or no corner to run")


# ----------------------------------------------------------------------------
# One run's results
# ----------------------------------------------------------------------------

def read_rows(folder, parts):
    """Rows judged by signoff sim in spec/table.md, with their values from spec/values.csv."""
    table, values = Path(folder) / "spec" / "table.md", Path(folder) / "spec" / "values.csv"
    for file in (table, values):
        if not file.is_file():
            raise CrossingError(f"{file}: no such file")
    names = {}
    for row in rows(parts):
        names.setdefault(row.get("about") or row["name"], row["name"])

    lines = table.read_text().splitlines()
    if not lines or lines[0].strip() != TABLE_HEADER:
        raise CrossingError(f"{table}: the first line is not signoff's table header")
    judged = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise CrossingError(f"{table}:{number}: {len(cells)} cells, 8 expected")
        about = cells[0].replace(r"\|", "|")
        if about not in names:
            raise CrossingError(f"{table}:{number}: no row of the configuration is {about!r}")
        judged.append({"row": names[about], "limit": cells[1], "worst": cells[2], "unit": cells[3],
                       "status": cells[7]})

    with values.open(newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise CrossingError(f"{values}: the first line is not signoff's header")
        measured = {}
        for number, record in enumerate(reader, start=2):
            if len(record) != 5:
                raise CrossingError(f"{values}:{number}: {len(record)} fields, 5 expected")
            try:
                measured.setdefault(record[0], []).append(float(record[2]))
            except ValueError:
                raise CrossingError(f"{values}:{number}: {record[2]!r} is not a number") from None
    for row in judged:
        if row["status"].startswith(("met", "missed")) and row["row"] not in measured:
            raise CrossingError(f"{values}: no value of row {row['row']}, which {table} judges")
        row["values"] = measured.get(row["row"], [])
    return judged


def read_figures(log, names):
    """Named figures from a run's ngspice log; every name must be printed once."""
    log = Path(log)
    if not log.is_file():
        raise CrossingError(f"{log}: no such file")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    missing = [name for name in names if name not in found]
    if missing:
        raise CrossingError(f"{log}: no figure {', '.join(missing)}")
    twice = [name for name in names if len(found[name]) > 1]
    if twice:
        raise CrossingError(f"{log}: {', '.join(twice)} printed more than once")
    return {name: found[name][0] for name in names}


def read_time(path):
    """User plus system CPU seconds, and the exit status, from /usr/bin/time -f '%U %S %x'."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such file")
    words = path.read_text().split()
    try:
        user, system, status = float(words[-3]), float(words[-2]), int(words[-1])
    except (IndexError, ValueError):
        raise CrossingError(f"{path}: not 'user system status'") from None
    return user + system, status


def read_commit(path):
    """Short commit of a run, with + when the circuits or benches had changes not committed."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    if not re.fullmatch(r"[0-9a-f]{40}", lines[0].strip()):
        raise CrossingError(f"{path}: the first line is not a commit")
    return lines[0][:7] + "+" * any(line.strip() for line in lines[1:])


def netlists(folder):
    """Cells of a run as signoff netlisted them, schematic or extracted."""
    files = sorted((Path(folder) / "netlists").glob("*.spice"))
    return [file.name.removesuffix(".schematic.spice") + " (schematic)" if file.name.endswith(".schematic.spice")
            else file.name.removesuffix(".spice") + " (extracted)" for file in files]


def run_result(folder, bench, corner, parts):
    """Outcome of one crossing run: failed, missed, met or ran (no row), with its figures."""
    folder = Path(folder)
    name = folder.name
    result = {"bench": bench, "corner": corner, "rows": [], "figures": {}, "cpu_s": None, "reason": "",
              "commit": "", "netlists": []}
    if not folder.is_dir():
        result["outcome"] = "not run"
        return result
    try:
        result["cpu_s"], status = read_time(folder.parent / f"{name}.time")
        result["commit"] = read_commit(folder.parent / f"{name}.commit")
        result["netlists"] = netlists(folder)
        log = folder.parent / f"{name}.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        fault = re.search(rf"^{re.escape(bench)} .*?: (.*(?:runs failed|error|failed|no line).*)$", text, re.M)
        result["rows"] = read_rows(folder, parts)
        if bench in KEY_FIGURES:
            # A deck bench prints into run.log, a command bench into command.log.
            logs = [folder / "spec" / bench / corner / name for name in ("run.log", "command.log")]
            logs += sorted((folder / "spec" / bench).glob("*/run.log")) + sorted((folder / "spec" / bench).glob("*/command.log"))
            run_log = next((log for log in logs if log.is_file()), logs[0])
            result["figures"] = read_figures(run_log, KEY_FIGURES[bench])
    except CrossingError as error:
        result["outcome"], result["reason"] = "failed", str(error).replace(f"{folder.parent}/", "")
        return result
    statuses = [row["status"] for row in result["rows"]]
    if any(not word.startswith(("met", "missed", "measured")) for word in statuses):
        result["outcome"], result["reason"] = "failed", "a row was not measured"
    elif status != 0 and not any(word.startswith("missed") for word in statuses):
        result["outcome"] = "failed"
        result["reason"] = fault.group(1).strip() if fault else f"signoff sim ended with status {status}"
    elif any(word.startswith("missed") for word in statuses):
        result["outcome"] = "missed"
    else:
        result["outcome"] = "met" if statuses else "ran"
    return result


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def cell_text(result):
    if result["outcome"] in ("not run", "failed"):
        return [("", "", "", result["outcome"] + (f" ({result['reason']})" if result["reason"] else ""))]
    lines = []
    for row in result["rows"]:
        lines.append((row["row"], row["limit"], f"{row['worst']} {row['unit']}".strip(), row["status"]))
    for figure, value in result["figures"].items():
        lines.append((figure, "", f"{value:.5g}", "printed"))
    return lines or [("", "", "", result["outcome"])]


def write_table(results, command, stream):
    print(".. Generated by benches/crossings.py (make crossings) from the runs in", file=stream)
    print(".. build/crossings. Do not edit: rerun the command.", file=stream)
    print("", file=stream)
    print("=============", file=stream)
    print("Crossing runs", file=stream)
    print("=============", file=stream)
    print("", file=stream)
    print(f"This table is generated by ``{command}`` (benches/crossings.py) from the runs in "
          "build/crossings.", file=stream)
    print("", file=stream)
    header = ("Corner", "Bench", "Row or figure", "Limit", "Value", "Status", "CPU (s)", "Commit")
    body = []
    # A blank first column would continue the line above, so every line names its run.
    for result in results:
        cpu = "" if result["cpu_s"] is None else f"{result['cpu_s']:.0f}"
        for index, (row, limit, value, status) in enumerate(cell_text(result)):
            body.append((result["corner"], result["bench"], row or "none", limit, value, status,
                         cpu if index == 0 else "", result["commit"] if index == 0 else ""))
    write_simple(header, body, stream)
    counts = {}
    for result in results:
        counts[result["outcome"]] = counts.get(result["outcome"], 0) + 1
    total = sum(result["cpu_s"] or 0 for result in results)
    print("", file=stream)
    print(f"Runs: {', '.join(f'{number} {word}' for word, number in sorted(counts.items()))}. "
          f"CPU of the runs listed: {total:.0f} s. Command: ``{command}``. A + after the commit marks "
          f"a run started with changes under xschem, spice, benches or signoff not yet committed.",
          file=stream)
    print("", file=stream)

    # Benches left out of the command are named, so a short table is not
    # read as a clean one.
    missing = {}
    for result in results:
        if result["outcome"] == "not run":
            missing.setdefault(result["bench"], []).append(result["corner"])
    corners = list(dict.fromkeys(result["corner"] for result in results))
    everywhere = [bench for bench, names in missing.items() if len(names) == len(corners)]
    partly = [f"{bench} at {', '.join(names)}" for bench, names in missing.items() if bench not in everywhere]
    if everywhere:
        print(f"Not run at any crossing: {', '.join(everywhere)}.", file=stream)
    if partly:
        print(f"Not run at some crossings: {'; '.join(partly)}.", file=stream)
    if missing:
        print("", file=stream)

    cells = {}
    for result in results:
        cells.setdefault(result["bench"], {}).update(dict.fromkeys(result["netlists"]))
    print("Netlists of each bench's runs:", file=stream)
    print("", file=stream)
    write_simple(("Bench", "Netlists"), [(bench, ", ".join(names) or "none") for bench, names in cells.items()],
                 stream)


def write_simple(header, body, stream):
    widths = [max(len(line[column]) for line in (header, *body)) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    print(rule, file=stream)
    print("  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), file=stream)
    print(rule, file=stream)
    for line in body:
        text = "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
        print(text, file=stream)
    print(rule, file=stream)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="bench lists and result table of the crossing runs")
    parser.add_argument("action", choices=["benches", "corners", "check", "table"])
    parser.add_argument("--config", default="benches/crossings.toml")
    parser.add_argument("--benches", default="", help="bench names, spaces between them")
    parser.add_argument("--corners", default="", help="corner names, spaces between them")
    parser.add_argument("--runs", default="build/crossings", help="folder of the run folders")
    parser.add_argument("--output", help="table file; standard output without it")
    arguments = parser.parse_args(argv)
    try:
        parts = load(arguments.config)
        if arguments.action == "benches":
            print(" ".join(default_benches(load("signoff/surlock.toml"))))
            return 0
        if arguments.action == "corners":
            print(" ".join(corner["name"] for corner in parts[0].get("corner", [])))
            return 0
        benches, corners = arguments.benches.split(), arguments.corners.split()
        check(parts, benches, corners)
        if arguments.action == "check":
            return 0
        # The table keeps every bench and crossing, so a rerun of one block
        # leaves the other runs' lines as they were. Only the runs named are judged.
        runs = Path(arguments.runs)
        listed = list(dict.fromkeys(default_benches(load("signoff/surlock.toml")) + benches))
        crossing = list(dict.fromkeys([corner["name"] for corner in parts[0].get("corner", [])] + corners))
        results = [run_result(runs / f"{corner}-{bench}", bench, corner, parts)
                   for corner in crossing for bench in listed]
        command = "make crossings"
        if benches != default_benches(load("signoff/surlock.toml")):
            command += f' CROSSING_BENCHES="{" ".join(benches)}"'
        if arguments.output:
            with open(arguments.output, "w") as stream:
                write_table(results, command, stream)
        else:
            write_table(results, command, sys.stdout)
    except CrossingError as error:
        print(f"crossings.py: {error}", file=sys.stderr)
        return 1
    bad = [result for result in results if result["outcome"] in ("failed", "missed", "not run")
           and result["bench"] in benches and result["corner"] in corners]
    for result in bad:
        print(f"crossings.py: {result['corner']} {result['bench']}: {result['outcome']}"
              + (f" ({result['reason']})" if result["reason"] else ""), file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())

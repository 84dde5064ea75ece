#!/usr/bin/env python3
"""Write the README's results and CI-time tables from the run folders of signoff run.

Usage: python3 doc/make_results.py [BUILD_SIGNOFF_FOLDER]
"""

import csv
import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot")
MARKS = {
    "results": ("<!-- results: typed out by doc/make_results.py -->", "<!-- end of results -->"),
    "time": ("<!-- bench time: typed out by doc/make_results.py -->", "<!-- end of bench time -->"),
    "area": ("<!-- areas: typed out by doc/make_results.py -->", "<!-- end of areas -->"),
}
# cells in the order of the floorplan's table, the macro last
AREA_CELLS = ("bm_ref", "bm_div", "bm_calsw", "bm_comp", "bm_dac", "bm_por", "bm_out", "blurail_monitor")


def run_record(folder):
    """Fields of the record that make signoff leaves, and signoff's report of each configuration."""
    record = Path(folder) / "run.txt"
    try:
        fields = dict(line.split(" ", 1) for line in record.read_text().splitlines() if line)
    except (OSError, ValueError) as error:
        sys.exit(f"no run record in {record} ({error}); make signoff writes it")
    reports = {}
    for path in sorted(Path(folder).glob("*/report.json")):
        try:
            reports[path] = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            sys.exit(f"unreadable report {path}: {error}")
    return fields, reports


def run_name(folder):
    """The run's name, from its record and signoff's own reports."""
    fields, reports = run_record(folder)
    try:
        kind, date, commit = fields["kind"], fields["date"], fields["commit"]
        versions = {report["version"] for report in reports.values()}
    except KeyError as error:
        sys.exit(f"the run in {folder} gives no {error}")
    if len(versions) != 1:
        sys.exit(f"the reports in {folder} give signoff versions {sorted(versions) or 'none'}")
    return f"the {kind} run of {date} (commit {commit}, signoff {versions.pop()})"


def run_summary(folder):
    """Verdicts from signoff's reports, and the minutes from the record to the last report."""
    fields, reports = run_record(folder)
    verdicts = ", ".join(f"SIGNOFF {report['verdict']} for `{path.parent.name}`"
                         for path, report in reports.items())
    text = f"verdicts {verdicts}"
    if "start" in fields:
        minutes = (max(path.stat().st_mtime for path in reports) - float(fields["start"])) / 60
        text = f"{minutes:.0f} minutes from the start of the signoff runs to the last report, " + text
    return text


def configurations():
    return sorted(p for p in (ROOT / "signoff").glob("*.toml") if not p.name.endswith(".limits.toml"))


def rows(config):
    own = tomllib.loads(config.read_text())
    found = []
    if "include" in own:
        found += tomllib.loads((ROOT / own["include"]).read_text()).get("spec", [])
    return found + own.get("spec", [])


def limit(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']} to {row['max']}"
    elif "min" in row:
        text = f"at least {row['min']}"
    elif "max" in row:
        text = f"at most {row['max']}"
    else:
        text = "printed"
    text = f"{text} {unit}".strip()
    return text + " (stretch)" if row.get("stretch") else text


def number(value):
    return f"{float(value):.4g}"


def cell(values, kind):
    if not values:
        return ""
    if len(values) == 1:
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))} ({len(values)} {kind})"


def source(spec_folder, bench):
    """Which blocks a bench's runs took from their extraction, read from its cells.spice."""
    found = sorted(spec_folder.glob(f"{bench}/*/cells.spice"))
    if not found:
        return None
    extracted, schematic = [], []
    for line in found[0].read_text().splitlines():
        match = re.match(r"\* (bm_\w+|blurail_monitor)(, extracted by Magic)?$", line)
        if match:
            name = "top level" if match.group(1) == "blurail_monitor" else match.group(1)[3:]
            (extracted if match.group(2) else schematic).append(name)
    if "top level" in extracted and not schematic:
        return "extracted top level" + (" and blocks" if len(extracted) > 1 else "")
    if extracted and schematic:
        return f"extracted {', '.join(extracted)}; schematic {', '.join(schematic)}"
    if extracted or schematic:
        return "extracted" if extracted else "schematic"
    return None


# figures that are not a plain simulation of the blocks
BENCH_SOURCE = {"logic": "Icarus", "flow": "OpenROAD flow, sky130_fd_sc_hd slow and fast Liberty"}
FIGURE_SOURCE = {
    "model.trip_err_mv": "model against the whole circuit ({cells})",
    "model.rise_err_mv": "model against the whole circuit ({cells})",
    "model.fall_code0_err_mv": "model against the whole circuit ({cells})",
    "model.fall_code15_err_mv": "model against the whole circuit ({cells})",
    "model.release_err_us": "model against the whole circuit ({cells})",
    "model.yield_pct": "model, fitted on {cells}",
}


def results(config, folder):
    values_csv = folder / config.stem / "spec" / "values.csv"
    if not values_csv.exists():
        sys.exit(f"{values_csv} is missing")
    measured = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    kinds = defaultdict(set)
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["value"] == "":
                continue
            corner = re.sub(r"\s.*", "", record["where"])
            measured[record["row"]][corner].append(float(record["value"]))
            kinds[record["row"]].add("samples" if "sample" in record["where"] else "values")
            netlist = record["netlist"]
            netlist = {"": "Icarus", "configured": "Icarus", "layout": "extracted"}.get(netlist, netlist)
            netlists[record["row"]].add(netlist)

    lines = [
        f"Configuration `signoff/{config.name}`:",
        "",
        "| Row | Figure | Limit | tt | ss_cold | ff_hot | From |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in rows(config):
        name = row["name"]
        kind = "samples" if "samples" in kinds[name] else "values"
        corners = [cell(measured[name].get(corner, []), kind) for corner in CORNERS]
        bench = row["figure"].split(".")[0]
        from_cells = source(values_csv.parent, bench) if measured[name] else None
        source_text = from_cells or ", ".join(sorted(netlists[name])) or "not measured"
        if measured[name] and bench in BENCH_SOURCE:
            source_text = BENCH_SOURCE[bench]
        if measured[name] and row["figure"] in FIGURE_SOURCE:
            source_text = FIGURE_SOURCE[row["figure"]].format(cells=source_text)
        lines.append(f"| {name} | {row['figure']} | {limit(row)} | " + " | ".join(corners) + f" | {source_text} |")
    return "\n".join(lines)


def bench_time(folder):
    """Wall time of every simulator run, from its deck's and its log's file times."""
    seconds = defaultdict(float)
    runs = defaultdict(int)
    for spec in sorted(folder.glob("*/spec")):
        for run_folder in spec.glob("*/*"):
            if not run_folder.is_dir():
                continue
            decks = list(run_folder.glob("*.sp")) + list(run_folder.glob("*.cmd"))
            logs = list(run_folder.glob("*.log"))
            if not decks or not logs:
                continue
            start = min(p.stat().st_mtime for p in decks)
            end = max(p.stat().st_mtime for p in logs)
            key = f"{spec.parent.name}: {run_folder.parent.name}"
            seconds[key] += max(0.0, end - start)
            runs[key] += 1
    lines = ["| Configuration: bench | Runs | Seconds |", "|---|---|---|"]
    for key in sorted(seconds, key=seconds.get, reverse=True):
        lines.append(f"| {key} | {runs[key]} | {seconds[key]:.0f} |")
    total = sum(seconds.values())
    lines.append(f"| total | {sum(runs.values())} | {total:.0f} |")
    return "\n".join(lines)


def areas(folder):
    """Each drawn cell's area and wiring, as its configuration's report gives them."""
    _, reports = run_record(folder)
    figures = {}
    for report in reports.values():
        figures.update(report.get("figures", {}))
    lines = ["| Cell | Area (um2) | Wiring (fF) |", "|---|---:|---:|"]
    for name in AREA_CELLS:
        if f"{name}.area_um2" not in figures:
            sys.exit(f"no report in {folder} gives {name}.area_um2")
        wiring = figures.get(f"{name}.wiring_fF")
        lines.append(f"| {name} | {figures[f'{name}.area_um2']:,.0f} | "
                     + (f"{wiring:,.0f}" if wiring is not None else "not reported") + " |")
    return "\n".join(lines)


def replace(text, key, body):
    begin, end = MARKS[key]
    if begin not in text or end not in text:
        sys.exit(f"README.md has no {key} markers")
    head, rest = text.split(begin, 1)
    return head + begin + "\n" + body + "\n" + end + rest.split(end, 1)[1]


def main():
    if len(sys.argv) > 2:
        sys.exit(__doc__)
    folder = Path(sys.argv[1]) if len(sys.argv) == 2 else ROOT / "build/signoff"
    run = run_name(folder)
    tables = "\n\n".join(results(config, folder) for config in configurations())
    readme = ROOT / "README.md"
    text = readme.read_text()
    text = replace(text, "results", f"Figures from {run}. A blank cell was not measured there.\n\n{tables}\n")
    text = replace(text, "time", f"Run folders of {run}; {run_summary(folder)}.\n\n"
                                 f"{bench_time(folder)}\n")
    text = replace(text, "area", f"Areas and extracted wiring from {run}.\n\n{areas(folder)}\n")
    readme.write_text(text)


if __name__ == "__main__":
    main()

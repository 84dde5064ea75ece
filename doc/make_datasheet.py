#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from a signoff run and the model bench's run.

Usage: python3 doc/make_datasheet.py [BUILD_SIGNOFF_FOLDER]
           [--model FOLDER --model-run NAME] [--recover FOLDER --recover-run NAME]

The run is named from the folder's run record and reports. The model and recover folders
default to the tt runs of those benches in the signoff folder; a folder from elsewhere
needs its run's name.
"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

from make_results import (BENCH_SOURCE, CORNERS, FIGURE_SOURCE, configurations, limit,  # noqa: E402
                          number, rows, run_name, source)
from meas.waves import MeasureError, crossings, read_wrdata  # noqa: E402
from model.fit import dac_bits  # noqa: E402

DOC = ROOT / "doc"
TOP = "blurail_monitor"
MID_CODE = 8
DAC_MID = 16
LOGIC_LEVEL = 0.9
RAIL_LOW = 1.62
SIZE = (6, 3.5)
DPI = 100
PNG = {"metadata": {"Software": None}}

RECOVER_SIGNALS = ("v(vdd)", "v(rst_n)", "v(cmp)", "v(cal_done)", "v(xdut.cal_en)",
                   "v(xdut.ref_ok)", "v(xdut.por_ok)")
MODEL_KEYS = ("params", "origin", "divider_ratios", "dac_thresholds", "reference", "trim_code",
              "model_fall", "model_rise", "transistor_fall", "transistor_rise", "yield_falls",
              "yield_fixed_code_falls", "yield_temps", "netlist")
MODEL_PARAMS = ("DIV_RATIO", "DIV_STEP", "VREF_LINE", "OFFSET", "DAC_W0", "DAC_W1", "DAC_W2",
                "DAC_W3", "DAC_W4")
MODEL_FIGURES = (
    ("code", "Divider code picked at 27 C", ""),
    ("fall_model_v", "Falling trip, model", "V"),
    ("fall_transistors_v", "Falling trip, transistors", "V"),
    ("trip_err_mv", "Difference (row model_agreement)", "mV"),
    ("rise_model_v", "Rising trip, model", "V"),
    ("rise_transistors_v", "Rising trip, transistors", "V"),
    ("rise_err_mv", "Difference (row model_rise_agreement)", "mV"),
    ("hyst_model_mv", "Hysteresis, model", "mV"),
    ("hyst_transistors_mv", "Hysteresis, transistors", "mV"),
    ("fall_code0_model_v", "Falling trip at divider code 0, model", "V"),
    ("fall_code0_transistors_v", "Falling trip at divider code 0, transistors", "V"),
    ("fall_code0_err_mv", "Difference (row model_code0_agreement)", "mV"),
    ("fall_code15_model_v", "Falling trip at divider code 15, model", "V"),
    ("fall_code15_transistors_v", "Falling trip at divider code 15, transistors", "V"),
    ("fall_code15_err_mv", "Difference (row model_code15_agreement)", "mV"),
    ("release_model_us", "Power-up release after 1.62 V, model", "us"),
    ("release_transistors_us", "Power-up release after 1.62 V, transistors", "us"),
    ("release_err_us", "Difference (row model_release_agreement)", "us"),
    ("lsb_mv", "DAC LSB, input-referred", "mV"),
    ("dac_misfit_mv", "Largest DAC misfit of the bit-weight fit", "mV"),
    ("offset_sigma_mv", "Raw offset sigma, 20 copies of the comparator path", "mV"),
    ("noise_uv", "Input-referred noise (estimate from .noise)", "uV rms"),
    ("delay_rise_us", "Comparator delay, 50 mV overdrive, rising", "us"),
    ("delay_fall_us", "Comparator delay, 50 mV overdrive, falling", "us"),
    ("fall_min_v", "Lowest falling trip of 2000 trimmed parts, 3 temperatures", "V"),
    ("fall_max_v", "Highest falling trip of 2000 trimmed parts, 3 temperatures", "V"),
    ("yield_fixed_code_pct", "Parts within 1.45 to 1.55 V at one fixed code, 27 C", "%"),
    ("yield_pct", "Parts within 1.45 to 1.55 V, trimmed, every temperature (row trip_yield)", "%"),
)
TIMING_ROWS = ("function_corners", "brownout_assert_delay", "brownout_recovery_release",
               "dip_recovery_release", "dip_search_release", "pause_release", "ramp_1v62_release",
               "ref_settle_fast_ramp", "ref_settle_slow_ramp")
FEATURES = (
    ("trip_falling", "Falling trip after trim and calibration"),
    ("hysteresis", "Hysteresis at the rail"),
    ("offset_after_cal", "Comparator offset after calibration"),
    ("function_corners", "Reset released after the rail reaches 1.62 V on a 10 us ramp"),
    ("brownout_assert_delay", "Reset asserted after a 100 ns step to 1.40 V"),
    ("quiescent_current", "Quiescent current at 1.8 V, tt, 27 C, clock stopped"),
)
STATUS = {"met": "met", "missed": "not met", "measured": "printed", "not measured": "not measured"}


class DatasheetError(Exception):
    """An input of the datasheet is missing or garbled."""


# inputs

def read_values(path):
    """Values of each row in a values.csv, as (corner, where, value) in file order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        absent = {"row", "where", "value"} - set(reader.fieldnames or [])
        if absent:
            raise DatasheetError(f"{path}: no column {', '.join(sorted(absent))}")
        for line, record in enumerate(reader, start=2):
            if None in record or None in record.values():
                raise DatasheetError(f"{path}:{line}: wrong number of fields")
            if record["value"].strip() == "":
                continue
            where = record["where"].strip()
            if not record["row"] or not where:
                raise DatasheetError(f"{path}:{line}: no row or place")
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}:{line}: value {record['value']!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{line}: value {record['value']!r}")
            corner = re.split(r"[\s/]", where)[0]
            found.setdefault(record["row"], []).append((corner, where, value))
    return found


def read_status(path):
    """(about, status) of every row of signoff's table.md, in table order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header[0] != "Row" or header[-1] != "Status":
        raise DatasheetError(f"{path}: the table does not run from Row to Status")
    found = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: {len(cells)} cells in a row of {len(header)}")
        found.append((cells[0], cells[-1]))
    return found


def plain_status(text):
    """signoff's status of a row in the datasheet's words."""
    match = re.fullmatch(r"(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?",
                         text.strip())
    if not match:
        raise DatasheetError(f"unknown status {text!r}")
    return STATUS[match.group(1)] + (" (stretch)" if match.group(3) else "")


def match_status(spec_rows, table):
    """Each row's status, taking the table's rows of the same about text in order."""
    left = list(table)
    found = {}
    for row in spec_rows:
        for index, (about, status) in enumerate(left):
            if about == row.get("about", ""):
                found[row["name"]] = plain_status(status)
                del left[index]
                break
    return found


def printed(text, names):
    """Figures printed as 'name = number'; a name printed twice must repeat its value."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not values:
            raise DatasheetError(f"{name} is not printed")
        try:
            numbers = {float(value) for value in values}
        except ValueError:
            raise DatasheetError(f"{name} = {values[0]} is not a number") from None
        if len(numbers) != 1:
            raise DatasheetError(f"{name} is printed with {len(numbers)} values")
        value = numbers.pop()
        if not math.isfinite(value):
            raise DatasheetError(f"{name} = {value}")
        found[name] = value
    return found


def finite(values, what):
    try:
        if all(math.isfinite(float(value)) for value in values):
            return
    except (TypeError, ValueError):
        pass
    raise DatasheetError(f"{what} holds a value that is not a number")


def read_model(folder):
    """model.json of a model bench run, checked for what the datasheet reads."""
    path = Path(folder) / "model.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(record, dict):
        raise DatasheetError(f"{path}: not an object")
    absent = [key for key in MODEL_KEYS if key not in record]
    if absent:
        raise DatasheetError(f"{path}: no {', '.join(absent)}")
    if len(record["divider_ratios"]) != 16 or len(record["dac_thresholds"]) != 32:
        raise DatasheetError(f"{path}: 16 divider ratios and 32 DAC thresholds are needed")
    finite(record["divider_ratios"], "divider_ratios")
    finite(record["dac_thresholds"], "dac_thresholds")
    absent = [key for key in MODEL_PARAMS if key not in record["params"]]
    if absent:
        raise DatasheetError(f"{path}: no parameter {', '.join(absent)}")
    finite([record["params"][key] for key in MODEL_PARAMS], "params")
    finite([record[key] for key in ("trim_code", "model_fall", "transistor_fall")], "the trips")
    if len(record["reference"]) < 2:
        raise DatasheetError(f"{path}: fewer than two reference curves")
    for temp, curve in record["reference"].items():
        if len(curve) != 2 or len(curve[0]) != len(curve[1]) or len(curve[0]) < 2:
            raise DatasheetError(f"{path}: reference curve at {temp} C is garbled")
        finite(curve[0] + curve[1], f"reference curve at {temp} C")
    return record


def read_recover(folder):
    try:
        return read_wrdata(Path(folder) / "recover.txt", RECOVER_SIGNALS)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None


# figures

def spread(entries):
    """Least, typical and greatest value of a row; typical is tt, the mean of its samples."""
    if not entries:
        return None
    values = [value for _, _, value in entries]
    typical = [value for corner, _, value in entries if corner == "tt"]
    return {
        "min": min(values),
        "max": max(values),
        "typ": sum(typical) / len(typical) if typical else None,
        "count": len(values),
        "at": measured_at(entries),
    }


def measured_at(entries):
    def rank(corner):
        return CORNERS.index(corner) if corner in CORNERS else len(CORNERS)

    if not any("sample" in where for _, where, _ in entries):
        return ", ".join(where for _, where, _ in sorted(entries, key=lambda e: rank(e[0])))
    counts = {}
    for corner, _, _ in entries:
        counts[corner] = counts.get(corner, 0) + 1
    corners = sorted(counts, key=rank)
    if len(set(counts.values())) == 1:
        return f"{counts[corners[0]]} samples at each of {', '.join(corners)}" if len(corners) > 1 \
            else f"{counts[corners[0]]} samples at {corners[0]}"
    return ", ".join(f"{counts[c]} samples at {c}" for c in corners)


def blocks_text(model, names):
    """Blocks as the model bench's netlist held them, for example 'bm_ref extracted'."""
    return ", ".join(f"{name} {model['netlist'].get(name, 'schematic')}" for name in names)


def divider_ratio(params, code):
    return params["DIV_RATIO"] / (1 + params["DIV_STEP"] * (code - MID_CODE))


def trim_trips(params, code, trip):
    """(code, tap ratio, falling trip, shift from code 8 in %) from the divider fit.

    The trip is anchored at the one measured at `code`. The comparator holds tap - vref at its
    threshold and vref follows the rail by VREF_LINE, so the trip goes as 1 / (ratio - line)
    and not as 1 / ratio.
    """
    line = params["VREF_LINE"]
    ratios = [divider_ratio(params, c) for c in range(16)]
    if min(ratios) - line <= 0 or not 0 <= code < 16:
        raise DatasheetError("the divider fit gives no trip")
    scale = trip * (ratios[code] - line)
    trips = [scale / (ratio - line) for ratio in ratios]
    return [(c, ratios[c], trips[c], (trips[c] / trips[MID_CODE] - 1) * 100) for c in range(16)]


def dac_threshold(params, code):
    """Input-referred threshold of the model's DAC fit at one code, hysteresis off."""
    bits, base = dac_bits(code), dac_bits(DAC_MID)
    return params["OFFSET"] + sum(params[f"DAC_W{i}"] * (bits[i] - base[i]) for i in range(5))


def first_edge(waves, name, edge, after=0.0, level=LOGIC_LEVEL):
    found = [t for t in crossings(waves["time"], waves[name], level, edge) if t >= after]
    if not found:
        raise DatasheetError(f"{name} has no {edge} through {level} V after {after * 1e6:.1f} us")
    return found[0]


def recover_events(waves):
    """Times of the power-up, the brown-out and the dip of the recover bench."""
    events = {"rail_up": first_edge(waves, "v(vdd)", "rise", level=RAIL_LOW)}
    events["por_ok"] = first_edge(waves, "v(xdut.por_ok)", "rise")
    events["ref_ok"] = first_edge(waves, "v(xdut.ref_ok)", "rise")
    events["cal_en"] = first_edge(waves, "v(xdut.cal_en)", "rise")
    events["cal_en_off"] = first_edge(waves, "v(xdut.cal_en)", "fall", events["cal_en"])
    events["cal_done"] = first_edge(waves, "v(cal_done)", "rise")
    events["release"] = first_edge(waves, "v(rst_n)", "rise")

    # brown-out, the first exit from the operating range after the release
    events["bo_start"] = first_edge(waves, "v(vdd)", "fall", events["release"], RAIL_LOW)
    events["bo_assert"] = first_edge(waves, "v(rst_n)", "fall", events["bo_start"])
    events["bo_back"] = first_edge(waves, "v(vdd)", "rise", events["bo_assert"], RAIL_LOW)
    events["bo_release"] = first_edge(waves, "v(rst_n)", "rise", events["bo_back"])

    # dip, the next exit
    events["dip_start"] = first_edge(waves, "v(vdd)", "fall", events["bo_release"], RAIL_LOW)
    events["dip_assert"] = first_edge(waves, "v(rst_n)", "fall", events["dip_start"])
    events["dip_por_off"] = first_edge(waves, "v(xdut.por_ok)", "fall", events["dip_start"])
    events["dip_back"] = first_edge(waves, "v(vdd)", "rise", events["dip_assert"], RAIL_LOW)
    events["dip_por_ok"] = first_edge(waves, "v(xdut.por_ok)", "rise", events["dip_back"])
    events["dip_ref_ok"] = first_edge(waves, "v(xdut.ref_ok)", "rise", events["dip_back"])
    events["dip_cal_en"] = first_edge(waves, "v(xdut.cal_en)", "rise", events["dip_back"])
    events["dip_release"] = first_edge(waves, "v(rst_n)", "rise", events["dip_back"])

    def lowest(name, start, end):
        inside = [v for t, v in zip(waves["time"], waves[name]) if start <= t <= end]
        return min(inside)

    def highest(name, start, end):
        inside = [v for t, v in zip(waves["time"], waves[name]) if start <= t <= end]
        return max(inside)

    events["bo_rail"] = lowest("v(vdd)", events["bo_start"], events["bo_back"])
    events["dip_rail"] = lowest("v(vdd)", events["dip_start"], events["dip_back"])
    events["bo_cal_en_max"] = highest("v(xdut.cal_en)", events["bo_start"], events["dip_start"])
    events["bo_por_min"] = lowest("v(xdut.por_ok)", events["bo_start"], events["bo_back"])
    return events


# plots

def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI, **PNG)
    plt.close(figure)
    return name


def plot_timing(waves, events, title):
    time = [t * 1e6 for t in waves["time"]]
    figure, (rail, logic) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [1, 2.2]})
    rail.plot(time, waves["v(vdd)"], color="black", lw=1)
    rail.axhspan(1.62, 1.98, color="tab:green", alpha=0.12, lw=0)
    rail.set_ylabel("vdd (V)")
    rail.set_ylim(0, 2.0)
    rail.set_title(title, fontsize=9)
    for label, start in (("power-up", 0.0), ("brown-out", events["bo_start"]),
                         ("dip", events["dip_start"])):
        rail.text(start * 1e6 + 2, 0.25, label, fontsize=8)

    traces = (("por_ok", "v(xdut.por_ok)"), ("ref_ok", "v(xdut.ref_ok)"), ("cmp", "v(cmp)"),
              ("cal_en", "v(xdut.cal_en)"), ("cal_done", "v(cal_done)"), ("rst_n", "v(rst_n)"))
    ticks = []
    for index, (label, name) in enumerate(reversed(traces)):
        base = 1.4 * index
        logic.plot(time, [base + v / 1.8 for v in waves[name]], lw=1, color=f"C{index}")
        ticks.append((base + 0.5, label))
    logic.set_yticks([y for y, _ in ticks], [label for _, label in ticks], fontsize=8)
    logic.set_ylim(-0.3, 1.4 * len(traces))
    logic.set_xlabel("time (us)")
    for key in ("rail_up", "release", "bo_start", "bo_release", "dip_back", "dip_release"):
        for axis in (rail, logic):
            axis.axvline(events[key] * 1e6, color="grey", lw=0.5, ls=":")
    logic.set_xlim(0, time[-1])
    return save(figure, "datasheet_timing.png")


def plot_brownout(waves, events, title):
    start = events["bo_start"] - 2e-6
    end = events["bo_release"] + 3e-6
    inside = [i for i, t in enumerate(waves["time"]) if start <= t <= end]
    time = [waves["time"][i] * 1e6 for i in inside]
    figure, axis = plt.subplots(figsize=SIZE)
    for label, name, style in (("vdd", "v(vdd)", "k-"), ("cmp", "v(cmp)", "C1--"),
                               ("rst_n", "v(rst_n)", "C0-")):
        axis.plot(time, [waves[name][i] for i in inside], style, lw=1.2, label=label)
    axis.axhline(RAIL_LOW, color="grey", lw=0.5, ls=":")
    assert_us = (events["bo_assert"] - events["bo_start"]) * 1e6
    release_us = (events["bo_release"] - events["bo_back"]) * 1e6
    axis.annotate(f"asserted {assert_us:.2f} us after\nthe rail leaves 1.62 V",
                  (events["bo_assert"] * 1e6, LOGIC_LEVEL), (events["bo_assert"] * 1e6 + 1.2, 1.05),
                  fontsize=8, arrowprops={"arrowstyle": "->", "lw": 0.6})
    axis.annotate(f"released {release_us:.2f} us after\nthe rail is back at 1.62 V",
                  (events["bo_release"] * 1e6, LOGIC_LEVEL),
                  (events["bo_release"] * 1e6 - 7.5, 0.45),
                  fontsize=8, arrowprops={"arrowstyle": "->", "lw": 0.6})
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_ylim(-0.1, 2.0)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8, loc="lower left")
    return save(figure, "datasheet_brownout.png")


def plot_reference(model, title):
    figure, axis = plt.subplots(figsize=SIZE)
    curves = sorted(model["reference"].items(), key=lambda item: float(item[0]))
    for index, (temp, (rails, vrefs)) in enumerate(curves):
        axis.plot(rails, vrefs, lw=1.2, color=f"C{index}", label=f"{float(temp):g} C")
    axis.axvspan(1.62, 1.98, color="tab:green", alpha=0.12, lw=0, label="operating range")
    axis.axvline(1.40, color="grey", lw=0.6, ls="--")
    axis.text(1.41, 0.02, "1.40 V", fontsize=8, color="grey", transform=axis.get_xaxis_transform())
    axis.set_xlabel("rail (V)")
    axis.set_ylabel("vref (V)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8, loc="lower right")
    return save(figure, "datasheet_vref.png")


def plot_trim(table, measured, band, title):
    figure, axis = plt.subplots(figsize=SIZE)
    axis.axhspan(*band, color="tab:green", alpha=0.12, lw=0, label="trip_falling limit")
    axis.plot([c for c, *_ in table], [trip for _, _, trip, _ in table], "C0.-", lw=1,
              label="divider fit (model)")
    for label, points, style in measured:
        axis.plot([c for c, _ in points], [v for _, v in points], style, ms=7, mfc="none",
                  label=label)
    axis.set_xlabel("trim code")
    axis.set_ylabel("falling trip (V)")
    axis.set_xticks(range(0, 16))
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8, loc="upper left")
    axis.grid(alpha=0.3)
    return save(figure, "datasheet_trim.png")


def plot_dac(model, title):
    codes = list(range(32))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(codes, [dac_threshold(model["params"], c) * 1e3 for c in codes], "C0-", lw=1,
              label="bit-weight fit (model)")
    axis.plot(codes, [t * 1e3 for t in model["dac_thresholds"]], "C1o", ms=4, mfc="none",
              label="measured")
    axis.axhline(0, color="grey", lw=0.5)
    axis.set_xlabel("DAC code")
    axis.set_ylabel("threshold, tap - vref (mV)")
    axis.set_xticks(range(0, 32, 4))
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8, loc="upper left")
    axis.grid(alpha=0.3)
    return save(figure, "datasheet_dac.png")


def plot_yield(model, band, title):
    width = 0.002
    low, high = band[0] - 0.01, band[1] + 0.01
    bins = [low + width * i for i in range(int(round((high - low) / width)) + 1)]
    figure, axis = plt.subplots(figsize=SIZE)
    for index, (temp, falls) in enumerate(zip(model["yield_temps"], model["yield_falls"])):
        values = [f for f in falls if f is not None]
        axis.hist(values, bins=bins, histtype="step", lw=1.2, color=f"C{index}",
                  label=f"trimmed, {temp} C")
    fixed = [f for f in model["yield_fixed_code_falls"] if f is not None and f > 0]
    axis.hist(fixed, bins=bins, histtype="step", lw=1, ls="--", color="grey",
              label=f"code {model['trim_code']} for all, 27 C")
    for edge in band:
        axis.axvline(edge, color="black", lw=0.8, ls=":")
    axis.set_xlabel("falling trip (V)")
    axis.set_ylabel("parts per 2 mV")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8, loc="upper left")
    return save(figure, "datasheet_yield.png")


# document

def cell(value):
    return "" if value is None else number(value)


def source_text(row, spec_folder, values):
    bench = row["figure"].split(".")[0]
    if not values:
        return "not measured"
    if bench in BENCH_SOURCE:
        return BENCH_SOURCE[bench]
    found = source(spec_folder, bench) or "run folder not found"
    if row["figure"] in FIGURE_SOURCE:
        return FIGURE_SOURCE[row["figure"]].format(cells=found)
    return found


def min_typ_max(figures):
    """Cells of a row's least, typical and greatest value; one value fills one cell."""
    if figures is None:
        return "", "", ""
    if figures["count"] == 1:
        if figures["typ"] is None:
            return cell(figures["min"]), "", ""
        return "", cell(figures["typ"]), ""
    return cell(figures["min"]), cell(figures["typ"]), cell(figures["max"])


def spec_table(spec_rows, measured, statuses, folders):
    lines = ["| Row | Condition | Limit | Min | Typ (tt) | Max | Unit | Measured at | From | "
             "Status |", "|---|---|---|---|---|---|---|---|---|---|"]
    for row in spec_rows:
        name = row["name"]
        figures = spread(measured.get(name, []))
        status = statuses.get(name, "not measured")
        low, typical, high = min_typ_max(figures)
        at = figures["at"] if figures else ""
        text = limit({**row, "unit": ""})
        origin = source_text(row, folders.get(name), measured.get(name))
        lines.append(f"| {name} | {row.get('about', '')} | {text} | {low} | {typical} | {high} | "
                     f"{row.get('unit', '')} | {at} | {origin} | {status} |")
    return lines


def locked_count(config):
    own = tomllib.loads(config.read_text())
    if "include" not in own:
        return 0
    return len(tomllib.loads((ROOT / own["include"]).read_text()).get("spec", []))


def corners_table(config):
    own = tomllib.loads(config.read_text())
    locked = tomllib.loads((ROOT / own["include"]).read_text()) if "include" in own else {}
    lines = ["| Corner | Process | vdd | Temperature | Resistors and capacitors |",
             "|---|---|---|---|---|"]
    for corner in locked.get("corner", []) + own.get("corner", []):
        parts = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | "
                     f"{corner['temp']} C | {parts} |")
    return lines


def range_text(figures, unit):
    if figures is None:
        return None
    if figures["count"] == 1:
        return f"{number(figures['min'])} {unit}".strip()
    return f"{number(figures['min'])} to {number(figures['max'])} {unit}".strip()


class Sheet:
    """The datasheet's lines, figures and open items as they are gathered."""

    def __init__(self, run, folder, model_folder, model_run, recover_folder, recover_run):
        self.run = run
        self.folder = folder
        self.spec = folder / TOP / "spec"
        self.model_folder = model_folder
        self.model_run = model_run
        self.recover_folder = recover_folder
        self.recover_run = recover_run
        self.lines = []
        self.missing = []
        self.config = ROOT / "signoff" / f"{TOP}.toml"
        self.rows = rows(self.config)
        self.locked = locked_count(self.config)
        self.measured = read_values(self.spec / "values.csv")
        self.statuses = match_status(self.rows, read_status(self.spec / "table.md"))
        self.folders = {row["name"]: self.spec for row in self.rows}
        self.by_name = {row["name"]: row for row in self.rows}
        self.model = None
        self.model_printed = None
        self.model_rows = []
        self.block_statuses = {}
        self.waves = None
        self.events = None

    def add(self, *lines):
        self.lines.extend(lines)

    def figures(self, name):
        return spread(self.measured.get(name, []))

    # inputs beside the signoff run

    def load_model(self):
        if not (self.model_folder / "model.json").exists():
            self.missing.append(f"The model bench's run folder `{self.model_folder}` holds no "
                                "model.json, so the trim, reference, DAC and yield plots are "
                                "left out.")
            return
        self.model = read_model(self.model_folder)
        log = self.model_folder / "command.log"
        if log.is_file():
            self.model_printed = printed(log.read_text(), [key for key, _, _ in MODEL_FIGURES])
        model_spec = self.model_folder.parents[1]
        if model_spec.resolve() == self.spec.resolve() or not (model_spec / "values.csv").is_file():
            return
        values = read_values(model_spec / "values.csv")
        table = match_status(self.rows, read_status(model_spec / "table.md"))
        for row in self.rows:
            name = row["name"]
            if row["figure"].startswith("model.") and name not in self.measured and name in values:
                self.measured[name] = values[name]
                self.statuses[name] = table.get(name, "not measured")
                self.folders[name] = model_spec
                self.model_rows.append(name)

    def load_recover(self):
        if not (self.recover_folder / "recover.txt").exists():
            self.missing.append(f"The recover bench's run folder `{self.recover_folder}` holds no "
                                "recover.txt, so the timing diagram is left out.")
            return
        self.waves = read_recover(self.recover_folder)
        self.events = recover_events(self.waves)

    # sections

    def head(self):
        self.add("_This file is written by `doc/make_datasheet.py` from the runs named in it._", "",
                 "# blurail-monitor", "")
        self.add(
            "blurail-monitor is a supply supervisor for the SKY130 1.8 V core rail. It holds the "
            "active-low reset `rst_n` at power-up and whenever the rail browns out below a falling "
            "trip of 1.50 V, and it runs from the very rail it watches. A MOS-only beta-multiplier "
            "reference, a trimmed res_high_po divider and a two-stage comparator with 20 to 50 mV "
            "of hysteresis make the decision. A coarse power-on reset holds reset on the low rails "
            "where the reference has no headroom. At every power-up a small sequencer cancels the "
            "comparator's offset with a 5-bit current DAC before it lets reset go.", "",
            "The circuit is hand-written SPICE on the sky130A kit, and the sequencer is "
            "SystemVerilog for sky130_fd_sc_hd. All seven blocks and the macro's top level are "
            "drawn in Magic, and every whole-circuit figure comes from the flat extraction of the "
            "macro, its blocks and the wiring between them together.", "")
        self.add(f"Unless a table says otherwise, the figures come from {self.run}.", "")
        features = []
        for name, words in FEATURES:
            if name in self.by_name:
                text = range_text(self.figures(name), self.by_name[name].get("unit", ""))
                if text:
                    features.append(f"- {words}: {text}")
        if features:
            self.add("Main figures, over the three sign-off corners unless a corner is named:", "",
                     *features, "")

    def pins(self):
        step = "about 1.5 %"
        if self.model is not None:
            # trim_trips scales with the anchor, so any trip serves to read the step
            table = trim_trips(self.model["params"], MID_CODE, 1.5)
            step = f"{table[MID_CODE + 1][3]:+.2f} % at code 9 (model fit at tt, trim table)"
        self.add("## Pins", "",
                 "| Pin | Direction | Levels | Function |",
                 "|---|---|---|---|",
                 "| vdd | supply | 0 to 1.98 V | Supervised rail, and the supply of every block |",
                 "| vss | ground | 0 V | Ground |",
                 "| clk | input | CMOS, vss to vdd | 1 MHz clock of the sequencer, needed from "
                 "power-up until two clocks after each calibration |",
                 "| trim3, trim2, trim1, trim0 | input | static, tied to vdd or vss | Divider code "
                 f"(trim3 is the MSB). Code 8 is the middle, and each step moves the trip by {step} |",
                 "| rst_n | output | push-pull, vss to vdd | Reset, active low |", "",
                 "The analog macro (`ip/blurail_monitor.spice`) and the sequencer (`rtl/bm_seq.sv`) "
                 "are separate blocks, joined at the macro's sequencer pins. Every one of them is a "
                 "rail-level logic signal.", "",
                 "| Macro pin | Direction at the macro | Function |",
                 "|---|---|---|",
                 "| por_ok | output | Coarse power-on reset released; low holds the sequencer in reset |",
                 "| ref_ok | output | Reference settled; a fall restarts the sequencer |",
                 "| cmp | output | Comparator decision, high while the rail is above the trip |",
                 "| cal_en | input | Both comparator inputs on vref and the DAC shifted half an LSB, "
                 "during the search |",
                 "| dac4 to dac0 | input | Offset DAC code (dac4 is the MSB), 16 at reset |",
                 "| cal_done | input | Calibration finished; enables hysteresis and the reset output |", "",
                 "The trim code is chosen once per part at 27 C, where it absorbs the reference's "
                 "process spread, and is then held. The clock must run for two clocks after "
                 "`rst_n` rises, which put the found code back on the DAC, and it can be stopped "
                 "after that. The quiescent current is measured with the clock stopped, on the "
                 "analog macro and the sequencer's d_cosim buffers. The sequencer's own leakage "
                 "is not in it, since the RTL in d_cosim draws no current. A later "
                 "power-on reset holds `rst_n` low until the clock runs again and a new "
                 "calibration has finished. "
                 "The testbenches drive `clk` through a kit buffer and 1 kohm with 2 ns edges, tie "
                 "the trim pins through 1 kohm, and load `rst_n` with a sky130_fd_sc_hd__buf_2 "
                 "input and 50 fF of wire.", "")

    def conditions(self):
        self.add("## Operating conditions", "",
                 "| Parameter | Min | Typ | Max | Unit |",
                 "|---|---|---|---|---|",
                 "| Rail, supervised | 0 | | 1.98 | V |",
                 "| Rail, operating (never resets) | 1.62 | 1.8 | 1.98 | V |",
                 "| Temperature | -40 | 27 | 125 | C |",
                 "| Clock | | 1 | | MHz |", "",
                 "The rows hold `rst_n` below 0.2 V from a 1.0 V rail on power-up and down to "
                 "0.9 V on a fall, and give no figure for lower rails.", "",
                 "The sign-off corners are the extremes of the operating range. Rows with "
                 "mismatch run the kit's statistical models with fixed seeds.", "",
                 *corners_table(self.config), "")

    def operation(self):
        self.add("## Operation", "")
        self.add(
            "While the coarse POR holds `por_ok` low, the sequencer stays in reset with `cal_en` "
            "and `cal_done` low and the DAC at code 16. Once `por_ok` and `ref_ok` are high and "
            "the uncalibrated comparator has reported a good rail on 8 consecutive clocks, the "
            "sequencer raises `cal_en`, which ties both comparator inputs to the reference, and "
            "searches the DAC code MSB first with 6 clocks a bit. It then restores the inputs and "
            "raises `cal_done`, which also switches the hysteresis on, and `rst_n` follows. For "
            "the first two clocks after `cal_done` the DAC sits at code 31, so that a rail still "
            "inside the hysteresis band reads low and reset waits for the rising trip. "
            "`cal_done` holds until the next power-on reset, so a brown-out that stays above the "
            "POR threshold releases reset on the comparator alone and keeps the calibration. "
            "A dip below the POR threshold clears `cal_done`, and the next power-up calibrates "
            "again.", "")
        if self.events is None:
            self.add("The waveforms of the recover bench were not available to this run, so the "
                     "timing diagram is left out.", "")
        else:
            self.timing_words()
        self.add(f"Timing rows over the corners, from {self.run}:", "",
                 "| Row | Condition | Min | Typ (tt) | Max | Limit | Unit |",
                 "|---|---|---|---|---|---|---|")
        for name in TIMING_ROWS:
            row = self.by_name.get(name)
            if row is None:
                continue
            figures = self.figures(name)
            low, typical, high = min_typ_max(figures) if figures else ("", "not measured", "")
            self.add(f"| {name} | {row.get('about', '')} | {low} | {typical} | {high} | "
                     f"{limit({**row, 'unit': ''})} | {row.get('unit', '')} |")
        self.add("")

    def timing_words(self):
        e = {key: value * 1e6 for key, value in self.events.items()
             if key not in ("bo_rail", "dip_rail", "bo_cal_en_max", "bo_por_min")}
        released = self.events["bo_por_min"] > LOGIC_LEVEL
        por = "The POR stays released, so `cal_done` holds" if released \
            else "`por_ok` falls during the brown-out"
        search = "no new search runs" if self.events["bo_cal_en_max"] < LOGIC_LEVEL \
            else "a new search runs"
        blocks = source(self.recover_folder.parents[1], self.recover_folder.parent.name)
        title = "recover bench, tt"
        plot = plot_timing(self.waves, self.events, title)
        zoom = plot_brownout(self.waves, self.events, "recover bench, tt, brown-out")
        self.add(
            f"The diagram below is the `recover` bench at tt ({blocks}), from "
            f"{self.recover_run}. The clock runs throughout, and every signal is plotted "
            "against its own rail level of 1.8 V.", "",
            f"![Power-up, brown-out and dip at tt]({plot})", "",
            f"On power-up the rail passes 1.62 V at {e['rail_up']:.1f} us. `por_ok` rises at "
            f"{e['por_ok']:.1f} us and `ref_ok` at {e['ref_ok']:.1f} us, after its own release "
            f"delay. `cal_en` is high from {e['cal_en']:.1f} to {e['cal_en_off']:.1f} us while "
            f"the search runs, and `cal_done` and `rst_n` rise at {e['release']:.1f} us, "
            f"{e['release'] - e['rail_up']:.1f} us after the rail passed 1.62 V.", "",
            f"The brown-out takes the rail down to {self.events['bo_rail']:.2f} V for about "
            f"{e['bo_back'] - e['bo_start']:.0f} us. `rst_n` falls "
            f"{e['bo_assert'] - e['bo_start']:.2f} us after the rail leaves 1.62 V and comes "
            f"back {e['bo_release'] - e['bo_back']:.2f} us after the rail returns past 1.62 V. "
            f"{por}, and {search} (`cal_en` peaks at {self.events['bo_cal_en_max'] * 1e3:.2f} "
            "mV).", "",
            f"The dip takes the rail to {self.events['dip_rail']:.2f} V. `rst_n` falls "
            f"{e['dip_assert'] - e['dip_start']:.2f} us and `por_ok` "
            f"{e['dip_por_off'] - e['dip_start']:.2f} us after the rail leaves 1.62 V, and "
            "`cal_done` is cleared with `por_ok`. After the rail is back at 1.62 V "
            f"(at {e['dip_back']:.1f} us), `por_ok` rises at {e['dip_por_ok']:.1f} us, `ref_ok` "
            f"at {e['dip_ref_ok']:.1f} us, a new search starts at {e['dip_cal_en']:.1f} us, and "
            f"`rst_n` is released at {e['dip_release']:.1f} us, "
            f"{e['dip_release'] - e['dip_back']:.1f} us after the rail's return.", "",
            f"![Brown-out at tt]({zoom})", "")

    def characteristics(self):
        self.add("## Electrical characteristics", "")
        text = ("Every row of the specification (the locked rows) and of the project, from "
                f"{self.run}.")
        report = self.folder / TOP / "report.json"
        if report.is_file():
            verdict = json.loads(report.read_text()).get("verdict")
            if verdict:
                text += f" That run of `signoff/{TOP}.toml` ended SIGNOFF {verdict}."
        if self.model_rows:
            text += f" The rows {' and '.join(self.model_rows)} come from {self.model_run}."
        self.add(
            text + " Min and Max run over every corner and mismatch sample a row names. Typ "
            "is the tt value, or the mean of the tt samples. A cell is left blank where the row "
            "gives one value only. From says which blocks the row's bench simulated from their "
            "Magic extraction (with wiring capacitance) and which from the schematic, or that "
            "the figure is the real-number model's or Icarus's. Status is signoff's verdict on "
            "the row, and a stretch row gates nothing.", "")
        self.add("### Specification", "",
                 *spec_table(self.rows[:self.locked], self.measured, self.statuses, self.folders),
                 "")
        self.add("### Project rows", "",
                 "These rows stand for the cases found in the design review "
                 "(`doc/design_review.rst`).", "",
                 *spec_table(self.rows[self.locked:], self.measured, self.statuses, self.folders),
                 "")
        self.drawn_blocks()

    def drawn_blocks(self):
        lines = []
        for config in configurations():
            if config.stem == TOP:
                continue
            spec = self.folder / config.stem / "spec"
            if not (spec / "values.csv").is_file():
                lines.append(f"| {config.stem} | | | | not run | | | |")
                self.missing.append(f"The configuration of {config.stem} was not run.")
                continue
            measured = read_values(spec / "values.csv")
            statuses = match_status(rows(config), read_status(spec / "table.md"))
            area = verdict = ""
            report = self.folder / config.stem / "report.json"
            if report.is_file():
                record = json.loads(report.read_text())
                figure = next((value for key, value in record.get("figures", {}).items()
                               if key.endswith(".area_um2")), None)
                area = f"{figure:,.0f}" if isinstance(figure, (int, float)) else ""
                verdict = f"SIGNOFF {record['verdict']}" if record.get("verdict") else ""
            for row in rows(config):
                name = row["name"]
                figures = spread(measured.get(name, []))
                shown = range_text(figures, row.get("unit", "")) or "not measured"
                status = statuses.get(name, "not measured")
                self.block_statuses[f"{config.stem}: {name}"] = status
                lines.append(f"| {config.stem} | {verdict} | {area} | {name} | {limit(row)} | "
                             f"{shown} | {figures['at'] if figures else ''} | {status} |")
        if not lines:
            return
        self.add("### Drawn blocks alone", "",
                 "Each drawn block also has a configuration of its own, in which its row runs on "
                 "its extracted layout with the other blocks' schematics around it, and signoff "
                 "checks its DRC and LVS there. The macro's own configuration, "
                 "`blurail_monitor_top`, runs its row on the extracted macro and checks its LEF "
                 "as well. The verdict is that of the block's whole run, "
                 f"DRC and LVS included. From {self.run}:", "",
                 "| Block | Verdict | Area (um2) | Row | Limit | Figure | Measured at | Status |",
                 "|---|---|---|---|---|---|---|---|", *lines, "")

    def trip_corners(self):
        lines = []
        for corner in CORNERS:
            log = self.spec / "trip" / corner / "command.log"
            if not log.is_file():
                continue
            found = printed(log.read_text(), ["fall_mid_v", "code", "fall_v", "rise_v", "hyst_mv"])
            lines.append(f"| {corner} | {found['fall_mid_v']:.4f} | {found['code']:.0f} | "
                         f"{found['fall_v']:.4f} | {found['rise_v']:.4f} | "
                         f"{found['hyst_mv']:.1f} |")
        if not lines:
            self.missing.append("The trip bench's run folders are missing, so the trips at each "
                                "corner are left out.")
            return
        self.add(
            "The trip bench picks the divider code at 27 C from one run at code 8, aiming at "
            "1.50 V, and then calibrates the whole circuit and sweeps the rail at the corner's "
            "temperature with that code held. Trips are read on `rst_n`. Figures from "
            f"{self.run}, with the blocks {source(self.spec, 'trip')}:", "",
            "| Corner | Falling trip at code 8, 27 C (V) | Code | Falling trip (V) | "
            "Rising trip (V) | Hysteresis (mV) |",
            "|---|---|---|---|---|---|", *lines, "")

    def trim(self):
        self.add("## Trip and trim", "")
        self.trip_corners()
        if self.model is None:
            self.add("The model bench's run was not available, so the trim table is left out.", "")
            return
        model = self.model
        code = int(model["trim_code"])
        table = trim_trips(model["params"], code, model["transistor_fall"])
        trim_run = self.spec / "trim" / "tt" / "run.log"
        bench = {}
        if trim_run.is_file():
            found = printed(trim_run.read_text(), ["trip0_v", "trip8_v", "trip15_v"])
            bench = {0: found["trip0_v"], 8: found["trip8_v"], 15: found["trip15_v"]}
        else:
            self.missing.append(f"The trim bench's tt run (`{trim_run.parent}`) is missing, so "
                                "the trim plot shows no transistor trips at codes 0, 8 and 15.")
        self.add(
            "The divider's 16 codes come from one operating point of bm_div "
            f"({model['netlist'].get('bm_div', 'schematic')}) at a 1.5 V rail, fitted as "
            "tap = vdd ratio / (1 + step (code - 8)). The model's falling trip at each code is "
            f"anchored at the transistors' trip at the tt code ({code}, "
            f"{model['transistor_fall']:.4f} V), and it scales as 1 / (ratio - line) because "
            f"vref follows the rail by {model['params']['VREF_LINE'] * 1e3:.1f} mV/V. Model "
            f"figures are from {self.model_run}. The trim bench's trips come from {self.run}. "
            "That bench falls at 4 mV/us and reads `cmp` after one calibration, so its trips sit "
            "a few mV from the trip bench's.", "",
            "| Code | tap/rail (fit) | Falling trip, model (V) | Shift from code 8 (%) | "
            "Falling trip, transistors (V) |",
            "|---|---|---|---|---|")
        for c, ratio, trip, shift in table:
            measured = []
            if c == code:
                measured.append(f"{model['transistor_fall']:.4f} (model bench)")
            if c in bench:
                measured.append(f"{bench[c]:.4f} (trim bench)")
            self.add(f"| {c} | {ratio:.5f} | {trip:.4f} | {shift:+.2f} | {', '.join(measured)} |")
        self.add("")
        spans = [self.figures(name) for name in ("trim_span_high", "trim_span_low")]
        if all(figures and figures["typ"] is not None for figures in spans):
            self.add(f"At tt the model puts code 15 at {table[15][3]:+.2f} % and code 0 at "
                     f"{table[0][3]:+.2f} % of code 8, against {spans[0]['typ']:+.2f} % and "
                     f"{spans[1]['typ']:+.2f} % in the rows trim_span_high and trim_span_low.", "")
        points = [("transistors, model bench", [(code, model["transistor_fall"])], "C3s")]
        if bench:
            points.append(("transistors, trim bench", sorted(bench.items()), "C1o"))
        band = self.band("trip_falling", (1.45, 1.55))
        plot = plot_trim(table, points, band, "falling trip against trim code, tt")
        spread_plot = plot_yield(model, band, "modelled falling trip, 2000 parts, tt")
        self.add(f"![Falling trip against trim code]({plot})", "",
                 "The model's spread of the trimmed trip over 2000 parts is below. Each part draws "
                 "its mismatch of vref, divider, offset, DAC and hysteresis, is trimmed at 27 C "
                 "as in the trip bench, and is then held at -40, 27 and 125 C. The dashed curve "
                 f"puts every part at code {code}, which shows the spread that the trim removes. "
                 f"From {self.model_run} (model).", "",
                 f"![Modelled falling trip of 2000 parts]({spread_plot})", "")

    def offset_note(self):
        """The model's offset spread beside the cal bench's, which draws other samples."""
        model_sigma = self.model["params"].get("OFFSET_SIGMA")
        raw = self.measured.get("offset_before_cal", [])
        typical = [value for corner, _, value in raw if corner == "tt"]
        if model_sigma is None or len(typical) < 2:
            return ""
        mean = sum(typical) / len(typical)
        sigma = (sum((v - mean) ** 2 for v in typical) / (len(typical) - 1)) ** 0.5
        return (f" The parts draw their offset with a sigma of {model_sigma * 1e3:.2f} mV, from "
                f"20 copies of the comparator path in the model bench. The cal bench's "
                f"{len(typical)} samples at tt give {sigma:.2f} mV before calibration (row "
                "offset_before_cal), with other seeds and the whole calibration path.")

    def band(self, name, default):
        row = self.by_name.get(name, {})
        return (row.get("min", default[0]), row.get("max", default[1]))

    def reference(self):
        self.add("## Reference", "")
        if self.model is None:
            self.add("The model bench's run was not available, so the reference plot is left "
                     "out.", "")
            return
        params = self.model["params"]
        plot = plot_reference(self.model, "vref against rail, tt")
        por = range_text(self.figures("por_falling_threshold"), "V")
        below = (f"Rails below the POR threshold ({por} over the corners, row "
                 "por_falling_threshold) are held in reset by the POR whatever vref does, and the "
                 "sweeps are plotted there as ngspice returned them." if por else "")
        self.add(
            "vref against the rail at three temperatures, from DC sweeps of bm_ref "
            f"({self.model['netlist'].get('bm_ref', 'schematic')}) in {self.model_run}. The fit "
            f"gives {params['VREF_27']:.4f} V at 27 C and 1.8 V, a slope of "
            f"{params['VREF_LINE'] * 1e3:.1f} mV/V above the headroom point, and headroom down "
            f"to a rail of about {params['VREF_HEAD']:.2f} V at tt. The dashed line marks 1.40 V, "
            f"the lowest rail of the line regulation row. {below}".rstrip(), "",
            f"![vref against rail]({plot})", "")

    def comparator(self):
        self.add("## Comparator and offset DAC", "")
        if self.model is None:
            self.add("The model bench's run was not available, so the DAC plot is left out.", "")
            return
        params = self.model["params"]
        span = sum(params[f"DAC_W{i}"] for i in range(5))
        misfit = max(abs(dac_threshold(params, c) - t)
                     for c, t in enumerate(self.model["dac_thresholds"]))
        plot = plot_dac(self.model, "DAC transfer with hysteresis off, tt")
        self.add(
            "The offset DAC steers unit currents into the comparator's load. The plot gives the "
            "input-referred threshold (tap - vref at which `cmp` switches, hysteresis off) at "
            "each of the 32 codes beside the model's fit of one weight a bit. The thresholds "
            "were measured on the comparator path with "
            f"{blocks_text(self.model, ('bm_ref', 'bm_calsw', 'bm_comp', 'bm_dac'))}, "
            f"in {self.model_run}. The fit puts the LSB at {params['DAC_W0'] * 1e3:.2f} mV and "
            f"the whole span at {span * 1e3:.1f} mV, and it misses the measured thresholds by "
            f"{misfit * 1e3:.2f} mV at most.", "",
            f"![DAC transfer]({plot})", "")

    def model_section(self):
        self.add("## Real-number model", "")
        if self.model is None:
            self.add("The model bench's run was not available.", "")
            return
        blocks = blocks_text(self.model, tuple(self.model["netlist"]))
        self.add(
            "The real-number SystemVerilog model (`model/blurail_monitor.sv`) takes its "
            "parameters from block simulations at the corner it runs at. Its falling and rising "
            "trips at the trimmed code, its falling trip at divider codes 0 and 15 and its "
            "power-up release are compared with the whole circuit's. The block runs used "
            f"{blocks}. The noise figure is an estimate from .noise, since the devices are "
            f"silent in a transient. Figures printed by the model bench in {self.model_run}:", "")
        if self.model_printed is None:
            self.add("The bench's command.log is missing, so its printed figures are left out.", "")
            self.missing.append("The model bench printed no figures (command.log is missing).")
            return
        self.add("| Figure | Value | Unit |", "|---|---|---|")
        for key, words, unit in MODEL_FIGURES:
            value = self.model_printed[key]
            shown = f"{value:.0f}" if key == "code" else f"{value:.4g}"
            self.add(f"| {words} | {shown} | {unit} |")
        self.add("")

    def layout(self):
        self.add("## Layout", "",
                 "The macro and its seven blocks are Magic Tcl scripts in `layout/` that place "
                 "the kit's device generators, or the drawn blocks, and draw their own wiring. "
                 "The pictures are drawn by `layout/png.py` from the layouts and are not tied to "
                 "a run. The notes are in `doc/layout_*.md`, the macro's floorplan and pins in "
                 "`doc/layout_blurail_monitor.md`.", "",
                 "![blurail_monitor](layout_blurail_monitor.png)", "",
                 "| bm_ref | bm_div | bm_calsw | bm_comp |", "|---|---|---|---|",
                 "| ![bm_ref](layout_bm_ref.png) | ![bm_div](layout_bm_div.png) | "
                 "![bm_calsw](layout_bm_calsw.png) | ![bm_comp](layout_bm_comp.png) |", "",
                 "| bm_dac | bm_por | bm_out |", "|---|---|---|",
                 "| ![bm_dac](layout_bm_dac.png) | ![bm_por](layout_bm_por.png) | "
                 "![bm_out](layout_bm_out.png) |", "")

    def open_items(self):
        missed, absent = [], []
        every = {row["name"]: self.statuses.get(row["name"], "not measured") for row in self.rows}
        for name, status in {**every, **self.block_statuses}.items():
            if status.startswith("not met"):
                missed.append(name)
            elif status.startswith("not measured"):
                absent.append(name)
        self.add("## Not met and not measured", "")
        lines = []
        if missed:
            lines.append(f"- Not met: {', '.join(missed)}.")
        else:
            lines.append("- Every measured row is met.")
        if absent:
            lines.append(f"- Not measured in these runs: {', '.join(absent)}.")
        lines += [f"- {text}" for text in self.missing]
        pending = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
                   if line.strip()]
        if pending:
            lines.append(f"- Open in `signoff/pending`, each with its reason: {', '.join(pending)}.")
        runs = {self.run, self.model_run, self.recover_run}
        if len(runs) > 1:
            lines.append(f"- The tables and plots draw on {len(runs)} runs, and each is named "
                         "where it is used.")
        lines += [
            "- The timing diagram, the reference curves, the trim table and the DAC transfer are "
            "at tt only.",
        ]
        self.add(*lines, "")

    def write(self):
        self.load_model()
        self.load_recover()
        for old in DOC.glob("datasheet_*.png"):
            old.unlink()
        self.head()
        self.pins()
        self.conditions()
        self.operation()
        self.characteristics()
        self.trim()
        self.reference()
        self.comparator()
        self.model_section()
        self.layout()
        self.open_items()
        (DOC / "datasheet.md").write_text("\n".join(self.lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(usage=__doc__.split("\n\n")[1].removeprefix("Usage: "))
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build/signoff"))
    parser.add_argument("--model")
    parser.add_argument("--model-run")
    parser.add_argument("--recover")
    parser.add_argument("--recover-run")
    args = parser.parse_args()
    folder = Path(args.folder)
    for name in ("model", "recover"):
        if getattr(args, name) and not getattr(args, f"{name}_run"):
            parser.error(f"--{name} needs --{name}-run")
    run = run_name(folder)
    spec = folder / TOP / "spec"
    model = Path(args.model) if args.model else spec / "model" / "tt"
    recover = Path(args.recover) if args.recover else spec / "recover" / "tt"
    sheet = Sheet(run, folder, model, args.model_run or run, recover, args.recover_run or run)
    sheet.write()
    for text in sheet.missing:
        print(f"make_datasheet: {text}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        sys.exit(f"make_datasheet: {error}")

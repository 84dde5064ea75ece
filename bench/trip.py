#!/usr/bin/env python3
"""Falling trip and hysteresis at the rail, after divider trim and calibration.

The divider code is searched at 27 C with one run at mid code, and then held for a
confirming run at the corner's temperature. Blocks named after --schematic come from ip/
and the others from signoff's netlist, so a configuration that lists one drawn block can
run the whole circuit around it.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.trim import MID_CODE, choose_code, code_pins, held_value  # noqa: E402
from meas.waves import MeasureError, read_wrdata, trip_points  # noqa: E402

TARGET_27C = 1.50
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""

# rail: power up and calibrate, then a slow fall through the trip and back
# (wide sweep at mid code, since the untrimmed trip may lie 10 % off)
SWEEPS = {
    "search": {"high": 1.70, "low": 1.30, "rate_mv_us": 2.0},
    "confirm": {"high": 1.62, "low": 1.40, "rate_mv_us": 1.0},
}
CAL_END_US = 120.0


def drawn_top(netlist):
    """Whether the netlist holds the drawn top as its flat extraction, to stand in for ip/'s."""
    return re.search(r"(?mi)^\.subckt blurail_monitor\s", Path(netlist).read_text()) is not None


def deck(header, netlist, code, temp, sweep, schematics):
    high, low, rate = sweep["high"], sweep["low"], sweep["rate_mv_us"]
    fall_us = (high - low) * 1e3 / rate
    t_top = CAL_END_US + 10
    t_low = t_top + fall_us
    t_end = t_low + fall_us
    pins = code_pins(code)
    trim_nodes = " ".join("vdd" if pin else "0" for pin in pins)
    fixture = "".join(f".include {ROOT}/ip/{name}.spice\n" for name in schematics)
    if not drawn_top(netlist):
        fixture += f".include {ROOT}/ip/blurail_monitor.spice\n"
    return f"""trip at trim code {code}, {temp} C
.include {header}
.include {netlist}
{fixture}.include whole.spice
.temp {temp}

vrail rail 0 pwl(0 0 10u 1.8 {CAL_END_US}u 1.8 {t_top}u {high} {t_low:.1f}u {low} {t_end:.1f}u {high})
rrail rail vdd 10
xclk vdd 0 clk bench_clock
xdut vdd 0 vdd clk {trim_nodes} rst_n cmp cal_done bm_whole

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst_n) v(cal_done)
tran 100n {t_end}u 0 200n
wrdata trip.txt v(vdd) v(rst_n) v(cal_done)
.endc
.end
"""


def run(header, netlist, code, temp, sweep, folder, name, schematics, falling_only=False):
    path = folder / f"{name}.sp"
    path.write_text(deck(header, netlist, code, temp, sweep, schematics))
    (folder / f"{name}.txt").unlink(missing_ok=True)
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True
    )
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed on {name}, see {name}.log")
    (folder / "trip.txt").rename(folder / f"{name}.txt")
    waves = read_wrdata(folder / f"{name}.txt", ["vdd", "rst_n", "cal_done"])
    if max(waves["cal_done"]) < 0.5 * 1.8:
        raise MeasureError(f"{name}: calibration never finished")
    return trip_points(waves["time"], waves["vdd"], waves["rst_n"], start=CAL_END_US * 1e-6,
                       rising=not falling_only)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", nargs="*", default=[], help="blocks taken from ip/")
    schematics = parser.parse_args().schematic
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))

    # the fixture names the project's root as signoff's decks do
    for name in ("whole.spice", "seq_cosim.spice"):
        text = (ROOT / "bench" / name).read_text().replace("$ROOT", str(ROOT))
        text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
        (folder / name).write_text(text.replace(f"{ROOT}/bench/seq_cosim.spice", "seq_cosim.spice"))

    # codes and the band return that the whole-circuit benches hold for this corner
    fixture = (ROOT / "bench" / "whole.spice").read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        held_code = held_value(fixture, "trimmed", vdd)
        band_return = held_value(fixture, "band_return", vdd)
    except ValueError as error:
        print(f"trip: bench/whole.spice: {error}", file=sys.stderr)
        return 1

    try:
        fall_mid, _ = run(header, netlist, MID_CODE, 27, SWEEPS["search"], folder, "search", schematics)
        code = choose_code(fall_mid, TARGET_27C)
        fall, rise = run(header, netlist, code, temp, SWEEPS["confirm"], folder, "confirm", schematics)
    except MeasureError as error:
        print(f"trip: {error}", file=sys.stderr)
        return 1

    print(f"fall_mid_v = {fall_mid:.4f}")
    print(f"code = {code}")
    print(f"fall_v = {fall:.4f}")
    print(f"rise_v = {rise:.4f}")
    print(f"hyst_mv = {(rise - fall) * 1e3:.2f}")
    print(f"held_code = {held_code:.0f}")
    print(f"code_diff = {code - held_code:.0f}")
    print(f"band_return_share = {(band_return - fall) / (rise - fall):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

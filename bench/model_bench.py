#!/usr/bin/env python3
"""Real-number model: block runs, parameter fit, agreement with the transistors and yield.

Everything is simulated at the corner the bench runs at, in its own folder, from the header
and netlist that signoff supplies. The comparator's mismatch and the reference's and
divider's come from 20-copy decks of their own with the kit's mismatch switched on.
With --codes it runs only the DAC's code triangles and prints the DAC's spans and step.
"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

from meas.trim import MID_CODE, choose_code  # noqa: E402
from meas.waves import MeasureError, crossings, read_wrdata  # noqa: E402
from model import fit  # noqa: E402
import trip  # noqa: E402

COPIES = 20               # as many as the cal bench's samples
WORKERS = 4               # ngspice runs side by side, one folder and one thread each
MISMATCH_SEED = 4711
YIELD_SAMPLES = 2000
YIELD_SEED = 9001
YIELD_TEMPS = (-40, 27, 125)
# The population's rail moves in 2 us steps (2 mV on the confirming fall), so its trips read
# up to 2 mV low; the nominal part's runs use 100 ns.
YIELD_STEP_NS = 2000.0
TRIP_RAIL = 1.50
BENCH_RATE = 1e3  # V/s, the rail's fall in the trip bench's confirming sweep
BLOCKS = ("bm_ref", "bm_div", "bm_calsw", "bm_comp", "bm_dac", "bm_por", "bm_out")

# The end codes trip near 1.30 and 1.63 V at tt, outside the confirming sweep, so each has a
# sweep of its own. Only the falling trip is compared there, since code 0's lies close to
# ref_ok's, after which the sequencer starts again.
END_SWEEPS = {
    0: {"high": 1.42, "low": 1.26, "rate_mv_us": 1.0},
    15: {"high": 1.74, "low": 1.54, "rate_mv_us": 1.0},
}
RELEASE_RAIL = 1.62       # V, the power-up release counts from here on the 10 us ramp
RAMP_US = 10.0            # both benches ramp 0 to 1.8 V in 10 us

SOURCES = {}


class BenchError(RuntimeError):
    pass


class CrossingError(BenchError):
    """A triangle that the output did not follow both ways."""


# ngspice

def ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?m)^Error|simulation\(s\) aborted|no such vector", log):
        raise BenchError(f"ngspice failed on {name}, see {name}.log")
    return log


def printed(log, name):
    """A value printed as 'name = number' by the deck, exactly once."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    value = float(found[0])
    if not math.isfinite(value):
        raise BenchError(f"{name} is {found[0]}")
    return value


def mismatch_header(header, folder, seed):
    """A copy of the corner's header with the kit's mismatch on and a fixed seed."""
    text = Path(header).read_text()
    if not re.search(r"(?m)^\.param MC_MM_SWITCH=\d", text):
        raise BenchError("the header sets no MC_MM_SWITCH")
    text = re.sub(r"(?m)^\.param MC_MM_SWITCH=\d", ".param MC_MM_SWITCH=1", text)
    text = re.sub(r"(?m)^\.option seed=.*$", "", text) + f"\n.option seed={seed}\n"
    path = folder / f"header_mismatch_{seed}.spice"
    path.write_text(text)
    return path


def sparse_header(header, folder):
    """A copy of the header without KLU, which breaks .noise."""
    text = Path(header).read_text()
    text = re.sub(r"(?mi)^(\.options?\b.*)\bklu\b", r"\1", text)
    path = folder / "header_sparse.spice"
    path.write_text(text)
    return path


# comparator path with its own reference, the tap at vref plus the drive
# DC sweeps of this path fall back to gmin stepping at every point (about 0.1 s each), so the
# thresholds come from triangles in transient, one per code, taken as the midpoint of the
# rising and falling crossings with hysteresis off.

CONTROL_NETS = (("csw", "ccsw"), ("hyst", "chys"), ("dcal", "cdcal"), ("d4", "c4"), ("d3", "c3"),
                ("d2", "c2"), ("d1", "c1"), ("d0", "c0"))


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def controls(waves):
    """Control sources at 0 or 1 and the rail-level pins they drive through 1k.

    waves maps a control (ccsw, chys, cdcal, c4 .. c0, drive) to a level or a list of
    (time, value) points.
    """
    lines = []
    for name in ("drive",) + tuple(ctl for _, ctl in CONTROL_NETS):
        wave = waves.get(name, 1.0 if name == "c4" else 0.0)
        source = pwl(wave) if isinstance(wave, list) else f"dc {wave}"
        lines.append(f"v{name} {name} 0 {source}")
    for pin, ctl in CONTROL_NETS:
        lines.append(f"b{pin} {pin}_s 0 v = v({ctl})*v(vdd)\nr{pin} {pin}_s {pin} 1k")
    return "\n".join(lines) + "\n"


def core(n):
    return f"""xref{n} vdd 0 vref{n} nbias{n} pbias{n} ref_ok{n} bm_ref
cw_vref{n} vref{n} 0 20f
btap{n} tapf{n} 0 v = v(vref{n}) + v(drive)
rtap{n} tapf{n} tap{n} 290k
cw_tap{n} tap{n} 0 15f
xsw{n} vdd 0 csw tap{n} vref{n} inp{n} inn{n} bm_calsw
xcomp{n} vdd 0 nbias{n} inp{n} inn{n} hyst trim_l{n} trim_r{n} cmp{n} bm_comp
xdac{n} vdd 0 nbias{n} vref{n} dcal d4 d3 d2 d1 d0 trim_l{n} trim_r{n} bm_dac
xlp{n} cmpb{n} cmp{n} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xln{n} cmpb{n} cmp{n} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cw_cmp{n} cmp{n} 0 10f
"""


def deck_head(title, header, netlist, rail):
    return f"""{title}
.include {header}
.include {netlist}
vsup rail 0 dc {rail}
rsup rail vdd 10
"""


EDGE = 10e-9


class Schedule:
    """Triangles of the drive, one a step of the DAC code or of another control."""

    def __init__(self, start=10e-6):
        self.time = start
        self.drive = [(0.0, 0.0)]
        self.levels = {}
        self.periods = []

    def triangle(self, low, high, slope, settle=0.0, **levels):
        """One triangle from low to high and back; the drive waits at low for settle first."""
        half = (high - low) / slope
        t0 = self.time
        for name, level in levels.items():
            wave = self.levels.setdefault(name, [(0.0, level)])
            wave += [(t0, wave[-1][1]), (t0 + EDGE, level)]
        t1 = t0 + settle
        self.drive += [(t0, self.drive[-1][1]), (t0 + EDGE, low), (t1 + EDGE, low),
                       (t1 + half, high), (t1 + 2 * half, low)]
        self.periods.append((t1, t1 + half, t1 + 2 * half, levels))
        self.time = t1 + 2 * half + 1e-6

    def waves(self):
        waves = {"drive": self.drive}
        for name, wave in self.levels.items():
            waves[name] = wave + [(self.time, wave[-1][1])]
        return waves


def code_levels(code, **more):
    levels = {f"c{i}": float((code >> i) & 1) for i in range(5)}
    levels.update(more)
    return levels


def crossings_in(time, drive, output, rail, start, end, rising):
    """Drive at each crossing of half the rail by the output between start and end."""
    found = []
    for i in range(1, len(time)):
        if not start < time[i] <= end:
            continue
        level = 0.5 * rail[i]
        before, after = output[i - 1] - level, output[i] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            share = before / (before - after)
            found.append(drive[i - 1] + share * (drive[i] - drive[i - 1]))
    return found


def trips(waves, output, period):
    """Rising and falling trips of one triangle; the first of each, after overload."""
    t0, t_mid, t_end, _ = period
    args = (waves["time"], waves["v(drive)"], waves[output], waves["v(vdd)"])
    up = crossings_in(*args, t0, t_mid, True)
    down = crossings_in(*args, t_mid, t_end, False)
    if not up or not down:
        raise CrossingError(f"{output}: no crossing both ways in the triangle from {t0 * 1e6:.1f} us")
    return up[0], down[0]


def transient(folder, name, text, schedule, outputs, step):
    text += f"""
.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(drive) {" ".join(outputs)}
tran {step:.3g} {schedule.time:.9g} 0 {2 * step:.3g}
wrdata {name}.txt v(vdd) v(drive) {" ".join(outputs)}
.endc
.end
"""
    ngspice(folder, name, text)
    return read_wrdata(folder / f"{name}.txt", ["v(vdd)", "v(drive)"] + list(outputs))


# reference curve, comparator thresholds, hysteresis, pole and noise of the nominal part

def run_reference(folder, header, netlist):
    sweeps = "".join(f"option temp={t}\ndc vsup 1.98 0.6 -0.02\nwrdata reference_{t}.txt v(vdd) v(vref0)\n"
                     for t in YIELD_TEMPS)
    text = deck_head("model fit: reference against rail and temperature", header, netlist, 1.98)
    text += f"""xref vdd 0 vref0 nbias pbias ref_ok bm_ref
cw_vref vref0 0 20f
xdac vdd 0 nbias vref0 0 vdd 0 0 0 0 trim_l trim_r bm_dac
rload_l vdd trim_l 200k
rload_r vdd trim_r 200k

.control
set wr_singlescale
set wr_vecnames
{sweeps}.endc
.end
"""
    ngspice(folder, "reference", text)
    curves = {}
    for temp in YIELD_TEMPS:
        waves = read_wrdata(folder / f"reference_{temp}.txt", ["v(vdd)", "v(vref0)"])
        curves[temp] = (list(waves["v(vdd)"]), list(waves["v(vref0)"]))
    return curves


TRANSFER_SLOPE = 1e3      # V/s of the drive for the code triangles
DESIGN_LSB = 1.7e-3       # V, the step the DAC is drawn for at tt


def window(code):
    """Drive range of a code's triangle.

    It reaches 20 mV past zero on the far side and 20 mV past two and a half times the
    code's place in the design, so a DAC of twice its drawn strength is still measured.
    """
    place = 2.5 * (code - 16) * DESIGN_LSB
    return min(place, 0.0) - 0.02, max(place, 0.0) + 0.02

SLOW_SLOPE = 50.0         # V/s, a near-static ramp


def run_transfer(folder, header, netlist):
    """Threshold at every DAC code, hysteresis off, then code 16's with the calibration shift."""
    transfer = Schedule()
    for code in range(32):
        transfer.triangle(*window(code), TRANSFER_SLOPE, **code_levels(code, cdcal=0.0))
    transfer.triangle(*window(16), TRANSFER_SLOPE, **code_levels(16, cdcal=1.0))
    text = deck_head("model fit: comparator thresholds at every code", header, netlist, TRIP_RAIL)
    text += controls(transfer.waves()) + core(0)
    waves = transient(folder, "transfer", text, transfer, ["v(cmp0)"], 0.2e-6)
    thresholds = []
    for period in transfer.periods:
        up, down = trips(waves, "v(cmp0)", period)
        thresholds.append(0.5 * (up + down))
    th_cal = thresholds.pop()
    return thresholds, th_cal


def run_comparator(folder, header, netlist, ratio, line):
    """Thresholds at every DAC code, the calibration shift, hysteresis, pole and step delay."""
    bench_slope = (ratio - line) * BENCH_RATE  # V/s of tap - vref on the trip bench
    thresholds, th_cal = run_transfer(folder, header, netlist)

    # code 16, hysteresis on: a near-static triangle, one at the trip bench's slope, then
    # 50 mV steps each way
    th16 = thresholds[16]
    ramps = Schedule()
    ramps.triangle(th16 - 0.02, th16 + 0.02, SLOW_SLOPE, **code_levels(16))
    ramps.triangle(th16 - 0.02, th16 + 0.02, bench_slope, **code_levels(16))
    t_step = ramps.time + 20e-6
    ramps.drive += [(ramps.time, th16 - 0.05), (t_step, th16 - 0.05), (t_step + 100e-9, th16 + 0.05),
                    (t_step + 20e-6, th16 + 0.05), (t_step + 20.1e-6, th16 - 0.05)]
    ramps.time = t_step + 40e-6
    text = deck_head("model fit: comparator hysteresis and pole", header, netlist, TRIP_RAIL)
    text += controls({**ramps.waves(), "chys": 1.0}) + core(0)
    waves = transient(folder, "hysteresis", text, ramps, ["v(cmp0)"], 0.5e-6)
    slow_rise, slow_fall = trips(waves, "v(cmp0)", ramps.periods[0])
    bench_rise, bench_fall = trips(waves, "v(cmp0)", ramps.periods[1])

    def edge_time(rising, start):
        time, out, rail = waves["time"], waves["v(cmp0)"], waves["v(vdd)"]
        for i in range(1, len(time)):
            if time[i] <= start:
                continue
            level = 0.5 * rail[i]
            if (rising and out[i - 1] < level <= out[i]) or (not rising and out[i - 1] > level >= out[i]):
                return time[i - 1] + (time[i] - time[i - 1]) * (out[i - 1] - level) / (out[i - 1] - out[i])
        raise BenchError("no output edge after the step")

    values = {
        "th_cal": th_cal, "slow_rise": slow_rise, "slow_fall": slow_fall,
        "bench_rise": bench_rise, "bench_fall": bench_fall,
        "delay_rise": edge_time(True, t_step) - (t_step + 50e-9),
        "delay_fall": edge_time(False, t_step + 20e-6) - (t_step + 20.05e-6),
    }
    return thresholds, values, bench_slope


def run_noise(folder, header, netlist, f_max):
    """Input-referred noise of the first stage, integrated to f_max; an estimate.

    The output is the first stage's differential output (the DAC's trim nodes), at code 16
    with the drive at zero, so the stage sits within a millivolt of balance. An operating
    point with the whole comparator at its threshold does not converge, and the second
    stage's noise, divided by the first stage's gain, is left out.
    """
    text = deck_head("model fit: comparator noise near its threshold", sparse_header(header, folder),
                     netlist, TRIP_RAIL)
    text += controls({"c4": 1.0}).replace("vdrive drive 0 dc 0.0", "vdrive drive 0 dc 0 ac 1")
    text += core(0) + """
.control
set wr_singlescale
set wr_vecnames
noise v(trim_l0, trim_r0) vdrive dec 20 1 100meg
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""
    ngspice(folder, "noise", text)
    waves = read_wrdata(folder / "noise.txt", ["inoise_spectrum"])
    freqs, density = list(waves["time"]), list(waves["inoise_spectrum"])
    return fit.integrated_noise(freqs, density, f_max), freqs, density


# divider, every code

def run_divider(folder, header, netlist):
    parts = []
    for code in range(16):
        pins = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in (3, 2, 1, 0))
        parts.append(f"xdiv{code} vdd 0 {pins} tap{code} bm_div\ncw_tap{code} tap{code} 0 15f\n")
    prints = "".join(f"let r = v(tap{c})/v(vdd)\necho \"ratio_{c} = $&r\"\n" for c in range(16))
    text = deck_head("model fit: divider ratio at every trim code", header, netlist, TRIP_RAIL)
    text += "".join(parts) + f"""
.control
op
{prints}.endc
.end
"""
    log = ngspice(folder, "divider", text)
    return [printed(log, f"ratio_{c}") for c in range(16)]


# coarse POR and ref_ok on one rail profile

POR_PROFILE = [(0, 0), (10e-6, 1.8), (100e-6, 1.8), (1000e-6, 0.9), (1050e-6, 0.9),
               (1950e-6, 1.8), (2050e-6, 1.8), (2050.1e-6, 1.0), (2080e-6, 1.0)]
SLOW_RATE = 1e3


def rail_at(t):
    for (t0, v0), (t1, v1) in zip(POR_PROFILE, POR_PROFILE[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    raise BenchError(f"time {t} outside the profile")


def time_at(v, start, end):
    """When the profile passes v between start and end."""
    for (t0, v0), (t1, v1) in zip(POR_PROFILE, POR_PROFILE[1:]):
        if t1 <= start or t0 >= end or v0 == v1:
            continue
        if min(v0, v1) <= v <= max(v0, v1):
            return t0 + (t1 - t0) * (v - v0) / (v1 - v0)
    raise BenchError(f"the profile does not pass {v} V")


def run_por(folder, header, netlist, ref_start):
    pwl = " ".join(f"{t * 1e6:.4f}u {v}" for t, v in POR_PROFILE)
    text = f"""model fit: coarse POR and ref_ok
.include {header}
.include {netlist}
vsup rail 0 pwl({pwl})
rsup rail vdd 10
xref vdd 0 vref nbias pbias ref_ok bm_ref
xpor vdd 0 por_ok bm_por
cw_vref vref 0 20f
cw_ref ref_ok 0 10f
cw_por por_ok 0 10f

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(por_ok) v(ref_ok)
tran 0.1u 2080u 0 1u
wrdata por.txt v(vdd) v(por_ok) v(ref_ok)
.endc
.end
"""
    ngspice(folder, "por", text)
    waves = read_wrdata(folder / "por.txt", ["v(vdd)", "v(por_ok)", "v(ref_ok)"])
    time = list(waves["time"])

    def edges(name, rising, start, end):
        values = list(waves[name])
        found = []
        for i in range(1, len(time)):
            # below half a volt neither block drives its output yet
            if not start <= time[i] <= end or waves["v(vdd)"][i] < 0.5:
                continue
            level = 0.5 * waves["v(vdd)"][i]
            before, after = values[i - 1] - level, values[i] - level
            if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
                found.append(time[i])
        if not found:
            raise BenchError(f"{name}: no {'rising' if rising else 'falling'} edge "
                             f"from {start * 1e6:.0f} to {end * 1e6:.0f} us")
        return found[0]

    # ref_ok's low-pulse filter, from the step to 1.0 V; on the slow fall the rail reached
    # ref_ok's threshold that long before ref_ok fell
    step = edges("v(ref_ok)", False, 2050e-6, 2080e-6)
    fit_values = {"REFOK_FILTER": (step - 2050.05e-6) * 1e9}
    for name, key in (("v(por_ok)", "POR"), ("v(ref_ok)", "REFOK")):
        fast = edges(name, True, 0, 100e-6)
        fall = edges(name, False, 100e-6, 1000e-6)
        if key == "REFOK":
            fall -= fit_values["REFOK_FILTER"] * 1e-9
        rise = edges(name, True, 1050e-6, 2050e-6)
        threshold, delay = fit.release(rail_at(rise), SLOW_RATE, fast,
                                       lambda v: time_at(v, 0, 10e-6))
        # The fast ramp's delay holds the loop's start-up too. Where that puts the release
        # below the assertion, the detector is taken without hysteresis and the delay is
        # read from the slow ramp alone.
        if threshold < rail_at(fall):
            threshold = rail_at(fall)
            delay = (rail_at(rise) - threshold) / SLOW_RATE
        fit_values[f"{key}_RISE"] = threshold
        fit_values[f"{key}_DELAY"] = delay * 1e9
        fit_values[f"{key}_FALL"] = rail_at(fall)
        if key == "REFOK":
            # the fast ramp's release, counted from the loop's start
            fit_values["REFOK_START"] = (fast - time_at(ref_start, 0, 10e-6)) * 1e9
    return fit_values


# mismatch of the reference, the divider and the comparator path

MISMATCH_CODES = (16, 17, 18, 20, 24, 0)
# About five sigmas of the raw offset (3.2 to 3.5 mV at tt in the cal bench) beyond each
# nominal trip; a copy outside it gets a wider pass (run_mismatch).
COARSE_MARGIN = 16e-3


def mismatch_copy(folder, header, netlist, n, schedule, tag, step):
    """One copy's ratio, vref and the trips of each triangle of the schedule."""
    name = f"mismatch_{n}_{tag}"
    text = deck_head(f"model fit: mismatch copy {n}, {tag}",
                     mismatch_header(header, folder, MISMATCH_SEED + n), netlist, TRIP_RAIL)
    text += controls(schedule.waves()) + core(0)
    text += "xdiv vdd 0 vdd 0 0 0 dtap bm_div\ncw_dtap dtap 0 15f\n"
    text += f"""
.control
set wr_singlescale
set wr_vecnames
op
let value = v(dtap)/v(vdd)
echo "ratio = $&value"
let value = v(vref0)
echo "vref = $&value"
save v(vdd) v(drive) v(cmp0)
tran {step:.3g} {schedule.time:.9g} 0 {step:.3g}
wrdata {name}.txt v(vdd) v(drive) v(cmp0)
.endc
.end
"""
    log = ngspice(folder, name, text)
    waves = read_wrdata(folder / f"{name}.txt", ["v(vdd)", "v(drive)", "v(cmp0)"])
    return (printed(log, "ratio"), printed(log, "vref"),
            [trips(waves, "v(cmp0)", period) for period in schedule.periods])


def run_mismatch(folder, header, netlist, thresholds, hyst_rise, hyst_fall):
    """Spreads over copies: vref, divider ratio, threshold at code 16, bit weights, hysteresis.

    Each copy is a deck of its own with its own seed, since copies side by side in one deck
    switch at different times and each cuts the others' time steps. A fast pass about the
    nominal part's thresholds (wide enough for five sigmas of offset and four of the DAC's
    gain) finds each trip to about half a millivolt. A second pass of the same copy
    then ramps slowly through a narrow window around it, since the bit-0 weight is only
    about 1.7 mV.
    """
    def coarse(margin):
        schedule = Schedule()
        for code in MISMATCH_CODES:
            centre = thresholds[code]
            # a third of the code's distance from mid code covers four sigmas of the DAC's gain
            span = margin + 0.3 * abs(centre - thresholds[16])
            schedule.triangle(centre - span, centre + span, 4e3, settle=5e-6,
                              **code_levels(code, chys=0.0))
        schedule.triangle(thresholds[16] - hyst_fall - margin, thresholds[16] + hyst_rise + margin,
                          4e3, settle=5e-6, **code_levels(16, chys=1.0))
        return schedule

    def copy(n):
        # A copy whose trips lie beyond the window gets the coarse pass again, twice as wide,
        # up to twice; the count is printed.
        for widening in range(3):
            try:
                ratio, vref, found = mismatch_copy(folder, header, netlist, n,
                                                   coarse(COARSE_MARGIN * 2 ** widening),
                                                   "coarse", 0.4e-6)
                break
            except CrossingError:
                if widening == 2:
                    raise
        fine = Schedule()
        for code, (up, down) in zip(MISMATCH_CODES, found):
            centre = 0.5 * (up + down)
            # a narrow window starts close to the trip, so the first stage gets time to
            # recover from the last code's overload first
            fine.triangle(centre - 1.5e-3, centre + 1.5e-3, 100.0, settle=10e-6,
                          **code_levels(code, chys=0.0))
        up, down = found[-1]
        fine.triangle(down - 2e-3, up + 2e-3, 500.0, settle=10e-6, **code_levels(16, chys=1.0))
        ratio_fine, vref_fine, found = mismatch_copy(folder, header, netlist, n, fine, "fine", 0.2e-6)
        if abs(vref_fine - vref) > 1e-6 or abs(ratio_fine - ratio) > 1e-6:
            raise BenchError(f"copy {n}: the second pass drew other mismatch")
        return ratio, vref, found, widening

    # each copy writes files of its own name, so copies share the folder
    with ThreadPoolExecutor(WORKERS) as pool:
        copies = list(pool.map(copy, range(COPIES)))

    ratios, vrefs, mid, toggled, rises, falls = [], [], [], [], [], []
    for ratio, vref, found, _ in copies:
        ratios.append(ratio)
        vrefs.append(vref)
        levels = [0.5 * (up + down) for up, down in found[:-1]]
        mid.append(levels[0])
        # codes 17, 18, 20, 24 set bits 0 to 3; code 0 clears bit 4
        toggled.append(levels[1:])
        up, down = found[-1]
        rises.append(up - levels[0])
        falls.append(levels[0] - down)

    gain_sigma, unit_sigma = fit.dac_spread([fit.bit_weights(mid[n], toggled[n])
                                             for n in range(COPIES)])
    return {
        "VREF_SIGMA": fit.spread(vrefs),
        "DIV_SIGMA": fit.spread(ratios) / (sum(ratios) / COPIES),
        "OFFSET_SIGMA": fit.spread(mid),
        "DAC_GAIN_SIGMA": gain_sigma,
        "UNIT_SIGMA": unit_sigma,
        "HYST_RISE_SIGMA": fit.spread(rises),
        "HYST_FALL_SIGMA": fit.spread(falls),
    }, sum(1 for entry in copies if entry[3] > 0)


# model runs in Icarus

def write_params(folder, params):
    items = []
    for name, value in params.items():
        items.append(f".{name}({value:.9g})")
    (folder / "model_params.svh").write_text(
        "// written by bench/model_bench.py from the block runs of this folder\n"
        f"`define MODEL_PARAMS {', '.join(items)}\n")


def compile_model(folder, samples, mismatch):
    """The testbench image for a population, built once a bench run."""
    image = folder / f"model_{samples}_{int(mismatch)}.vvp"
    if image.exists():
        return image
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", str(folder), "-P", f"tb_model_trip.SAMPLES={samples}",
         "-P", f"tb_model_trip.MISMATCH={int(mismatch)}", "-P", f"tb_model_trip.SEED_BASE={YIELD_SEED}",
         "-o", str(image), str(ROOT / "model" / "blurail_monitor.sv"),
         str(ROOT / "rtl" / "bm_seq.sv"), str(ROOT / "bench" / "tb_model_trip.sv")],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        (folder / f"{image.stem}.log").write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog failed, see {image.stem}.log")
    return image


def run_model(folder, name, samples, mismatch, code, temp, sweep, fall_only=False, step_ns=100.0):
    """The model with bm_seq on the trip bench's rail; code is one code or a list, one a part."""
    image = compile_model(folder, samples, mismatch)
    args = ["vvp", "-n", str(image), f"+temp={temp}", f"+high={sweep['high']}",
            f"+low={sweep['low']}", f"+rate={sweep['rate_mv_us']}", f"+step={step_ns}"]
    if isinstance(code, list):
        if len(code) != samples:
            raise BenchError(f"{name}: {len(code)} codes for {samples} parts")
        (folder / f"{name}_codes.hex").write_text("".join(f"{c:x}\n" for c in code))
        args.append(f"+codes={folder / f'{name}_codes.hex'}")
    else:
        args.append(f"+code={code}")
    if fall_only:
        args.append("+fall_only")
    ran = subprocess.run(args, capture_output=True, text=True, timeout=1800)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp failed on {name}, see {name}.log")
    parts = re.findall(r"(?m)^sample (\d+) dac (\d+) cal_done (\d) fall_v (\S+) rise_v (\S+) "
                       r"release_us (\S+)$", ran.stdout)
    if len(parts) != samples:
        raise BenchError(f"{name}: {len(parts)} parts reported of {samples}")
    return [{"dac": int(d), "done": c == "1", "fall": float(f), "rise": float(r),
             "release_us": float(t)} for _, d, c, f, r, t in parts]


def nominal_trip(folder, code, temp, sweep, name):
    part = run_model(folder, name, 1, False, code, temp, sweep)[0]
    if not part["done"] or part["fall"] <= 0 or part["rise"] <= 0:
        raise BenchError(f"{name}: the model part did not calibrate and trip")
    return part


def transistor_runs(header, netlist, folder, code, temp):
    """The whole circuit at the trimmed code and at both end codes, side by side.

    Each run has a folder of its own, since the trip deck writes fixed file names. Returns
    the trips at the trimmed code, its power-up release after RELEASE_RAIL in us, and the
    falling trip at each end code.
    """
    runs = {"transistors": (code, trip.SWEEPS["confirm"])}
    runs.update({f"transistors_code{c}": (c, sweep) for c, sweep in END_SWEEPS.items()})

    def one(name):
        place = folder / name
        place.mkdir(exist_ok=True)
        for fixture in (".spiceinit", "whole.spice", "seq_cosim.spice"):
            shutil.copy(folder / fixture, place / fixture)
        run_code, sweep = runs[name]
        return trip.run(header, netlist, run_code, temp, sweep, place, name, [],
                        falling_only=name != "transistors")

    with ThreadPoolExecutor(len(runs)) as pool:
        found = dict(zip(runs, pool.map(one, runs)))

    waves = read_wrdata(folder / "transistors" / "transistors.txt", ["vdd", "rst_n"])
    released = crossings(waves["time"], waves["rst_n"], 0.9, "rise")
    if not released:
        raise BenchError("transistors: reset never released on the power-up")
    release_us = released[0] * 1e6 - RAMP_US * RELEASE_RAIL / 1.8
    ends = {c: found[f"transistors_code{c}"][0] for c in END_SWEEPS}
    return found["transistors"], release_us, ends


def source_of(netlist):
    """Which blocks the netlist holds as extractions."""
    text = Path(netlist).read_text()
    return {block: ("extracted" if re.search(rf"(?m)^\* {block}, extracted by Magic$", text)
                    else "schematic") for block in BLOCKS}


def dac_figures(thresholds, origin):
    """The DAC's spans and mean step, input-referred, from the thresholds at its 32 codes."""
    _, misfit = fit.fit_dac(list(range(32)), thresholds)
    span_high = thresholds[31] - thresholds[16]
    span_low = thresholds[16] - thresholds[0]
    return [
        ("dac_misfit_mv", f"{misfit * 1e3:.3f}", "model's binary DAC against " + origin),
        ("dac_span_high_mv", f"{span_high * 1e3:.2f}", origin),
        ("dac_span_low_mv", f"{span_low * 1e3:.2f}", origin),
        ("lsb_mv", f"{(span_high + span_low) / 31 * 1e3:.3f}", origin),
    ]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    (folder / ".spiceinit").write_text(trip.SPICEINIT.format(root=ROOT))
    for name in ("whole.spice", "seq_cosim.spice"):
        text = (ROOT / "bench" / name).read_text().replace("$ROOT", str(ROOT))
        text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
        (folder / name).write_text(text.replace(f"{ROOT}/bench/seq_cosim.spice", "seq_cosim.spice"))
    blocks = source_of(netlist)

    def source(*names):
        kinds = sorted({blocks[n] for n in names})
        return " and ".join(kinds) + " (" + ", ".join(names) + ")"

    comparator = source("bm_ref", "bm_calsw", "bm_comp", "bm_dac")

    # --codes: the code triangles alone, for the DAC's rows without the fit around them
    if "--codes" in sys.argv[1:]:
        thresholds, _ = run_transfer(folder, header, netlist)
        for name, value, _ in dac_figures(thresholds, comparator):
            print(f"{name} = {value}")
        return 0

    params, origin = {}, {}

    # reference
    curves = run_reference(folder, header, netlist)
    reference = fit.fit_reference(curves)
    params.update(reference)
    origin.update({k: source("bm_ref") for k in reference})

    # divider
    ratios = run_divider(folder, header, netlist)
    divider, div_misfit = fit.fit_divider(list(range(16)), ratios)
    params.update(divider)
    origin.update({k: source("bm_div") for k in divider})

    # comparator and DAC
    ratio_mid = params["DIV_RATIO"]
    thresholds, comp, bench_slope = run_comparator(folder, header, netlist, ratio_mid,
                                                    params["VREF_LINE"])
    dac, _ = fit.fit_dac(list(range(32)), thresholds)
    params.update(dac)
    params["CAL_SHIFT"] = comp["th_cal"] - thresholds[16]
    slow_rate = SLOW_SLOPE
    params["TAU_RISE"] = fit.pole(comp["slow_rise"], comp["bench_rise"], bench_slope) * 1e9
    params["TAU_FALL"] = fit.pole(comp["slow_fall"], comp["bench_fall"], -bench_slope) * 1e9
    # the slow ramp itself lags by slope * tau, so its trips are moved back by that
    params["HYST_RISE"] = comp["slow_rise"] - slow_rate * params["TAU_RISE"] * 1e-9 - thresholds[16]
    params["HYST_FALL"] = thresholds[16] - (comp["slow_fall"] + slow_rate * params["TAU_FALL"] * 1e-9)
    for key in list(dac) + ["CAL_SHIFT", "TAU_RISE", "TAU_FALL", "HYST_RISE", "HYST_FALL"]:
        origin[key] = source("bm_ref", "bm_calsw", "bm_comp", "bm_dac")

    tau_min = min(params["TAU_RISE"], params["TAU_FALL"]) * 1e-9
    noise, freqs, density = run_noise(folder, header, netlist, 1 / (4 * tau_min))
    params["NOISE"] = noise
    origin["NOISE"] = "estimate from .noise, " + source("bm_ref", "bm_calsw", "bm_comp", "bm_dac")

    # POR and ref_ok
    por = run_por(folder, header, netlist, params["REF_START"])
    params.update(por)
    origin.update({k: source("bm_por") if k.startswith("POR") else source("bm_ref") for k in por})

    # spreads
    spreads, widened = run_mismatch(folder, header, netlist, thresholds, params["HYST_RISE"],
                                    params["HYST_FALL"])
    params.update(spreads)
    origin.update({k: f"{COPIES}-copy mismatch run, " + source("bm_ref", "bm_div", "bm_calsw",
                                                                 "bm_comp", "bm_dac")
                   for k in spreads})

    write_params(folder, params)

    # model: trim at 27 C, then the trip at the corner
    fall_mid = nominal_trip(folder, MID_CODE, 27, trip.SWEEPS["search"], "model_search")["fall"]
    code = choose_code(fall_mid, trip.TARGET_27C)
    model_part = nominal_trip(folder, code, temp, trip.SWEEPS["confirm"], "model_confirm")

    # the model at both end codes, falling trip only
    model_ends = {}
    for end, sweep in END_SWEEPS.items():
        part = run_model(folder, f"model_code{end}", 1, False, end, temp, sweep, fall_only=True)[0]
        if not part["done"] or part["fall"] <= 0:
            raise BenchError(f"model_code{end}: the model part did not calibrate and trip")
        model_ends[end] = part["fall"]
    model_release = model_part["release_us"] - RAMP_US * RELEASE_RAIL / 1.8

    # transistors at the same codes
    (fall_tr, rise_tr), release_tr, transistor_ends = transistor_runs(header, netlist, folder,
                                                                      code, temp)

    # yield: each part trimmed at 27 C as the trip bench does, then held over temperature
    search = run_model(folder, "yield_search", YIELD_SAMPLES, True, MID_CODE, 27,
                       trip.SWEEPS["search"], fall_only=True, step_ns=YIELD_STEP_NS)
    codes = [choose_code(p["fall"], trip.TARGET_27C) if p["done"] and p["fall"] > 0 else MID_CODE
             for p in search]
    falls = []
    for t in YIELD_TEMPS:
        parts = run_model(folder, f"yield_{t}", YIELD_SAMPLES, True, codes, t, trip.SWEEPS["confirm"],
                          fall_only=True, step_ns=YIELD_STEP_NS)
        falls.append([p["fall"] if p["done"] and p["fall"] > 0 else None for p in parts])
    per_part = [[falls[k][i] for k in range(len(YIELD_TEMPS))] for i in range(YIELD_SAMPLES)]
    yield_pct = fit.trip_yield(per_part)
    every = [f for part in per_part for f in part if f is not None]

    # the same parts all at the nominal part's code, for the spread that trim removes
    fixed = run_model(folder, "yield_fixed_code", YIELD_SAMPLES, True, code, 27,
                      trip.SWEEPS["confirm"], fall_only=True, step_ns=YIELD_STEP_NS)
    yield_fixed = fit.trip_yield([[p["fall"] if p["done"] and p["fall"] > 0 else None]
                                  for p in fixed])

    # records for the datasheet
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temp": temp,
        "params": params,
        "origin": origin,
        "divider_ratios": ratios,
        "dac_thresholds": thresholds,
        "reference": {str(t): curves[t] for t in curves},
        "noise": {"freqs": freqs, "density": density},
        "trim_code": code,
        "model_fall_mid": fall_mid,
        "model_fall": model_part["fall"],
        "model_rise": model_part["rise"],
        "transistor_fall": fall_tr,
        "transistor_rise": rise_tr,
        "model_end_falls": model_ends,
        "transistor_end_falls": transistor_ends,
        "model_release_us": model_release,
        "transistor_release_us": release_tr,
        "yield_codes": codes,
        "yield_falls": falls,
        "yield_fixed_code_falls": [p["fall"] for p in fixed],
        "yield_temps": list(YIELD_TEMPS),
        "netlist": blocks,
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    lines = [f"{name:16s} {value:12.6g}   {origin[name]}" for name, value in params.items()]
    (folder / "fits.txt").write_text("\n".join(lines) + "\n")

    whole = "extracted top level" if trip.drawn_top(netlist) else source(*BLOCKS)
    figures = [
        ("code", f"{code}", "model, trim search at 27 C"),
        ("fall_model_v", f"{model_part['fall']:.4f}", "model"),
        ("fall_transistors_v", f"{fall_tr:.4f}", f"whole circuit, {whole}"),
        ("hyst_model_mv", f"{(model_part['rise'] - model_part['fall']) * 1e3:.2f}", "model"),
        ("hyst_transistors_mv", f"{(rise_tr - fall_tr) * 1e3:.2f}", f"whole circuit, {whole}"),
        ("trip_err_mv", f"{abs(model_part['fall'] - fall_tr) * 1e3:.2f}", "model against the whole circuit"),
        ("rise_model_v", f"{model_part['rise']:.4f}", "model"),
        ("rise_transistors_v", f"{rise_tr:.4f}", f"whole circuit, {whole}"),
        ("rise_err_mv", f"{abs(model_part['rise'] - rise_tr) * 1e3:.2f}", "model against the whole circuit"),
    ]
    for end in END_SWEEPS:
        figures += [
            (f"fall_code{end}_model_v", f"{model_ends[end]:.4f}", f"model, trim code {end}"),
            (f"fall_code{end}_transistors_v", f"{transistor_ends[end]:.4f}",
             f"whole circuit at trim code {end}, {whole}"),
            (f"fall_code{end}_err_mv", f"{abs(model_ends[end] - transistor_ends[end]) * 1e3:.2f}",
             f"model against the whole circuit, trim code {end}"),
        ]
    figures += [
        ("release_model_us", f"{model_release:.2f}", f"model, after {RELEASE_RAIL} V on the 10 us ramp"),
        ("release_transistors_us", f"{release_tr:.2f}",
         f"whole circuit, after {RELEASE_RAIL} V on the 10 us ramp, {whole}"),
        ("release_err_us", f"{abs(model_release - release_tr):.2f}", "model against the whole circuit"),
        ("divider_misfit_pct", f"{div_misfit * 100:.3f}", "model's divider equation against " + source("bm_div")),
        *dac_figures(thresholds, comparator),
        ("noise_uv", f"{noise * 1e6:.1f}", "estimate from .noise, " + comparator),
        ("delay_rise_us", f"{comp['delay_rise'] * 1e6:.3f}", comparator + ", 50 mV step"),
        ("delay_fall_us", f"{comp['delay_fall'] * 1e6:.3f}", comparator + ", 50 mV step"),
        ("offset_sigma_mv", f"{params['OFFSET_SIGMA'] * 1e3:.3f}", f"{COPIES}-copy mismatch run, {comparator}"),
        ("coarse_widened", f"{widened}", f"copies whose coarse pass was widened, of {COPIES}"),
        ("fall_min_v", f"{min(every):.4f}", f"model, {YIELD_SAMPLES} parts at -40, 27 and 125 C"),
        ("fall_max_v", f"{max(every):.4f}", f"model, {YIELD_SAMPLES} parts at -40, 27 and 125 C"),
        ("yield_fixed_code_pct", f"{yield_fixed:.2f}", f"model, {YIELD_SAMPLES} parts at 27 C, one code"),
        ("yield_pct", f"{yield_pct:.2f}", f"model, {YIELD_SAMPLES} parts each trimmed at 27 C, "
                                          "at -40, 27 and 125 C"),
    ]
    (folder / "summary.txt").write_text("".join(f"{name:22s} {value:>10s}   {origin}\n"
                                                for name, value, origin in figures))
    for name, value, _ in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError, fit.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

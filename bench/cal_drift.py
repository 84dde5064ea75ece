#!/usr/bin/env python3
"""Falling trip at one end of the temperature range with the offset code found at the other.

The whole circuit calibrates at the corner's own temperature, and the code it found is then
held by a stand-in sequencer while the rail falls through the trip at the other end of the
range. Both runs use the same netlist, so a mismatch sample draws the same devices in each.
Each sample gets its own divider code, picked at 27 C as the trip bench picks it, since the
trim is made once per part at test.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "bench"))

from meas.trim import MID_CODE, choose_code  # noqa: E402
from meas.waves import MeasureError, read_wrdata, trip_points, value_at  # noqa: E402
import trip  # noqa: E402

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""
CAL_END_US = 150.0
SWEEP_START_US = 60.0


def other_end(temp):
    return 125.0 if temp < 60 else -40.0


def deck(header, netlist, temp, rail, stop_us, name, trim):
    top = "" if trip.drawn_top(netlist) else f".include {ROOT}/ip/blurail_monitor.spice\n"
    return f"""{name} at {temp} C
.include {header}
.include {netlist}
{top}.include whole.spice
.temp {temp}

vrail rail 0 pwl({rail})
rrail rail vdd 10
xclk vdd 0 clk bench_clock pulses={int(stop_us)}
xtrim vdd 0 trim3 trim2 trim1 trim0 bench_trim code={trim}
xdut vdd 0 vdd clk trim3 trim2 trim1 trim0 rst_n cmp cal_done bm_whole

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(rst_n) v(cal_done) v(xdut.dac4) v(xdut.dac3) v(xdut.dac2) v(xdut.dac1) v(xdut.dac0)
tran 100n {stop_us}u 0 100n
wrdata {name}.txt v(vdd) v(rst_n) v(cal_done) v(xdut.dac4) v(xdut.dac3) v(xdut.dac2) v(xdut.dac1) v(xdut.dac0)
.endc
.end
"""


def simulate(folder, name, text, columns):
    (folder / f"{name}.sp").write_text(text)
    (folder / f"{name}.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise MeasureError(f"ngspice failed on {name}, see {name}.log")
    return read_wrdata(folder / f"{name}.txt", columns)


def found_code(waves, when):
    code = 0
    for bit in range(5):
        level = value_at(waves["time"], waves[f"xdut.dac{bit}"], when)
        rail = value_at(waves["time"], waves["vdd"], when)
        code |= (level > rail / 2) << bit
    return code


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    (folder / ".spiceinit").write_text(SPICEINIT)
    bits = [f"xdut.dac{bit}" for bit in range(5)]

    def fixture(program):
        for name in ("whole.spice", "seq_cosim.spice"):
            text = (ROOT / "bench" / name).read_text().replace("$ROOT", str(ROOT))
            text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
            text = text.replace(f"{ROOT}/bench/seq_cosim.spice", "seq_cosim.spice")
            text = text.replace(f"{ROOT}/build/rtl/bm_seq.vvp", program)
            (folder / name).write_text(text)

    try:
        # trim at 27 C
        fixture(str(ROOT / "build" / "rtl" / "bm_seq.vvp"))
        fall_mid, _ = trip.run(header, netlist, MID_CODE, 27, trip.SWEEPS["search"], folder,
                               "search", [])
        trim = choose_code(fall_mid, trip.TARGET_27C)

        # calibrate at the corner's temperature
        rail = f"0 0 10u {vdd} {CAL_END_US + 10}u {vdd}"
        waves = simulate(folder, "calibrate", deck(header, netlist, temp, rail, CAL_END_US + 10,
                                                   "calibrate", trim), ["vdd", "cal_done", *bits])
        if max(waves["cal_done"]) < 0.5 * vdd:
            raise MeasureError("calibration never finished")
        code = found_code(waves, (CAL_END_US + 5) * 1e-6)

        # hold that code at the other end
        program = folder / "seq_hold.vvp"
        subprocess.run(["iverilog", "-g2012", f"-Pbm_seq.Code={code}", "-o", str(program),
                        str(ROOT / "bench" / "seq_hold.sv")], check=True)
        fixture(str(program))
        hot = other_end(temp)
        start, low, high = SWEEP_START_US, 1.40, max(vdd, 1.62)
        t_low = start + (high - low) * 1e3 / 2
        t_end = t_low + (high - low) * 1e3 / 2
        rail = f"0 0 10u {high} {start}u {high} {t_low:.1f}u {low} {t_end:.1f}u {high}"
        waves = simulate(folder, "held", deck(header, netlist, hot, rail, t_end, "held", trim),
                         ["vdd", "rst_n", "cal_done"])
        fall, rise = trip_points(waves["time"], waves["vdd"], waves["rst_n"], start=start * 1e-6)
    except (MeasureError, subprocess.CalledProcessError) as error:
        print(f"cal_drift: {error}", file=sys.stderr)
        return 1

    print(f"trim_code = {trim}")
    print(f"code = {code}")
    print(f"cal_temp = {temp:g}")
    print(f"held_temp = {hot:g}")
    print(f"fall_v = {fall:.4f}")
    print(f"rise_v = {rise:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

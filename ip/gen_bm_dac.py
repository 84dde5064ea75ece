#!/usr/bin/env python3
"""Type out ip/bm_dac.spice: 5-bit offset-binary unit-current trim DAC."""

import pathlib

UNIT = ("nfet_01v8", 2, 8)          # half sink, two make a unit of 32 um2
HALVES = 2                          # every unit split, so each bit is point-symmetric
SWITCH = ("nfet_01v8_lvt", 1, 0.5)  # steering switch
DIODE_UNITS = 7                     # unit diode width, sets the LSB
RDAC_SEGMENTS = 30                  # 0p35 segments of l=102, about 3.1 Mohm
RDAC_LENGTH = 102


def dev(name, d, g, s, b, model, w, l):
    area = round(0.29 * w, 3)
    perim = round(2 * (w + 0.29), 3)
    return (f"x{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w:g} l={l:g} "
            f"ad={area} as={area} pd={perim} ps={perim}")


def unit(name, drain):
    return dev(name, drain, "ngate", "vss", "vss", *UNIT)


def switch(name, drain, gate, source):
    return dev(name, drain, gate, source, "vss", *SWITCH)


def netlist():
    out = ["* bm_dac: 5-bit offset-binary trim DAC into the comparator's load nodes",
           "* Typed out by ip/gen_bm_dac.py.",
           "",
           ".subckt bm_dac vdd vss nbias vref cal_en dac4 dac3 dac2 dac1 dac0 trim_l trim_r",
           "",
           "* unit reference: vref forced across rdac",
           "* The input-referred unit is Iunit/gm. The comparator's gm follows the reference's",
           "* resistor and Iunit = vref/rdac, so the LSB holds over temperature.",
           dev("ota_t", "ota_t", "nbias", "vss", "vss", "nfet_01v8_lvt", 0.5, 8),
           dev("ota_a", "ota_d", "vset", "ota_t", "vss", "nfet_01v8_lvt", 2, 2),
           dev("ota_b", "pgate", "vref", "ota_t", "vss", "nfet_01v8_lvt", 2, 2),
           dev("ota_ld", "ota_d", "ota_d", "vdd", "vdd", "pfet_01v8_lvt", 2, 2),
           dev("ota_lm", "pgate", "ota_d", "vdd", "vdd", "pfet_01v8_lvt", 2, 2)]
    for i in range(4):
        out.append(dev(f"src{i}", "vset", "pgate", "vdd", "vdd", "pfet_01v8_lvt", 2, 8))
    out.append("xcc pgate vset sky130_fd_pr__cap_mim_m3_1 w=18 l=18")
    prev = "vset"
    for i in range(1, RDAC_SEGMENTS + 1):
        nxt = "vss" if i == RDAC_SEGMENTS else f"rd{i}"
        out.append(f"xrd{i} {prev} {nxt} vss sky130_fd_pr__res_high_po_0p35 l={RDAC_LENGTH:g}")
        prev = nxt

    out += ["", "* one source unit of four into the unit diode",
            dev("copy", "ngate", "pgate", "vdd", "vdd", "pfet_01v8_lvt", 2, 8)]
    for i in range(DIODE_UNITS * HALVES):
        out.append(unit(f"diode{i}", "ngate"))

    out += ["", "* bit inverses"]
    for name in [f"dac{k}" for k in range(5)] + ["cal_en"]:
        inv = name.replace("dac", "dacb") if name.startswith("dac") else "cal_enb"
        out.append(dev(f"i_{name}_p", inv, name, "vdd", "vdd", "pfet_01v8", 0.84, 0.15))
        out.append(dev(f"i_{name}_n", inv, name, "vss", "vss", "nfet_01v8", 0.42, 0.15))

    for k in range(5):
        out += ["", f"* bit {k}: {2 ** k} unit{'s' if k else ''}, right when set"]
        for u in range(2 ** k * HALVES):
            out.append(unit(f"u{k}_{u}", f"bit{k}"))
        out.append(switch(f"s{k}_l", "trim_l", f"dacb{k}", f"bit{k}"))
        out.append(switch(f"s{k}_r", "trim_r", f"dac{k}", f"bit{k}"))

    out += ["", "* zero unit, always left, so that code 16 balances",
            unit("uzero0", "zero"),
            unit("uzero1", "zero"),
            switch("szero", "trim_l", "vdd", "zero"),
            "", "* half-LSB unit, left while cal_en is high and dumped to vdd otherwise",
            unit("uhalf0", "half"),
            unit("uhalf1", "half"),
            switch("shalf_l", "trim_l", "cal_en", "half"),
            switch("shalf_d", "vdd", "cal_enb", "half"),
            "", ".ends bm_dac"]
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    here = pathlib.Path(__file__).resolve().parent
    (here / "bm_dac.spice").write_text(netlist())

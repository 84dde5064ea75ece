#!/usr/bin/env python3
"""Type out the wiring coupling of bm_comp's first-stage nets as a markdown table.

Usage: python3 doc/coupling.py [build/extracted/bm_comp.spice]
       python3 doc/coupling.py BEFORE.spice AFTER.spice

Each netlist is the flat capacitance-only extraction that `signoff extract` writes. Given two,
the table has a before and an after column for each net.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PAIRS = (("trim_l", "trim_r"), ("inp", "inn"))
SWITCHING = ("up", "down", "cmp", "fold", "out2", "hyst_en", "hyst_enb", "hsw", "hl", "hr", "nbias")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)f?$")


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"capacitance {text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def read_couplings(path):
    """Capacitance in fF between each pair of nets, keyed by a frozenset of the two."""
    coupling = {}
    seen_subckt = False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            seen_subckt = True
        if words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise NetlistError(f"line {number}: capacitor without two nodes and a value")
        a, b = words[1], words[2]
        farads = value(words[3])
        key = frozenset((a, b))
        coupling[key] = coupling.get(key, 0.0) + farads * 1e15
    if not seen_subckt or not coupling:
        raise NetlistError(f"{path}: no subcircuit with capacitors")
    return coupling


def total(coupling, net):
    return sum(c for key, c in coupling.items() if net in key and len(key) == 2)


def between(coupling, a, b):
    return coupling.get(frozenset((a, b)), 0.0)


def table(coupling):
    nets = [net for pair in PAIRS for net in pair]
    missing = [net for net in nets if total(coupling, net) == 0.0]
    if missing:
        raise NetlistError(f"no wiring capacitance on {', '.join(missing)}")
    lines = ["| fF | " + " | ".join(nets) + " |", "|---|" + "---:|" * len(nets)]

    def row(label, figure):
        return f"| {label} | " + " | ".join(f"{figure(net):.2f}" for net in nets) + " |"

    row_total = row("total wiring", lambda net: total(coupling, net))
    lines.append(row_total)
    for other in SWITCHING:
        lines.append(row(other, lambda net: between(coupling, net, other)))
    lines.append(row("switching nets and nbias",
                     lambda net: sum(between(coupling, net, other) for other in SWITCHING)))
    return "\n".join(lines)


def compare(before, after):
    nets = [net for pair in PAIRS for net in pair]
    for coupling in (before, after):
        missing = [net for net in nets if total(coupling, net) == 0.0]
        if missing:
            raise NetlistError(f"no wiring capacitance on {', '.join(missing)}")
    columns = [(net, state, coupling) for pair in PAIRS
               for state, coupling in (("before", before), ("after", after)) for net in pair]
    lines = ["| fF | " + " | ".join(f"{net} {state}" for net, state, _ in columns) + " |",
             "|---|" + "---:|" * len(columns)]

    def row(label, figure):
        return f"| {label} | " + " | ".join(f"{figure(coupling, net):.2f}"
                                           for net, _, coupling in columns) + " |"

    lines.append(row("total wiring", total))
    for other in SWITCHING:
        lines.append(row(other, lambda coupling, net: between(coupling, net, other)))
    lines.append(row("switching nets and nbias", lambda coupling, net: sum(
        between(coupling, net, other) for other in SWITCHING)))
    return "\n".join(lines)


def main(argv):
    paths = [Path(arg) for arg in argv[1:]] or [ROOT / "build/extracted/bm_comp.spice"]
    try:
        if len(paths) == 1:
            print(table(read_couplings(paths[0])))
        elif len(paths) == 2:
            print(compare(read_couplings(paths[0]), read_couplings(paths[1])))
        else:
            raise NetlistError("give one netlist, or two to compare")
    except (OSError, NetlistError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

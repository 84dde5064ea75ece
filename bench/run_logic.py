#!/usr/bin/env python3
"""Compile and run both bm_seq testbenches in Icarus, and print their figures."""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "logic"

# bench, sources, figures it must print, name of its own failure count
BENCHES = [
    ("tb_bm_seq", ["rtl/bm_seq.sv", "bench/tb_bm_seq.sv"],
     ("failures", "reset_unknowns"), "seq_failures"),
    ("tb_bm_seq_model", ["rtl/bm_seq.sv", "model/blurail_monitor.sv", "bench/tb_bm_seq_model.sv"],
     ("failures",), "model_failures"),
]


def run(name, sources, figures):
    image = BUILD / f"{name}.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image),
                               *(str(ROOT / source) for source in sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        sys.exit(f"iverilog failed on {name}")

    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (BUILD / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        sys.stderr.write(ran.stdout + ran.stderr)
        sys.exit(f"vvp failed on {name}")

    # Take each figure once, from its own line, and refuse a log that lacks one.
    values = {}
    for figure in figures:
        found = re.findall(rf"(?m)^{figure} = (\d+)$", ran.stdout)
        if len(found) != 1:
            sys.stderr.write(ran.stdout)
            sys.exit(f"{name} printed {figure} {len(found)} times")
        values[figure] = int(found[0])
    for line in ran.stdout.splitlines():
        if line.startswith("FAIL"):
            print(f"{name}: {line}")
    return values


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    results = {alias: run(name, sources, figures) for name, sources, figures, alias in BENCHES}
    print(f"failures = {sum(values['failures'] for values in results.values())}")
    for alias, values in results.items():
        print(f"{alias} = {values['failures']}")
    print(f"reset_unknowns = {results['seq_failures']['reset_unknowns']}")


if __name__ == "__main__":
    main()

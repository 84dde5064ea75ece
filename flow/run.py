#!/usr/bin/env python3
"""Run bm_seq through the stock ORFS flow into a folder, and print its slack and route figures."""

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGE_DIRS = ("logs", "objects", "reports", "results")
CORNERS = ("slow", "fast")

# wiring corner of each Liberty corner
RC_RULES = {"slow": "BM_RC_SLOW", "fast": "BM_RC_FAST"}

# one extraction session per wiring corner
EXTRACT_TCL = """\
read_db $::env(RESULTS_DIR)/6_final.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BM_RC_RULES)
write_spef $::env(RESULTS_DIR)/6_final_$::env(BM_CORNER).spef
"""

# The routed design with each corner's own wiring, and the SDC as read after the tree.
# The SDF files serve the gate-level bench.
TIMING_TCL = """\
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final_$corner.spef
}
set ::clock_tree_built 1
read_sdc $::env(BM_SEQ_SDC)
check_setup -verbose
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts "corner $corner setup_slack_ns $setup hold_slack_ns $hold"
  report_checks -corner $corner -path_delay min_max -group_path_count 3 \\
    -format full_clock_expanded > $::env(REPORTS_DIR)/final_timing_$corner.rpt
  write_sdf -corner $corner -divider . -no_timestamp -no_version \
    $::env(RESULTS_DIR)/6_final_$corner.sdf
}
"""


def fail(message, log=None):
    if log is not None and log.exists():
        sys.stderr.write("".join(log.read_text(errors="replace").splitlines(True)[-30:]))
    sys.exit(f"flow: {message}")


def orfs(work, log, *targets, variables=()):
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", *variables, *targets]
    with log.open("w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        fail(f"{' '.join(targets) or 'flow'} stopped with exit code {done.returncode}", log)
    return log.read_text(errors="replace")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: run.py WORK_FOLDER")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            sys.exit(f"flow: {name} is not set")
    work = pathlib.Path(sys.argv[1]).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # a fresh run, since ORFS does not rebuild on a changed configuration
    for name in STAGE_DIRS:
        shutil.rmtree(work / name, ignore_errors=True)

    orfs(work, work / "flow.log")

    # The flow's own repair sees one estimated RC set, so the final figures come from an
    # extraction at each corner's wiring extreme (worst RC at slow, best at fast).
    script = work / "extract.tcl"
    script.write_text(EXTRACT_TCL)
    results = work / "results" / "sky130hd" / "bm_seq" / "base"
    for corner in CORNERS:
        orfs(work, work / f"extract_{corner}.log", "run", f"RUN_SCRIPT={script}",
             f"RUN_LOG_NAME_STEM=extract_{corner}",
             variables=[f"BM_CORNER={corner}", f"BM_RC_RULES=$({RC_RULES[corner]})"])
        spef = results / f"6_final_{corner}.spef"
        if not spef.is_file() or spef.stat().st_size == 0:
            fail(f"no extraction for corner {corner}", work / f"extract_{corner}.log")

    # slack of the routed design
    script = work / "final_timing.tcl"
    script.write_text(TIMING_TCL)
    text = orfs(work, work / "final_timing.log", "run", f"RUN_SCRIPT={script}",
                "RUN_LOG_NAME_STEM=final_timing")
    slacks = {}
    for corner in CORNERS:
        found = re.findall(rf"(?m)^corner {corner} setup_slack_ns (\S+) hold_slack_ns (\S+)$", text)
        if len(found) != 1:
            fail(f"no single slack line for corner {corner}", work / "final_timing.log")
        try:
            values = [float(value) for value in found[0]]
        except ValueError:
            fail(f"unreadable slack for corner {corner}: {found[0]}")
        # OpenSTA reports a huge slack where nothing is constrained
        if not all(math.isfinite(value) and abs(value) < 1e6 for value in values):
            fail(f"no constrained path at corner {corner}: {found[0]}")
        slacks[corner] = values

    # detailed-route violations
    metrics = work / "logs" / "sky130hd" / "bm_seq" / "base" / "5_2_route.json"
    try:
        violations = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no route violation count in {metrics}: {error}")
    if not isinstance(violations, int):
        fail(f"route violation count is not a number: {violations!r}")

    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    print(f"setup_slack_ns = {min(slacks[corner][0] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slacks[corner][1] for corner in CORNERS):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()

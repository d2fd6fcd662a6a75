"""The logic through the stock OpenROAD flow on sky130hd, with its figures."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
STAGES = Path("sky130hd") / "brefab_ctrl" / "base"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNERS = ("slow", "fast")
# signoff starts the flow late, beside the other benches: on 4 threads it took 752 s of wall time
# against 1109 s on 2 under that load, for about 11% more CPU (run flow-cpu2)
MOST_CORES = 4
# the router's pin access spends about 40% of its time in glibc's malloc and free
ALLOCATOR = Path("/usr/lib/x86_64-linux-gnu/libjemalloc.so.2")


class FlowError(RuntimeError):
    pass


def as_number(value, what):
    try:
        return float(value)
    except ValueError:
        raise FlowError(f"{what} is not a number: {value!r}") from None


def worst_slacks(text):
    """Worst setup and hold slack in ns over the slow and fast corners."""
    found = {}
    for kind, corner, value in re.findall(r"^slack (setup|hold) (\w+) (\S+)$", text, re.M):
        found[kind, corner] = as_number(value, f"{kind} slack at {corner}")
    worst = []
    for kind in ("setup", "hold"):
        values = [found.get((kind, corner)) for corner in CORNERS]
        if None in values:
            raise FlowError(f"no {kind} slack for every corner of {CORNERS}")
        # a corner without constrained paths reports a slack of about 1e30 s
        if not all(math.isfinite(value) and abs(value) < 1e6 for value in values):
            raise FlowError(f"{kind} slack not timed: {values}")
        worst.append(min(values))
    return tuple(worst)


def number(text, name):
    """The number after name at the start of a line."""
    match = re.search(rf"^{name} (\S+)", text, re.M)
    if match is None:
        raise FlowError(f"no {name} in the figures")
    return as_number(match.group(1), name)


def total_power_mw(text):
    """Total power from the Total row of report_power, in mW."""
    match = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.M)
    if match is None:
        raise FlowError("no Total row in the power report")
    return as_number(match.group(1), "total power") * 1e3


def route_violations(text):
    """Violations listed in a detailed-route DRC report (empty when clean)."""
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if count == 0 and text.strip():
        raise FlowError("DRC report has text but no violation entries")
    return count


def run_flow(work):
    """Run the flow afresh in the folder work up to its final report, without the GDS merge."""
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    cores = min(len(os.sched_getaffinity(0)), MOST_CORES)
    # yosys-abc hangs where TMPDIR is long; idle OpenMP threads spin by default, which took
    # global placement on 2 threads from 52 to 84 CPU s
    environment = dict(os.environ, TMPDIR="/tmp", OMP_WAIT_POLICY="PASSIVE")
    if ALLOCATOR.exists():
        environment["LD_PRELOAD"] = str(ALLOCATOR)
    # the figures read the final report's database and extraction; no figure reads the GDS
    command = [
        "make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={cores}",
        str(work / "logs" / STAGES / "6_report.log"),
    ]
    with open(work / "flow.log", "w") as log:
        finished = subprocess.run(command, cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if finished.returncode != 0:
        raise FlowError(f"flow failed with exit code {finished.returncode}, see {work / 'flow.log'}")


def read_figures(work):
    """Time, count and power the routed design in one openroad session."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    environment = dict(
        os.environ,
        FLOW_RESULTS=str(work / "results" / STAGES),
        FLOW_SDC=str(FLOW / "constraint.sdc"),
        SLOW_LIB=str(kit / LIBERTY.format("ss_100C_1v60")),
        FAST_LIB=str(kit / LIBERTY.format("ff_n40C_1v95")),
        TYPICAL_LIB=str(kit / LIBERTY.format("tt_025C_1v80")),
    )
    finished = subprocess.run(
        ["openroad", "-no_init", "-exit", str(FLOW / "figures.tcl")],
        env=environment, capture_output=True, text=True,
    )
    (work / "figures.log").write_text(finished.stdout + finished.stderr)
    if finished.returncode != 0 or re.search(r"^\[ERROR|^Error:", finished.stdout + finished.stderr, re.M):
        raise FlowError(f"figures script failed, see {work / 'figures.log'}")
    return finished.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=WORK, help="run folder (default build/flow)")
    work = parser.parse_args().out.resolve()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        run_flow(work)
        text = read_figures(work)
        setup, hold = worst_slacks(text)
        violations = route_violations((work / "reports" / STAGES / "5_route_drc.rpt").read_text())
        unrouted = number(text, "unrouted")
        power = total_power_mw(text)
        cells = number(text, "cells")
        area = number(text, "area")
        die = re.search(r"^die (\S+) (\S+)$", text, re.M)
        if die is None:
            raise FlowError("no die size in the figures")
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations + int(unrouted)}")
    print(f"power_mw = {power:.3f}")
    print(f"cell_count = {int(cells)}")
    print(f"area_um2 = {area:.0f}")
    print(f"cpu_s = {cpu:.1f}")
    print("note: slack is the worst of ss_100C_1v60 and ff_n40C_1v95 with the 5% derate, RC from the flow's extraction")
    print(f"note: route_violations are {violations} detailed-route DRC violations and {int(unrouted)} unrouted nets")
    print("note: power at tt_025C_1v80 with fb_clk at 50 MHz as in lock and OpenSTA's default activity, no simulated activity")
    print(f"note: cell_count and area_um2 are standard cells without taps, fill and decap; die {die.group(1)} x {die.group(2)} um")
    print(f"note: wall {wall:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

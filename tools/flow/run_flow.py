#!/usr/bin/env python3
"""OpenROAD flow of ctrl, with its timing at the slow and fast Liberty corners"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FLOW = ROOT / "tools" / "flow"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBERTY = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

# Setup is judged at both slow corners and hold at both fast corners, the worst of each
SLOW_CORNERS = ["ss_100C_1v60", "ss_n40C_1v60"]
FAST_CORNERS = ["ff_n40C_1v95", "ff_100C_1v95"]

ROW = re.compile(r"^(\S+)(?: \([^)]*\))?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group \S+$")
WORST = re.compile(r"^worst slack (max|min) (\S+)$")
CHECKS = {"max": "max_delay/setup", "min": "min_delay/hold"}


class FlowError(Exception):
    pass


def worst_slack(text, check):
    """Return the worst slack (ns) of one check, 'max' for setup or 'min' for hold, from a timing report."""
    rows = []
    worst = []
    kind = None
    for line in text.splitlines():
        line = line.rstrip()
        group = GROUP.match(line)
        if group:
            kind = group.group(1)
            continue
        found = ROW.match(line)
        if found and kind == CHECKS[check]:
            slack = float(found.group(4))
            if (slack < 0) != (found.group(5) == "VIOLATED"):
                raise FlowError(f"slack and verdict disagree: {line}")
            rows.append(slack)
        found = WORST.match(line)
        if found and found.group(1) == check:
            worst.append(found.group(2))
    if not rows:
        raise FlowError(f"no {CHECKS[check]} endpoint in the timing report")
    if len(worst) != 1:
        raise FlowError(f"expected one 'worst slack {check}' line, found {len(worst)}")
    try:
        value = float(worst[0])
    except ValueError:
        raise FlowError(f"garbled worst slack: {worst[0]}") from None
    if abs(value - min(rows)) > 0.002:
        raise FlowError(f"worst slack {value} disagrees with the endpoints' {min(rows)}")
    return value


def route_violations(report, log=None):
    """Count the violations in the detailed router's DRC report, checked against its log."""
    if not Path(report).is_file():
        raise FlowError(f"no route DRC report {report}")
    lines = Path(report).read_text().splitlines()
    count = sum(1 for line in lines if line.startswith("violation type:"))
    if count == 0 and any(line.strip() for line in lines):
        raise FlowError(f"route DRC report {report} has text but no violation entries")
    if log is not None:
        counts = re.findall(r"Number of violations = (\d+)\.", Path(log).read_text())
        if not counts:
            raise FlowError(f"no violation count in the route log {log}")
        if int(counts[-1]) != count:
            raise FlowError(f"route log gives {counts[-1]} violations, the report {count}")
    return count


def run(command, log, env=None, cwd=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        sys.stdout.write("".join(Path(log).read_text().splitlines(keepends=True)[-30:]))
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def place_and_route(work):
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    env = dict(os.environ, DOMAS_ROOT=str(ROOT), PDK_ROOT=str(PDK_ROOT), PYTHONDONTWRITEBYTECODE="1")
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={orfs}",
               f"NUM_CORES={len(os.sched_getaffinity(0))}", "finish"]
    print(f"flow: ORFS in {FLOW_HOME}, results in {orfs}", flush=True)
    start = time.monotonic()
    run(command, work / "orfs.log", env=env)
    print(f"flow: placed and routed in {time.monotonic() - start:.0f} s", flush=True)
    return orfs / "results" / "sky130hd" / "ctrl" / "base", orfs


def corner_slack(work, results, corner, check):
    library = LIBERTY / f"sky130_fd_sc_hd__{corner}.lib"
    if not library.is_file():
        raise FlowError(f"no Liberty file {library}")
    report = work / f"timing_{corner}.rpt"
    if report.exists():
        report.unlink()
    env = dict(os.environ, TIMING_LIB=str(library), TIMING_ODB=str(results / "6_final.odb"),
               TIMING_SDC=str(FLOW / "ctrl.sdc"), TIMING_SPEF=str(results / "6_final.spef"),
               TIMING_REPORT=str(report))
    run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "timing.tcl")],
        work / f"timing_{corner}.log", env=env)
    if not report.is_file():
        raise FlowError(f"no timing report {report}")
    slack = worst_slack(report.read_text(), check)
    print(f"flow: {'setup' if check == 'max' else 'hold'} slack at {corner} with 5% derate: {slack:.3f} ns",
          flush=True)
    return slack


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="exit 1 on negative slack or any route violation")
    args = parser.parse_args()

    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("make", "yosys", "openroad"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on the PATH")
        if not (FLOW_HOME / "Makefile").is_file():
            raise FlowError(f"no ORFS Makefile in {FLOW_HOME}")

        results, orfs = place_and_route(work)
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {name}")

        setup = min(corner_slack(work, results, corner, "max") for corner in SLOW_CORNERS)
        hold = min(corner_slack(work, results, corner, "min") for corner in FAST_CORNERS)
        violations = route_violations(orfs / "reports" / "sky130hd" / "ctrl" / "base" / "5_route_drc.rpt",
                                      orfs / "logs" / "sky130hd" / "ctrl" / "base" / "5_2_route.log")
    except FlowError as error:
        print(f"flow error: {error}", file=sys.stderr)
        return 2

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    if args.check and (setup < 0 or hold < 0 or violations):
        print("flow: checks failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

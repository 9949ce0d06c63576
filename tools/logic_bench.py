#!/usr/bin/env python3
"""Control logic bench and reset test"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "ctrl.sv"
BENCH = ROOT / "tb" / "ctrl_tb.sv"
RESET_BENCH = ROOT / "tb" / "ctrl_reset_tb.sv"
NETLIST = ROOT / "build" / "ctrl" / "ctrl.v"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"

# Functional cell models with a unit delay, so that the netlist has no zero-delay races
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]


class BenchError(Exception):
    pass


def read_figure(text, name):
    """Return the integer of the one line 'name = N' in a tool's output."""
    matches = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if len(matches) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(matches)}")
    found = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", matches[0])
    if not found:
        raise BenchError(f"garbled line: {matches[0].strip()}")
    return int(found.group(1))


def run(command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, text=True)
    text = Path(log).read_text()
    if result.returncode != 0:
        sys.stdout.write(text[-3000:])
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def echo(text, figure):
    # Print the tool's lines with '=' replaced, so that only the figures below read as figures
    for line in text.splitlines():
        if not re.match(rf"\s*{figure}\s*=", line) and "$finish called" not in line:
            print("  " + line.replace("=", ":"))


def logic_bench(work):
    print("logic bench: compile rtl/ctrl.sv and tb/ctrl_tb.sv", flush=True)
    run(["iverilog", "-g2012", "-o", "ctrl_tb.vvp", str(BENCH), str(RTL)], work / "ctrl_tb.compile.log", work)
    text = run(["vvp", "-n", "ctrl_tb.vvp"], work / "ctrl_tb.log", work)
    echo(text, "failures")
    return read_figure(text, "failures")


def reset_test(work):
    if not NETLIST.is_file():
        raise BenchError(f"no gate netlist {NETLIST.relative_to(ROOT)}; run make ctrl")
    if NETLIST.stat().st_mtime < RTL.stat().st_mtime:
        raise BenchError(f"{NETLIST.relative_to(ROOT)} is older than rtl/ctrl.sv; run make ctrl")
    models = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"no cell model {model}")
    print("reset test: compile build/ctrl/ctrl.v with the kit's cell models", flush=True)
    command = ["iverilog", "-g2012", *CELL_DEFINES, "-o", "ctrl_reset_tb.vvp", str(RESET_BENCH), str(NETLIST)]
    run(command + [str(model) for model in models], work / "ctrl_reset_tb.compile.log", work)
    text = run(["vvp", "-n", "ctrl_reset_tb.vvp"], work / "ctrl_reset_tb.log", work)
    echo(text, "unknown_outputs")
    return read_figure(text, "unknown_outputs")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="exit 1 on any failed check or unknown output")
    args = parser.parse_args()

    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    work.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not on the PATH")
        failures = logic_bench(work)
        unknown = reset_test(work)
    except BenchError as error:
        print(f"logic bench error: {error}", file=sys.stderr)
        return 2

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    if args.check and (failures or unknown):
        print("logic bench: checks failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

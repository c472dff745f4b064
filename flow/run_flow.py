#!/usr/bin/env python3
"""Delay chain through the stock OpenROAD flow on sky130hd, timed after routing at the slow and fast corners."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CORES = 2

# ss at 1.60 V and 100 C, ff at 1.95 V and -40 C: the kit's nearest views outside
# the supply and temperature range of the specification
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def finite(word, what):
    try:
        value = float(word)
    except ValueError:
        fail(f"{what} reads '{word}', not a number")
    if not math.isfinite(value):
        fail(f"{what} is {word}, so no path was timed")
    return value


def parse_slacks(text, label):
    """Worst setup and hold slack of one STA log, in ns."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            fail(f"{label}: expected one 'worst slack {kind}' line, found {len(found)}")
        slacks[kind] = finite(found[0], f"{label} worst slack {kind}")
    return slacks["max"], slacks["min"]


def parse_unrouted(text, label):
    found = re.findall(r"^unrouted nets (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"{label}: expected one 'unrouted nets' line, found {len(found)}")
    return int(found[0])


def parse_route_violations(text):
    """Violations left after the last iteration of detailed routing."""
    found = re.findall(r"Number of violations = (\d+)\.", text)
    if not found:
        fail("the detailed routing log gives no count of violations")
    return int(found[-1])


def worst(timings):
    """Worst setup slack, worst hold slack and most unrouted nets over the corners' (setup, hold, unrouted)."""
    if not timings:
        fail("no corner was timed")
    setups, holds, unrouted = zip(*timings)
    return min(setups), min(holds), max(unrouted)


def run(command, cwd, log, env=None, timeout=3600):
    with open(log, "w") as handle:
        result = subprocess.run([str(word) for word in command], cwd=cwd, env=env,
                                stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
    if result.returncode != 0:
        fail(f"'{command[0]}' exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def main():
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        fail("FLOW_HOME and PDK_ROOT must be set")
    tools = {}
    for tool in ("openroad", "yosys", "sta", "make"):
        tools[tool] = shutil.which(tool)
        if tools[tool] is None:
            fail(f"{tool} is not on PATH")
    liberty = {corner: Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / name
               for corner, name in LIBERTY.items()}
    for path in liberty.values():
        if not path.is_file():
            fail(f"{path} is missing")

    # every output of the flow lands here, and an old run is never read
    work = ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    (work / "synth" / "rtl").mkdir(parents=True)
    (work / "synth" / "build").mkdir()

    # the project's own synthesis of the current RTL
    for name in ("delay_chain.sv", "delay_chain.tcl"):
        shutil.copy(ROOT / "rtl" / name, work / "synth" / "rtl" / name)
    run(["yosys", "-q", "-c", "rtl/delay_chain.tcl"], work / "synth", work / "synth.log")
    netlist = work / "synth" / "build" / "delay_chain.v"
    if not netlist.is_file():
        fail(f"synthesis wrote no {netlist}")

    start = time.monotonic()
    run(["make", "-f", Path(flow_home) / "Makefile",
         f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}",
         f"DELAY_CHAIN_NETLIST={netlist}",
         f"SLOW_LIB_FILES={liberty['slow']}",
         f"FAST_LIB_FILES={liberty['fast']}",
         f"NUM_CORES={CORES}",
         f"OPENROAD_EXE={tools['openroad']}",
         f"OPENSTA_EXE={tools['sta']}",
         f"YOSYS_EXE={tools['yosys']}",
         "finish"], work, work / "make.log")
    flow_seconds = time.monotonic() - start

    results = work / "results/sky130hd/delay_chain/base"
    route_log = work / "logs/sky130hd/delay_chain/base/5_2_route.log"
    for path in (results / "6_final.odb", results / "6_final.spef", route_log):
        if not path.is_file():
            fail(f"the flow left no {path}")
    route_violations = parse_route_violations(route_log.read_text())

    # one session for each corner, with only its own Liberty loaded
    timings = []
    for corner, path in liberty.items():
        env = dict(os.environ, STA_LIBERTY=str(path), STA_RESULTS=str(results),
                   STA_SDC=str(FLOW / "delay_chain.sdc"))
        text = run([tools["openroad"], "-no_init", "-no_splash", "-threads", "1", "-exit", FLOW / "sta.tcl"],
                   work, work / f"sta_{corner}.log", env=env, timeout=600)
        setup, hold = parse_slacks(text, corner)
        timings.append((setup, hold, parse_unrouted(text, corner)))
        print(f"{corner} ({path.name}): setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")

    setup, hold, unrouted = worst(timings)
    print(f"flow from netlist to routed layout: {flow_seconds:.0f} s on {CORES} cores")
    print(f"detailed-routing violations {route_violations}, unrouted nets {unrouted}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {route_violations + unrouted}")


if __name__ == "__main__":
    main()

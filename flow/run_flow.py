#!/usr/bin/env python3
"""Delay chain, cycle counter and decimator through the stock OpenROAD flow on sky130hd, timed after routing at the slow and fast corners."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CORES = 2
PERIOD_NS = 1953.125

# ss at 1.60 V and 100 C, ff at 1.95 V and -40 C: the kit's nearest views outside
# the supply and temperature range of the specification
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TYPICAL_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# outputs whose arrival after the falling edge another design takes as its input delay
ARRIVALS = {"delay_chain": ["bs"], "cycle_counter": ["strobe"], "decimator": []}

# transitions a clock period at the inputs for report_power; bs and d are taken as random
# bits, strobe is high for one period in 64, and rst_n is still after reset
ACTIVITY = {
    "delay_chain": {"d": 0.5, "rst_n": 0.0},
    "cycle_counter": {"rst_n": 0.0},
    "decimator": {"bs": 0.5, "strobe": 2 / 64, "rst_n": 0.0},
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


def one_line(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        fail(f"expected one {what} line, found {len(found)}")
    return found[0]


def parse_slacks(text, label):
    """Worst setup and hold slack of one STA log, in ns."""
    slacks = {}
    for kind in ("max", "min"):
        word = one_line(rf"^worst slack {kind} (\S+)$", text, f"{label} 'worst slack {kind}'")
        slacks[kind] = finite(word, f"{label} worst slack {kind}")
    return slacks["max"], slacks["min"]


def parse_unrouted(text, label):
    return int(one_line(r"^unrouted nets (\d+)$", text, f"{label} 'unrouted nets'"))


def parse_route_violations(text):
    """Violations left after the last iteration of detailed routing."""
    found = re.findall(r"Number of violations = (\d+)\.", text)
    if not found:
        fail("the detailed routing log gives no count of violations")
    return int(found[-1])


def parse_arrival(text, port, label):
    """Latest and earliest arrival of an output after its launching falling edge, in ns."""
    arrival = {}
    for kind in ("max", "min"):
        word = one_line(rf"^arrival {kind} {re.escape(port)} (\S+)$", text, f"{label} 'arrival {kind} {port}'")
        arrival[kind] = finite(word, f"{label} arrival {kind} of {port}")
    if not 0 < arrival["min"] <= arrival["max"] < PERIOD_NS / 2:
        fail(f"{label}: {port} arrives {arrival['min']} to {arrival['max']} ns after the falling edge, "
             "which is not within the half period that follows it")
    return arrival["max"], arrival["min"]


def parse_power(text, label):
    """Total power of one report_power session, in uW."""
    return finite(one_line(r"^total power (\S+) W$", text, f"{label} 'total power'"), f"{label} total power") * 1e6


def parse_area(text, label):
    return finite(one_line(r"^cell area (\S+) um2$", text, f"{label} 'cell area'"), f"{label} cell area")


def worst(timings):
    """Worst setup slack, worst hold slack and most unrouted nets over the corners' (setup, hold, unrouted)."""
    if not timings:
        fail("no corner was timed")
    setups, holds, unrouted = zip(*timings)
    return min(setups), min(holds), max(unrouted)


def bounds(arrivals):
    """Latest and earliest arrival over the corners' (latest, earliest)."""
    if not arrivals:
        fail("no corner gave an arrival")
    latest, earliest = zip(*arrivals)
    return max(latest), min(earliest)


def figure_lines(name, setup, hold, violations, area, power):
    """One design's figures, under a line that names it."""
    return [f"design {name}",
            f"setup_slack_ns = {setup:.3f}",
            f"hold_slack_ns = {hold:.3f}",
            f"violations = {violations}",
            f"cell_area_um2 = {area:.1f}",
            f"power_uw = {power:.3f}"]


def input_delays(bs, strobe):
    """The decimator's SDC variables from the (latest, earliest) arrivals of bs and strobe."""
    return {"BS_DELAY_MAX_NS": bs[0], "BS_DELAY_MIN_NS": bs[1],
            "STROBE_DELAY_MAX_NS": strobe[0], "STROBE_DELAY_MIN_NS": strobe[1]}


def run(command, cwd, log, env=None, timeout=3600):
    with open(log, "w") as handle:
        result = subprocess.run([str(word) for word in command], cwd=cwd, env=env,
                                stdout=handle, stderr=subprocess.STDOUT, timeout=timeout)
    if result.returncode != 0:
        fail(f"'{command[0]}' exited with {result.returncode}, see {log}")
    return Path(log).read_text()


class Design:
    def __init__(self, name, work, tools, liberty, typical):
        self.name = name
        self.work = work / name
        self.tools = tools
        self.liberty = liberty
        self.typical = typical
        self.sdc = FLOW / f"{name}.sdc"
        self.results = self.work / f"results/sky130hd/{name}/base"
        self.lines = []

    def synthesise(self):
        """The project's own synthesis of the current RTL, in a copy of rtl/."""
        synth = self.work / "synth"
        (synth / "rtl").mkdir(parents=True)
        (synth / "build").mkdir()
        for suffix in (".sv", ".tcl"):
            shutil.copy(ROOT / "rtl" / f"{self.name}{suffix}", synth / "rtl")
        run(["yosys", "-q", "-c", f"rtl/{self.name}.tcl"], synth, self.work / "synth.log")
        self.netlist = synth / "build" / f"{self.name}.v"
        if not self.netlist.is_file():
            fail(f"synthesis wrote no {self.netlist}")

    def close(self, cores, inputs):
        """Route at CORES and time at each corner, with INPUTS ({variable: ns}) for the SDC."""
        env = dict(os.environ, **{key: f"{value:.3f}" for key, value in inputs.items()})
        start = time.monotonic()
        run(["make", "-f", Path(os.environ["FLOW_HOME"]) / "Makefile",
             f"DESIGN_CONFIG={FLOW / (self.name + '.mk')}",
             f"WORK_HOME={self.work}",
             f"DESIGN_NETLIST={self.netlist}",
             f"SLOW_LIB_FILES={self.liberty['slow']}",
             f"FAST_LIB_FILES={self.liberty['fast']}",
             f"NUM_CORES={cores}",
             f"OPENROAD_EXE={self.tools['openroad']}",
             f"OPENSTA_EXE={self.tools['sta']}",
             f"YOSYS_EXE={self.tools['yosys']}",
             "finish"], self.work, self.work / "make.log", env=env)
        self.lines.append(f"flow from netlist to routed layout: {time.monotonic() - start:.0f} s on {cores} cores")

        route_log = self.work / f"logs/sky130hd/{self.name}/base/5_2_route.log"
        for path in (self.results / "6_final.odb", self.results / "6_final.spef", route_log):
            if not path.is_file():
                fail(f"the flow left no {path}")
        self.route_violations = parse_route_violations(route_log.read_text())

        # one session for each corner, with only its own Liberty loaded
        timings = []
        arrivals = {port: [] for port in ARRIVALS[self.name]}
        for corner, path in self.liberty.items():
            text = self.sta(corner, path, env)
            setup, hold = parse_slacks(text, f"{self.name} {corner}")
            timings.append((setup, hold, parse_unrouted(text, f"{self.name} {corner}")))
            self.lines.append(f"{corner} ({path.name}): setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
            for port in arrivals:
                arrivals[port].append(parse_arrival(text, port, f"{self.name} {corner}"))
        self.setup, self.hold, self.unrouted = worst(timings)
        self.arrivals = {port: bounds(found) for port, found in arrivals.items()}
        for port, (latest, earliest) in self.arrivals.items():
            self.lines.append(f"{port} after the falling edge: latest {latest:.3f} ns, earliest {earliest:.3f} ns")

        activity = ACTIVITY[self.name]
        text = self.sta("typical", self.typical, dict(env, STA_POWER=" ".join(
            f"{port} {value:.6g}" for port, value in activity.items())))
        self.power_uw = parse_power(text, f"{self.name} typical")
        self.area_um2 = parse_area(text, f"{self.name} typical")
        listed = ", ".join(f"{port} {value:.3g}" for port, value in activity.items())
        self.lines.append(f"report_power at {self.typical.name} with routed parasitics; input transitions "
                          f"a clock period: {listed}, others propagated by OpenSTA")

    def sta(self, corner, liberty, env):
        env = dict(env, STA_LIBERTY=str(liberty), STA_RESULTS=str(self.results), STA_SDC=str(self.sdc),
                   STA_ARRIVALS=" ".join(ARRIVALS[self.name]))
        return run([self.tools["openroad"], "-no_init", "-no_splash", "-threads", "1", "-exit", FLOW / "sta.tcl"],
                   self.work, self.work / f"sta_{corner}.log", env=env, timeout=600)

    def report(self):
        for line in self.lines:
            print(f"{self.name}: {line}")
        print(f"{self.name}: detailed-routing violations {self.route_violations}, unrouted nets {self.unrouted}")
        print("\n".join(figure_lines(self.name, self.setup, self.hold, self.route_violations + self.unrouted,
                                     self.area_um2, self.power_uw)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "flow",
                        help="folder for every output of the flow, emptied first")
    args = parser.parse_args()

    bench_start = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        fail("FLOW_HOME and PDK_ROOT must be set")
    tools = {}
    for tool in ("openroad", "yosys", "sta", "make"):
        tools[tool] = shutil.which(tool)
        if tools[tool] is None:
            fail(f"{tool} is not on PATH")
    folder = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    liberty = {corner: folder / name for corner, name in LIBERTY.items()}
    typical = folder / TYPICAL_LIBERTY
    for path in (*liberty.values(), typical):
        if not path.is_file():
            fail(f"{path} is missing")

    # an old run is never read
    work = args.out.resolve()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    designs = {name: Design(name, work, tools, liberty, typical) for name in ARRIVALS}
    for design in designs.values():
        design.synthesise()

    # the delay chain and the counter side by side on one core each, then the decimator on both,
    # because its constraints take bs and strobe from their routed timing
    with ThreadPoolExecutor(max_workers=CORES) as pool:
        for job in [pool.submit(designs[name].close, 1, {}) for name in ("delay_chain", "cycle_counter")]:
            job.result()
    designs["decimator"].close(CORES, input_delays(designs["delay_chain"].arrivals["bs"],
                                                   designs["cycle_counter"].arrivals["strobe"]))

    for design in designs.values():
        design.report()
    print(f"flow bench wall time: {time.monotonic() - bench_start:.0f} s")


if __name__ == "__main__":
    main()

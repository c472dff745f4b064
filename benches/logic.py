#!/usr/bin/env python3
"""Self-checking Icarus benches of the logic blocks, each on its RTL and on its synthesised netlist.

Every netlist is synthesised afresh in the run folder with the project's own Yosys script, so it
always follows the RTL.  The three figures are printed once for each design, after the lines of
its two runs.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("checked_cycles", "failures", "reset_unknowns")
TIMEOUT_S = 600
BITSTREAM = ROOT / "tests/cases/decimator_bitstream.txt"

DESIGNS = {
    "delay_chain": {
        "bench": ["delay_chain_model.sv", "delay_chain_tb.sv"],
        "options": ["+seed=1", "+cycles=2000"],
        "extra": (),
    },
    "cycle_counter": {
        "bench": ["cycle_counter_model.sv", "cycle_counter_tb.sv"],
        "options": ["+cycles=131072"],
        "extra": (),
    },
    "decimator": {
        "bench": ["cycle_counter_model.sv", "decimator_model.sv", "decimator_tb.sv"],
        "options": ["+seed=1", f"+bitstream={BITSTREAM}"],
        "extra": ("checked_words",),
    },
}


def fail(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(1)


def parse_run(text, label, extra=()):
    """Return the figures of one testbench log, or stop when the run did not finish."""
    if "run complete" not in text.splitlines():
        fail(f"{label}: the testbench did not reach its end")
    figures = {}
    for name in FIGURES + tuple(extra):
        values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            fail(f"{label}: expected one '{name} = N' line, found {len(values)}")
        if not values[0].isdigit():
            fail(f"{label}: '{name} = {values[0]}' is not a count")
        figures[name] = int(values[0])
    return figures


def combine(runs):
    """Fewest cycles compared in any run; mismatches and unknowns of all runs together."""
    if not runs:
        fail("no run to combine")
    return {
        "checked_cycles": min(run["checked_cycles"] for run in runs),
        "failures": sum(run["failures"] for run in runs),
        "reset_unknowns": sum(run["reset_unknowns"] for run in runs),
    }


def run_line(design, label, figures):
    words = f", {figures['checked_words']} words" if "checked_words" in figures else ""
    return (f"{design} {label}: {figures['checked_cycles']} cycles{words}, {figures['failures']} mismatches, "
            f"{figures['reset_unknowns']} unknown samples after reset")


def report(results):
    """The printed lines: for each design its runs, then its three figures."""
    if not results:
        fail("no design to report")
    lines = []
    for design, runs in results.items():
        if not runs:
            fail(f"{design}: no run to report")
        lines += [run_line(design, label, figures) for label, figures in runs.items()]
        lines += [f"{name} = {value}" for name, value in combine(list(runs.values())).items()]
    return lines


def run(command, cwd, log):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail(f"'{' '.join(map(str, command))}' ran past {TIMEOUT_S} s, see {log}")
    if result.returncode != 0:
        fail(f"'{' '.join(map(str, command))}' exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def synthesise(design, work):
    """The design's netlist, from its own Yosys script run in the work folder."""
    for suffix in (".sv", ".tcl"):
        shutil.copy(ROOT / "rtl" / f"{design}{suffix}", work / "rtl" / f"{design}{suffix}")
    netlist = work / "build" / f"{design}.v"
    netlist.unlink(missing_ok=True)
    run(["yosys", "-q", "-c", f"rtl/{design}.tcl"], work, work / f"{design}.synth.log")
    if not netlist.is_file():
        fail(f"synthesis wrote no {netlist}")
    return netlist


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    cell_models = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    for tool in ("yosys", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    if not BITSTREAM.is_file():
        fail(f"{BITSTREAM}: no such bitstream")
    (work / "rtl").mkdir(exist_ok=True)
    (work / "build").mkdir(exist_ok=True)

    results = {}
    for design, setup in DESIGNS.items():
        netlist = synthesise(design, work)
        bench = [ROOT / "rtl/tb" / name for name in setup["bench"]]
        sources = {
            "rtl": [ROOT / "rtl" / f"{design}.sv"],
            "netlist": ["-DFUNCTIONAL", "-DUNIT_DELAY=#1",
                        cell_models / "primitives.v", cell_models / "sky130_fd_sc_hd.v", netlist],
        }
        results[design] = {}
        for label, design_sources in sources.items():
            name = f"{design}_{label}"
            image = work / f"{name}.vvp"
            run(["iverilog", "-g2012", "-o", image, *design_sources, *bench], work, work / f"{name}.compile.log")
            options = setup["options"]
            if design == "decimator":
                options = options + [f"+impulse={work / f'{name}_impulse.txt'}"]
            text = run(["vvp", "-n", image, *options], work, work / f"{name}.log")
            results[design][label] = parse_run(text, name, setup["extra"])

    for line in report(results):
        print(line)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Self-checking Icarus bench of the delay chain, on the RTL and on its synthesised netlist.

The netlist is synthesised afresh in the run folder with the project's own Yosys
script, so it always follows rtl/delay_chain.sv.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("checked_cycles", "failures", "reset_unknowns")
SEED = 1
CYCLES = 2000


def fail(message):
    print(f"logic bench: {message}", file=sys.stderr)
    sys.exit(1)


def parse_run(text, label):
    """Return the three figures of one testbench log, or stop when the run did not finish."""
    if "run complete" not in text.splitlines():
        fail(f"{label}: the testbench did not reach its end")
    figures = {}
    for name in FIGURES:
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


def run(command, cwd, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT, timeout=600)
    if result.returncode != 0:
        fail(f"'{' '.join(map(str, command))}' exited with {result.returncode}, see {log}")
    return Path(log).read_text()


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

    # synthesis in the run folder
    (work / "rtl").mkdir(exist_ok=True)
    (work / "build").mkdir(exist_ok=True)
    for name in ("delay_chain.sv", "delay_chain.tcl"):
        shutil.copy(ROOT / "rtl" / name, work / "rtl" / name)
    netlist = work / "build" / "delay_chain.v"
    netlist.unlink(missing_ok=True)
    run(["yosys", "-q", "-c", "rtl/delay_chain.tcl"], work, work / "synth.log")
    if not netlist.is_file():
        fail(f"synthesis wrote no {netlist}")

    bench = [ROOT / "rtl/tb/delay_chain_model.sv", ROOT / "rtl/tb/delay_chain_tb.sv"]
    designs = {
        "rtl": [ROOT / "rtl/delay_chain.sv"],
        "netlist": ["-DFUNCTIONAL", "-DUNIT_DELAY=#1",
                    cell_models / "primitives.v", cell_models / "sky130_fd_sc_hd.v", netlist],
    }

    runs = []
    for label, sources in designs.items():
        image = work / f"{label}.vvp"
        run(["iverilog", "-g2012", "-o", image, *sources, *bench], work, work / f"{label}.compile.log")
        text = run(["vvp", "-n", image, f"+seed={SEED}", f"+cycles={CYCLES}"], work, work / f"{label}.log")
        figures = parse_run(text, label)
        print(f"{label}: {figures['checked_cycles']} cycles, {figures['failures']} mismatches, "
              f"{figures['reset_unknowns']} unknown samples after reset")
        runs.append(figures)

    for name, value in combine(runs).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()

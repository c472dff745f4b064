#!/usr/bin/env python3
"""Write a SPICE subcircuit from a Yosys JSON netlist of sky130_fd_sc_hd cells.

Cell pin order is read from the kit's own SPICE library, because the Liberty
pin order differs from it.
"""

import argparse
import json
import os
import re
import sys

POWER_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}


def default_kit_spice():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def read_kit_subckts(path):
    """Return {cell: (pins, text)} for every .subckt in the kit file."""
    with open(path) as handle:
        lines = handle.read().splitlines()

    # join continuation lines first
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    cells = {}
    name = None
    body = []
    for line in joined:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            pins = words[2:]
            body = [line]
        elif name is not None:
            body.append(line)
            if words and words[0].lower() == ".ends":
                cells[name] = (pins, "\n".join(body))
                name = None
    return cells


def port_bit_names(module, order):
    """Map each port bit to a flat name, q[0] -> q0, in the order given."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            names[(port, index)] = port if len(bits) == 1 else f"{port}{index}"
    flat = {}
    for (port, index), name in names.items():
        flat[name] = module["ports"][port]["bits"][index]
    missing = [name for name in order if name not in flat and name not in ("VDD", "VSS")]
    extra = [name for name in flat if name not in order]
    if missing or extra:
        raise SystemExit(f"port mismatch: missing {missing}, not in order {extra}")
    return flat


def net_names(module, ports):
    names = {}
    for name, bit in ports.items():
        if bit in names:
            raise SystemExit(f"ports {names[bit]} and {name} share one net")
        names[bit] = name
    for name, info in sorted(module["netnames"].items()):
        if info.get("hide_bits") or name.startswith("$"):
            continue
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = clean if len(info["bits"]) == 1 else f"{clean}_{index}"
    return names


def connection_name(bit, names):
    if isinstance(bit, str):
        if bit not in CONSTANTS:
            raise SystemExit(f"undriven constant bit {bit!r}")
        return CONSTANTS[bit]
    return names.setdefault(bit, f"n{bit}")


def write_netlist(design, top, order, kit, embed):
    module = design["modules"][top]
    ports = port_bit_names(module, order)
    names = net_names(module, ports)

    out = [f".subckt {top} {' '.join(order)}"]
    used = []
    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            raise SystemExit(f"cell {kind} of {cell_name} is not in the kit library")
        pins, _ = kit[kind]
        nodes = []
        for pin in pins:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise SystemExit(f"pin {pin} of {cell_name} is {len(bits)} bits wide")
                nodes.append(connection_name(bits[0], names))
            else:
                raise SystemExit(f"pin {pin} of {cell_name} ({kind}) is not connected")
        unknown = set(cell["connections"]) - set(pins)
        if unknown:
            raise SystemExit(f"{cell_name} ({kind}) has pins {sorted(unknown)} the kit cell lacks")
        out.append(f"x{index} {' '.join(nodes)} {kind}")
        if kind not in used:
            used.append(kind)
    out.append(f".ends {top}")

    if embed:
        out.append("")
        out.append("* kit cells, copied from the kit library at build time")
        for kind in sorted(used):
            out.append(kit[kind][1])
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("--top", default="delay_chain")
    parser.add_argument("--ports", required=True, help="subcircuit port order, space separated")
    parser.add_argument("--kit-spice", default=default_kit_spice())
    parser.add_argument("--no-cells", action="store_true", help="leave out the kit cell subcircuits")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    with open(args.json) as handle:
        design = json.load(handle)
    if args.top not in design["modules"]:
        raise SystemExit(f"module {args.top} not in {args.json}")
    kit = read_kit_subckts(args.kit_spice)
    text = write_netlist(design, args.top, args.ports.split(), kit, not args.no_cells)

    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

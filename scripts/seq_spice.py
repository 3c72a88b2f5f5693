#!/usr/bin/env python3
"""Writes the sequencer's gate netlist as a SPICE subcircuit on the kit's standard cells."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

STDCELL = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
CELL_SPICE = STDCELL / "spice/sg13g2_stdcell.spice"
LIBERTY = STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# estimated wiring of a block about 25 um on a side
WIRE_FF = 1.0
WIRE_FF_PER_LOAD = 0.5

# The subcircuit is connected by position, so its pins are held to the sequencer's interface.
WAKE_SEQ_PINS = "clk pd por_n mode rx_en1 rx_en2 drv_en park1 park2 clamp clk_req"


class NetlistError(Exception):
    pass


def cell_pins(spice_text):
    pins = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", spice_text, re.MULTILINE | re.IGNORECASE):
        pins[match.group(1)] = match.group(2).split()
    return pins


def read_design(verilog, top):
    with tempfile.TemporaryDirectory() as work:
        out = Path(work) / "netlist.json"
        script = f"read_liberty -lib {LIBERTY}; read_verilog {verilog}; hierarchy -check -top {top}; write_json {out}"
        run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        if run.returncode != 0:
            raise NetlistError(f"yosys could not read {verilog}:\n{run.stderr.strip()}")
        return json.loads(out.read_text())["modules"][top]


def node_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def check_ports(module, expected):
    ports = list(module["ports"])
    if ports != expected:
        raise NetlistError(f"ports are {' '.join(ports)}, expected {' '.join(expected)}")


def check_registered_outputs(module, combinational):
    """Every output port but those named must come from a flip-flop, through single-input cells at most."""
    drivers = {}
    for instance, cell in module["cells"].items():
        for pin, direction in cell.get("port_directions", {}).items():
            if direction == "output":
                for bit in cell["connections"].get(pin, []):
                    drivers[bit] = (instance, cell, pin)

    faults = []
    for port, data in module["ports"].items():
        if data["direction"] != "output" or port in combinational:
            continue
        bit = data["bits"][0]
        for _ in range(len(module["cells"]) + 1):
            if bit not in drivers:
                faults.append(f"{port} is not driven by a cell")
                break
            instance, cell, pin = drivers[bit]
            inputs = [name for name, direction in cell.get("port_directions", {}).items() if direction == "input"]
            if "CLK" in inputs and pin in ("Q", "Q_N"):
                break
            if len(inputs) != 1:
                faults.append(f"{port} comes from {cell['type']} ({instance}), not from a flip-flop")
                break
            bit = cell["connections"][inputs[0]][0]
        else:
            faults.append(f"{port} is driven through a loop")
    if faults:
        raise NetlistError("; ".join(faults))


def to_spice(module, top, pins):
    names = {}
    ports = []
    for port, data in module["ports"].items():
        if len(data["bits"]) != 1:
            raise NetlistError(f"port {port} is a bus; the subcircuit takes single-bit ports")
        bit = data["bits"][0]
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} are one net")
        names[bit] = port
        ports.append(port)
    for name, data in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(data["bits"]):
            if isinstance(bit, str):
                continue
            suffix = f"_{index}" if len(data["bits"]) > 1 else ""
            names.setdefault(bit, node_name(name) + suffix)

    loads = {}
    lines = []
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in pins:
            raise NetlistError(f"cell {kind} ({instance}) has no subcircuit in {CELL_SPICE}")
        nodes = []
        for pin in pins[kind]:
            if pin == "VDD":
                nodes.append("VDD")
                continue
            if pin == "VSS":
                nodes.append("VSS")
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                raise NetlistError(f"{instance} ({kind}) leaves pin {pin} open")
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"{instance} ({kind}) ties pin {pin} to constant {bit}; the flow should use a tie cell")
            nodes.append(names[bit])
            if cell.get("port_directions", {}).get(pin) == "input":
                loads[names[bit]] = loads.get(names[bit], 0) + 1
        lines.append(f"X{node_name(instance)} {' '.join(nodes)} {kind}")

    wires = []
    for node in sorted(set(names.values())):
        wires.append(f"CW_{node} {node} VSS {WIRE_FF + WIRE_FF_PER_LOAD * loads.get(node, 0):g}f")

    text = [f"* {top}: gate netlist on the kit's standard cells, written by scripts/seq_spice.py", ""]
    text.append(f".include {CELL_SPICE}")
    text.append("")
    text.append(f".subckt {top} {' '.join(ports)} VDD VSS")
    text.extend(lines)
    text.append("")
    text.append(f"* estimated wiring, {WIRE_FF:g} fF a net and {WIRE_FF_PER_LOAD:g} fF a load")
    text.extend(wires)
    text.append(f".ends {top}")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path)
    parser.add_argument("spice", type=Path)
    parser.add_argument("--top", default="wake_seq")
    parser.add_argument("--pins", default=WAKE_SEQ_PINS, help="the ports in subcircuit order, before VDD and VSS")
    parser.add_argument("--combinational", default="clk_req",
                        help="outputs that may come from logic rather than straight from a flip-flop")
    args = parser.parse_args(argv)

    try:
        if not CELL_SPICE.is_file():
            raise NetlistError(f"no cell SPICE at {CELL_SPICE}; is PDK_ROOT set?")
        pins = cell_pins(CELL_SPICE.read_text())
        module = read_design(args.verilog, args.top)
        check_ports(module, args.pins.split())
        check_registered_outputs(module, args.combinational.split())
        text = to_spice(module, args.top, pins)
    except NetlistError as error:
        print(f"seq_spice: {error}", file=sys.stderr)
        return 1
    args.spice.write_text(text)
    print(f"seq_spice: {len(module['cells'])} cells in {args.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

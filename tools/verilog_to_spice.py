#!/usr/bin/env python3
"""Write a Yosys gate-level netlist of the control logic as a SPICE subcircuit."""

import argparse
import re
import sys

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(Exception):
    pass


def read_cell_pins(spice_text):
    """Pin order of every .subckt in the kit's SPICE library."""
    pins = {}
    for line in spice_text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError("no .subckt found in the cell library")
    return pins


def net_name(name):
    """A SPICE-safe net name; port bits such as code_3_ or code[3] become code3."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:].strip()
    match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*?)(?:_(\d+)_|\[(\d+)\])", name)
    if match:
        index = match.group(2) or match.group(3)
        return f"{match.group(1)}{index}"
    safe = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not safe:
        raise NetlistError(f"empty net name from {name!r}")
    if safe[0].isdigit():
        safe = "n" + safe
    return safe


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


INSTANCE = re.compile(
    r"^\s*(?P<cell>[A-Za-z_][A-Za-z0-9_]*)\s+(?P<name>\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*"
    r"\((?P<pins>.*?)\)\s*;",
    re.S | re.M,
)
PIN = re.compile(r"\.(?P<pin>[A-Za-z_][A-Za-z0-9_]*)\s*\(\s*(?P<net>[^()]*?)\s*\)")
KEYWORDS = {"module", "input", "output", "wire", "assign", "endmodule", "inout", "reg"}


def module_body(verilog_text, module):
    text = strip_comments(verilog_text)
    start = re.search(rf"\bmodule\s+{re.escape(module)}\b", text)
    if not start:
        raise NetlistError(f"module {module} not found")
    end = text.find("endmodule", start.end())
    if end < 0:
        raise NetlistError(f"module {module} has no endmodule")
    return text[start.end():end]


def parse_ports(verilog_text, module):
    """Port order of the module header, bits as Yosys split them (code_0_ before code_1_)."""
    body = module_body(verilog_text, module)
    header = re.match(r"\s*\((?P<ports>.*?)\)\s*;", body, re.S)
    if not header:
        raise NetlistError(f"module {module} has no port list")
    ports = [net_name(port) for port in header.group("ports").split(",") if port.strip()]
    if not ports:
        raise NetlistError(f"module {module} has no ports")
    if len(set(ports)) != len(ports):
        raise NetlistError(f"module {module} repeats a port name")
    return ports


def parse_netlist(verilog_text, module):
    body = module_body(verilog_text, module)
    if re.search(r"^\s*assign\b", body, re.M):
        raise NetlistError("netlist holds assign statements; buffer them in synthesis")
    header_end = body.find(";")
    body = body[header_end + 1:]

    instances = []
    for match in INSTANCE.finditer(body):
        if match.group("cell") in KEYWORDS:
            continue
        pins = {}
        for pin in PIN.finditer(match.group("pins")):
            net = pin.group("net")
            if not net:
                raise NetlistError(f"pin {pin.group('pin')} of {match.group('name')} is open")
            pins[pin.group("pin")] = net_name(net)
        instances.append((match.group("cell"), match.group("name"), pins))
    if not instances:
        raise NetlistError(f"module {module} holds no cell instance")
    return instances


def to_spice(instances, cell_pins, ports, subckt):
    if any(port in SUPPLY_PINS.values() for port in ports):
        raise NetlistError("a logic port is named like a supply")
    lines = [f".subckt {subckt} " + " ".join(ports + ["vdd", "vss"])]
    used = set()
    for cell, name, pins in instances:
        if cell not in cell_pins:
            raise NetlistError(f"cell {cell} is not in the library")
        nodes = []
        for pin in cell_pins[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in pins:
                nodes.append(pins[pin])
            else:
                raise NetlistError(f"pin {pin} of {name} ({cell}) is not connected")
        extra = set(pins) - set(cell_pins[cell])
        if extra:
            raise NetlistError(f"{name} ({cell}) has pins {sorted(extra)} the library lacks")
        instance = "x" + net_name(name)
        if instance in used:
            raise NetlistError(f"instance name {instance} repeats")
        used.add(instance)
        lines.append(f"{instance} " + " ".join(nodes) + f" {cell}")
        for node in nodes:
            used.add(node)
    missing = [port for port in ports if port not in used]
    if missing:
        raise NetlistError(f"ports with no connection: {missing}")
    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("library")
    parser.add_argument("output")
    parser.add_argument("--module", required=True)
    parser.add_argument("--subckt", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.verilog) as handle:
            text = handle.read()
        ports = parse_ports(text, args.module)
        instances = parse_netlist(text, args.module)
        with open(args.library) as handle:
            cell_pins = read_cell_pins(handle.read())
        spice = to_spice(instances, cell_pins, ports, args.subckt)
    except (OSError, NetlistError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1
    # The kit's cell library is left to the deck, which may hold more than one part.
    with open(args.output, "w") as handle:
        handle.write(f"* {args.subckt}: {args.module} on the kit's standard cells, "
                     "written by tools/verilog_to_spice.py\n")
        handle.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())

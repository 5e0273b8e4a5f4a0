#!/usr/bin/env python3
"""Gate-level Verilog to a SPICE subcircuit of kit cells."""

import argparse
import re
import sys


class NetlistError(Exception):
    pass


def spice_name(net):
    # flatten escaped bus bits: \cmp[0] becomes cmp0
    name = net.strip().lstrip("\\").strip()
    bit = re.fullmatch(r"([A-Za-z_][\w$]*)\[(\d+)\]", name)
    if bit:
        return f"{bit.group(1)}{bit.group(2)}"
    if not re.fullmatch(r"[A-Za-z_][\w$]*", name):
        raise NetlistError(f"net name not understood: {net!r}")
    return name


def read_cell_pins(spice_text):
    pins = {}
    for line in spice_text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError("no .subckt found in the cell library")
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def parse_module(verilog_text):
    text = strip_comments(verilog_text)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    name, port_text, body = modules[0]
    ports = [spice_name(p) for p in port_text.split(",") if p.strip()]

    statements = [s.strip() for s in body.split(";") if s.strip()]
    aliases = []
    instances = []
    for statement in statements:
        words = statement.split()
        if words[0] in ("input", "output", "inout", "wire"):
            if "[" in statement.split("\\")[0] and "\\" not in statement:
                raise NetlistError(f"bus declaration not split: {statement}")
            continue
        if words[0] == "assign":
            match = re.fullmatch(r"assign\s+(\\?\S+\s*)=\s*(\\?\S+\s*)", statement)
            if not match:
                raise NetlistError(f"assignment not understood: {statement}")
            aliases.append((spice_name(match.group(1)), spice_name(match.group(2))))
            continue
        match = re.fullmatch(r"(\w+)\s+(\\?\S+)\s*\((.*)\)", statement, flags=re.S)
        if not match:
            raise NetlistError(f"statement not understood: {statement}")
        cell, instance, connections = match.groups()
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\?[^()]*?)\s*\)", connections):
            if not net:
                raise NetlistError(f"{instance}: pin {pin} left open")
            pins[pin] = spice_name(net)
        instances.append((cell, spice_name(instance), pins))
    return name, ports, aliases, instances


def resolve(aliases, ports):
    # merge assigned nets, keeping port names where one side is a port
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in ports and b in ports:
            raise NetlistError(f"ports {a} and {b} are joined; a buffer is needed")
        if b in ports:
            a, b = b, a
        parent[b] = a
    return find


# estimated wire load of a routed net: a base plus a share for each pin on it
WIRE_BASE_FF = 1.0
WIRE_PER_PIN_FF = 0.5


def wire_loads(pin_counts):
    lines = []
    for net in sorted(pin_counts):
        load = WIRE_BASE_FF + WIRE_PER_PIN_FF * pin_counts[net]
        lines.append(f"xwire_{net} {net} vss cparasitic C={load:g}f")
    return lines


def to_spice(verilog_text, library_text, supply=("VDD", "VSS"), title=None):
    name, ports, aliases, instances = parse_module(verilog_text)
    cell_pins = read_cell_pins(library_text)
    find = resolve(aliases, set(ports))

    lines = [f"* {title or name}", f".subckt {name} vdd vss {' '.join(ports)}"]
    pin_counts = {}
    for cell, instance, pins in instances:
        if cell not in cell_pins:
            raise NetlistError(f"{instance}: cell {cell} is not in the library")
        nodes = []
        for pin in cell_pins[cell]:
            if pin == supply[0]:
                nodes.append("vdd")
            elif pin == supply[1]:
                nodes.append("vss")
            elif pin in pins:
                nodes.append(find(pins[pin]))
                pin_counts[nodes[-1]] = pin_counts.get(nodes[-1], 0) + 1
            else:
                raise NetlistError(f"{instance}: pin {pin} of {cell} is not connected")
        extra = set(pins) - set(cell_pins[cell])
        if extra:
            raise NetlistError(f"{instance}: {cell} has no pin {sorted(extra)}")
        lines.append(f"x{instance.strip('_')} {' '.join(nodes)} {cell}")
    lines += wire_loads(pin_counts)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", len(instances)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("library")
    parser.add_argument("output")
    parser.add_argument("--include", help="library path written as an .include line")
    args = parser.parse_args(argv)

    with open(args.verilog) as handle:
        verilog_text = handle.read()
    with open(args.library) as handle:
        library_text = handle.read()
    try:
        body, count = to_spice(verilog_text, library_text)
    except NetlistError as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1

    header = f"* Generated by scripts/verilog_to_spice.py from {args.verilog}\n"
    if args.include:
        header += f".include {args.include}\n"
    with open(args.output, "w") as handle:
        handle.write(header + body)
    print(f"verilog_to_spice: {count} cells written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

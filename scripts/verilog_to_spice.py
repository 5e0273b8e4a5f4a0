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


def instance_name(instance):
    # \slot[0]$_DFF_PN1_ becomes slot_0___DFF_PN1
    name = re.sub(r"[^\w]", "_", bare_name(instance)).strip("_")
    if not name:
        raise NetlistError(f"instance name not understood: {instance!r}")
    return name


def bare_name(net):
    return net.strip().lstrip("\\").strip()


def read_cell_pins(spice_text):
    pins = {}
    for line in spice_text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError("no .subckt found in the cell library")
    return pins


def empty_cells(spice_text):
    """Cells whose subcircuit holds no device, such as fill and tap cells."""
    empty = set()
    cell = None
    for line in spice_text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) >= 2:
            cell = fields[1]
            empty.add(cell)
        elif keyword == ".ends":
            cell = None
        elif cell and not keyword.startswith((".", "+")):
            empty.discard(cell)
    return empty


def output_pins(liberty_text):
    """Output pins of each cell in a Liberty file."""
    outputs = {}
    cell = None
    pattern = (r'\bcell\s*\(\s*"?(\w+)"?\s*\)'
               r'|\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{[^{}]*?\bdirection\s*:\s*"?(\w+)"?')
    for match in re.finditer(pattern, liberty_text):
        if match.group(1):
            cell = match.group(1)
            outputs.setdefault(cell, set())
        elif cell and match.group(3) == "output":
            outputs[cell].add(match.group(2))
    if not outputs:
        raise NetlistError("no cell found in the Liberty file")
    return outputs


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def bus_range(declaration):
    match = re.match(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*(.*)", declaration, flags=re.S)
    if not match:
        return None, declaration
    first, last = int(match.group(1)), int(match.group(2))
    return range(min(first, last), max(first, last) + 1), match.group(3)


def check_unique_names(instances, aliases):
    # Two Verilog nets must never share a SPICE name (slot[1] and slot1, or a and A),
    # because ngspice ignores case.
    raw_names = set()
    for _, _, connections in instances:
        raw_names.update(connections.values())
    for pair in aliases:
        raw_names.update(pair)
    seen = {}
    for raw in sorted(raw_names):
        name = spice_name(raw).lower()
        if seen.setdefault(name, raw) != raw:
            raise NetlistError(f"nets {seen[name]!r} and {raw!r} both become {name}")


def parse_module(verilog_text):
    text = strip_comments(verilog_text)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    name, port_text, body = modules[0]
    port_names = [p.strip() for p in port_text.split(",") if p.strip()]

    statements = [s.strip() for s in body.split(";") if s.strip()]
    buses = {}
    aliases = []
    instances = []
    for statement in statements:
        words = statement.split()
        if words[0] in ("input", "output", "inout", "wire"):
            bits, names = bus_range(statement[len(words[0]):].strip())
            if bits is not None:
                for net in names.split(","):
                    if not re.fullmatch(r"\s*[A-Za-z_][\w$]*\s*", net):
                        raise NetlistError(f"bus declaration not understood: {statement}")
                    buses[net.strip()] = bits
            elif "[" in statement.split("\\")[0]:
                raise NetlistError(f"bus declaration not understood: {statement}")
            continue
        if words[0] == "assign":
            match = re.fullmatch(r"assign\s+(\\?\S+\s*)=\s*(\\?\S+\s*)", statement)
            if not match:
                raise NetlistError(f"assignment not understood: {statement}")
            aliases.append((bare_name(match.group(1)), bare_name(match.group(2))))
            continue
        match = re.fullmatch(r"(\w+)\s+(\\?\S+)\s*\((.*)\)", statement, flags=re.S)
        if not match:
            raise NetlistError(f"statement not understood: {statement}")
        cell, instance, connections = match.groups()
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\?[^()]*?)\s*\)", connections):
            if not net:
                raise NetlistError(f"{instance}: pin {pin} left open")
            pins[pin] = bare_name(net)
        instances.append((cell, instance_name(instance), pins))

    check_unique_names(instances, aliases)
    aliases = [(spice_name(left), spice_name(right)) for left, right in aliases]
    instances = [(cell, instance, {pin: spice_name(net) for pin, net in pins.items()})
                 for cell, instance, pins in instances]

    # a bus port becomes one pin a bit, lowest bit first
    ports = []
    for port in port_names:
        bare = port.lstrip("\\").strip()
        if bare in buses:
            ports += [spice_name(f"{bare}[{bit}]") for bit in buses[bare]]
        else:
            ports.append(spice_name(port))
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


# estimated wire load of a net where no parasitics are given: a base plus a share for each pin on it
WIRE_BASE_FF = 1.0
WIRE_PER_PIN_FF = 0.5


def wire_loads(pin_counts, routed=None):
    lines = []
    for net in sorted(pin_counts):
        if routed is None:
            load = WIRE_BASE_FF + WIRE_PER_PIN_FF * pin_counts[net]
        elif net in routed:
            load = routed[net]
        else:
            raise NetlistError(f"net {net} has no routed capacitance")
        lines.append(f"xwire_{net} {net} vss cparasitic C={load:.4g}f")
    return lines


SPEF_UNITS = {"PF": 1e3, "FF": 1.0}


def read_spef_loads(spef_text):
    """Total capacitance of each routed net in fF, coupling included, by SPICE name."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", spef_text, flags=re.M)
    if not unit or unit.group(2).upper() not in SPEF_UNITS:
        raise NetlistError("parasitics file has no capacitance unit")
    scale = float(unit.group(1)) * SPEF_UNITS[unit.group(2).upper()]

    names = dict(re.findall(r"^(\*\d+)\s+(\S+)\s*$", spef_text.split("*PORTS")[0], flags=re.M))
    loads = {}
    for reference, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", spef_text, flags=re.M):
        net = spice_name(names.get(reference, reference).replace("\\", ""))
        try:
            load = float(total) * scale
        except ValueError:
            raise NetlistError(f"capacitance of net {net} not understood: {total!r}") from None
        if load <= 0:
            raise NetlistError(f"net {net} has no routed capacitance")
        if net in loads:
            raise NetlistError(f"net {net} appears twice in the parasitics")
        loads[net] = load
    if not loads:
        raise NetlistError("no net found in the parasitics file")
    return loads


def order_ports(ports, port_order):
    if port_order is None:
        return ports
    if sorted(port_order) != sorted(ports):
        raise NetlistError(f"port order {' '.join(port_order)} does not match the module's ports {' '.join(ports)}")
    return list(port_order)


def to_spice(verilog_text, library_text, supply=("VDD", "VSS"), title=None, port_order=None, outputs=None,
             routed=None):
    name, ports, aliases, instances = parse_module(verilog_text)
    ports = order_ports(ports, port_order)
    cell_pins = read_cell_pins(library_text)
    empty = empty_cells(library_text)
    find = resolve(aliases, set(ports))

    lines = [f"* {title or name}", f".subckt {name} vdd vss {' '.join(ports)}"]
    pin_counts = {}
    open_nodes = []
    written = 0
    names = [instance.lower() for _, instance, _ in instances]
    if len(set(names)) != len(names):
        raise NetlistError("two instances share a SPICE name")
    for cell, instance, pins in instances:
        if cell not in cell_pins:
            raise NetlistError(f"{instance}: cell {cell} is not in the library")
        extra = set(pins) - set(cell_pins[cell])
        if extra:
            raise NetlistError(f"{instance}: {cell} has no pin {sorted(extra)}")
        if cell in empty:
            continue
        nodes = []
        for pin in cell_pins[cell]:
            if pin == supply[0]:
                nodes.append("vdd")
            elif pin == supply[1]:
                nodes.append("vss")
            elif pin in pins:
                nodes.append(find(pins[pin]))
                pin_counts[nodes[-1]] = pin_counts.get(nodes[-1], 0) + 1
            elif outputs is not None and pin in outputs.get(cell, ()):
                # an open output, such as a clock tree's dummy load, gets a node of its own
                nodes.append(f"open_{instance}_{pin}")
                open_nodes.append(nodes[-1])
            else:
                raise NetlistError(f"{instance}: pin {pin} of {cell} is not connected")
        lines.append(f"x{instance} {' '.join(nodes)} {cell}")
        written += 1
    clashes = {node.lower() for node in open_nodes} & {net.lower() for net in pin_counts}
    if clashes:
        raise NetlistError(f"open-pin nodes clash with nets: {sorted(clashes)}")
    if routed is not None:
        routed = {find(net): load for net, load in routed.items()}
    lines += wire_loads(pin_counts, routed)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("library")
    parser.add_argument("output")
    parser.add_argument("--include", help="library path written as an .include line")
    parser.add_argument("--ports", help="subcircuit pin order, bus bits as cmp0 cmp1")
    parser.add_argument("--liberty", help="Liberty file whose output pins may be left open")
    parser.add_argument("--spef", help="routed parasitics, each net's total taking the place of the estimate")
    args = parser.parse_args(argv)

    with open(args.verilog) as handle:
        verilog_text = handle.read()
    with open(args.library) as handle:
        library_text = handle.read()
    try:
        port_order = args.ports.split() if args.ports else None
        outputs = None
        if args.liberty:
            with open(args.liberty) as handle:
                outputs = output_pins(handle.read())
        routed = None
        if args.spef:
            with open(args.spef) as handle:
                routed = read_spef_loads(handle.read())
        body, count = to_spice(verilog_text, library_text, port_order=port_order, outputs=outputs, routed=routed)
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

#!/usr/bin/env python3
"""Worst terminal voltages of every MOS device of the stage."""

import argparse
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

PAIRS = {"vgs": ("g", "s"), "vgd": ("g", "d"), "vgb": ("g", "b"),
         "vds": ("d", "s"), "vdb": ("d", "b"), "vsb": ("s", "b")}
TERMINALS = ("d", "g", "s", "b")
GROUND = {"0", "gnd"}
MOS = re.compile(r"nmos|pmos|nfet|pfet")

# kit devices that are no transistors and hold no transistors
PASSIVES = {"cap_cmim", "cap_rfcmim", "rppd", "rsil", "rhigh", "cparasitic", "ptap1", "ntap1",
            "dantenna", "dpantenna", "bondpad", "isolbox"}


class ScanError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: dict


# Netlist

def logical_lines(path, seen=None):
    """Lines of a netlist with continuations joined, comments dropped and .include followed."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        return []
    seen.add(path)
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise ScanError(f"cannot read {path}: {error}") from error

    lines = []
    for text in raw:
        text = text.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ScanError(f"{path}: continuation with nothing to continue")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text)

    result = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include":
            if len(words) != 2:
                raise ScanError(f"{path}: unreadable {line}")
            name = words[1].strip("'\"")
            result += logical_lines(os.path.join(os.path.dirname(path), name), seen)
        else:
            result.append(line.lower())
    return result


def positional(words):
    """Words before the first parameter."""
    nodes = []
    for word in words:
        if "=" in word or word == "params:":
            break
        nodes.append(word)
    return nodes


def split_netlist(lines):
    """Top-level element lines and the subcircuits as (ports, element lines).

    A subcircuit defined twice keeps its first definition, as in ngspice.
    """
    top, cells = [], {}
    current, body = None, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise ScanError(f"nested .subckt {words[1]} in {current}")
            current = words[1]
            body = [] if current not in cells else None
            if body is not None:
                cells[current] = (positional(words[2:]), body)
        elif words[0] == ".ends":
            if current is None:
                raise ScanError(".ends without .subckt")
            current, body = None, None
        elif words[0].startswith("."):
            continue
        elif current is None:
            top.append(line)
        elif body is not None:
            body.append(line)
    if current is not None:
        raise ScanError(f"subckt {current} has no .ends")
    return top, cells


def flatten(top, cells, under=""):
    """Every MOS device below the top level with its terminals named as ngspice names nodes."""
    devices = []

    def resolve(net, prefix, ports):
        if net in ports:
            return ports[net]
        if net in GROUND:
            return "0"
        return prefix + net

    def walk(lines, prefix, ports, depth):
        if depth > 20:
            raise ScanError(f"hierarchy deeper than 20 at {prefix}")
        for line in lines:
            words = line.split()
            kind = words[0][0]
            if kind not in "xm":
                continue
            nodes = positional(words[1:])
            if len(nodes) < 2:
                raise ScanError(f"cannot read instance: {line}")
            model, nets = nodes[-1], nodes[:-1]
            name = prefix + words[0]
            if kind == "x" and model in cells:
                inner, body = cells[model]
                if len(inner) != len(nets):
                    raise ScanError(f"{name}: {len(nets)} nets for the {len(inner)} ports of {model}")
                mapping = {port: resolve(net, prefix, ports) for port, net in zip(inner, nets)}
                walk(body, name + ".", mapping, depth + 1)
            elif MOS.search(model):
                if len(nets) != 4:
                    raise ScanError(f"{name}: MOS device with {len(nets)} terminals")
                resolved = {terminal: resolve(net, prefix, ports) for terminal, net in zip(TERMINALS, nets)}
                devices.append(Device(name, model, resolved))
            elif model not in PASSIVES:
                raise ScanError(f"{name}: no subcircuit {model}")

    walk(top, "", {}, 0)
    chosen = [device for device in devices if device.name.startswith(under)]
    if not chosen:
        raise ScanError(f"no MOS device under {under or 'the top level'}")
    return chosen


# Waveforms

def read_raw(path):
    """Time and node voltages from an ngspice raw file, binary or ASCII, real data."""
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise ScanError(f"cannot read {path}: {error}") from error

    header = {}
    names = []
    position = 0
    in_variables = False
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise ScanError(f"{path}: no data section")
        line = content[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Binary:") or line.startswith("Values:"):
            kind = line[:-1]
            break
        if in_variables and line[:1] in ("\t", " "):
            fields = line.split()
            if len(fields) < 3:
                raise ScanError(f"{path}: unreadable variable {line.strip()}")
            names.append(fields[1].lower())
            continue
        in_variables = False
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise ScanError(f"{path}: header lacks variable or point count") from error
    if "complex" in header.get("flags", "").lower():
        raise ScanError(f"{path}: complex data")
    if len(names) != count or count < 2:
        raise ScanError(f"{path}: {len(names)} variables listed, header says {count}")

    if kind == "Binary":
        if len(content) - position < 8 * count * points:
            raise ScanError(f"{path}: data ends early")
        data = np.frombuffer(content, dtype="<f8", count=count * points, offset=position).reshape(points, count)
    else:
        fields = content[position:].decode("latin-1").split()
        try:
            values = [float(field) for index, field in enumerate(fields) if index % (count + 1) != 0]
        except ValueError as error:
            raise ScanError(f"{path}: {error}") from error
        if len(values) != count * points:
            raise ScanError(f"{path}: {len(values)} values, expected {count * points}")
        data = np.array(values).reshape(points, count)

    if names[0] != "time":
        raise ScanError(f"{path}: first variable is {names[0]}, not time")
    if not np.all(np.isfinite(data)):
        raise ScanError(f"{path}: non-finite values")
    voltages = {}
    for index, name in enumerate(names[1:], start=1):
        match = re.fullmatch(r"v\((.*)\)", name)
        voltages[match.group(1) if match else name] = data[:, index]
    return data[:, 0], voltages


# Scan

def scan(devices, time, voltages, start=0.0):
    """Largest magnitude of each terminal pair of each device: (volts, device, pair, instant)."""
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise ScanError("the scan window holds fewer than two time points")
    zero = np.zeros(np.count_nonzero(window))

    def node(net):
        if net == "0":
            return zero
        if net not in voltages:
            raise ScanError(f"node {net} is not in the waveforms")
        return voltages[net][window]

    records = []
    for device in devices:
        levels = {terminal: node(net) for terminal, net in device.nets.items()}
        for pair, (first, second) in PAIRS.items():
            difference = np.abs(levels[first] - levels[second])
            index = int(np.argmax(difference))
            records.append((float(difference[index]), device.name, pair, float(time[window][index])))
    return records


def worst_pairs(devices, time, voltages, start=0.0):
    """For each terminal pair the largest magnitude over all devices: (volts, device, instant)."""
    worst = {}
    for volts, device, pair, instant in scan(devices, time, voltages, start):
        if pair not in worst or volts > worst[pair][0]:
            worst[pair] = (volts, device, instant)
    return worst


def exceeding(records, limit):
    """Devices with any pair above limit, each with its largest pair, largest first."""
    largest = {}
    for volts, device, pair, _ in records:
        if volts > limit and (device not in largest or volts > largest[device][0]):
            largest[device] = (volts, pair)
    return sorted(((volts, device, pair) for device, (volts, pair) in largest.items()), reverse=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--deck", default=os.path.join(folder, "run.sp"))
    parser.add_argument("--raw", default=os.path.join(folder, "terminals.raw"))
    parser.add_argument("--top", default="", help="instance whose devices are scanned")
    parser.add_argument("--msps", type=float, default=os.environ.get("SIGNOFF_MSPS"))
    parser.add_argument("--start-periods", type=float, default=0.0)
    parser.add_argument("--limit", type=float, default=1.6, help="devices above this are listed")
    args = parser.parse_args(argv)

    try:
        if args.start_periods and args.msps is None:
            raise ScanError("sample rate not given")
        start = args.start_periods / (8 * args.msps * 1e6) if args.start_periods else 0.0
        top, cells = split_netlist(logical_lines(args.deck))
        devices = flatten(top, cells, f"{args.top.lower()}." if args.top else "")
        print(f"terminals: {len(devices)} MOS devices under {args.top or 'the top level'}", flush=True)
        time, voltages = read_raw(args.raw)
        print(f"terminals: {len(voltages)} nodes, {len(time)} time points, scan from {start * 1e9:.2f} ns",
              flush=True)
        records = scan(devices, time, voltages, start)
        worst = worst_pairs(devices, time, voltages, start)
    except ScanError as error:
        print(f"terminals: {error}", file=sys.stderr)
        return 1

    for pair, (volts, device, instant) in worst.items():
        print(f"terminals: worst {pair} {volts:.4f} V on {device} at {instant * 1e9:.2f} ns")
    above = exceeding(records, args.limit)
    print(f"terminals: {len(above)} devices above {args.limit:g} V")
    for volts, device, pair in above:
        print(f"terminals:   {device:40s} {pair} {volts:.4f} V")
    for pair, (volts, _, _) in worst.items():
        print(f"{pair}_v = {volts:.4f}")
    print(f"worst_v = {max(volts for volts, _, _ in worst.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

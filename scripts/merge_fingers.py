#!/usr/bin/env python3
"""Parallel fingers merged for simulation"""
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GEOMETRY = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def _joined_lines(text):
    """Lines with SPICE continuations ('+') joined to the line before."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not out:
                raise NetlistError("continuation before any line")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _value(text):
    """A SPICE number with an engineering suffix, in SI units."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}[m.group(2)]
    return float(m.group(1)) * scale


def _parse_mos(line):
    """(name, d, g, s, b, model, params) of a transistor line, or None."""
    tokens = line.split()
    if len(tokens) < 6 or tokens[0][0] not in "xXmM" or tokens[5] not in MOS_MODELS:
        return None
    params = {}
    for tok in tokens[6:]:
        if "=" not in tok:
            raise NetlistError(f"unparsed parameter {tok!r} in: {line}")
        key, val = tok.split("=", 1)
        params[key.lower()] = val
    for key in ("w", "l") + GEOMETRY:
        if key not in params:
            raise NetlistError(f"transistor without {key}: {line}")
    if params.get("m", "1") not in ("1", "1.0"):
        raise NetlistError(f"transistor already multiplied: {line}")
    if params.get("ng", "1") not in ("1", "1.0"):
        raise NetlistError(f"transistor with ng fingers: {line}")
    return tokens[0], tokens[1], tokens[2], tokens[3], tokens[4], tokens[5], params


def merge(text):
    """The netlist with parallel fingers merged; returns (text, fingers, devices).

    Fingers with the same model, gate, bulk, W, L and pair of diffusion nets become one
    device with m fingers and the mean of their areas and perimeters on each side. The kit
    passes m to PSP as its multiplier, and the junction charges are linear in area and
    perimeter, so currents and charges are unchanged. A finger whose source is the group's
    drain adds its source geometry to the drain side.
    """
    lines = _joined_lines(text)
    groups = {}      # key -> dict(drain, source, fingers, sums, params, name)
    order = []       # lines and group keys in their first order
    fingers = 0
    in_subckt = False
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            in_subckt = True
        elif low.startswith(".ends"):
            in_subckt = False
        mos = _parse_mos(line) if in_subckt else None
        if mos is None:
            order.append(line)
            continue
        name, d, g, s, b, model, params = mos
        fingers += 1
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in GEOMETRY + ("m",)))
        key = (model, g, b, frozenset((d, s)), rest)
        if key not in groups:
            groups[key] = {"name": name, "drain": d, "source": s, "model": model,
                           "gate": g, "bulk": b, "params": params, "m": 0,
                           "sums": dict.fromkeys(GEOMETRY, 0.0)}
            order.append(key)
        grp = groups[key]
        grp["m"] += 1
        forward = d == grp["drain"]
        sums = grp["sums"]
        sums["ad"] += _value(params["ad"] if forward else params["as"])
        sums["pd"] += _value(params["pd"] if forward else params["ps"])
        sums["as"] += _value(params["as"] if forward else params["ad"])
        sums["ps"] += _value(params["ps"] if forward else params["pd"])
    if in_subckt:
        raise NetlistError("no .ends after the last .subckt")
    if fingers == 0:
        raise NetlistError("no transistor found")
    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        grp = groups[item]
        m = grp["m"]
        params = dict(grp["params"])
        for k in GEOMETRY:
            params[k] = f"{grp['sums'][k] / m:.10g}"
        params["m"] = str(m)
        fields = " ".join(f"{k}={v}" for k, v in params.items())
        out.append(f"{grp['name']} {grp['drain']} {grp['gate']} {grp['source']} "
                   f"{grp['bulk']} {grp['model']} {fields}")
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    src, dst = argv[1], argv[2]
    try:
        with open(src) as f:
            text = f.read()
        merged, fingers, devices = merge(text)
    except (OSError, NetlistError) as exc:
        print(f"merge_fingers: {exc}", file=sys.stderr)
        return 1
    header = (f"* Generated by scripts/merge_fingers.py from {src}: "
              f"{fingers} extracted fingers merged into {devices} devices\n")
    with open(dst, "w") as f:
        f.write(header + merged)
    print(f"merge_fingers: {fingers} fingers -> {devices} devices in {dst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

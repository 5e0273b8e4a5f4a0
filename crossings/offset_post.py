#!/usr/bin/env python3
"""Trip point of the +Vref/2 comparator from the offset bench's bisection."""

import argparse
import os
import re
import sys

PROBE = re.compile(r"^probe\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
THRESHOLD = 0.2
PROBES = 6


class ProbeError(Exception):
    pass


def read_probes(lines, expected=PROBES):
    """Input at the strobe and output voltage of each bisection run."""
    probes = []
    for line in lines:
        if line.startswith("probe failed"):
            raise ProbeError(line.strip())
        if not line.startswith("probe"):
            continue
        match = PROBE.match(line.strip())
        if not match:
            raise ProbeError(f"unreadable line: {line.strip()}")
        try:
            _, vin, output = (float(field) for field in match.groups())
        except ValueError as error:
            raise ProbeError(f"unreadable line: {line.strip()}") from error
        probes.append((vin, output))
    if len(probes) != expected:
        raise ProbeError(f"found {len(probes)} probes, expected {expected}")
    return probes


def trip_point(probes, vdd):
    """Midway between the highest input that stayed low and the lowest that fired."""
    low = [vin for vin, output in probes if output <= vdd / 2]
    high = [vin for vin, output in probes if output > vdd / 2]
    if not low or not high:
        raise ProbeError("the bracket does not hold the threshold")
    if max(low) >= min(high):
        raise ProbeError(f"fired at {1e3 * min(high):.2f} mV but not at {1e3 * max(low):.2f} mV")
    return (max(low) + min(high)) / 2, min(high) - max(low)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if args.vdd is None:
        print("offset_post: supply not given", file=sys.stderr)
        return 1

    try:
        with open(args.log) as handle:
            probes = read_probes(handle.read().splitlines())
        trip, bracket = trip_point(probes, args.vdd)
    except (OSError, ProbeError) as error:
        print(f"offset_post: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {1e3 * (trip - THRESHOLD):.4f}")
    print(f"bracket_mv = {1e3 * bracket:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Trip points of the three comparators from the thresholds bench."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from waveform import WaveformError, crossings, read_table, value_at  # noqa: E402

COMPARATORS = {"low": ("v(cmp0)", -0.2), "mid": ("v(cmp1)", 0.0), "high": ("v(cmp2)", 0.2)}
COLUMNS = ("v(vinp)", "v(vinn)", "v(strobe)") + tuple(column for column, _ in COMPARATORS.values())

# decisions farther than this from a nominal threshold lead into its ramp and are not used
WINDOW = 0.011


def decisions(table, period, vdd):
    """Input at each strobe and the three outputs one period later."""
    time = table["time"]
    strobes = crossings(time, table["v(strobe)"], vdd / 2, falling=False)
    strobes = strobes[strobes + period <= time[-1]]
    if len(strobes) < 2:
        raise WaveformError("fewer than two strobes")
    vin = value_at(time, table["v(vinp)"] - table["v(vinn)"], strobes)
    fired = {name: value_at(time, table[column], strobes + period) > vdd / 2
             for name, (column, _) in COMPARATORS.items()}
    return vin, fired


def trip_point(vin, fired):
    """Midway between the last input of a rising ramp that stayed low and the first that fired."""
    if np.any(np.diff(vin) <= 0):
        raise WaveformError("input is not a rising ramp")
    changes = np.count_nonzero(np.diff(fired.astype(int)) != 0)
    if not fired[-1] or fired[0]:
        raise WaveformError("the ramp does not cross the threshold")
    if changes != 1:
        raise WaveformError(f"decisions change {changes} times along the ramp")
    first = int(np.argmax(fired))
    return (vin[first - 1] + vin[first]) / 2


def trip_points(vin, fired, window=WINDOW):
    """Each comparator's trip point from the decisions near its own threshold."""
    trips = {}
    for name, (_, nominal) in COMPARATORS.items():
        near = np.abs(vin - nominal) <= window
        if np.count_nonzero(near) < 4:
            raise WaveformError(f"{np.count_nonzero(near)} decisions near the {name} threshold")
        try:
            trips[name] = trip_point(vin[near], fired[name][near])
        except WaveformError as error:
            raise WaveformError(f"{name} comparator: {error}") from error
    return trips


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "thresholds.dat"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--period", type=float, default=6.25e-9)
    args = parser.parse_args(argv)
    if args.vdd is None:
        print("thresholds_post: supply not given", file=sys.stderr)
        return 1

    try:
        table = read_table(args.data, COLUMNS)
        vin, fired = decisions(table, args.period, args.vdd)
        trips = trip_points(vin, fired)
    except WaveformError as error:
        print(f"thresholds_post: {error}", file=sys.stderr)
        return 1
    for name, trip in trips.items():
        nominal = COMPARATORS[name][1]
        print(f"trip_{name}_mv = {1e3 * trip:.4f}")
        print(f"offset_{name}_mv = {1e3 * (trip - nominal):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

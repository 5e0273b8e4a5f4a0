#!/usr/bin/env python3
"""Trip point of the +Vref/2 comparator from the comparator bench."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, crossings, read_table, value_at  # noqa: E402

COLUMNS = ("v(vinp)", "v(vinn)", "v(strobe)", "v(cmp2)", "v(taph)", "v(tapl)")


def decisions(table, period, vdd):
    time = table["time"]
    strobes = crossings(time, table["v(strobe)"], vdd / 2, falling=False)
    strobes = strobes[strobes + period <= time[-1]]
    if len(strobes) < 2:
        raise WaveformError("fewer than two strobes")
    vin = value_at(time, table["v(vinp)"] - table["v(vinn)"], strobes)
    fired = value_at(time, table["v(cmp2)"], strobes + period) > vdd / 2
    tap_dip = worst_dip(time, table["v(taph)"] - table["v(tapl)"], strobes[0])
    return vin, fired, tap_dip


def worst_dip(time, span, start):
    """Largest excursion of the tap span from its median once strobing has begun."""
    span = span[time >= start]
    return np.max(np.abs(span - np.median(span)))


def trip_point(vin, fired):
    """Midway between the last input that stayed low and the first that fired."""
    if np.any(np.diff(vin) <= 0):
        raise WaveformError("input is not a rising ramp")
    changes = np.count_nonzero(np.diff(fired.astype(int)) != 0)
    if not fired[-1] or fired[0]:
        raise WaveformError("the ramp does not cross the threshold")
    if changes != 1:
        raise WaveformError(f"decisions change {changes} times along the ramp")
    first = int(np.argmax(fired))
    return (vin[first - 1] + vin[first]) / 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "comparator.dat"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--period", type=float, default=6.25e-9)
    parser.add_argument("--threshold", type=float, default=0.2)
    args = parser.parse_args(argv)
    if args.vdd is None:
        print("comparator_post: supply not given", file=sys.stderr)
        return 1

    try:
        table = read_table(args.data, COLUMNS)
        vin, fired, tap_dip = decisions(table, args.period, args.vdd)
        trip = trip_point(vin, fired)
    except WaveformError as error:
        print(f"comparator_post: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {1e3 * (trip - args.threshold):.4f}")
    print(f"tap_dip_mv = {1e3 * tap_dip:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Trip point of the +Vref/2 comparator from the comparator bench."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, crossings, read_table, value_at  # noqa: E402

COLUMNS = ("v(vinp)", "v(vinn)", "v(strobe)", "v(cmp2)", "v(taph)", "v(tapl)")


def decisions(table, period, vdd, lead=1.5e-9):
    """Input settled just before each strobe, and whether the comparator fired on it."""
    time = table["time"]
    strobes = crossings(time, table["v(strobe)"], vdd / 2, falling=False)
    strobes = strobes[(strobes - lead >= time[0]) & (strobes + period <= time[-1])]
    if len(strobes) < 2:
        raise WaveformError("fewer than two strobes")
    vin = value_at(time, table["v(vinp)"] - table["v(vinn)"], strobes - lead)
    fired = value_at(time, table["v(cmp2)"], strobes + period) > vdd / 2
    tap_dip = worst_dip(time, table["v(taph)"] - table["v(tapl)"], strobes[0])
    return vin, fired, tap_dip


def worst_dip(time, span, start):
    """Largest excursion of the tap span from its median once strobing has begun."""
    span = span[time >= start]
    return np.max(np.abs(span - np.median(span)))


def trip_point(vin, fired, resolution):
    """Midway between the highest input that stayed low and the lowest that fired."""
    if fired.all() or not fired.any():
        raise WaveformError("the trial inputs do not straddle the threshold")
    highest_low = np.max(vin[~fired])
    lowest_fired = np.min(vin[fired])
    if highest_low >= lowest_fired:
        raise WaveformError(f"an input of {1e3 * highest_low:.4f} mV stayed low above one of "
                            f"{1e3 * lowest_fired:.4f} mV that fired")
    bracket = lowest_fired - highest_low
    if bracket > resolution:
        raise WaveformError(f"bracket of {1e3 * bracket:.4f} mV is wider than {1e3 * resolution:.4f} mV")
    return (highest_low + lowest_fired) / 2, bracket


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "comparator.dat"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--period", type=float, default=6.25e-9)
    parser.add_argument("--lead", type=float, default=1.5e-9)
    parser.add_argument("--threshold", type=float, default=0.2)
    parser.add_argument("--resolution", type=float, default=0.25e-3)
    args = parser.parse_args(argv)
    if args.vdd is None:
        print("comparator_post: supply not given", file=sys.stderr)
        return 1

    try:
        table = read_table(args.data, COLUMNS)
        vin, fired, tap_dip = decisions(table, args.period, args.vdd, args.lead)
        trip, bracket = trip_point(vin, fired, args.resolution)
    except WaveformError as error:
        print(f"comparator_post: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {1e3 * (trip - args.threshold):.4f}")
    print(f"bracket_mv = {1e3 * bracket:.4f}")
    print(f"tap_dip_mv = {1e3 * tap_dip:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

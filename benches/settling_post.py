#!/usr/bin/env python3
"""Settling error at the end of each stretched amplify phase."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import make_settling  # noqa: E402
import stage_post  # noqa: E402
from waveform import WaveformError, crossings, read_table, value_at  # noqa: E402

COLUMNS = ("v(clk)", "v(voutp)", "v(voutn)")
SAMPLER = ("v(vinp)", "v(vinn)", "v(topp)", "v(topn)", "v(xnext.botp)", "v(xnext.botn)",
           "v(code0)", "v(code1)", "v(phi2e)")
CASES = ("after_negative", "after_positive", "tone")


def stretch_errors(table, period, vdd, margin=1e-9):
    """Residue where phi2e would have fallen against the residue at the end of the stretch."""
    time = table["time"]
    rises = crossings(time, table["v(clk)"], vdd / 2, falling=False)
    gaps = np.nonzero(np.diff(rises) > 2 * period)[0]
    if len(gaps) == 0:
        raise WaveformError("no stretched amplify phase found")
    residue = table["v(voutp)"] - table["v(voutn)"]
    nominal = value_at(time, residue, rises[gaps] + period)
    settled = value_at(time, residue, rises[gaps + 1] - margin)
    return np.abs(nominal - settled)


def skewed_deviation(record, plain, per_pattern):
    """Worst input-referred deviation over the skewed conversions, one line per code and pattern.

    Returns None when the run stopped after the plain conversions.
    """
    count = len(record["edge"])
    if count == plain:
        return None
    patterns = (count - plain) // per_pattern
    if count <= plain or (count - plain) % per_pattern:
        raise WaveformError(f"found {count} conversions, expected {plain} or {plain} plus whole skew patterns")
    worst = 0.0
    for pattern in range(patterns):
        chosen = slice(plain + pattern * per_pattern, plain + (pattern + 1) * per_pattern)
        worst = max(worst, stage_post.segment_deviation(record["vin"][chosen], record["code"][chosen],
                                                        record["held"][chosen]))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "settling.dat"))
    parser.add_argument("--msps", type=float, default=os.environ.get("SIGNOFF_MSPS"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if args.msps is None or args.vdd is None:
        print("settling_post: sample rate or supply not given", file=sys.stderr)
        return 1

    period = 1 / (8 * args.msps * 1e6)
    try:
        table = read_table(args.data, COLUMNS + SAMPLER)
        errors = stretch_errors(table, period, args.vdd)
        if len(errors) != len(CASES):
            raise WaveformError(f"found {len(errors)} stretched phases, expected {len(CASES)}")
        record = stage_post.conversions(table, period, args.vdd)
        per_pattern = len(make_settling.SKEWED) // len(make_settling.SKEW_PATTERNS)
        skewed = skewed_deviation(record, make_settling.PLAIN_CONVERSIONS, per_pattern)
    except WaveformError as error:
        print(f"settling_post: {error}", file=sys.stderr)
        return 1
    for case, value in zip(CASES, errors):
        print(f"{case}_uv = {1e6 * value:.3f}")
    print(f"error_uv = {1e6 * np.max(errors):.3f}")
    if skewed is not None:
        print(f"skewed_deviation_uv = {1e6 * skewed:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Conversions after each rate change until the reconstruction error stays within its limit."""

import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import make_modes  # noqa: E402
import stage_post  # noqa: E402
from waveform import WaveformError, crossings, read_table, value_at  # noqa: E402

COLUMNS = ("v(clk)", "v(vinp)", "v(vinn)", "v(topp)", "v(topn)", "v(xnext.botp)", "v(xnext.botn)",
           "v(code0)", "v(code1)", "v(phi2e)")
LIMIT = 1.56e-3
VREF = 0.4


def errors(table, vdd):
    """Reconstruction error of every conversion, each read with its own master period."""
    time = table["time"]
    edges = crossings(time, table["v(phi2e)"], vdd / 2, falling=True)
    rises = crossings(time, table["v(clk)"], vdd / 2, falling=False)

    # the mean master period over the six cycles before each phi2e edge, all in one conversion
    period = np.array([(rises[rises < edge][-1] - rises[rises < edge][-7]) / 6
                       if np.count_nonzero(rises < edge) >= 7 else np.nan for edge in edges])
    if np.any(np.isnan(period)):
        raise WaveformError("a phi2e edge has no clock period before it")
    keep = edges + period <= time[-1]
    edges, period = edges[keep], period[keep]

    vin = value_at(time, table["v(vinp)"] - table["v(vinn)"], edges - 5 * period)
    bits = [value_at(time, table[name], edges) > vdd / 2 for name in ("v(code0)", "v(code1)")]
    code = bits[0].astype(int) + 2 * bits[1].astype(int)
    stored = (table["v(xnext.botp)"] - table["v(topp)"]) - (table["v(xnext.botn)"] - table["v(topn)"])
    held = value_at(time, stored, edges + period / 4)
    return stage_post.reconstruction_error(vin, code, held, VREF)


def settling_counts(error, stretches, limit=LIMIT):
    """For each stretch after the first, the conversions until the error stays within the limit."""
    if len(error) != sum(count for _, count in stretches):
        raise WaveformError(f"found {len(error)} conversions, expected {sum(count for _, count in stretches)}")
    counts = []
    start = stretches[0][1]
    for _, count in stretches[1:]:
        outside = np.nonzero(np.abs(error[start:start + count]) > limit)[0]
        if len(outside) and outside[-1] == count - 1:
            raise WaveformError(f"the error is still {1e3 * error[start + count - 1]:.3f} mV at the end of a stretch")
        counts.append(int(outside[-1]) + 1 if len(outside) else 0)
        start += count
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "modes.dat"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if args.vdd is None:
        print("modes_post: supply not given", file=sys.stderr)
        return 1

    try:
        error = errors(read_table(args.data, COLUMNS), args.vdd)
        counts = settling_counts(error, make_modes.STRETCHES)
    except WaveformError as error:
        print(f"modes_post: {error}", file=sys.stderr)
        return 1

    start = 0
    for number, (msps, count) in enumerate(make_modes.STRETCHES):
        print(f"stretch {number} at {msps} MS/s: errors (mV) "
              + " ".join(f"{1e3 * value:.3f}" for value in error[start:start + count]))
        start += count
    print(f"to_fast_conversions = {counts[0]}")
    print(f"to_slow_conversions = {counts[1]}")
    print(f"worst_error_mv = {1e3 * np.max(np.abs(error)):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

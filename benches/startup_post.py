#!/usr/bin/env python3
"""Conversions after a supply ramp until the reconstruction error stays in bounds."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import stage_post  # noqa: E402
from waveform import WaveformError, read_table  # noqa: E402


def conversions_to_settle(errors, bound):
    """Count of conversions up to and including the last one outside the bound, plus one."""
    outside = np.nonzero(np.abs(errors) > bound)[0]
    if len(outside) and outside[-1] == len(errors) - 1:
        raise WaveformError("the last conversion is still outside the bound")
    return 1 if len(outside) == 0 else int(outside[-1]) + 2


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.dat"))
    parser.add_argument("--msps", type=float, default=os.environ.get("SIGNOFF_MSPS"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--bound-mv", type=float, default=1.56)
    parser.add_argument("--vref", type=float, default=0.4)
    args = parser.parse_args(argv)
    if args.msps is None or args.vdd is None:
        print("startup_post: sample rate or supply not given", file=sys.stderr)
        return 1

    period = 1 / (8 * args.msps * 1e6)
    try:
        record = stage_post.conversions(read_table(args.data, stage_post.COLUMNS), period, args.vdd)
        if len(record["edge"]) != args.conversions:
            raise WaveformError(f"found {len(record['edge'])} conversions, expected {args.conversions}")
        errors = stage_post.reconstruction_error(record["vin"], record["code"], record["held"], args.vref)
        count = conversions_to_settle(errors, args.bound_mv * 1e-3)
    except WaveformError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1
    print(f"conversions = {count}")
    print(f"last_error_mv = {1e3 * abs(errors[-1]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

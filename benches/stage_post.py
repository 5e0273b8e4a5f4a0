#!/usr/bin/env python3
"""Stage figures from the stage bench's waveforms."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import WaveformError, crossings, mean_between, read_table, value_at  # noqa: E402

COLUMNS = ("v(vinp)", "v(vinn)", "v(voutp)", "v(voutn)", "v(topp)", "v(topn)",
           "v(xnext.botp)", "v(xnext.botn)", "v(code0)", "v(code1)", "v(phi2e)", "i(vsupply)")
INNER = {
    "xp": "v(xdut.xcore.xp)",
    "xn": "v(xdut.xcore.xn)",
    "vcmi": "v(xdut.xcore.vcmi)",
    "top_gate": "v(xdut.xcore.xdac.top_gate)",
    "strobe": "v(xdut.strobe)",
    "tail": "v(xdut.xcore.xamp.tail)",
}
BIAS_CURRENT = 20e-6
VCM = 0.6

# a low threshold for the top-plate switch, so the strobe interval errs short
TOP_SWITCH_VTH = 0.3


def conversions(table, period, vdd):
    """One record per conversion, keyed on the falling edge of phi2e."""
    time = table["time"]
    edges = crossings(time, table["v(phi2e)"], vdd / 2, falling=True)

    # keep edges whose held value is read inside the run
    edges = edges[edges + period <= time[-1]]
    sample = edges - 5 * period
    vin = value_at(time, table["v(vinp)"] - table["v(vinn)"], sample)
    bits = [value_at(time, table[name], edges) > vdd / 2 for name in ("v(code0)", "v(code1)")]
    code = bits[0].astype(int) + 2 * bits[1].astype(int)
    # charge held on the next stage's capacitors once its top plates float
    stored = (table["v(xnext.botp)"] - table["v(topp)"]) - (table["v(xnext.botn)"] - table["v(topn)"])
    held = value_at(time, stored, edges + period / 4)
    live = value_at(time, table["v(voutp)"] - table["v(voutn)"], edges - 1e-9)
    common = value_at(time, (table["v(voutp)"] + table["v(voutn)"]) / 2, edges) - VCM
    return {"edge": edges, "vin": vin, "code": code, "held": held, "live": live, "out_cm": common}


def reconstruction_error(vin, code, residue, vref):
    return (code - 1.5) * vref / 2 + residue / 2 - vin


def line_deviations(vin, code, residue):
    """Input-referred distance of each point from its own code's straight line."""
    deviation = np.zeros(len(vin))
    for segment in np.unique(code):
        chosen = code == segment
        if np.count_nonzero(chosen) < 3:
            raise WaveformError(f"code {segment} has {np.count_nonzero(chosen)} points, a line needs 3")
        slope, offset = np.polyfit(vin[chosen], residue[chosen], 1)
        if slope <= 0:
            raise WaveformError(f"code {segment} has slope {slope:.3f}")
        deviation[chosen] = (residue[chosen] - (slope * vin[chosen] + offset)) / slope
    return deviation


def segment_deviation(vin, code, residue):
    """Worst input-referred distance from each code's own straight line."""
    return float(np.max(np.abs(line_deviations(vin, code, residue))))


def inner_figures(table, edges, period, vdd):
    """Summing-node common mode, tail headroom and the top-plate-to-strobe interval."""
    time = table["time"]
    late_phi2 = edges + 0.4 * period
    common = (table[INNER["xp"]] + table[INNER["xn"]]) / 2 - table[INNER["vcmi"]]
    offset = value_at(time, common, late_phi2)
    headroom = vdd - value_at(time, table[INNER["tail"]], late_phi2)

    # top-plate gate falling through vcmi + Vth, then strobe rising through vdd/2
    gate = table[INNER["top_gate"]] - table[INNER["vcmi"]]
    opened = crossings(time, gate, TOP_SWITCH_VTH, falling=True)
    fired = crossings(time, table[INNER["strobe"]], vdd / 2, falling=False)

    # the sampling instant of a conversion lies 5T before its phi2e falls
    opened = opened[(opened > edges[0] - 6 * period) & (opened < edges[-1])]
    if len(opened) == 0 or len(fired) == 0:
        raise WaveformError("no top-plate opening or strobe edge")

    # pair each opening with the nearest strobe edge, which may come first
    lags = []
    for instant in opened:
        nearest = fired[np.argmin(np.abs(fired - instant))]
        if abs(nearest - instant) < period:
            lags.append(nearest - instant)
    if len(lags) < len(edges):
        raise WaveformError(f"{len(lags)} strobe intervals for {len(edges)} conversions")
    return {
        "sum_cm_mv": 1e3 * offset[np.argmax(np.abs(offset))],
        "tail_vsd_mv": 1e3 * np.min(headroom),
        "strobe_lag_ps": 1e12 * np.min(lags),
    }


def figures(table, period, vdd, warmup, expected, vref):
    record = conversions(table, period, vdd)
    count = len(record["edge"])
    if count != expected:
        raise WaveformError(f"found {count} conversions, expected {expected}")

    measured = slice(warmup, None)
    vin = record["vin"][measured]
    code = record["code"][measured]
    held = record["held"][measured]
    live = record["live"][measured]
    out_cm = record["out_cm"][measured]

    error = reconstruction_error(vin, code, held, vref)
    deviation = segment_deviation(vin, code, held)

    # held against live residue at the full-scale codes
    ends = (code == 0) | (code == 3)
    if not np.any(ends):
        raise WaveformError("no conversion with code 0 or 3")
    held_live = np.max(np.abs(held[ends] - live[ends]))

    # supply power over whole measured conversions, bias included
    start = record["edge"][warmup] - 7 * period
    stop = record["edge"][-1] + period
    current = -mean_between(table["time"], table["i(vsupply)"], start, stop)
    power = vdd * (current + BIAS_CURRENT)

    inner = inner_figures(table, record["edge"][measured], period, vdd)
    return {
        **inner,
        "error_mv": 1e3 * np.max(np.abs(error)),
        "deviation_uv": 1e6 * deviation,
        "supply_mw": 1e3 * power,
        "held_live_uv": 1e6 * held_live,
        "out_cm_mv": 1e3 * out_cm[np.argmax(np.abs(out_cm))],
        "codes_seen": float(len(np.unique(code))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "stage.dat"))
    parser.add_argument("--msps", type=float, default=os.environ.get("SIGNOFF_MSPS"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--warmup", type=int, required=True)
    parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--vref", type=float, default=0.4)
    args = parser.parse_args(argv)
    if args.msps is None or args.vdd is None:
        print("stage_post: sample rate or supply not given", file=sys.stderr)
        return 1

    period = 1 / (8 * args.msps * 1e6)
    try:
        table = read_table(args.data, COLUMNS + tuple(INNER.values()))
        values = figures(table, period, args.vdd, args.warmup, args.conversions, args.vref)
    except WaveformError as error:
        print(f"stage_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

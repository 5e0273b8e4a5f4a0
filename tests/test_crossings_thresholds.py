"""Thresholds bench post script."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "crossings"))
import thresholds_post  # noqa: E402
from thresholds_post import COLUMNS, decisions, trip_points  # noqa: E402
from waveform import WaveformError  # noqa: E402

VDD = 1.08
TM = 6.25e-9
TRIPS = {"low": -0.2037, "mid": 0.0004, "high": 0.2032}
OUTPUTS = {"low": "v(cmp0)", "mid": "v(cmp1)", "high": "v(cmp2)"}


def bench_table(trips=TRIPS, per_window=26, step=1e-3):
    """Three ramps of one decision a cycle, starting 15.5 mV below each nominal threshold."""
    cycles = 3 * per_window
    time = np.arange(0, (cycles + 0.5) * 8 * TM, 0.05e-9)
    cycle = np.floor(time / (8 * TM)).astype(int)
    phase = time - cycle * 8 * TM

    # strobe high from 2T to 8T of each cycle, with 0.1 ns edges
    strobe = VDD * np.clip(np.minimum((phase - 2 * TM) / 0.1e-9, (8 * TM - phase) / 0.1e-9), 0, 1)

    window = np.minimum(cycle // per_window, 2)
    centre = np.array([-0.2, 0.0, 0.2])[window]
    vin = centre - 0.0155 + step * (time / (8 * TM) - window * per_window)

    # each output follows the decision at its strobe from 1 ns after it until the next one
    strobe_at = cycle * 8 * TM + 2 * TM
    decided = np.where(time >= strobe_at + 1e-9, cycle, cycle - 1)
    held = np.interp(np.clip(decided, 0, None) * 8 * TM + 2 * TM, time, vin)
    table = {"time": time, "v(vinp)": 0.6 + vin / 2, "v(vinn)": 0.6 - vin / 2, "v(strobe)": strobe}
    for name, column in OUTPUTS.items():
        table[column] = np.where(held > trips[name], VDD, 0.0)
    return table


def test_known_trip_points():
    print("three ramps with trip points at -203.7, 0.4 and 203.2 mV")
    vin, fired = decisions(bench_table(), TM, VDD)
    trips = trip_points(vin, fired)
    for name, trip in TRIPS.items():
        assert trips[name] == pytest.approx(trip, abs=0.5e-3)


def test_each_comparator_read_from_its_own_output():
    print("low and high outputs swapped")
    table = bench_table()
    table["v(cmp0)"], table["v(cmp2)"] = table["v(cmp2)"], table["v(cmp0)"]
    vin, fired = decisions(table, TM, VDD)
    with pytest.raises(WaveformError, match="low comparator"):
        trip_points(vin, fired)


def test_inverted_output_fails():
    print("an output that falls through its threshold")
    table = bench_table()
    table["v(cmp1)"] = VDD - table["v(cmp1)"]
    vin, fired = decisions(table, TM, VDD)
    with pytest.raises(WaveformError, match="mid comparator"):
        trip_points(vin, fired)


def test_threshold_outside_window_fails():
    print("a trip point 15 mV above nominal")
    vin, fired = decisions(bench_table({**TRIPS, "high": 0.215}), TM, VDD)
    with pytest.raises(WaveformError, match="high comparator"):
        trip_points(vin, fired)


def test_missing_window_fails():
    print("the third ramp cut off")
    table = bench_table()
    keep = table["time"] < 2 * 26 * 8 * TM
    vin, fired = decisions({name: values[keep] for name, values in table.items()}, TM, VDD)
    with pytest.raises(WaveformError, match="near the high"):
        trip_points(vin, fired)


def write_table(path, table):
    names = ["time"] + list(COLUMNS)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_main_prints_trip_points(tmp_path, capsys):
    print("whole script on a written table")
    data = tmp_path / "thresholds.dat"
    write_table(data, bench_table())
    assert thresholds_post.main(["--data", str(data), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["trip_high_mv"]) == pytest.approx(203.2, abs=0.5)
    assert float(printed["offset_low_mv"]) == pytest.approx(-3.7, abs=0.5)


def test_main_fails_on_missing_column(tmp_path):
    print("table without cmp1")
    data = tmp_path / "thresholds.dat"
    table = bench_table()
    write_table(data, table)
    text = data.read_text().replace("v(cmp1)", "v(cmpx)", 1)
    data.write_text(text)
    assert thresholds_post.main(["--data", str(data), "--vdd", str(VDD)]) == 1


def test_main_fails_on_garbled_table(tmp_path):
    print("a truncated row")
    data = tmp_path / "thresholds.dat"
    write_table(data, bench_table())
    lines = data.read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 2)[0]
    data.write_text("\n".join(lines) + "\n")
    assert thresholds_post.main(["--data", str(data), "--vdd", str(VDD)]) == 1


def test_ramp_trip_point_midway_between_decisions():
    print("ramp in 1 mV steps fires first at 0.203 V")
    vin = np.arange(0.195, 0.2105, 0.001)
    assert thresholds_post.trip_point(vin, vin > 0.2025) == pytest.approx(0.2025, abs=1e-9)


def test_ramp_that_never_fires_or_chatters_fails():
    vin = np.arange(0.195, 0.2105, 0.001)
    with pytest.raises(WaveformError):
        thresholds_post.trip_point(vin, vin > 0.3)
    chatter = vin > 0.2025
    chatter[-3] = False
    with pytest.raises(WaveformError):
        thresholds_post.trip_point(vin, chatter)
    with pytest.raises(WaveformError):
        thresholds_post.trip_point(vin[::-1], vin[::-1] < 0.2025)

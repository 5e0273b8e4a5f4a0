"""Comparator trip point against synthetic decisions."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import comparator_post  # noqa: E402
from waveform import WaveformError  # noqa: E402

PERIOD = 6.25e-9
VDD = 1.2


def synthetic_table(threshold, count=50, start=0.175, stop=0.225, step=0.05e-9, invert=False):
    time = np.arange(0, (2 + 8 * count + 4) * PERIOD, step)
    first = 2 * PERIOD
    vin = start + (stop - start) * np.clip(time - first, 0, None) / (count * 8 * PERIOD)
    phase = np.mod(time - first, 8 * PERIOD)
    strobe = np.where((time >= first) & (phase >= 2 * PERIOD), VDD, 0.0)

    # decision taken at each strobe edge and held
    edges = first + 2 * PERIOD + 8 * PERIOD * np.arange(count + 1)
    held = np.zeros_like(time)
    for edge in edges:
        decided = start + (stop - start) * (edge - first) / (count * 8 * PERIOD) > threshold
        held[time >= edge + 0.5e-9] = VDD * (decided != invert)
    span = np.full_like(time, 0.2)
    return {"time": time, "v(vinp)": 0.6 + vin / 2, "v(vinn)": 0.6 - vin / 2,
            "v(strobe)": strobe, "v(cmp2)": held, "v(taph)": 0.6 + span / 2, "v(tapl)": 0.6 - span / 2}


@pytest.mark.parametrize("threshold", [0.2034, 0.1918])
def test_trip_point_known_threshold(threshold):
    print(f"threshold at {threshold} V")
    vin, fired, _ = comparator_post.decisions(synthetic_table(threshold), PERIOD, VDD)
    trip = comparator_post.trip_point(vin, fired)
    assert trip == pytest.approx(threshold, abs=0.6e-3)


def test_inverted_output_fails():
    vin, fired, _ = comparator_post.decisions(synthetic_table(0.2, invert=True), PERIOD, VDD)
    with pytest.raises(WaveformError):
        comparator_post.trip_point(vin, fired)


def test_threshold_outside_ramp_fails():
    vin, fired, _ = comparator_post.decisions(synthetic_table(0.24), PERIOD, VDD)
    with pytest.raises(WaveformError):
        comparator_post.trip_point(vin, fired)


def test_chattering_decisions_fail():
    vin = np.linspace(0.18, 0.22, 9)
    fired = np.array([0, 0, 0, 1, 0, 1, 1, 1, 1], dtype=bool)
    with pytest.raises(WaveformError):
        comparator_post.trip_point(vin, fired)


@pytest.mark.parametrize("dips", [(-3e-3, 1e-3), (1e-3, -3e-3)])
def test_worst_dip_either_order(dips):
    time = np.arange(10.0)
    span = np.full(10, 0.2)
    span[3] += dips[0]
    span[6] += dips[1]
    assert comparator_post.worst_dip(time, span, 1.0) == pytest.approx(3e-3)


def test_missing_file_fails(tmp_path):
    assert comparator_post.main(["--data", str(tmp_path / "none.dat"), "--vdd", "1.2"]) == 1

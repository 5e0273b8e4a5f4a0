"""Settling error against synthetic exponential settling."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import settling_post  # noqa: E402
from waveform import WaveformError  # noqa: E402

PERIOD = 6.25e-9
VDD = 1.2
STRETCH = 48


def synthetic_table(taus, target=0.3, step=0.02e-9):
    """Clock with one stretch per time constant; the residue starts at 3T of each stretched conversion."""
    rises = []
    edge = 0.5
    starts = []
    for tau in taus:
        for slot in range(8):
            if slot == 7:
                edge += STRETCH
            rises.append(edge)
            edge += 1
        starts.append(rises[-8])
    rises.append(edge)
    rises = np.array(rises) * PERIOD
    time = np.arange(0, rises[-1] + PERIOD, step)
    clock = np.zeros_like(time)
    for rise in rises:
        clock[(time >= rise) & (time < rise + PERIOD / 2)] = VDD

    residue = np.zeros_like(time)
    for start, tau in zip(starts, taus):
        begin = start * PERIOD + 3 * PERIOD
        end = begin + (4 + STRETCH) * PERIOD
        active = (time >= begin) & (time < end)
        residue[active] = target * (1 - np.exp(-(time[active] - begin) / tau))
    return {"time": time, "v(clk)": clock, "v(voutp)": 0.6 + residue / 2, "v(voutn)": 0.6 - residue / 2}


def expected_error(tau, target=0.3):
    # nominal read at 7T, four periods into the amplify phase
    return target * np.exp(-4 * PERIOD / tau)


def test_known_settling_error():
    tau = 2.5e-9
    print(f"tau {tau} s leaves {expected_error(tau) * 1e6:.1f} uV")
    errors = settling_post.stretch_errors(synthetic_table([tau]), PERIOD, VDD)
    assert errors[0] == pytest.approx(expected_error(tau), rel=0.02)


@pytest.mark.parametrize("taus", [(2.5e-9, 3.5e-9), (3.5e-9, 2.5e-9)])
def test_worst_case_either_order(taus):
    errors = settling_post.stretch_errors(synthetic_table(list(taus)), PERIOD, VDD)
    assert np.max(errors) == pytest.approx(expected_error(3.5e-9), rel=0.02)


def test_unstretched_clock_fails():
    table = synthetic_table([2.5e-9])
    time = table["time"]
    table["v(clk)"] = np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0)
    with pytest.raises(WaveformError):
        settling_post.stretch_errors(table, PERIOD, VDD)


def test_missing_file_fails(tmp_path):
    assert settling_post.main(["--data", str(tmp_path / "none.dat"), "--msps", "20", "--vdd", "1.2"]) == 1


def skewed_record(first_bow, second_bow, plain=7):
    """Plain conversions, then two skew patterns of 8 whose thirds are bowed by a known amount."""
    vin, code, held = [0.0] * plain, [1] * plain, [0.0] * plain
    # lowered thresholds widen code 1 and stretch code 3, raised ones code 2 and code 0
    patterns = (((1, -0.1, 0.15), (3, 0.275, 0.125)), ((2, 0.1, 0.15), (0, -0.275, 0.125)))
    for segments, bow in zip(patterns, (first_bow, second_bow)):
        for segment, centre, half in segments:
            for offset, extra in ((-half + 0.005, 0.0), (-half / 3, bow), (half / 3, bow), (half - 0.005, 0.0)):
                vin.append(centre + offset)
                code.append(segment)
                held.append(2 * offset + extra)
    return {"edge": np.arange(len(vin)), "vin": np.array(vin), "code": np.array(code), "held": np.array(held)}


@pytest.mark.parametrize("first, second", [(400e-6, 160e-6), (160e-6, 400e-6)])
def test_skewed_deviation_takes_worst_pattern_in_either_order(first, second):
    print("a 400 uV bow on the thirds of a segment reads 100 uV at the input")
    record = skewed_record(first, second)
    assert settling_post.skewed_deviation(record, 7, 8) == pytest.approx(100e-6, rel=1e-6)


def test_plain_run_has_no_skewed_figure():
    record = skewed_record(0.0, 0.0)
    record = {name: values[:7] for name, values in record.items()}
    assert settling_post.skewed_deviation(record, 7, 8) is None


def test_partial_skew_pattern_fails():
    record = skewed_record(0.0, 0.0)
    record = {name: values[:20] for name, values in record.items()}
    with pytest.raises(WaveformError):
        settling_post.skewed_deviation(record, 7, 8)

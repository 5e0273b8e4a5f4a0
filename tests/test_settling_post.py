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

# Mode-change generator and post script tests

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "crossings"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import make_modes  # noqa: E402
import modes_post  # noqa: E402
from waveform import WaveformError  # noqa: E402

SLOW = 1 / (8 * 5e6)
FAST = 1 / (8 * 20e6)


# schedule

def test_rate_changes_at_a_conversion_boundary():
    cycles = make_modes.periods()
    first = make_modes.RESET_CYCLES + 8 * make_modes.STRETCHES[0][1]
    assert cycles[first - 1] == pytest.approx(SLOW)
    assert cycles[first] == pytest.approx(FAST)
    second = first + 8 * make_modes.STRETCHES[1][1]
    assert cycles[second - 1] == pytest.approx(FAST)
    assert cycles[second] == pytest.approx(SLOW)


def test_clock_and_inputs_run_forward():
    cycles = make_modes.periods()
    for points in (make_modes.clock_points(cycles), make_modes.fast_points(cycles),
                   make_modes.input_points(cycles, +1)):
        times = [float(point.split()[0]) for point in points]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_rate_pin_follows_the_stretches():
    cycles = make_modes.periods()
    starts = make_modes.conversion_starts(cycles)
    points = [point.split() for point in make_modes.fast_points(cycles)]
    high = [float(time) for time, level in points if level != "0"]
    switch = starts[make_modes.STRETCHES[0][1]]
    back = starts[make_modes.STRETCHES[0][1] + make_modes.STRETCHES[1][1]]
    assert min(high) == pytest.approx(switch, abs=1e-9)
    assert max(high) == pytest.approx(back, abs=1e-9)


# settling count

STRETCHES = ((5, 3), (20, 4), (5, 4))


@pytest.mark.parametrize("late, count", [(0, 1), (1, 2), (2, 3)])
def test_count_is_last_conversion_outside_plus_one(late, count):
    error = np.zeros(11)
    error[3 + late] = 2e-3
    error[3] = 2e-3
    assert modes_post.settling_counts(error, STRETCHES) == [count, 0]


def test_counts_follow_their_own_stretch():
    error = np.zeros(11)
    error[0:3] = 5e-3
    error[7] = -3e-3
    error[8] = 1e-3
    assert modes_post.settling_counts(error, STRETCHES) == [0, 1]
    error[3] = -3e-3
    assert modes_post.settling_counts(error, STRETCHES) == [1, 1]


def test_unsettled_stretch_or_missing_conversion_fails():
    error = np.zeros(11)
    error[6] = 2e-3
    with pytest.raises(WaveformError):
        modes_post.settling_counts(error, STRETCHES)
    with pytest.raises(WaveformError):
        modes_post.settling_counts(np.zeros(10), STRETCHES)


# reading conversions with their own period

def synthetic(periods, vdd=1.2):
    """A clock of the given periods, a phi2e pulse over slots 3 to 7 of each conversion, and an input ramp."""
    step = min(periods) / 50
    rises = np.cumsum([periods[0] / 2] + list(periods[:-1]))
    time = np.arange(0, rises[-1] + 2 * periods[-1], step)
    clock = np.zeros_like(time)
    phi2e = np.zeros_like(time)
    for index, (rise, period) in enumerate(zip(rises, periods)):
        clock[(time >= rise) & (time < rise + period / 2)] = vdd
        if index % 8 == 3:
            phi2e[(time >= rise) & (time < rise + 4 * period)] = vdd
    table = {"time": time, "v(clk)": clock, "v(phi2e)": phi2e,
             "v(vinp)": 0.6 + 0.5 * 1e5 * time, "v(vinn)": 0.6 - 0.5 * 1e5 * time,
             "v(code0)": np.zeros_like(time), "v(code1)": np.zeros_like(time)}
    for name in ("v(topp)", "v(topn)", "v(xnext.botp)", "v(xnext.botn)"):
        table[name] = np.zeros_like(time)
    return table, rises


def test_input_is_read_five_periods_before_phi2e_falls():
    periods = [SLOW] * 8 + [FAST] * 8 + [FAST] * 2
    table, rises = synthetic(periods)
    error = modes_post.errors(table, 1.2)
    # code 0 and no residue: the error is -0.3 V minus the input at the sampling instant
    for index, period in enumerate((SLOW, FAST)):
        fall = rises[8 * index + 3] + 4 * period
        assert error[index] == pytest.approx(-0.3 - 1e5 * (fall - 5 * period), abs=2e-5)

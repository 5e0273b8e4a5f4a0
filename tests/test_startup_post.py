"""Start-up count against known error sequences."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import startup_post  # noqa: E402
from waveform import WaveformError  # noqa: E402

BOUND = 1.56e-3


def test_settled_from_the_first():
    assert startup_post.conversions_to_settle(np.zeros(6), BOUND) == 1


def test_counts_through_the_last_bad_conversion():
    print("bad at 0, 1 and 3: settled from the fifth")
    errors = np.array([0.3, -0.05, 0.0, 2e-3, 1e-4, -1e-4, 0.0])
    assert startup_post.conversions_to_settle(errors, BOUND) == 5


def test_negative_errors_count_too():
    errors = np.array([0.0, -2e-3, 0.0, 0.0])
    assert startup_post.conversions_to_settle(errors, BOUND) == 3


def test_never_settled_fails():
    with pytest.raises(WaveformError):
        startup_post.conversions_to_settle(np.array([0.0, 0.0, 5e-3]), BOUND)


def test_missing_file_fails(tmp_path):
    assert startup_post.main(["--data", str(tmp_path / "none.dat"), "--msps", "20", "--vdd", "1.2",
                              "--conversions", "14"]) == 1

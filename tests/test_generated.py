"""Committed bench inputs equal what their generators write."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")


@pytest.mark.parametrize("generator, committed", [
    ("benches/make_levels.py", "benches/stage_input.inc"),
    ("benches/make_settling.py", "benches/settling_input.inc"),
])
def test_generated_file_is_current(tmp_path, generator, committed):
    print(f"regenerating {committed}")
    fresh = tmp_path / "fresh.inc"
    subprocess.run([sys.executable, os.path.join(ROOT, generator), str(fresh)], check=True)
    with open(os.path.join(ROOT, committed)) as handle:
        assert fresh.read_text() == handle.read()


def test_stage_levels_sit_at_segment_ends_and_thirds():
    print("four measured levels a code, at the ends and the thirds")
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import make_levels
    levels = sorted(make_levels.measured_levels())
    assert len(levels) == 16
    for index, (low, high) in enumerate(((-0.4, -0.2), (-0.2, 0.0), (0.0, 0.2), (0.2, 0.4))):
        chosen = levels[4 * index:4 * index + 4]
        assert all(low < level < high for level in chosen)
        assert 0 < chosen[0] - low <= 0.005 + 1e-9 and 0 < high - chosen[3] <= 0.005 + 1e-9
        assert abs(chosen[1] - (low + (high - low) / 3)) < 1e-4
        assert abs(chosen[2] - (low + 2 * (high - low) / 3)) < 1e-4


def test_stage_warmup_has_full_scale_residue():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import make_levels
    assert len(make_levels.WARMUP) == 1
    level = make_levels.WARMUP[0]
    quarter = sum(level > threshold for threshold in make_levels.THRESHOLDS)
    residue = 2 * (level - (quarter - 1.5) * make_levels.VREF / 2)
    assert abs(residue) > 0.19


def pwl_points(text, name, period):
    """Time and value pairs of one generated PWL source, with its expressions evaluated."""
    import math
    import re
    body = re.search(rf"^{name} .*?pwl\((.*?)\)\s*$", text, flags=re.S | re.M).group(1)
    tokens = re.findall(r"\{[^}]*\}|\S+", body.replace("\n+", " "))
    scope = {"tm": period, "sin": math.sin, "vdd": 1.2}

    def number(token):
        token = token.strip("{}").replace("0.2n", "0.2e-9").replace("0.1n", "0.1e-9")
        return float(eval(token, {"__builtins__": {}}, scope))

    values = [number(token) for token in tokens]
    return values[0::2], values[1::2]


def test_settling_input_is_held_while_tracked():
    print("each held level is steady over its tracking window")
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import numpy as np
    import make_settling
    period = 6.25e-9
    with open(os.path.join(ROOT, "benches/settling_input.inc")) as handle:
        text = handle.read()
    times_p, values_p = pwl_points(text, "vsrcp", period)
    times_n, values_n = pwl_points(text, "vsrcn", period)
    starts, _ = make_settling.conversion_starts()
    for start, (_, level, _) in zip(starts, make_settling.SEQUENCE):
        window = np.linspace(start - 2, start + 2.5, 10) * period
        vin = np.interp(window, times_p, values_p) - np.interp(window, times_n, values_n)
        if level is None:
            # the tone crosses zero at the sampling instant with about 25 mV/ns
            sample = np.interp((start + 2) * period, times_p, values_p) - np.interp((start + 2) * period, times_n, values_n)
            assert abs(sample) < 2e-3
        else:
            assert np.max(np.abs(vin - level)) < 1e-6

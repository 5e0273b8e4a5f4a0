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


def test_stage_levels_cover_every_quarter():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import make_levels
    levels = make_levels.measured_levels()
    assert len(levels) == 52
    for low, high in ((-0.4, -0.2), (-0.2, 0.0), (0.0, 0.2), (0.2, 0.4)):
        assert sum(low < level < high for level in levels) >= 10
    assert all(-0.4 < level < 0.4 for level in levels)

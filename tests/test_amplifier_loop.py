"""Amplifier loop bench against sweeps with a known loop gain."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import amplifier_loop as bench  # noqa: E402
import amplify_phase as phase  # noqa: E402
from amplify_phase import BenchError  # noqa: E402

FREQUENCY = np.logspace(3, 10, 281)


def two_pole(dc_gain, first, second):
    return dc_gain / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))


def expected(dc_gain, first, second):
    """Crossover and margin of a two-pole loop, from the quadratic in f^2."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - dc_gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    return crossover, margin


def complex_columns(name, values):
    return [(name, values.real), (name, values.imag)]


def write_sweeps(folder, gain):
    """Voltage and current sweeps whose Middlebrook combination is gain.

    Equal voltage and current ratios of 2T + 1 combine to exactly T.
    """
    ratio = 2 * gain + 1
    load = 1 / (1 + ratio)
    columns = {
        "dm_voltage.dat": complex_columns("v(aop)", -ratio) + complex_columns("v(aon)", ratio)
        + complex_columns("v(outp)", np.ones_like(gain)) + complex_columns("v(outn)", -np.ones_like(gain)),
        "dm_current.dat": complex_columns("i(vprobep)", -load) + complex_columns("i(vproben)", load),
    }
    for name, table in columns.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(" ".join(["frequency"] + [column for column, _ in table]) + "\n")
            for row, frequency in enumerate(FREQUENCY):
                handle.write(" ".join([f"{frequency:.12e}"] + [f"{values[row]:.12e}" for _, values in table]) + "\n")


def test_known_margin(tmp_path):
    crossover, margin = expected(1000, 20e3, 60e6)
    write_sweeps(tmp_path, two_pole(1000, 20e3, 60e6))
    result = bench.measure(str(tmp_path))
    print(f"two-pole loop: {result['phase_margin_deg']:.2f} deg against {margin:.2f} deg")
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert result["crossover_hz"] == pytest.approx(crossover, rel=0.005)
    assert result["dc_gain_db"] == pytest.approx(60, abs=0.1)


def test_second_pole_moves_margin(tmp_path):
    # a second pole at half the frequency must lower the margin by the expected amount
    _, margin = expected(1000, 20e3, 30e6)
    write_sweeps(tmp_path, two_pole(1000, 20e3, 30e6))
    result = bench.measure(str(tmp_path))
    print(f"lower second pole: {result['phase_margin_deg']:.2f} deg against {margin:.2f} deg")
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert result["phase_margin_deg"] < expected(1000, 20e3, 60e6)[1] - 10


def test_swapped_sign_is_negative(tmp_path):
    _, margin = expected(1000, 20e3, 60e6)
    write_sweeps(tmp_path, -two_pole(1000, 20e3, 60e6))
    result = bench.measure(str(tmp_path))
    print(f"swapped sign: {result['phase_margin_deg']:.1f} deg")
    assert result["phase_margin_deg"] == pytest.approx(margin - 180, abs=0.2)


def test_figures_printed():
    lines = bench.figures({"phase_margin_deg": 61.234, "crossover_hz": 98.7e6, "dc_gain_db": 70.0,
                           "gain_margin_db": None, "crossings": 1})
    print("\n".join(lines))
    assert lines == ["phase_margin_deg = 61.23", "crossover_mhz = 98.700", "dc_loop_gain_db = 70.00"]


def test_missing_sweep_fails(tmp_path):
    write_sweeps(tmp_path, two_pole(1000, 20e3, 60e6))
    os.remove(tmp_path / "dm_current.dat")
    with pytest.raises(BenchError):
        bench.measure(str(tmp_path))


def test_garbled_sweep_fails(tmp_path):
    write_sweeps(tmp_path, two_pole(1000, 20e3, 60e6))
    path = tmp_path / "dm_voltage.dat"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        bench.measure(str(tmp_path))


def start_text(outp, outn, cmc=0.55):
    return (f"v(outp) = {outp}\nv(outn) = {outn}\nv(xp) = 0.4012\nv(xn) = 0.4010\nv(cmc) = {cmc}\n")


def test_start_point_values():
    values = bench.start_point(start_text(0.6005, 0.5999))
    print(f"start point: {values}")
    assert values["cmc"] == pytest.approx(0.55)
    assert values["xp"] == pytest.approx(0.4012)
    assert set(phase.HOLD_NODES) <= set(values)


@pytest.mark.parametrize("outp, outn", [(0.61, 0.60), (0.60, 0.61), (0.65, 0.65), (0.55, 0.55)])
def test_start_point_off_target_fails(outp, outn):
    with pytest.raises(BenchError):
        bench.start_point(start_text(outp, outn))


def test_start_point_missing_node_fails():
    with pytest.raises(BenchError):
        bench.start_point("v(outp) = 0.6\nv(outn) = 0.6\nv(xp) = 0.4\n")

"""Stage post-processing against synthetic waveforms with known answers."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stage_post  # noqa: E402
from waveform import WaveformError, crossings, mean_between, read_table  # noqa: E402

PERIOD = 6.25e-9
VDD = 1.2
VREF = 0.4
THRESHOLDS = (-0.2, 0.0, 0.2)


def ideal_residue(vin):
    code = sum(vin > threshold for threshold in THRESHOLDS)
    return code, 2 * vin - (code - 1.5) * VREF


def ramp(time, start, duration, low, high):
    """Linear edge from low to high starting at each instant of start."""
    wave = np.full_like(time, low)
    for instant in np.atleast_1d(start):
        fraction = np.clip((time - instant) / duration, 0, 1)
        wave = np.where(time >= instant, low + (high - low) * fraction, wave)
    return wave


def synthetic_table(levels, residue_error=None, supply_current=1e-3, step=0.05e-9, common_offsets=None,
                    output_offsets=None, tail_drop=None):
    """Waveforms of an ideal stage: conversion n starts at (2 + 8 n) T."""
    count = len(levels)
    time = np.arange(0, (2 + 8 * count + 3) * PERIOD, step)
    start = 2 * PERIOD
    slot = np.floor((time - start) / PERIOD)
    index = np.clip((slot // 8).astype(int), 0, count - 1)
    phase = slot - 8 * (slot // 8)

    vin = np.array(levels)[index]
    codes, residues = zip(*(ideal_residue(level) for level in levels))
    codes = np.array(codes)
    residues = np.array(residues, dtype=float)
    if residue_error is not None:
        residues = residues + residue_error(np.array(levels))

    phi2e = np.where((phase >= 3) & (phase < 7) & (slot >= 0), VDD, 0.0)
    # the code of conversion n shows from 3T of n to 3T of n + 1
    code_index = np.clip(((slot - 3) // 8).astype(int), 0, count - 1)
    code = np.where(slot >= 3, codes[code_index], 0)
    # held value of conversion n from 7T of n to 3T of n + 1
    held_index = np.clip(((slot - 7) // 8).astype(int), 0, count - 1)
    held = np.where(slot >= 7, residues[held_index], 0.0)
    live = residues[index]

    # top-plate gate falls over 0.2 ns at 2T, strobe rises over 0.2 ns from 2T + 0.3 ns
    sampling = start + 8 * PERIOD * np.arange(count) + 2 * PERIOD
    rising = start + 8 * PERIOD * np.arange(count)
    top_gate = np.full_like(time, VDD)
    strobe = np.zeros_like(time)
    for instant, begin in zip(sampling, rising):
        top_gate = np.where((time >= instant) & (time < begin + 8 * PERIOD),
                            np.clip(VDD * (1 - (time - instant) / 0.2e-9), 0, VDD), top_gate)
        strobe = np.where((time >= instant + 0.3e-9) & (time < begin + 8 * PERIOD),
                          np.clip(VDD * (time - instant - 0.3e-9) / 0.2e-9, 0, VDD), strobe)
    offsets = np.zeros(count) if common_offsets is None else np.array(common_offsets)
    outputs = np.zeros(count) if output_offsets is None else np.array(output_offsets)
    drops = np.zeros(count) if tail_drop is None else np.array(tail_drop)
    vcmi = np.full_like(time, 0.35)

    return {
        "v(xdut.xcore.xp)": vcmi + offsets[index] + 1e-3,
        "v(xdut.xcore.xn)": vcmi + offsets[index] - 1e-3,
        "v(xdut.xcore.vcmi)": vcmi,
        "v(xdut.xcore.xdac.top_gate)": top_gate,
        "v(xdut.strobe)": strobe,
        "v(xdut.xcore.xamp.tail)": VDD - 0.25 + drops[index],
        "time": time,
        "v(vinp)": 0.6 + vin / 2,
        "v(vinn)": 0.6 - vin / 2,
        "v(voutp)": 0.6 + outputs[index] + live / 2,
        "v(voutn)": 0.6 + outputs[index] - live / 2,
        "v(topp)": 0.6 + (live - held) / 2,
        "v(topn)": 0.6 - (live - held) / 2,
        "v(xnext.botp)": 0.6 + live / 2,
        "v(xnext.botn)": 0.6 - live / 2,
        "v(code0)": VDD * (code % 2),
        "v(code1)": VDD * (code // 2),
        "v(phi2e)": phi2e,
        "i(vsupply)": np.full_like(time, -supply_current),
    }


LEVELS = [0.0, -0.3, 0.35, -0.35, -0.25, -0.15, -0.05, 0.05, 0.15, 0.25, 0.3, -0.1, 0.1, -0.22, 0.22, 0.38]


def run(table, warmup=2, expected=len(LEVELS)):
    return stage_post.figures(table, PERIOD, VDD, warmup, expected, VREF)


def test_ideal_stage_reconstructs():
    print("ideal stage: error and deviation near zero")
    values = run(synthetic_table(LEVELS))
    assert values["error_mv"] < 1e-6
    assert values["deviation_uv"] < 1e-3
    assert values["codes_seen"] == 4


def test_output_offset_is_halved_at_the_input():
    print("2 mV output offset reads as 1 mV at the input")
    values = run(synthetic_table(LEVELS, residue_error=lambda vin: np.full_like(vin, 2e-3)))
    assert values["error_mv"] == pytest.approx(1.0, rel=1e-3)
    # an offset is a straight line, so the deviation stays zero
    assert values["deviation_uv"] < 1e-3


def test_reconstruction_error_sign():
    vin = np.array([0.1])
    code, residue = ideal_residue(0.1)
    error = stage_post.reconstruction_error(vin, np.array([code]), np.array([residue + 2e-3]), VREF)
    assert error[0] == pytest.approx(1e-3)


def test_swapped_sampler_plates_fail():
    table = synthetic_table(LEVELS)
    table["v(xnext.botp)"], table["v(xnext.botn)"] = table["v(xnext.botn)"], table["v(xnext.botp)"]
    with pytest.raises(WaveformError, match="slope"):
        run(table)


def test_swapped_code_bits_fail_the_error():
    table = synthetic_table(LEVELS)
    table["v(code0)"], table["v(code1)"] = table["v(code1)"], table["v(code0)"]
    assert run(table)["error_mv"] > 50


def test_supply_power_includes_bias():
    print("1 mA at 1.2 V plus 20 uA of bias")
    values = run(synthetic_table(LEVELS, supply_current=1e-3))
    assert values["supply_mw"] == pytest.approx(1.2 * 1.02, rel=1e-6)


def test_strobe_interval_and_headroom():
    print("gate crosses vcmi + 0.3 V 91.7 ps after it starts to fall, strobe at 50% 400 ps after")
    values = run(synthetic_table(LEVELS))
    assert values["strobe_lag_ps"] == pytest.approx(400 - 0.2e3 * (VDD - 0.65) / VDD, abs=2)
    assert values["tail_vsd_mv"] == pytest.approx(250, abs=1e-6)
    assert values["sum_cm_mv"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(3e-3, -5e-3), (-5e-3, 3e-3)])
def test_summing_common_mode_takes_worst_in_either_order(first, second):
    offsets = [0.0] * len(LEVELS)
    offsets[5], offsets[9] = first, second
    values = run(synthetic_table(LEVELS, common_offsets=offsets))
    assert values["sum_cm_mv"] == pytest.approx(-5.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(4e-3, -7e-3), (-7e-3, 4e-3)])
def test_output_common_mode_takes_worst_in_either_order(first, second):
    print("output common mode at phi2e falling, worst of +4 and -7 mV")
    offsets = [0.0] * len(LEVELS)
    offsets[6], offsets[11] = first, second
    values = run(synthetic_table(LEVELS, output_offsets=offsets))
    assert values["out_cm_mv"] == pytest.approx(-7.0, abs=1e-6)


def test_warmup_conversion_is_never_reported():
    print("the worst value of every figure sits in a warm-up conversion")
    levels = list(LEVELS)
    offsets = [0.0] * len(levels)
    outputs = [0.0] * len(levels)
    drops = [0.0] * len(levels)
    offsets[0], outputs[0], drops[0] = 0.06, 0.05, 0.2
    bend = np.zeros(len(levels))
    bend[1] = 5e-3

    def residue_error(vin):
        return np.array([bend[list(levels).index(level)] for level in vin])

    values = run(synthetic_table(levels, residue_error=residue_error, common_offsets=offsets,
                                 output_offsets=outputs, tail_drop=drops))
    assert values["sum_cm_mv"] == pytest.approx(0, abs=1e-6)
    assert values["out_cm_mv"] == pytest.approx(0, abs=1e-6)
    assert values["tail_vsd_mv"] == pytest.approx(250, abs=1e-6)
    assert values["error_mv"] < 1e-6
    assert values["deviation_uv"] < 1e-3


def test_measured_cubic_at_the_bench_levels():
    print("a cubic over each segment shows at the bench's ends and thirds")
    sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
    import make_levels
    vin = np.array(sorted(make_levels.measured_levels()))
    code = np.array([sum(level > threshold for threshold in THRESHOLDS) for level in vin])
    centre = (code - 1.5) * VREF / 2
    # x = +-1 at the segment ends
    x = (vin - centre) / (VREF / 4)
    residue = 2 * vin - (code - 1.5) * VREF + 200e-6 * x ** 3
    deviation = stage_post.segment_deviation(vin, code, residue)

    # a line through x = +-0.95 and +-1/3 leaves 0.2349 of the cubic at the thirds
    assert deviation == pytest.approx(0.23488 * 200e-6 / 2.0016, rel=2e-3)


def test_held_against_live():
    values = run(synthetic_table(LEVELS))
    assert values["held_live_uv"] < 1e-6


def parabola_segments(first, second):
    """Two segments of three points each, bent by a known amount."""
    vin = np.array([-0.15, -0.1, -0.05, 0.05, 0.1, 0.15])
    code = np.array([1, 1, 1, 2, 2, 2])
    residue = 2 * vin - (code - 1.5) * VREF
    residue = residue + np.array([first, -2 * first, first, second, -2 * second, second])
    return vin, code, residue


def test_segment_deviation_known_bend():
    print("bend of 100 uV gives 100 uV input-referred")
    vin, code, residue = parabola_segments(100e-6, 0.0)
    assert stage_post.segment_deviation(vin, code, residue) == pytest.approx(100e-6, rel=1e-6)


@pytest.mark.parametrize("first, second", [(100e-6, 30e-6), (30e-6, 100e-6)])
def test_segment_deviation_takes_worst_in_either_order(first, second):
    vin, code, residue = parabola_segments(first, second)
    assert stage_post.segment_deviation(vin, code, residue) == pytest.approx(100e-6, rel=1e-6)


def test_segment_with_two_points_fails():
    vin = np.array([-0.1, -0.05, 0.05, 0.1, 0.15])
    code = np.array([1, 1, 2, 2, 2])
    with pytest.raises(WaveformError):
        stage_post.segment_deviation(vin, code, 2 * vin)


def test_missing_conversion_fails():
    with pytest.raises(WaveformError):
        run(synthetic_table(LEVELS), expected=len(LEVELS) + 1)


def write_table(path, table, names):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + list(names)) + "\n")
        for row in zip(table["time"], *(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_main_reads_a_file(tmp_path, capsys):
    path = tmp_path / "stage.dat"
    write_table(path, synthetic_table(LEVELS), stage_post.COLUMNS + tuple(stage_post.INNER.values()))
    code = stage_post.main(["--data", str(path), "--msps", "20", "--vdd", "1.2",
                            "--warmup", "2", "--conversions", str(len(LEVELS))])
    assert code == 0
    printed = capsys.readouterr().out
    assert "error_mv = " in printed and "deviation_uv = " in printed and "supply_mw = " in printed


def test_main_fails_on_missing_file(tmp_path):
    assert stage_post.main(["--data", str(tmp_path / "none.dat"), "--msps", "20", "--vdd", "1.2",
                            "--warmup", "2", "--conversions", "16"]) == 1


def test_main_fails_on_missing_column(tmp_path):
    path = tmp_path / "stage.dat"
    write_table(path, synthetic_table(LEVELS), stage_post.COLUMNS[:-1])
    assert stage_post.main(["--data", str(path), "--msps", "20", "--vdd", "1.2",
                            "--warmup", "2", "--conversions", "16"]) == 1


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "stage.dat"
    write_table(path, synthetic_table(LEVELS), stage_post.COLUMNS)
    with open(path, "a") as handle:
        handle.write("1.0e-6 nan-ish 3\n")
    with pytest.raises(WaveformError):
        read_table(path, stage_post.COLUMNS)


def test_crossings_tell_edges_apart():
    time = np.linspace(0, 4, 401)
    triangle = np.interp(time, [0, 1, 2, 3, 4], [0, 1, 0, 1, 0])
    assert crossings(time, triangle, 0.5, falling=False) == pytest.approx([0.5, 2.5])
    assert crossings(time, triangle, 0.5, falling=True) == pytest.approx([1.5, 3.5])


def test_mean_between_known_ramp():
    time = np.linspace(0, 10, 11)
    assert mean_between(time, time, 2.5, 7.5) == pytest.approx(5.0)
    with pytest.raises(WaveformError):
        mean_between(time, time, 5, 12)

"""Comparator trip point against synthetic bisections."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import comparator_post  # noqa: E402
from waveform import WaveformError  # noqa: E402

PERIOD = 6.25e-9
VDD = 1.2


def bisection_levels(threshold, count=9, center=0.2, stride=16e-3, invert=False):
    levels = []
    level = center
    for _ in range(count):
        levels.append(level)
        fired = (level > threshold) != invert
        level += -stride if fired else stride
        stride /= 2
    return np.array(levels)


def synthetic_table(threshold, invert=False, step=0.05e-9, kick=0.0, **options):
    levels = bisection_levels(threshold, invert=invert, **options)
    first = 2 * PERIOD
    time = np.arange(0, first + (len(levels) - 1) * 8 * PERIOD + 3.5 * PERIOD, step)

    # input moves at 6T of each conversion, as the bench's holds do
    index = np.clip(np.floor((time - first - 6 * PERIOD) / (8 * PERIOD)).astype(int) + 1, 0, len(levels) - 1)
    vin = levels[index]
    phase = np.mod(time - first, 8 * PERIOD)
    vin = vin + kick * ((phase > 1.9 * PERIOD) & (phase < 2.5 * PERIOD))
    strobe = np.where((time >= first) & (phase >= 2 * PERIOD), VDD, 0.0)

    # decision taken at each strobe edge and held
    held = np.zeros_like(time)
    for number, level in enumerate(levels):
        edge = first + 8 * PERIOD * number + 2 * PERIOD
        held[time >= edge + 0.5e-9] = VDD * ((level > threshold) != invert)
    span = np.full_like(time, 0.2)
    return {"time": time, "v(vinp)": 0.6 + vin / 2, "v(vinn)": 0.6 - vin / 2,
            "v(strobe)": strobe, "v(cmp2)": held, "v(taph)": 0.6 + span / 2, "v(tapl)": 0.6 - span / 2}


def write_table(path, table):
    names = list(comparator_post.COLUMNS)
    data = np.column_stack([table["time"]] + [table[name] for name in names])
    np.savetxt(path, data, header=" ".join(["time"] + names), comments="")


@pytest.mark.parametrize("threshold", [0.2034, 0.1918])
def test_trip_point_known_threshold(threshold):
    print(f"threshold at {threshold} V")
    vin, fired, _ = comparator_post.decisions(synthetic_table(threshold), PERIOD, VDD)
    assert len(fired) == 9
    trip, bracket = comparator_post.trip_point(vin, fired, 0.25e-3)
    assert bracket == pytest.approx(0.125e-3, rel=0.01)
    assert trip == pytest.approx(threshold, abs=0.07e-3)


@pytest.mark.parametrize("threshold, offset", [(0.2034, 3.4), (0.1918, -8.2)])
def test_main_prints_signed_offset(tmp_path, capsys, threshold, offset):
    path = tmp_path / "comparator.dat"
    write_table(path, synthetic_table(threshold))
    assert comparator_post.main(["--data", str(path), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_mv"]) == pytest.approx(offset, abs=0.07)


@pytest.mark.parametrize("kick", [-5e-3, 5e-3])
def test_kick_at_strobe_not_read(kick):
    vin, fired, _ = comparator_post.decisions(synthetic_table(0.2034, kick=kick), PERIOD, VDD)
    trip, _ = comparator_post.trip_point(vin, fired, 0.25e-3)
    assert trip == pytest.approx(0.2034, abs=0.07e-3)


def test_inverted_output_fails():
    vin, fired, _ = comparator_post.decisions(synthetic_table(0.2, invert=True), PERIOD, VDD)
    with pytest.raises(WaveformError):
        comparator_post.trip_point(vin, fired, 0.25e-3)


@pytest.mark.parametrize("threshold", [0.24, 0.16])
def test_threshold_outside_search_fails(threshold):
    vin, fired, _ = comparator_post.decisions(synthetic_table(threshold), PERIOD, VDD)
    with pytest.raises(WaveformError):
        comparator_post.trip_point(vin, fired, 0.25e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_overlapping_decisions_fail(order):
    vin = np.array([0.2, 0.201, 0.2005, 0.2008])
    fired = np.array([1, 0, order[0], order[1]], dtype=bool)
    with pytest.raises(WaveformError):
        comparator_post.trip_point(vin, fired, 0.25e-3)


def test_coarse_bracket_fails():
    vin, fired, _ = comparator_post.decisions(synthetic_table(0.2034, count=5), PERIOD, VDD)
    with pytest.raises(WaveformError):
        comparator_post.trip_point(vin, fired, 0.25e-3)


@pytest.mark.parametrize("dips", [(-3e-3, 1e-3), (1e-3, -3e-3)])
def test_worst_dip_either_order(dips):
    time = np.arange(10.0)
    span = np.full(10, 0.2)
    span[3] += dips[0]
    span[6] += dips[1]
    assert comparator_post.worst_dip(time, span, 1.0) == pytest.approx(3e-3)


def test_missing_file_fails(tmp_path):
    assert comparator_post.main(["--data", str(tmp_path / "none.dat"), "--vdd", "1.2"]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "comparator.dat"
    write_table(path, synthetic_table(0.2034))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert comparator_post.main(["--data", str(path), "--vdd", "1.2"]) == 1


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = tmp_path / "comparator.dat"
    write_table(path, synthetic_table(0.2034))
    assert comparator_post.main(["--data", str(path)]) == 1

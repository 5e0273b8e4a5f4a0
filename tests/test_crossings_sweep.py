"""Stage sweep levels and transition finder."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "crossings"))
import sweep  # noqa: E402
from stage_post import COLUMNS  # noqa: E402
from sweep import comparator_thresholds, read_figures, sweep_levels, transitions, worst_gap, write_levels  # noqa: E402
from waveform import WaveformError  # noqa: E402

VDD = 1.08
MSPS = 20
TM = 1 / (8 * MSPS * 1e6)
THRESHOLDS = {"low": -0.2037, "mid": 0.0003, "high": 0.2032}
GAPS = {"low": 1.2e-3, "mid": -0.3e-3, "high": 2.6e-3}


def write_thresholds(path, values=THRESHOLDS):
    lines = []
    for name, value in values.items():
        lines += [f"trip_{name}_mv = {1e3 * value:.4f}", f"offset_{name}_mv = 0.0"]
    path.write_text("\n".join(lines) + "\n")
    return path


def stage_codes(vin, gaps=GAPS, thresholds=THRESHOLDS):
    return sum((vin > thresholds[name] + gaps[name]).astype(int) for name in sweep.TRANSITIONS)


def stage_table(values, codes):
    """Held levels and codes in the stage bench's timing, one conversion each."""
    count = len(values)
    time = np.arange(0, (4.5 + 8 * count + 2) * TM, 0.05e-9)
    index = np.clip(np.floor((time / TM - 0.5) / 8).astype(int), 0, count - 1)
    vin = np.asarray(values)[index]

    # phi2e high from 3T to 7T of each conversion, conversions starting at 4.5T
    local = (time / TM - 4.5) % 8
    started = time / TM >= 4.5
    phi2e = np.where(started & (local >= 3) & (local < 7), VDD, 0.0)

    # code of each conversion from its capture at 3T until the next capture
    owner = np.floor((time / TM - 4.5 - 3) / 8).astype(int)
    code = np.where(owner >= 0, np.asarray(codes)[np.clip(owner, 0, count - 1)], 0)

    table = {name: np.full_like(time, 0.6) for name in COLUMNS}
    table.update({"time": time, "v(vinp)": 0.6 + vin / 2, "v(vinn)": 0.6 - vin / 2, "v(phi2e)": phi2e,
                  "v(code0)": VDD * (code % 2), "v(code1)": VDD * (code // 2), "i(vsupply)": np.full_like(time, -1e-3)})
    return table


def write_table(path, table):
    names = ["time"] + list(COLUMNS)
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# Levels

def test_levels_are_one_millivolt_apart_around_each_threshold():
    print("eleven levels a threshold")
    levels = np.array(sweep_levels(THRESHOLDS))
    assert len(levels) == 33
    for number, name in enumerate(sweep.TRANSITIONS):
        window = levels[11 * number:11 * (number + 1)]
        assert np.allclose(np.diff(window), 1e-3, atol=1e-8)
        assert window[5] == pytest.approx(THRESHOLDS[name], abs=0.05e-3)


def test_levels_out_of_order_fail():
    print("low threshold above the middle one")
    with pytest.raises(WaveformError, match="order"):
        sweep_levels({"low": 0.001, "mid": 0.0, "high": 0.2})


def test_written_sources_hold_each_level(tmp_path):
    print("PWL sources of the written input")
    path = tmp_path / "sweep_input.inc"
    values = write_levels(path, sweep_levels(THRESHOLDS))
    text = path.read_text()
    assert f".param conversions={len(values)} warmup=1" in text
    assert "0 0.45000 {8.5*tm} 0.45000" in text
    assert "0 0.75000 {8.5*tm} 0.75000" in text


# Figures

def test_figures_read_by_name(tmp_path):
    print("trip points from a post log")
    found = comparator_thresholds(write_thresholds(tmp_path / "post.log"))
    assert found["high"] == pytest.approx(0.2032)
    assert found["low"] == pytest.approx(-0.2037)


def test_missing_figure_fails(tmp_path):
    print("a log without the high trip point")
    path = tmp_path / "post.log"
    path.write_text("trip_low_mv = -203.7\ntrip_mid_mv = 0.3\n")
    with pytest.raises(WaveformError, match="lacks trip_high_mv"):
        comparator_thresholds(path)


def test_garbled_figure_fails(tmp_path):
    print("a figure that is no number")
    path = tmp_path / "post.log"
    path.write_text("trip_low_mv = -203.7\ntrip_mid_mv = nan-ish\ntrip_high_mv = 203.2\n")
    with pytest.raises(WaveformError):
        read_figures(path, ["trip_low_mv", "trip_mid_mv", "trip_high_mv"])


def test_repeated_figure_fails(tmp_path):
    print("a figure printed twice")
    path = tmp_path / "post.log"
    path.write_text("trip_low_mv = -203.7\ntrip_low_mv = -203.1\n")
    with pytest.raises(WaveformError, match="twice"):
        read_figures(path, ["trip_low_mv"])


# Transitions

def test_known_transitions():
    print("transitions 1.2 mV above, 0.3 mV below and 2.6 mV above the thresholds")
    vin = np.array(sweep_levels(THRESHOLDS))
    found = transitions(vin, stage_codes(vin), THRESHOLDS)
    for name in sweep.TRANSITIONS:
        assert found[name] == pytest.approx(THRESHOLDS[name] + GAPS[name], abs=0.5e-3)


def test_falling_codes_fail():
    print("codes that fall as the input rises")
    vin = np.array(sweep_levels(THRESHOLDS))
    with pytest.raises(WaveformError, match="low transition"):
        transitions(vin, 1 - stage_codes(vin), THRESHOLDS)


def test_stray_code_fails():
    print("code 3 near the middle threshold")
    vin = np.array(sweep_levels(THRESHOLDS))
    codes = stage_codes(vin)
    codes[16] = 3
    with pytest.raises(WaveformError, match="code 3 near the mid"):
        transitions(vin, codes, THRESHOLDS)


def test_transition_outside_window_fails():
    print("a transition 7 mV above its threshold")
    vin = np.array(sweep_levels(THRESHOLDS))
    with pytest.raises(WaveformError, match="high transition"):
        transitions(vin, stage_codes(vin, {**GAPS, "high": 7e-3}), THRESHOLDS)


def test_worst_gap_in_both_orders():
    print("the widest gap wins whichever comes first")
    assert worst_gap({"low": -2e-3, "high": 1e-3}) == ("low", -2e-3)
    assert worst_gap({"low": 1e-3, "high": -2e-3}) == ("high", -2e-3)
    with pytest.raises(WaveformError):
        worst_gap({})


# Whole script

def test_transitions_from_stage_waveforms(tmp_path, capsys):
    print("the post script on a written stage table")
    log = write_thresholds(tmp_path / "post.log")
    values = list(sweep.WARMUP) + sweep_levels(THRESHOLDS)
    codes = stage_codes(np.array(values))
    data = tmp_path / "sweep.dat"
    write_table(data, stage_table(values, codes))
    arguments = ["transitions", "--thresholds", str(log), "--data", str(data), "--msps", str(MSPS), "--vdd", str(VDD)]
    assert sweep.main(arguments) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["worst_gap_mv"]) == pytest.approx(2.6, abs=0.5)
    assert float(printed["transition_low_mv"]) == pytest.approx(-202.5, abs=0.5)


def test_missing_conversion_fails(tmp_path):
    print("a stage table one conversion short")
    log = write_thresholds(tmp_path / "post.log")
    values = list(sweep.WARMUP) + sweep_levels(THRESHOLDS)[:-1]
    data = tmp_path / "sweep.dat"
    write_table(data, stage_table(values, stage_codes(np.array(values))))
    arguments = ["transitions", "--thresholds", str(log), "--data", str(data), "--msps", str(MSPS), "--vdd", str(VDD)]
    assert sweep.main(arguments) == 1


def test_missing_data_fails(tmp_path):
    print("no stage table")
    log = write_thresholds(tmp_path / "post.log")
    arguments = ["transitions", "--thresholds", str(log), "--data", str(tmp_path / "absent.dat"),
                 "--msps", str(MSPS), "--vdd", str(VDD)]
    assert sweep.main(arguments) == 1

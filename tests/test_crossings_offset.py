"""Offset bench bisection reader."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "crossings"))
import offset_post  # noqa: E402
from offset_post import ProbeError, read_probes, trip_point  # noqa: E402

VDD = 1.08


def probe_lines(threshold, levels=(0.2, 0.216, 0.208, 0.204, 0.206, 0.205)):
    lines = ["Doing analysis at TEMP = -40.000000"]
    for level in levels:
        vin = level - 20e-6
        output = VDD if vin > threshold else 1e-8
        lines += [f"probe {level} {vin:.6f} {output:g}", "No. of Data Rows : 80"]
    return lines


def test_known_trip_point():
    print("bisection around 205.5 mV")
    trip, bracket = trip_point(read_probes(probe_lines(0.2055)), VDD)
    assert trip == pytest.approx(0.2055, abs=0.5e-3)
    assert bracket == pytest.approx(1e-3, abs=1e-6)


def test_trip_below_nominal():
    print("bisection around 193.2 mV")
    levels = (0.2, 0.184, 0.192, 0.196, 0.194, 0.193)
    trip, _ = trip_point(read_probes(probe_lines(0.1932, levels)), VDD)
    assert trip == pytest.approx(0.19348, abs=1e-6)


def test_order_of_probes_does_not_matter():
    print("the same probes in both orders")
    probes = read_probes(probe_lines(0.2055))
    forward, _ = trip_point(probes, VDD)
    backward, _ = trip_point(list(reversed(probes)), VDD)
    assert forward == backward


def test_output_read_against_half_supply():
    print("an output just under half supply counts as low")
    probes = [(0.199, 0.53), (0.201, 0.55)]
    trip, _ = trip_point(probes, VDD)
    assert trip == pytest.approx(0.2)


def test_unbracketed_threshold_fails():
    print("every probe low")
    with pytest.raises(ProbeError, match="bracket"):
        trip_point(read_probes(probe_lines(0.3)), VDD)


def test_inconsistent_decisions_fail():
    print("fired below an input that stayed low")
    with pytest.raises(ProbeError, match="fired at"):
        trip_point([(0.199, 1.08), (0.201, 0.0)], VDD)


def test_failed_probe_fails():
    print("a failed measure")
    lines = probe_lines(0.2055)
    lines[3] = "probe failed at level 0.216"
    with pytest.raises(ProbeError, match="failed"):
        read_probes(lines)


def test_garbled_probe_fails():
    print("a garbled probe line")
    lines = probe_lines(0.2055)
    lines[1] = "probe 0.2 0.19998 high"
    with pytest.raises(ProbeError, match="unreadable"):
        read_probes(lines)


def test_missing_probe_fails():
    print("five probes of six")
    with pytest.raises(ProbeError, match="found 5"):
        read_probes(probe_lines(0.2055)[:-2])


def test_main_prints_offset(tmp_path, capsys):
    print("whole script on a log")
    log = tmp_path / "run.log"
    log.write_text("\n".join(probe_lines(0.2055)) + "\n")
    assert offset_post.main(["--log", str(log), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["offset_mv"]) == pytest.approx(5.5, abs=0.5)


def test_main_fails_without_log(tmp_path):
    print("no log")
    assert offset_post.main(["--log", str(tmp_path / "absent.log"), "--vdd", str(VDD)]) == 1

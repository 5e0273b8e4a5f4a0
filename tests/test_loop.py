"""Loop bench measurements against synthetic loops with known margins."""

import math
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import amplify_phase as phase  # noqa: E402
import loop  # noqa: E402
from amplify_phase import BenchError  # noqa: E402

FREQUENCY = np.logspace(3, 10, 281)


def two_pole(frequency, dc_gain, first, second):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def two_pole_answer(dc_gain, first, second):
    """Crossover and phase margin of a two-pole loop, from the quadratic in f^2."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - dc_gain ** 2
    square = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    crossover = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    return crossover, margin


def test_two_pole_margin():
    crossover, margin = two_pole_answer(1000, 20e3, 60e6)
    print(f"two-pole loop: crossover {crossover / 1e6:.2f} MHz, margin {margin:.2f} deg")
    result = loop.margins(FREQUENCY, two_pole(FREQUENCY, 1000, 20e3, 60e6))
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert result["crossover_hz"] == pytest.approx(crossover, rel=0.005)
    assert result["dc_gain_db"] == pytest.approx(60, abs=0.1)
    assert result["gain_margin_db"] is None


def test_swapped_sign_gives_negative_margin():
    _, margin = two_pole_answer(1000, 20e3, 60e6)
    result = loop.margins(FREQUENCY, -two_pole(FREQUENCY, 1000, 20e3, 60e6))
    print(f"swapped sign: margin {result['phase_margin_deg']:.1f} deg")
    assert result["phase_margin_deg"] == pytest.approx(margin - 180, abs=0.2)


def test_three_pole_gain_margin():
    # phase reaches -180 deg at sqrt(3) p, where the gain is A0/8
    pole = 1e6
    gain = 2 / (1 + 1j * FREQUENCY / pole) ** 3
    result = loop.margins(FREQUENCY, gain)
    crossing = math.sqrt(2 ** (2 / 3) - 1)
    assert result["gain_margin_db"] == pytest.approx(20 * math.log10(8 / 2), abs=0.05)
    assert result["phase_margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(crossing)), abs=0.2)
    assert result["crossover_hz"] == pytest.approx(crossing * pole, rel=0.005)


def test_no_crossover_fails():
    with pytest.raises(BenchError, match="no crossover"):
        loop.margins(FREQUENCY, two_pole(FREQUENCY, 0.5, 20e3, 60e6))
    with pytest.raises(BenchError, match="still"):
        loop.margins(FREQUENCY, two_pole(FREQUENCY, 1e12, 20e3, 60e6))


def middlebrook_quantities(frequency, forward, driver_impedance, load_impedance):
    """What the two injections read in a loop E = -G v(load) driving Zo into Zl."""
    voltage_ratio = forward + driver_impedance / load_impedance
    node = 1 / (1 / load_impedance + (forward + 1) / driver_impedance)
    return voltage_ratio, node / load_impedance


def test_tian_recovers_return_ratio():
    forward = two_pole(FREQUENCY, 500, 50e3, 200e6)
    driver = 2e3 + 0 * FREQUENCY
    load = 1 / (2j * np.pi * FREQUENCY * 1e-12) + 300
    exact = forward * load / (driver + load)
    voltage_ratio, load_current = middlebrook_quantities(FREQUENCY, forward, driver, load)
    assert np.allclose(loop.tian(voltage_ratio, load_current), exact, rtol=1e-9)

    # the voltage injection alone is off, so the test depends on the combination
    assert not np.allclose(voltage_ratio, exact, rtol=0.1)


def write_wrdata(path, frequency, columns):
    names = ["frequency"]
    values = [frequency]
    for name, data in columns.items():
        names += [name, name]
        values += [data.real, data.imag]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array(values).T:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def write_differential_loop(folder, forward, driver, load):
    """Both sides of a symmetric loop under antiphase injection, as the DM deck writes them."""
    voltage_ratio, load_current = middlebrook_quantities(FREQUENCY, forward, driver, load)
    load_side = 0.5 + 0 * FREQUENCY
    driver_side = -voltage_ratio * load_side
    write_wrdata(os.path.join(folder, "dm_voltage.dat"), FREQUENCY,
                 {"v(aop)": driver_side, "v(aon)": -driver_side, "v(outp)": load_side, "v(outn)": -load_side})
    # i(V) runs from the load side through the source to the driver side
    write_wrdata(os.path.join(folder, "dm_current.dat"), FREQUENCY,
                 {"i(vprobep)": -load_current, "i(vproben)": load_current})


def test_differential_loop_from_files(tmp_path):
    forward = two_pole(FREQUENCY, 800, 30e3, 150e6)
    driver = 500 + 0 * FREQUENCY
    load = 1 / (2j * np.pi * FREQUENCY * 2e-12)
    write_differential_loop(tmp_path, forward, driver, load)
    frequency, gain = loop.read_loop(str(tmp_path), "dm")
    assert np.allclose(gain, forward * load / (driver + load), rtol=1e-8)


def test_common_mode_loop_from_files(tmp_path):
    forward = two_pole(FREQUENCY, 30, 1e6, 100e6)
    driver = 1e4 + 0 * FREQUENCY
    load = 1 / (2j * np.pi * FREQUENCY * 0.3e-12)
    voltage_ratio, load_current = middlebrook_quantities(FREQUENCY, forward, driver, load)
    write_wrdata(os.path.join(tmp_path, "cmfb_voltage.dat"), FREQUENCY,
                 {"v(cmc)": -voltage_ratio, "v(cmc_gate)": 1 + 0 * FREQUENCY})
    write_wrdata(os.path.join(tmp_path, "cmfb_current.dat"), FREQUENCY, {"i(vprobe_cm)": -load_current})
    _, gain = loop.read_loop(str(tmp_path), "cmfb")
    assert np.allclose(gain, forward * load / (driver + load), rtol=1e-8)


def test_missing_or_garbled_loop_files_fail(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        loop.read_loop(str(tmp_path), "dm")

    write_differential_loop(tmp_path, two_pole(FREQUENCY, 800, 30e3, 150e6), 500 + 0 * FREQUENCY,
                            1 / (2j * np.pi * FREQUENCY * 2e-12))
    path = os.path.join(tmp_path, "dm_current.dat")
    lines = open(path).read().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        loop.read_loop(str(tmp_path), "dm")

    write_wrdata(path, FREQUENCY, {"i(vprobep)": 1 + 0 * FREQUENCY})
    with pytest.raises(BenchError, match="column i\\(vproben\\) missing"):
        loop.read_loop(str(tmp_path), "dm")


@pytest.mark.parametrize("cmfb, first_stage", [(62.0, 48.0), (48.0, 62.0)])
def test_worst_common_mode_either_order(cmfb, first_stage):
    worst, name = loop.worst_common_mode(cmfb, first_stage)
    assert worst == 48.0
    assert name == ("first_stage_cm" if first_stage < cmfb else "cmfb")


AMPLIFIER = """
.subckt amplifier vdd vss ibias fast phi1e phi2 inp inn outp outn vcm vcmi
XMP7 outp cmc vdd vdd sg13_lv_pmos w=140u l=0.5u ng=14 m=1
XMP8 outn cmc vdd
+ vdd sg13_lv_pmos w=140u l=0.5u ng=14 m=1
XMN1B fa ncm vss vss sg13_lv_nmos w=100u l=0.5u ng=10 m=1
XMND ncm ncm vss vss sg13_lv_nmos w=20u l=0.5u ng=2 m=1
XMPQ ncm cmp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 m=1
XCSP outp cmc cap_cmim w=8.16e-6 l=8.16e-6 m=1
.ends
"""


def test_common_mode_loops_opened_by_net():
    cells = phase.read_subckts(AMPLIFIER)
    text, report = phase.amplifier_variants(cells)
    print(report)
    assert report["cmfb"] == (["XMP7", "XMP8"], [])
    assert report["first_stage"] == (["XMN1B"], ["XMND"])
    variants = phase.read_subckts(text)
    opened = variants["amplifier_first_stage_break"]
    assert opened.ports[-3:] == ["cmc", "ncm", "ncm_gate"]
    assert "XMN1B fa ncm_gate vss vss sg13_lv_nmos w=100u l=0.5u ng=10 m=1" in opened.lines
    assert "XMND ncm ncm vss vss sg13_lv_nmos w=20u l=0.5u ng=2 m=1" in opened.lines
    assert any(line.startswith("XCSP outp cmc ") for line in variants["amplifier_cmfb_break"].lines)


def test_extracted_diode_fingers_keep_their_gates_either_way_round():
    extracted = AMPLIFIER.replace(
        "XMND ncm ncm vss vss sg13_lv_nmos w=20u l=0.5u ng=2 m=1",
        "X0 ncm ncm vss vss sg13_lv_nmos w=10u l=0.5u\nX1 vss ncm ncm vss sg13_lv_nmos w=10u l=0.5u")
    text, report = phase.amplifier_variants(phase.read_subckts(extracted))
    print(report)
    assert report["first_stage"] == (["XMN1B"], ["X0", "X1"])
    opened = phase.read_subckts(text)["amplifier_first_stage_break"]
    assert "X1 vss ncm ncm vss sg13_lv_nmos w=10u l=0.5u" in opened.lines


def test_missing_loop_net_fails():
    cells = phase.read_subckts(re.sub(r"\bncm\b", "nbias", AMPLIFIER))
    with pytest.raises(BenchError, match="ncm"):
        phase.amplifier_variants(cells)


def test_printed_values():
    text = "v(outp) = 6.0625761033e-01\nv(xp) = 4.06e-01\n"
    assert phase.read_prints(text, ["v(outp)"])["v(outp)"] == pytest.approx(0.60625761033)
    with pytest.raises(BenchError, match="no value for v\\(cmc\\)"):
        phase.read_prints(text, ["v(cmc)"])
    with pytest.raises(BenchError, match="unreadable"):
        phase.read_prints("v(cmc) = 6.0x-01\n", ["v(cmc)"])


def test_singular_warning_counts_only_without_recovery():
    print("a singular start that gmin stepping resolves is no failure")
    recovered = "Warning: singular matrix:  check node xamp.n1\nNote: Dynamic gmin stepping completed\n"
    assert phase.log_failures(recovered) == []
    assert phase.log_failures("Warning: singular matrix:  check node xamp.n1\n")
    assert phase.log_failures("Error: singular matrix\nNote: Dynamic gmin stepping completed\n")


def test_log_failures():
    assert phase.log_failures("Note: Starting dynamic gmin stepping\nrppd_volts = 1\n") == []
    assert phase.log_failures("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert phase.log_failures("Error: no such vector v(xp)\n")


def test_running_clocks():
    settings = phase.Settings("", "", "", "tt", 1.2, 20, 27)
    text = phase.clocks_running(settings)
    # phi2 rises at 3T and its high time ends at 7.5T, T = 6.25 ns
    assert "vphi2 phi2 0 pulse(0 {vdd} 1.875e-08 1e-10 1e-10 2.8025e-08 5e-08)" in text
    assert "vphi1e phi1e 0 pulse({vdd} 0 1.25e-08 1e-10 1e-10 3.74e-08 5e-08)" in text
    assert "vdacp2 dacp2 0 0" in text


def test_missing_environment_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(header),
               "SIGNOFF_VDD": "1.08", "SIGNOFF_MSPS": "5", "SIGNOFF_TEMP": "-40"}
    settings = phase.settings_from_environment(environ)
    assert settings.period == pytest.approx(25e-9)
    assert not settings.fast
    with pytest.raises(BenchError, match="SIGNOFF_MSPS"):
        phase.settings_from_environment({**environ, "SIGNOFF_MSPS": ""})
    with pytest.raises(BenchError, match="unreadable"):
        phase.settings_from_environment({**environ, "SIGNOFF_VDD": "1.2V"})
    with pytest.raises(BenchError, match="names no file"):
        phase.settings_from_environment({**environ, "SIGNOFF_NETLIST": str(tmp_path / "absent.spice")})

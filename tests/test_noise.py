"""Noise bench measurements against spectra and capacitors with known answers."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import amplify_phase as phase  # noqa: E402
import noise  # noqa: E402
from amplify_phase import BenchError  # noqa: E402

FREQUENCY = np.logspace(3, 10, 141)


def test_flat_spectrum():
    density = np.full_like(FREQUENCY, 4e-17)
    assert noise.integrate_density(FREQUENCY, density) == pytest.approx(4e-17 * (1e10 - 1e3), rel=1e-9)


def test_one_pole_spectrum():
    pole = 30e6
    density = 1e-16 / (1 + (FREQUENCY / pole) ** 2)
    exact = 1e-16 * pole * (math.atan(1e10 / pole) - math.atan(1e3 / pole))
    print(f"one pole at {pole / 1e6:.0f} MHz: {math.sqrt(exact) * 1e6:.2f} uV rms")
    assert noise.integrate_density(FREQUENCY, density) == pytest.approx(exact, rel=0.003)


def test_bad_spectrum_fails():
    with pytest.raises(BenchError):
        noise.integrate_density(FREQUENCY[::-1], np.ones_like(FREQUENCY))
    with pytest.raises(BenchError):
        noise.integrate_density(FREQUENCY, np.full_like(FREQUENCY, np.nan))
    with pytest.raises(BenchError):
        noise.integrate_density(FREQUENCY[:1], np.ones(1))


def test_sampled_noise_from_capacitances():
    side = {"cs": 2e-12, "cf": 1e-12, "cp": 0.05e-12}
    variance = noise.sampled_noise({"p": side, "n": dict(side)}, 27)
    # 2 kT (Cs + Cf + Cp) / Cs^2 at 300.15 K
    assert math.sqrt(variance) == pytest.approx(79.50e-6, rel=1e-3)
    assert noise.sampled_noise({"p": side, "n": dict(side)}, 105) / variance == pytest.approx(378.15 / 300.15)


def test_capacitance_from_ac_response():
    frequency = 1e6
    capacitance = 3.06e-12
    voltage = 1 / (10e-3 + 2j * math.pi * frequency * capacitance)
    assert noise.capacitance(frequency, voltage) == pytest.approx(capacitance, rel=1e-9)
    assert noise.capacitance(frequency, -voltage, -1.0) == pytest.approx(capacitance, rel=1e-9)
    assert noise.capacitance(2 * frequency, voltage) == pytest.approx(capacitance / 2, rel=1e-9)
    assert noise.capacitance(frequency, voltage.conjugate()) == pytest.approx(-capacitance, rel=1e-9)


def test_capacitance_needs_a_response():
    with pytest.raises(BenchError):
        noise.capacitance(1e6, 0j)
    with pytest.raises(BenchError):
        noise.capacitance(1e6, complex(float("nan"), 1.0))
    with pytest.raises(BenchError):
        noise.capacitance(0.0, 1 + 1j)


class FakeSimulator:
    """Prints the summing-node voltages of a node with Ctotal per side and a common-mode residue."""

    def __init__(self, total, residue=1e-4, conductance=10e-3):
        self.settings = None
        half = 1 / (conductance + 2j * math.pi * noise.PROBE_FREQUENCY * total)
        self.xp, self.xn = half * (1 + residue), -half * (1 - residue)

    def run(self, name, text):
        return (f"xp_real = {self.xp.real:.12e}\nxp_imag = {self.xp.imag:.12e}\n"
                f"xn_real = {self.xn.real:.12e}\nxn_imag = {self.xn.imag:.12e}\n")


def test_measured_parasitic_capacitance(monkeypatch):
    monkeypatch.setattr(noise, "summing_deck", lambda settings, variants: "")
    cells = phase.read_subckts(CELLS)
    unit = 1.5e-15 * 100 + 40e-18 * 40
    total = 4 * unit + 0.3e-12
    sides = noise.measured_sides(FakeSimulator(total), cells, "variants.spice", 1.0)
    for side in ("p", "n"):
        print(f"side {side}: Cp {sides[side]['cp'] * 1e15:.2f} fF")
        assert sides[side]["cs"] == pytest.approx(3 * unit)
        assert sides[side]["cp"] == pytest.approx(0.3e-12, rel=1e-6)


def test_measured_capacitance_below_the_instances_fails(monkeypatch):
    monkeypatch.setattr(noise, "summing_deck", lambda settings, variants: "")
    unit = 1.5e-15 * 100 + 40e-18 * 40
    with pytest.raises(BenchError, match="below"):
        noise.measured_sides(FakeSimulator(4 * unit + 10e-15), phase.read_subckts(CELLS), "variants.spice", 1.0)


CELLS = """
.subckt cap_array sp0 sp1 sp2 sp3a sp3b xp fp sn0 sn1 sn2 sn3a sn3b xn fn vss
XCp0 xp sp0 cap_cmim w=10e-6 l=10e-6 m=2
XCp3a sp3a xp cap_cmim w=10e-6 l=10e-6 m=1
XCfp xp fp cap_cmim w=10e-6 l=10e-6 m=1
XCn0 xn sn0 cap_cmim w=10e-6 l=10e-6 m=3
XCfn xn fn cap_cmim w=10e-6 l=10e-6 m=1
XCw_xp xp vss cparasitic C=20f
XCw_xn xn vss cparasitic C=20f
XCw_sp0 sp0 vss cparasitic C=5f
.ends
.subckt dac_switches vdd vss xp xn
XCwire30 xp vss cparasitic C=10f
.ends
.subckt amplifier vdd vss inp inn
XCW_inn inn vss cparasitic C=5f
XRR vdd xr vss rppd w=0.5e-6 l=14e-6 m=1 b=0
.ends
"""


@pytest.mark.parametrize("factor", [1.0, 1.1])
def test_summing_capacitance(factor):
    unit = 1.5e-15 * factor * 100 + 40e-18 * 40
    sides = noise.summing_capacitance(phase.read_subckts(CELLS), factor)
    assert sides["p"]["cs"] == pytest.approx(3 * unit)
    assert sides["p"]["cf"] == pytest.approx(unit)
    assert sides["p"]["cp"] == pytest.approx(35e-15 * factor)
    assert sides["n"]["cs"] == pytest.approx(3 * unit)
    assert sides["n"]["cp"] == pytest.approx(20e-15 * factor)


def test_summing_capacitance_needs_feedback_capacitor():
    cells = phase.read_subckts(CELLS.replace("XCfp xp fp", "XCfp xp vss"))
    with pytest.raises(BenchError, match="side p"):
        noise.summing_capacitance(cells, 1.0)


def test_cap_factor_from_header():
    line = ".lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib {}\n"
    assert noise.cap_factor(line.format("cap_wcs")) == 1.1
    assert noise.cap_factor(line.format("cap_bcs")) == 0.9
    assert noise.cap_factor(line.format("cap_typ")) == 1.0
    with pytest.raises(BenchError):
        noise.cap_factor(".temp 27\n")
    with pytest.raises(BenchError):
        noise.cap_factor(line.format("cap_wcs") + line.format("cap_bcs"))


def test_rppd_geometries():
    assert noise.rppd_geometries(phase.read_subckts(CELLS)) == [("0.5e-6", "14e-6", "0")]


def raw_text(names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


NAMES = ["frequency", "inoise_spectrum", "onoise_n.xamp.xmp1.nsg13_lv_pmos", "onoise_n.xamp.xmp1.nsg13_lv_pmos_idid",
         "onoise_r.xamp.rz", "onoise_r.xamp.rz_thermal", "onoise_spectrum"]


def spectra_rows(first, second):
    return [[frequency, 0.0, a, a, b, b, math.hypot(a, b)] for frequency, a, b in zip((1e3, 1e4, 1e5), first, second)]


def test_raw_spectra_and_shares(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NAMES, spectra_rows((3e-8, 3e-8, 3e-8), (1e-8, 1e-8, 1e-8))))
    names, data = noise.read_raw(str(path))
    frequency, total, spectra = noise.device_spectra(names, data)
    assert sorted(spectra) == ["xamp.rz", "xamp.xmp1"]
    power, shares = noise.ranked_shares(frequency, total, spectra)
    assert power == pytest.approx(1e-15 * 99e3)
    assert [device for device, _ in shares] == ["xamp.xmp1", "xamp.rz"]
    assert shares[0][1] == pytest.approx(0.9)

    # the other order
    path.write_text(raw_text(NAMES, spectra_rows((1e-8, 1e-8, 1e-8), (3e-8, 3e-8, 3e-8))))
    _, shares = noise.ranked_shares(*noise.device_spectra(*noise.read_raw(str(path))))
    assert [device for device, _ in shares] == ["xamp.rz", "xamp.xmp1"]


def test_contributions_must_add_up(tmp_path):
    rows = spectra_rows((3e-8, 3e-8, 3e-8), (1e-8, 1e-8, 1e-8))
    for row in rows:
        row[-1] *= 1.5
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(NAMES, rows))
    with pytest.raises(BenchError, match="add up"):
        noise.device_spectra(*noise.read_raw(str(path)))


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        noise.read_raw(str(tmp_path / "absent.raw"))

    text = raw_text(NAMES, spectra_rows((3e-8, 3e-8, 3e-8), (1e-8, 1e-8, 1e-8)))
    path = tmp_path / "noise.raw"
    path.write_text(text.replace("3.000000000000000e-08", "3.0000x", 1))
    with pytest.raises(BenchError):
        noise.read_raw(str(path))

    path.write_text(text.rsplit("\t", 3)[0] + "\n")
    with pytest.raises(BenchError, match="expected"):
        noise.read_raw(str(path))

    path.write_text(raw_text(NAMES[:-1], [row[:-1] for row in spectra_rows((1, 1, 1), (1, 1, 1))]))
    with pytest.raises(BenchError, match="onoise_spectrum"):
        noise.device_spectra(*noise.read_raw(str(path)))


def test_device_names():
    assert noise.device_name("onoise_n.xamp.xmp1.nsg13_lv_pmos") == "xamp.xmp1"
    assert noise.device_name("onoise_n.xamp.xrza.nr1") == "xamp.xrza"
    assert noise.device_name("onoise_r2") == "r2"
    assert noise.device_name("onoise_r.xamp.rz") == "xamp.rz"


def test_solver_check():
    noise.check_sparse("Using SPARSE 1.3 as Direct Linear Solver\n", "deck")
    with pytest.raises(BenchError, match="KLU"):
        noise.check_sparse("Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n", "deck")
    with pytest.raises(BenchError, match="none reported"):
        noise.check_sparse("No. of Data Rows : 1\n", "deck")


def test_spice_numbers():
    assert phase.spice_number("12.86e-6") == pytest.approx(12.86e-6)
    assert phase.spice_number("20f") == pytest.approx(20e-15)
    assert phase.spice_number("1meg") == pytest.approx(1e6)
    assert phase.spice_number("2.8u") == pytest.approx(2.8e-6)
    with pytest.raises(BenchError):
        phase.spice_number("{cunit}")

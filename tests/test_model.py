"""Stage model and model bench against cases with known answers."""

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import amplify_phase as phase  # noqa: E402
import make_levels  # noqa: E402
import model as bench  # noqa: E402
import stage_model as model  # noqa: E402
import stage_post  # noqa: E402
from amplify_phase import BenchError  # noqa: E402

RATE = 20e6
LSB = 0.8 / 1024


def levels():
    return np.array(make_levels.measured_levels())


def deviations(parameters, vin):
    decisions, count = model.decide(parameters, vin)
    residue = model.amplify(parameters, model.transferred(parameters, vin, decisions))
    return stage_post.line_deviations(vin, count, residue)


def ramp(points=200000):
    """A ramp over the full scale that never lands exactly on a code edge."""
    return np.linspace(-0.4, 0.4, points, endpoint=False) + 1.234e-7


def ramp_codes(parameters):
    output, _, _ = model.convert(parameters, ramp())
    return output, np.round((output + 0.4) / LSB - 0.5).astype(int)


# Model

def test_ideal_stage_gives_ten_bit_quantisation():
    sndr, frequency = model.tone_sndr(model.StageParameters(), RATE, noise=False)
    print(f"ideal stage at {frequency / 1e6:.3f} MHz: {sndr:.2f} dB")
    assert frequency == pytest.approx(RATE * 2039 / 4096)
    assert sndr == pytest.approx(6.02 * 10 + 1.76, abs=0.5)


def test_ideal_stage_reconstructs_the_input():
    output, codes = ramp_codes(model.StageParameters())
    error = np.max(np.abs(output - ramp()))
    print(f"ramp: {len(np.unique(codes))} codes, worst error {error / LSB:.3f} LSB")
    assert len(np.unique(codes)) == 1024
    assert error <= LSB / 2 + 1e-12


def test_noise_costs_what_it_adds():
    quiet = model.StageParameters()
    noisy = model.StageParameters(sampling_noise=225e-6)
    sndr_quiet, _ = model.tone_sndr(quiet, RATE, noise=False)
    sndr_noisy, _ = model.tone_sndr(noisy, RATE, seed=3)
    # 225 uV is the quantisation noise of one LSB, so the noise power doubles
    print(f"quiet {sndr_quiet:.2f} dB, with one LSB of noise {sndr_noisy:.2f} dB")
    assert sndr_quiet - sndr_noisy == pytest.approx(3.0, abs=0.4)
    assert model.tone_sndr(noisy, RATE, seed=3)[0] == sndr_noisy


@pytest.mark.parametrize("cubic", [-0.05, 0.05])
def test_known_cubic_gives_its_deviation(cubic):
    parameters = model.StageParameters(cubic=cubic)
    found = deviations(parameters, levels())

    # four points of each segment at residues +-a and +-b, symmetric about the segment's centre
    a, b = 0.19, 0.2 / 3
    k = (a ** 4 + b ** 4) / (a ** 2 + b ** 2)
    slope = 2 * (1 + cubic * k)
    ends = cubic * (a ** 3 - k * a) / slope
    thirds = cubic * (b ** 3 - k * b) / slope
    print(f"cubic {cubic}: ends {ends * 1e6:.2f} uV, thirds {thirds * 1e6:.2f} uV")

    residue = 2 * levels() - (model.decide(parameters, levels())[1] - 1.5) * 0.4
    expected = np.where(np.abs(residue) > 0.15, ends, thirds) * np.sign(residue)
    assert found == pytest.approx(expected, rel=0.01, abs=0.2e-6)
    assert np.max(np.abs(found)) == pytest.approx(abs(thirds), rel=0.01)


def test_linear_errors_leave_no_deviation():
    parameters = model.StageParameters(gain=0.995, offset=2e-3, capacitors=(2.01, 1.99, 2.0, 1.0, 1.005, 4.0),
                                       time_constant=2e-9)
    assert np.max(np.abs(deviations(parameters, levels()))) < 1e-9


def test_offsets_inside_redundancy_cost_nothing():
    reference, reference_codes = ramp_codes(model.StageParameters())
    for offsets in ((0.045, -0.045, 0.045), (-0.045, 0.045, -0.045)):
        output, codes = ramp_codes(model.StageParameters(threshold_offsets=offsets))
        print(f"offsets {offsets}: {len(np.unique(codes))} codes")
        assert np.array_equal(codes, reference_codes)
        assert len(np.unique(codes)) == 1024


def test_offset_outside_redundancy_misses_codes():
    for offsets in ((0.0, 0.15, 0.0), (-0.15, 0.0, 0.0)):
        _, codes = ramp_codes(model.StageParameters(threshold_offsets=offsets))
        missing = 1024 - len(np.unique(codes))
        print(f"offsets {offsets}: {missing} missing codes")
        assert missing > 20


def test_slewing_then_settling():
    parameters = model.StageParameters(slew_rate=100e6, time_constant=2e-9, dead_time=1e-9, amplify_time=21e-9)
    # 0.3 V slews to 0.2 V in 1 ns, then settles for 19 ns from 0.2 V of error
    expected = 0.3 - 0.2 * math.exp(-19e-9 / 2e-9)
    assert model.settle(parameters, np.array([0.3]))[0] == pytest.approx(expected, rel=1e-9)
    assert model.settle(parameters, np.array([-0.3]))[0] == pytest.approx(-expected, rel=1e-9)
    # below the knee the step settles linearly from the start
    assert model.settle(parameters, np.array([0.1]))[0] == pytest.approx(0.1 * (1 - math.exp(-10)), rel=1e-9)


def test_sndr_rejects_a_bad_record():
    with pytest.raises(ValueError):
        model.sndr_db(np.zeros(8), 3)
    with pytest.raises(ValueError):
        model.sndr_db(np.sin(2 * np.pi * 5 * np.arange(64) / 64), 40)


# Bench measurements

def test_transfer_fit_recovers_a_polynomial():
    residues = np.array([0.0, -0.2, -0.1, 0.1, 0.2])
    outputs = 1e-3 + 0.998 * residues + 0.004 * residues ** 2 - 0.03 * residues ** 3
    gain, cubic, offset, even = bench.transfer_fit(residues, outputs)
    assert (gain, cubic, offset, even) == pytest.approx((0.998, -0.03, 1e-3, 0.004), rel=1e-6)


def test_transfer_fit_fails_on_missing_or_garbled_points():
    residues = [0.0, -0.2, -0.1, 0.1, 0.2]
    with pytest.raises(BenchError):
        bench.transfer_fit(residues[:4], [0.0, -0.2, -0.1, 0.1])
    with pytest.raises(BenchError):
        bench.transfer_fit(residues, [0.0, -0.2, np.nan, 0.1, 0.2])
    with pytest.raises(BenchError):
        bench.transfer_fit(residues, [0.0, 0.2, 0.1, -0.1, -0.2])


def exponential_step(final, time_constant, dead_time, slew_rate=None, stop=60e-9):
    time = np.linspace(0, stop, 6001)
    parameters = model.StageParameters(slew_rate=slew_rate or math.inf, time_constant=time_constant,
                                       dead_time=dead_time)
    output = []
    for instant in time:
        parameters.amplify_time = instant
        output.append(model.settle(parameters, np.array([final]))[0])
    return time, np.array(output)


@pytest.mark.parametrize("final", [0.2, -0.2])
def test_step_figures_of_a_linear_step(final):
    time, output = exponential_step(final, 2e-9, 1.5e-9)
    slew, time_constant, dead_time = bench.step_figures(time, output, final)
    print(f"step {final} V: slew {slew / 1e6:.1f} V/us, {time_constant * 1e9:.3f} ns, dead {dead_time * 1e9:.3f} ns")
    assert time_constant == pytest.approx(2e-9, rel=0.01)
    assert slew == pytest.approx(0.95 * 0.2 / 2e-9, rel=0.02)
    assert dead_time == pytest.approx(1.5e-9, abs=0.05e-9)


def test_step_figures_of_a_slewing_step():
    time, output = exponential_step(0.3, 2e-9, 1e-9, slew_rate=50e6)
    slew, time_constant, dead_time = bench.step_figures(time, output, 0.3)
    assert slew == pytest.approx(50e6, rel=0.01)
    assert time_constant == pytest.approx(2e-9, rel=0.01)
    assert dead_time == pytest.approx(1e-9, abs=0.05e-9)


def test_step_figures_fail_when_unsettled():
    time, output = exponential_step(0.2, 20e-9, 0.0, stop=30e-9)
    with pytest.raises(BenchError):
        bench.step_figures(time, output, 0.2)
    with pytest.raises(BenchError):
        bench.step_figures(time[:5], output[:5], 0.2)


def test_tracking_fit_recovers_gain_and_delay():
    frequency = 31 / 64 * RATE
    instants = np.arange(1, 17) * 8 / (8 * RATE) + 2 / (8 * RATE)
    angle = 2 * np.pi * frequency * instants
    source = 0.399 * np.sin(angle)
    slope = 0.399 * 2 * np.pi * frequency * np.cos(angle)
    plate = 0.998 * 0.399 * np.sin(2 * np.pi * frequency * (instants - 40e-12))
    gain, delay, residual = bench.tracking_fit(source, slope, plate)
    print(f"gain {gain:.5f}, delay {delay * 1e12:.2f} ps, residual {residual * 1e6:.2f} uV")
    assert gain == pytest.approx(0.998, rel=1e-3)
    assert delay == pytest.approx(40e-12, rel=0.01)
    # a plate ahead of the source gives a negative delay
    early = 0.998 * 0.399 * np.sin(2 * np.pi * frequency * (instants + 40e-12))
    assert bench.tracking_fit(source, slope, early)[1] == pytest.approx(-40e-12, rel=0.01)
    with pytest.raises(BenchError):
        bench.tracking_fit(source, slope, np.full_like(source, np.nan))


def test_agreement_picks_the_worst_level_in_either_order():
    vin = levels()
    parameters = model.StageParameters()
    decisions, count = model.decide(parameters, vin)
    ideal = model.transferred(parameters, vin, decisions)
    bent = ideal + 0.05 * ideal ** 3
    worse = ideal - 0.05 * ideal ** 3
    forward, _, _ = bench.agreement(vin, count, bent, count, worse)
    backward, _, _ = bench.agreement(vin, count, worse, count, bent)
    single = np.max(np.abs(deviations(model.StageParameters(cubic=0.05), vin)))
    assert forward == pytest.approx(backward, rel=1e-9)
    assert forward == pytest.approx(2 * single, rel=0.01)
    with pytest.raises(BenchError):
        bench.agreement(vin, count, bent, np.roll(count, 1), worse)


CAP_ARRAY = """.subckt cap_array sp0 sp1 sp2 sp3a sp3b xp fp sn0 sn1 sn2 sn3a sn3b xn fn vss
xa xp sp0 cap_cmim w=10e-6 l=10e-6 m=2
xb xp sp1 cap_cmim w=10e-6 l=10e-6 m=2
xc xp sp2 cap_cmim w=10e-6 l=10e-6 m=2
xd xp sp3a cap_cmim w=10e-6 l=10e-6 m=1
xe xp sp3b cap_cmim w=10e-6 l=10e-6 m=1
xf xp fp cap_cmim w=10e-6 l=10e-6 m=4
xg xn sn0 cap_cmim w=10e-6 l=10e-6 m=2
xh xn sn1 cap_cmim w=10e-6 l=10e-6 m=2
xi xn sn2 cap_cmim w=10e-6 l=10e-6 m=2
xj xn sn3a cap_cmim w=10e-6 l=10e-6 m=1
xk xn sn3b cap_cmim w=10e-6 l=10e-6 m=1
xl fn xn cap_cmim w=10e-6 l=10e-6 m=3
xw xp vss cparasitic C=10f
.ends cap_array
"""


def test_segment_capacitors_from_the_netlist():
    cells = phase.read_subckts(CAP_ARRAY)
    unit = 1.5e-15 * 100 + 40e-18 * 40
    found = bench.segment_capacitors(cells, 1.0)
    assert found == pytest.approx((2 * unit, 2 * unit, 2 * unit, unit, unit, 3.5 * unit), rel=1e-9)
    with pytest.raises(BenchError):
        bench.segment_capacitors(phase.read_subckts(CAP_ARRAY.replace("xk xn sn3b", "xk xn snx")), 1.0)


# Bench failures

AMPLIFIER = """.subckt amplifier vdd vss ibias fast phi1e phi2 inp inn outp outn vcm vcmi
xm1 outp cmc vss vss sg13_lv_nmos w=1u l=0.13u
xm2 outn ncm vss vss sg13_lv_nmos w=1u l=0.13u
.ends amplifier
.subckt dac_switches vdd vss xp
xm3 xp vdd vss vss sg13_lv_nmos w=1u l=0.13u
.ends dac_switches
"""


@pytest.fixture
def environment(tmp_path, monkeypatch):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(AMPLIFIER + CAP_ARRAY + ".subckt sg13g2_buf_8 X A VDD VSS\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".lib cornerCAP.lib cap_typ\n")
    values = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header),
              "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.2", "SIGNOFF_MSPS": "20", "SIGNOFF_TEMP": "27"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return tmp_path / "run"


def fake_runs(monkeypatch, transfer_text):
    """ngspice stand-in: the start point prints, the transfer table is transfer_text or absent."""
    def run(self, name, text):
        if name == "start":
            return "v(outp) = 0.6\nv(outn) = 0.6\nv(xp) = 0.35\nv(xn) = 0.35\nv(cmc) = 0.5\n"
        if name == "transfer" and transfer_text is not None:
            with open(os.path.join(self.settings.folder, "transfer.dat"), "w") as handle:
                handle.write(transfer_text)
        return ""
    monkeypatch.setattr(phase.Simulator, "run", run)


@pytest.mark.parametrize("transfer_text", [
    None,
    "time v(outp) v(outn) v(xp) v(xn) v(cmc)\n0 0.6 0.6 0.35 0.35 0.5\n1e-9 0.6 garbled 0.35 0.35 0.5\n",
    "time v(outp) v(outn) v(xp) v(xn)\n0 0.6 0.6 0.35 0.35\n1e-9 0.6 0.6 0.35 0.35\n2e-9 0.6 0.6 0.35 0.35\n",
])
def test_bench_fails_on_missing_or_garbled_output(environment, monkeypatch, capsys, transfer_text):
    fake_runs(monkeypatch, transfer_text)
    assert bench.main() != 0
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert "agreement_uv" not in captured.out
    assert "model:" in captured.err


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main() != 0
    assert "agreement_uv" not in capsys.readouterr().out


def pwl_levels(line):
    """(time, value) pairs of a PWL source line with {vdd} written as 1."""
    numbers = line[line.index("pwl(") + 4:-1].replace("{vdd}", "1").split()
    return [(float(numbers[k]), float(numbers[k + 1])) for k in range(0, len(numbers), 2)]


def test_decision_lines_follow_the_known_levels():
    period = 6.25e-9
    lines = {line.split()[0][1:-4]: line for line in bench.decision_lines([-0.3, 0.1, 0.3], period)}
    assert sorted(lines) == ["dacn0", "dacn1", "dacn2", "dacp0", "dacp1", "dacp2"]

    # value of each line in the middle of each conversion's phi2
    def middle(name, index):
        instant = (9.75 + 8 * index) * period
        times, values = zip(*pwl_levels(lines[name]))
        return np.interp(instant, times, values)

    expected = {0: (0, 0, 0), 1: (1, 1, 0), 2: (1, 1, 1)}
    for index, bits in expected.items():
        for bit in range(3):
            assert middle(f"dacp{bit}", index) == bits[bit]
            assert middle(f"dacn{bit}", index) == 1 - bits[bit]

    # every line is low outside phi2
    for name in lines:
        for index in range(3):
            assert np.interp((13 + 8 * index) * period, *zip(*pwl_levels(lines[name]))) == 0


def test_phase_sources_hold_the_sampling_phase_through_reset():
    period = 6.25e-9
    phi1 = bench.phase_source("phi1", period, True, 7, 5.5)
    phi2 = bench.phase_source("phi2", period, False, 7.5, 4.5)
    assert "pulse({vdd} 0 4.375e-08" in phi1
    assert "pulse(0 {vdd} 4.6875e-08" in phi2
    assert phi1.endswith(f" {8 * period:.6g})")


def test_slowest_step_in_either_order():
    fast = (90e6, 1.5e-9, -0.3e-9)
    slow = (60e6, 2.5e-9, 0.2e-9)
    assert bench.slowest_step([fast, slow]) == slow
    assert bench.slowest_step([slow, fast]) == slow
    mixed = (60e6, 1.5e-9, 0.2e-9)
    assert bench.slowest_step([mixed, (90e6, 2.5e-9, -0.3e-9)]) == (60e6, 2.5e-9, 0.2e-9)
    with pytest.raises(BenchError):
        bench.slowest_step([])


def test_spectrum_puts_a_full_scale_tone_at_0_dbfs():
    count, cycles, rate = 1024, 101, 20e6
    time = np.arange(count) / rate
    frequency = cycles * rate / count
    for amplitude, expected in ((0.4, 0.0), (0.2, -6.0206)):
        bins, power = model.spectrum_dbfs(amplitude * np.sin(2 * np.pi * frequency * time), rate, 0.4)
        assert bins[np.argmax(power)] == pytest.approx(frequency)
        assert np.max(power) == pytest.approx(expected, abs=1e-3)

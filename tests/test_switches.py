"""Switch bench figures against cases with known answers."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import amplify_phase as phase  # noqa: E402
import switches  # noqa: E402
from amplify_phase import BenchError  # noqa: E402

SWITCH = switches.Switch("cf_reset_p", "dac_switches", "phi1e", "fp", "vcm", (0.6,), ("fp",), periods=2)


def row(name, ratio):
    return {"name": name, "ratio": ratio}


# On-resistance

def test_known_resistance():
    resistance = switches.on_resistance((0.595, 0.605), (0.6, 0.6), (-50e-6, 50e-6))
    print(f"10 mV over 100 uA: {resistance:.3f} ohm")
    assert resistance == pytest.approx(100, rel=1e-9)


def test_moving_probe_side():
    # the probe side falls while the far side stays, so the switch still sees +10 mV
    resistance = switches.on_resistance((0.4, 0.4), (0.405, 0.395), (-20e-6, 20e-6))
    assert resistance == pytest.approx(250, rel=1e-9)


def test_current_against_voltage_fails():
    with pytest.raises(BenchError):
        switches.on_resistance((0.595, 0.605), (0.6, 0.6), (50e-6, -50e-6))


def test_zero_or_broken_points_fail():
    with pytest.raises(BenchError):
        switches.on_resistance((0.6, 0.6), (0.6, 0.6), (-50e-6, 50e-6))
    with pytest.raises(BenchError):
        switches.on_resistance((0.595, 0.605), (0.6, 0.6), (1e-6, 1e-6))
    with pytest.raises(BenchError):
        switches.on_resistance((0.595, float("nan")), (0.6, 0.6), (-50e-6, 50e-6))
    with pytest.raises(BenchError):
        switches.on_resistance((0.595,), (0.6,), (-50e-6,))


# Worst switch

def test_worst_in_both_orders():
    rows = [row("top_plate_p", 0.034), row("output_short", 0.157), row("cf_reset_p", 0.048)]
    assert switches.worst(rows)["name"] == "output_short"
    assert switches.worst(rows[::-1])["name"] == "output_short"


def test_worst_of_none_or_nan_fails():
    with pytest.raises(BenchError):
        switches.worst([])
    with pytest.raises(BenchError):
        switches.worst([row("a", 0.01), row("b", float("nan"))])


# ngspice tables

def write_sweep(path, rows):
    header = "v-sweep v(vcm) v(probe_fp_vcm) i(vprobe_0)"
    path.write_text("\n".join([header] + [" ".join(f"{value:.9e}" for value in line) for line in rows]) + "\n")


def test_resistance_from_sweep(tmp_path):
    path = tmp_path / "sweep.dat"
    write_sweep(path, [(-5e-3, 0.595, 0.6, -10e-6), (5e-3, 0.605, 0.6, 10e-6)])
    columns = ["v(vcm)", "v(probe_fp_vcm)", "i(vprobe_0)"]
    table = switches.read_sweep(str(path), columns)
    resistance = switches.resistance_from_table(table, SWITCH, 0, 0, 1)
    print(f"sweep of 10 mV over 20 uA: {resistance:.1f} ohm")
    assert resistance == pytest.approx(500, rel=1e-6)


def test_missing_or_garbled_sweep_fails(tmp_path):
    columns = ["v(vcm)", "v(probe_fp_vcm)", "i(vprobe_0)"]
    with pytest.raises(BenchError):
        switches.read_sweep(str(tmp_path / "absent.dat"), columns)

    garbled = tmp_path / "garbled.dat"
    garbled.write_text("v-sweep v(vcm) v(probe_fp_vcm) i(vprobe_0)\n-5e-3 0.595 0.6 -1e-5\n5e-3 0.605 nonsense 1e-5\n")
    with pytest.raises(BenchError):
        switches.read_sweep(str(garbled), columns)

    short = tmp_path / "short.dat"
    write_sweep(short, [(-5e-3, 0.595, 0.6, -10e-6)])
    with pytest.raises(BenchError):
        switches.read_sweep(str(short), columns)

    lacking = tmp_path / "lacking.dat"
    write_sweep(lacking, [(-5e-3, 0.595, 0.6, -10e-6), (5e-3, 0.605, 0.6, 10e-6)])
    with pytest.raises(BenchError):
        switches.read_sweep(str(lacking), ["v(vcm)", "i(vprobe_1)"])


def test_wrong_step_fails(tmp_path):
    path = tmp_path / "half.dat"
    write_sweep(path, [(-5e-3, 0.5975, 0.6, -5e-6), (5e-3, 0.6025, 0.6, 5e-6)])
    table = switches.read_sweep(str(path), ["v(vcm)", "v(probe_fp_vcm)", "i(vprobe_0)"])
    with pytest.raises(BenchError):
        switches.resistance_from_table(table, SWITCH, 0, 0, 1)


# Netlist rewriting

CELLS = """
.subckt gate_cell vdd vss phi a b c
XN1 a phi b vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XP1 b phib a vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XN2 a phi c vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XI1 phib phi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 a c cap_cmim w=10e-6 l=10e-6 m=2
.ends
"""


def test_probe_moves_only_the_switch():
    cell = phase.read_subckts(CELLS)["gate_cell"]
    text, ports = switches.probe_variant(cell, "gate_cell_probed", [("a", "b")])
    assert ports == ["vdd", "vss", "phi", "a", "b", "c", "probe_a_b"]
    lines = text.splitlines()
    assert "XN1 probe_a_b phi b vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1" in lines
    assert "XP1 b phib probe_a_b vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1" in lines
    assert "XN2 a phi c vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1" in lines
    assert "XC1 a c cap_cmim w=10e-6 l=10e-6 m=2" in lines


def test_absent_switch_or_net_fails():
    cell = phase.read_subckts(CELLS)["gate_cell"]
    with pytest.raises(BenchError):
        switches.probe_variant(cell, "probed", [("b", "c")])
    with pytest.raises(BenchError):
        switches.probe_variant(cell, "probed", [], exposed=("tail",))


# Node capacitance

def test_known_capacitance():
    # 1 V at 1 MHz on 3 pF draws 18.85 uA, which the source reports as a negative imaginary current
    current = -2 * math.pi * 1e6 * 3e-12
    capacitance = switches.node_capacitance(current)
    print(f"{current * 1e6:.3f} uA at 1 MHz: {capacitance * 1e12:.4f} pF")
    assert capacitance == pytest.approx(3e-12, rel=1e-9)
    assert switches.node_capacitance(current, 2e6) == pytest.approx(1.5e-12, rel=1e-9)


def test_inductive_or_broken_current_fails():
    with pytest.raises(BenchError):
        switches.node_capacitance(2 * math.pi * 1e6 * 3e-12)
    with pytest.raises(BenchError):
        switches.node_capacitance(0.0)
    with pytest.raises(BenchError):
        switches.node_capacitance(float("nan"))


def test_capacitance_takes_the_larger_node():
    switch = switches.Switch("input_b0", "bootstrap_switch", "phi1", "vin", "b0", (0.4,), ("sp0", "sn0"),
                             periods=2.5, extra_capacitance=1e-15)
    assert switch.stage_state == "phi2_up"
    for values in ((0.50e-12, 0.52e-12), (0.52e-12, 0.50e-12)):
        measured = {("phi2_up", "sp0"): values[0], ("phi2_up", "sn0"): values[1]}
        assert switches.switch_capacitance(switch, measured) == pytest.approx(0.521e-12, rel=1e-9)


def test_short_takes_both_nodes_in_series():
    print("3 pF and 6 pF shorted together discharge through 2 pF")
    switch = switches.Switch("output_short", "amplifier", "phi1e", "outp", "outn", (0.6,), ("outp", "outn"),
                             periods=3.5, series=True)
    for values in ((3e-12, 6e-12), (6e-12, 3e-12)):
        measured = {("phi1e", "outp"): values[0], ("phi1e", "outn"): values[1]}
        assert switches.switch_capacitance(switch, measured) == pytest.approx(2e-12, rel=1e-9)


def test_short_with_one_node_fails():
    switch = switches.Switch("first_stage_short", "amplifier", "phi1e", "o1a", "o1b", ("o1",), ("o1a",),
                             periods=3.5, series=True)
    with pytest.raises(BenchError):
        switches.switch_capacitance(switch, {("phi1e", "o1a"): 3e-12})


def test_unmeasured_node_fails():
    with pytest.raises(BenchError):
        switches.switch_capacitance(SWITCH, {("phi2_up", "fp"): 1e-12})


# Bench set-up

def test_conflicting_holds_fail():
    first = switches.Switch("one", "dac_switches", "phi2_up", "fp", "outp", (0.4,), ("fp",), periods=4)
    second = switches.Switch("two", "dac_switches", "phi2_up", "outp", "vcm", (0.6,), ("outp",), periods=2)
    with pytest.raises(BenchError):
        switches.point_holds([first, second], {}, {}, 0)
    holds = switches.point_holds([first], {"vcm": "vcm_level"}, {"vcm_level": 0.61}, 0)
    assert holds == {"vcm": 0.61, "fp": 0.4, "outp": 0.4}


def test_every_switch_has_a_time():
    names = [switch.name for switch in switches.stage_switches()]
    assert len(names) == len(set(names))
    for switch in switches.stage_switches():
        assert switch.time(6.25e-9) > 0, switch.name
    cmfb = {switch.name: switch for switch in switches.stage_switches()}
    assert cmfb["cmfb_ap_outp"].time(6.25e-9) == pytest.approx(25e-9)
    assert cmfb["cmfb_cmc_cmq"].time(6.25e-9) == pytest.approx(12.5e-9)
    assert cmfb["input_b0"].time(6.25e-9) == pytest.approx(15.625e-9)

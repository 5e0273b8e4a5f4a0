"""Switch bench figures against cases with known answers."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import amplify_phase as phase  # noqa: E402
import switches  # noqa: E402
from amplify_phase import BenchError  # noqa: E402

SWITCH = switches.Switch("cf_reset_p", "dac_switches", "phi1e", "fp", "vcm", (0.6,), ((("cap_array", "fp"),),),
                         periods=2)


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


# Netlist rewriting and capacitance

CELLS = """
.subckt gate_cell vdd vss phi a b c
XN1 a phi b vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XP1 b phib a vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
XN2 a phi c vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XI1 phib phi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XR1 a za vss rppd w=2e-6 l=6e-6 m=1 b=0
XC1 za c cap_cmim w=10e-6 l=10e-6 m=2
XC2 a vss cparasitic C=20f
XC3 b vss cparasitic C=7f
XG1 vss a vss vss sg13_lv_pmos w=10u l=0.3u ng=2 m=1
C9 za vss 3f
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


def test_absent_switch_or_net_fails():
    cell = phase.read_subckts(CELLS)["gate_cell"]
    with pytest.raises(BenchError):
        switches.probe_variant(cell, "probed", [("b", "c")])
    with pytest.raises(BenchError):
        switches.probe_variant(cell, "probed", [], exposed=("tail",))


def test_net_capacitance():
    cell = phase.read_subckts(CELLS)["gate_cell"]
    cmim = 2 * (1.5e-15 * 1.1 * 100 + 40e-18 * 40)
    gate = 2 / 3 * switches.OXIDE_CAPACITANCE["pmos"] * 10e-6 * 0.3e-6
    expected = cmim + 20e-15 * 1.1 + 3e-15 + gate
    value = switches.net_capacitance(cell, "a", 1.1)
    print(f"net a: {value * 1e15:.2f} fF, gate {gate * 1e15:.2f} fF")
    assert value == pytest.approx(expected, rel=1e-9)
    assert switches.net_capacitance(cell, "b", 1.0) == pytest.approx(7e-15, rel=1e-9)


def test_capacitance_takes_the_larger_side():
    cells = phase.read_subckts(CELLS)
    switch = switches.Switch("x", "gate_cell", "on", "a", "b", (0.6,), ((("gate_cell", "b"),), (("gate_cell", "a"),)),
                             periods=2, extra_capacitance=1e-15)
    larger = switches.net_capacitance(cells["gate_cell"], "a", 1.0) + 1e-15
    assert switches.switch_capacitance(cells, switch, 1.0) == pytest.approx(larger, rel=1e-9)
    switch.capacitance = ((("gate_cell", "a"),), (("gate_cell", "b"),))
    assert switches.switch_capacitance(cells, switch, 1.0) == pytest.approx(larger, rel=1e-9)


# Bench set-up

def test_conflicting_holds_fail():
    first = switches.Switch("one", "dac_switches", "phi2_up", "fp", "outp", (0.4,), (), periods=4)
    second = switches.Switch("two", "dac_switches", "phi2_up", "outp", "vcm", (0.6,), (), periods=2)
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
    assert cmfb["cmfb_cmc_cmp"].time(6.25e-9) == pytest.approx(12.5e-9)
    assert cmfb["input_b0"].time(6.25e-9) == pytest.approx(15.625e-9)

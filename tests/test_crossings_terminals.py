"""Terminal-voltage scan of the flattened stage."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "crossings"))
import terminals  # noqa: E402
from terminals import ScanError, flatten, logical_lines, read_raw, split_netlist, worst_pairs  # noqa: E402

CELLS = """* cells
.subckt switch vdd vss gate in out
XMn out gate in vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMp out gate_n in vdd sg13_lv_pmos w=2u
+ l=0.13u ng=1 m=1
xinv gate_n gate vdd vss inverter
xc out vss cap_cmim w=10u l=10u
.ends switch
.subckt inverter out in vdd vss
Mn out in vss vss sg13_lv_nmos w=1u l=0.13u
Mp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends inverter
"""

DECK = """* scan bench
.lib /kit/models/cornerMOSlv.lib mos_ff
.include cells.spice
.param vdd=1.32
vsupply vdd 0 {vdd}
vgate g 0 pulse(0 2.0 1n 0.1n 0.1n 2n 4n)
vin a 0 0.4
xdut vdd 0 g a b switch
xbench vdd 0 g b c switch
.control
tran 0.1n 4n
.endc
.end
"""


def write_netlist(folder, deck=DECK, cells=CELLS):
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    return folder / "run.sp"


def write_raw(path, time, voltages, binary=True):
    names = ["time"] + list(voltages)
    header = ["Title: * scan bench", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    header += [f"\t{index}\t{'time' if name == 'time' else f'v({name})'}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(names)]
    data = np.column_stack([time] + list(voltages.values()))
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header + ["Binary:"]) + "\n").encode())
            handle.write(data.astype("<f8").tobytes())
        else:
            lines = header + ["Values:"]
            for point, row in enumerate(data):
                lines.append(f" {point}\t{row[0]:.15e}")
                lines += [f"\t{value:.15e}" for value in row[1:]]
            handle.write(("\n".join(lines) + "\n").encode())


# Netlist

def test_flatten_names_nodes_as_ngspice(tmp_path):
    print("two levels under xdut, ports resolved to the top")
    top, cells = split_netlist(logical_lines(write_netlist(tmp_path)))
    devices = {device.name: device.nets for device in flatten(top, cells, "xdut.")}
    assert set(devices) == {"xdut.xmn", "xdut.xmp", "xdut.xinv.mn", "xdut.xinv.mp"}
    assert devices["xdut.xmn"] == {"d": "b", "g": "g", "s": "a", "b": "0"}
    assert devices["xdut.xmp"] == {"d": "b", "g": "xdut.gate_n", "s": "a", "b": "vdd"}
    assert devices["xdut.xinv.mn"] == {"d": "xdut.gate_n", "g": "g", "s": "0", "b": "0"}


def test_flatten_keeps_the_bench_apart(tmp_path):
    print("the bench's own switch is left out")
    top, cells = split_netlist(logical_lines(write_netlist(tmp_path)))
    assert len(flatten(top, cells)) == 8
    assert all(device.name.startswith("xdut.") for device in flatten(top, cells, "xdut."))


def test_first_definition_kept(tmp_path):
    print("an inverter defined twice, the second with no devices")
    cells = CELLS + ".subckt inverter out in vdd vss\n.ends inverter\n"
    top, parsed = split_netlist(logical_lines(write_netlist(tmp_path, cells=cells)))
    assert len(flatten(top, parsed, "xdut.")) == 4


def test_isolated_well_is_no_transistor(tmp_path):
    print("an isolbox beside the switch adds no device and no error")
    cells = CELLS.replace("xc out vss cap_cmim", "xwell in vdd vss isolbox l=4u w=6.8u\nxc out vss cap_cmim")
    top, parsed = split_netlist(logical_lines(write_netlist(tmp_path, cells=cells)))
    devices = flatten(top, parsed, "xdut.")
    assert {device.name for device in devices} == {"xdut.xmn", "xdut.xmp", "xdut.xinv.mn", "xdut.xinv.mp"}


def test_unterminated_subckt_fails(tmp_path):
    print("a subcircuit with no .ends")
    cells = CELLS.replace(".ends inverter", "")
    with pytest.raises(ScanError, match="no .ends"):
        split_netlist(logical_lines(write_netlist(tmp_path, cells=cells)))


def test_unknown_cell_fails(tmp_path):
    print("an instance of a cell that no file defines")
    cells = CELLS.replace("vdd vss inverter", "vdd vss inverter_x")
    top, parsed = split_netlist(logical_lines(write_netlist(tmp_path, cells=cells)))
    with pytest.raises(ScanError, match="no subcircuit inverter_x"):
        flatten(top, parsed, "xdut.")


def test_port_count_mismatch_fails(tmp_path):
    print("an instance with a net too few")
    deck = DECK.replace("xdut vdd 0 g a b switch", "xdut vdd 0 g a switch")
    top, cells = split_netlist(logical_lines(write_netlist(tmp_path, deck=deck)))
    with pytest.raises(ScanError, match="4 nets for the 5 ports"):
        flatten(top, cells, "xdut.")


def test_missing_include_fails(tmp_path):
    print("a deck whose cells file is gone")
    path = write_netlist(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(ScanError, match="cannot read"):
        logical_lines(path)


# Waveforms

def test_raw_binary_and_ascii_agree(tmp_path):
    print("one waveform written both ways")
    time = np.linspace(0, 4e-9, 9)
    voltages = {"a": np.sin(time * 1e9), "xdut.gate_n": np.cos(time * 1e9)}
    for binary in (True, False):
        path = tmp_path / f"run_{binary}.raw"
        write_raw(path, time, voltages, binary)
        read_time, read = read_raw(path)
        assert np.allclose(read_time, time)
        assert np.allclose(read["xdut.gate_n"], voltages["xdut.gate_n"])


def test_truncated_raw_fails(tmp_path):
    print("binary data cut short")
    path = tmp_path / "run.raw"
    write_raw(path, np.linspace(0, 1e-9, 5), {"a": np.zeros(5)})
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(ScanError, match="ends early"):
        read_raw(path)


def test_raw_without_data_fails(tmp_path):
    print("a header with no data section")
    path = tmp_path / "run.raw"
    path.write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(ScanError, match="no data section"):
        read_raw(path)


# Scan

def stage_waveforms(time, gate_peak, b_peak):
    ramp = np.clip(time / 1e-9, 0, 1)
    return {"vdd": 1.32 * np.ones_like(time), "g": gate_peak * ramp, "a": 0.4 * np.ones_like(time),
            "b": b_peak * ramp, "xdut.gate_n": 1.32 * (1 - ramp), "c": np.zeros_like(time),
            "xbench.gate_n": np.zeros_like(time)}


def test_worst_pairs_known_values(tmp_path):
    print("gate at 2.0 V over a 0.4 V source")
    top, cells = split_netlist(logical_lines(write_netlist(tmp_path)))
    devices = flatten(top, cells, "xdut.")
    time = np.linspace(0, 2e-9, 21)
    worst = worst_pairs(devices, time, stage_waveforms(time, 2.0, 0.5))
    assert worst["vgb"][0] == pytest.approx(2.0)
    assert worst["vgb"][1] == "xdut.xmn"
    assert worst["vgs"][0] == pytest.approx(2.0)
    assert worst["vgs"][1] == "xdut.xinv.mn"
    assert worst["vds"][0] == pytest.approx(1.32)
    assert worst["vsb"][0] == pytest.approx(1.32 - 0.4)
    assert worst["vsb"][1] == "xdut.xmp"


def test_worst_device_in_both_orders(tmp_path):
    print("the larger drain to bulk wins whichever device comes first")
    top, cells = split_netlist(logical_lines(write_netlist(tmp_path)))
    devices = flatten(top, cells, "xdut.")
    time = np.linspace(0, 2e-9, 21)
    waveforms = stage_waveforms(time, 1.0, 1.5)
    forward = worst_pairs(devices, time, waveforms)
    backward = worst_pairs(list(reversed(devices)), time, waveforms)
    assert forward["vdb"] == backward["vdb"]
    assert forward["vdb"][0] == pytest.approx(1.5)
    assert forward["vdb"][1] == "xdut.xmn"


def test_scan_starts_at_the_window(tmp_path):
    print("an early spike before the window is ignored")
    top, cells = split_netlist(logical_lines(write_netlist(tmp_path)))
    devices = flatten(top, cells, "xdut.")
    time = np.linspace(0, 2e-9, 21)
    waveforms = stage_waveforms(time, 1.0, 0.5)
    waveforms["g"] = waveforms["g"].copy()
    waveforms["g"][1] = 3.0
    assert worst_pairs(devices, time, waveforms)["vgb"][:2] == (pytest.approx(3.0), "xdut.xmn")
    assert worst_pairs(devices, time, waveforms, start=0.5e-9)["vgb"][:2] == (pytest.approx(1.32), "xdut.xmp")


def test_missing_node_fails(tmp_path):
    print("a terminal node absent from the waveforms")
    top, cells = split_netlist(logical_lines(write_netlist(tmp_path)))
    devices = flatten(top, cells, "xdut.")
    time = np.linspace(0, 2e-9, 21)
    waveforms = stage_waveforms(time, 1.0, 0.5)
    del waveforms["xdut.gate_n"]
    with pytest.raises(ScanError, match="xdut.gate_n"):
        worst_pairs(devices, time, waveforms)


def test_main_prints_worst(tmp_path, capsys):
    print("whole script on a deck and a raw file")
    deck = write_netlist(tmp_path)
    time = np.linspace(0, 2e-9, 21)
    write_raw(tmp_path / "terminals.raw", time, stage_waveforms(time, 2.0, 0.5))
    arguments = ["--deck", str(deck), "--raw", str(tmp_path / "terminals.raw"), "--top", "xdut"]
    assert terminals.main(arguments) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["worst_v"]) == pytest.approx(2.0)
    assert float(printed["vgb_v"]) == pytest.approx(2.0)


def test_devices_above_limit_listed_once():
    print("each device once, with its largest pair, largest first")
    records = [(1.7, "xa", "vgb", 1e-9), (1.9, "xa", "vdb", 2e-9), (1.5, "xb", "vgs", 1e-9),
               (1.65, "xc", "vds", 3e-9)]
    assert terminals.exceeding(records, 1.6) == [(1.9, "xa", "vdb"), (1.65, "xc", "vds")]
    assert terminals.exceeding(list(reversed(records)), 1.6) == [(1.9, "xa", "vdb"), (1.65, "xc", "vds")]


def test_main_fails_without_raw(tmp_path):
    print("no raw file")
    deck = write_netlist(tmp_path)
    assert terminals.main(["--deck", str(deck), "--raw", str(tmp_path / "absent.raw"), "--top", "xdut"]) == 1

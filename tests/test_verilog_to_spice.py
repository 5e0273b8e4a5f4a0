"""Gate-level Verilog to kit-cell SPICE."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import verilog_to_spice as v2s  # noqa: E402

LIBRARY = """
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
"""

VERILOG = """
module top(a, \\b[0] , y);
  input a;
  input \\b[0] ;
  output y;
  wire n1;
  sg13g2_nand2_1 _1_ (.A(a), .B(\\b[0] ), .Y(n1));
  sg13g2_inv_1 _2_ (.A(n1), .Y(inner));
  assign y = inner;
endmodule
"""


def test_pins_follow_the_library_order():
    text, count = v2s.to_spice(VERILOG, LIBRARY)
    lines = text.splitlines()
    assert count == 2
    assert lines[1] == ".subckt top vdd vss a b0 y"
    assert "x1 n1 a b0 vdd vss sg13g2_nand2_1" in lines
    # the assigned net takes the port's name
    assert "x2 y n1 vdd vss sg13g2_inv_1" in lines


def test_every_signal_net_gets_its_wire_load():
    print("n1 touches two pins, a one, and the supplies get none")
    text, _ = v2s.to_spice(VERILOG, LIBRARY)
    lines = text.splitlines()
    assert "xwire_n1 n1 vss cparasitic C=2f" in lines
    assert "xwire_a a vss cparasitic C=1.5f" in lines
    assert "xwire_y y vss cparasitic C=1.5f" in lines
    assert not any(line.startswith(("xwire_vdd", "xwire_vss")) for line in lines)
    assert lines[-1] == ".ends top"


def test_unknown_cell_fails():
    with pytest.raises(v2s.NetlistError):
        v2s.to_spice(VERILOG.replace("sg13g2_inv_1", "nokit_inv_1"), LIBRARY)


def test_open_pin_fails():
    with pytest.raises(v2s.NetlistError):
        v2s.to_spice(VERILOG.replace(", .B(\\b[0] )", ""), LIBRARY)


def test_garbled_statement_fails():
    with pytest.raises(v2s.NetlistError):
        v2s.to_spice(VERILOG.replace("assign y = inner;", "assign y inner;"), LIBRARY)

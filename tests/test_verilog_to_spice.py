"""Gate-level Verilog to kit-cell SPICE."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import verilog_to_spice as v2s  # noqa: E402

LIBRARY = """
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
XN0 Y A mid VSS sg13_lv_nmos w=740n l=130n
XN1 mid B VSS VSS sg13_lv_nmos w=740n l=130n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130n
.ends
* Cell name: sg13g2_fill_2
.subckt sg13g2_fill_2 VDD VSS
.ends
.subckt sg13g2_decap_4 VDD VSS
XN0 VSS VDD VSS VSS sg13_lv_nmos w=420n l=1u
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


ROUTED = """
module top (a,
    b,
    y);
 input a;
 input [1:0] b;
 output y;

 wire n1;
 wire \\count[0] ;

 sg13g2_nand2_1 _1_ (.A(a),
    .B(b[1]),
    .Y(n1));
 sg13g2_nand2_1 _2_ (.A(n1),
    .B(b[0]),
    .Y(\\count[0] ));
 sg13g2_inv_1 _3_ (.A(\\count[0] ),
    .Y(y));
 sg13g2_fill_2 FILLER_0_1 ();
 sg13g2_decap_4 FILLER_0_2 ();
endmodule
"""


def test_bus_port_becomes_one_pin_a_bit():
    print("b[1:0] is written as b0 b1, lowest bit first")
    text, count = v2s.to_spice(ROUTED, LIBRARY)
    lines = text.splitlines()
    assert lines[1] == ".subckt top vdd vss a b0 b1 y"
    assert "x1 n1 a b1 vdd vss sg13g2_nand2_1" in lines
    assert "x2 count0 n1 b0 vdd vss sg13g2_nand2_1" in lines


def test_cells_without_devices_are_left_out():
    print("the fill cell goes, the decap cell stays")
    text, count = v2s.to_spice(ROUTED, LIBRARY)
    assert count == 4
    assert "xFILLER_0_1" not in text
    assert "xFILLER_0_2 vdd vss sg13g2_decap_4" in text.splitlines()
    assert "sg13g2_fill_2" not in text


def test_empty_cells_read_from_the_library():
    assert v2s.empty_cells(LIBRARY) == {"sg13g2_fill_2"}


def test_port_order_is_applied():
    text, _ = v2s.to_spice(ROUTED, LIBRARY, port_order=["y", "b1", "b0", "a"])
    assert text.splitlines()[1] == ".subckt top vdd vss y b1 b0 a"


def test_port_order_must_name_every_port():
    with pytest.raises(v2s.NetlistError):
        v2s.to_spice(ROUTED, LIBRARY, port_order=["a", "b0", "y"])
    with pytest.raises(v2s.NetlistError):
        v2s.to_spice(ROUTED, LIBRARY, port_order=["a", "b0", "b1", "b2", "y"])


def test_colliding_net_names_fail():
    print("count[0] and count0 would become one node")
    clash = ROUTED.replace(".Y(y));", ".Y(count0));\n sg13g2_inv_1 _4_ (.A(count0), .Y(y));")
    with pytest.raises(v2s.NetlistError):
        v2s.to_spice(clash, LIBRARY)


def test_nets_differing_in_case_fail():
    clash = ROUTED.replace(".Y(n1));", ".Y(N1));\n sg13g2_inv_1 _4_ (.A(N1), .Y(n1));", 1)
    with pytest.raises(v2s.NetlistError):
        v2s.to_spice(clash, LIBRARY)


LIBERTY = """
library (cells) {
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (Y) {
      direction : "output";
      function : "!A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.003;
    }
  }
  cell ("sg13g2_nand2_1") {
    pin ("Y") {
      direction : output;
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
  }
  cell (sg13g2_lgcp_1) {
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : output;
    }
  }
}
"""


def test_output_pins_from_liberty():
    outputs = v2s.output_pins(LIBERTY)
    assert outputs == {"sg13g2_inv_1": {"Y"}, "sg13g2_nand2_1": {"Y"}, "sg13g2_lgcp_1": {"GCLK"}}


def test_liberty_without_cells_fails():
    with pytest.raises(v2s.NetlistError):
        v2s.output_pins("library (cells) { }")


def test_open_output_gets_its_own_node():
    print("a dummy load with its output open")
    load = ROUTED.replace(" sg13g2_fill_2", " sg13g2_inv_1 clkload0 (.A(n1));\n sg13g2_fill_2")
    text, _ = v2s.to_spice(load, LIBRARY, outputs=v2s.output_pins(LIBERTY))
    lines = text.splitlines()
    assert "xclkload0 open_clkload0_Y n1 vdd vss sg13g2_inv_1" in lines
    assert "xwire_n1 n1 vss cparasitic C=2.5f" in lines
    assert not any(line.startswith("xwire_open") for line in lines)


def test_open_output_without_liberty_fails():
    load = ROUTED.replace(" sg13g2_fill_2", " sg13g2_inv_1 clkload0 (.A(n1));\n sg13g2_fill_2")
    with pytest.raises(v2s.NetlistError):
        v2s.to_spice(load, LIBRARY)


def test_open_input_fails_with_liberty():
    load = ROUTED.replace(" sg13g2_fill_2", " sg13g2_inv_1 clkload0 (.Y(n1));\n sg13g2_fill_2")
    with pytest.raises(v2s.NetlistError):
        v2s.to_spice(load, LIBRARY, outputs=v2s.output_pins(LIBERTY))


def test_register_names_are_flattened():
    flop = ROUTED.replace("sg13g2_inv_1 _3_", "sg13g2_inv_1 \\\\slot[0]$_DFF_PN1_ ")
    text, _ = v2s.to_spice(flop, LIBRARY)
    assert "xslot_0___DFF_PN1 y count0 vdd vss sg13g2_inv_1" in text.splitlines()


def test_clashing_instance_names_fail():
    clash = ROUTED.replace("sg13g2_inv_1 _3_", "sg13g2_inv_1 _1")
    with pytest.raises(v2s.NetlistError):
        v2s.to_spice(clash, LIBRARY)


SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "top"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 a
*2 b[0]
*3 b[1]
*4 n1
*5 count\\[0\\]
*6 y

*PORTS
a I
b[0] I
b[1] I
y O

*D_NET *1 0.0012
*CONN
*P a I
*CAP
1 a 0.0012
*END

*D_NET *2 0.00075
*END

*D_NET *3 0.0021
*END

*D_NET *4 0.0034
*END

*D_NET *5 0.013196
*END

*D_NET *6 0.0009
*END
"""


def test_routed_capacitance_read_in_femtofarads():
    loads = v2s.read_spef_loads(SPEF)
    assert loads == pytest.approx({"a": 1.2, "b0": 0.75, "b1": 2.1, "n1": 3.4, "count0": 13.196, "y": 0.9})


def test_routed_capacitance_takes_the_place_of_the_estimate():
    print("n1 has two pins, so the estimate would be 2 fF; the routed net has 3.4 fF")
    text, _ = v2s.to_spice(ROUTED, LIBRARY, routed=v2s.read_spef_loads(SPEF))
    lines = text.splitlines()
    assert "xwire_n1 n1 vss cparasitic C=3.4f" in lines
    assert "xwire_count0 count0 vss cparasitic C=13.2f" in lines
    assert "xwire_b0 b0 vss cparasitic C=0.75f" in lines


def test_femtofarad_unit():
    loads = v2s.read_spef_loads(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert loads["n1"] == pytest.approx(0.0034)


def test_net_missing_from_parasitics_fails():
    missing = SPEF.replace("*D_NET *4 0.0034\n*END\n", "")
    with pytest.raises(v2s.NetlistError):
        v2s.to_spice(ROUTED, LIBRARY, routed=v2s.read_spef_loads(missing))


def test_garbled_parasitics_fail():
    with pytest.raises(v2s.NetlistError):
        v2s.read_spef_loads(SPEF.replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(v2s.NetlistError):
        v2s.read_spef_loads(SPEF.replace("*D_NET *4 0.0034", "*D_NET *4 0.00.34"))
    with pytest.raises(v2s.NetlistError):
        v2s.read_spef_loads(SPEF.replace("*D_NET *4 0.0034", "*D_NET *4 0"))
    with pytest.raises(v2s.NetlistError):
        v2s.read_spef_loads("")

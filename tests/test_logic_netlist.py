import pytest

from flow import netlist

LIBRARY = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}
VERILOG = """module khafil_cal_ctrl (a, y, code);
 input a;
 output y;
 output [1:0] code;
 wire \\count[0] ;
 sg13g2_inv_1 _1_ (.A(a),
    .Y(\\count[0] ));
 sg13g2_nand2_1 \\flop$x_  (.B(\\count[0] ), .A(a), .Y(code[1]));
 sg13g2_inv_1 clkload0 (.A(code[1]));
 sg13g2_inv_1 _2_ (.A(code[1]), .Y(y));
 sg13g2_inv_1 _3_ (.A(y), .Y(code[0]));
endmodule
"""


def test_instances_in_library_order_with_supplies_and_buses():
    text = netlist.subcircuit(VERILOG, LIBRARY, ["a", "y", "code1", "code0", "vdd", "vss"])
    lines = text.splitlines()
    assert lines[0] == ".subckt khafil_cal_ctrl a y code1 code0 vdd vss"
    assert lines[1] == "x0 count[0] a vdd vss sg13g2_inv_1".replace("count[0]", "count0")
    assert lines[2] == "x1 code1 a count0 vdd vss sg13g2_nand2_1"
    assert lines[3] == "x2 open2 code1 vdd vss sg13g2_inv_1"
    assert lines[-1] == ".ends khafil_cal_ctrl"


def test_replica_bus_takes_the_simulation_view_names():
    assert netlist.spice_name("replica[4]") == "r4"
    assert netlist.spice_name("\\code_cal[3] ") == "code_cal3"
    assert netlist.simulation_ports()[:2] == ["clk", "rst_n"] and "r4" in netlist.simulation_ports()


def test_unknown_cell_open_pin_unreached_port_or_garbled_line_fails():
    with pytest.raises(netlist.NetlistError, match="lacks"):
        netlist.subcircuit(VERILOG.replace("sg13g2_nand2_1", "sg13g2_nand9_1"), LIBRARY, ["a"])
    with pytest.raises(netlist.NetlistError, match="open"):
        netlist.subcircuit(VERILOG.replace(".B(\\count[0] ), ", ""), LIBRARY, ["a"])
    with pytest.raises(netlist.NetlistError, match="never reaches"):
        netlist.subcircuit(VERILOG, LIBRARY, ["a", "clk"])
    with pytest.raises(netlist.NetlistError, match="can't read"):
        netlist.subcircuit(VERILOG.replace("sg13g2_inv_1 _2_ (", "sg13g2_inv_1 _2_ "), LIBRARY, ["a"])
    with pytest.raises(netlist.NetlistError, match="no module"):
        netlist.subcircuit("garbage", LIBRARY, ["a"])

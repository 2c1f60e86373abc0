import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import verilog_to_spice as converter  # noqa: E402

LIBRARY = """
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

HEADER_PORTS = ["clk", "rst_n", "\\ref ", "samp", "hit", "code_0_", "code_1_", "busy"]

# every port is touched once so the port check passes
PORT_TOUCH = "\n".join(
    f"  sg13g2_nand2_1 touch{i} (.A({port}), .B({port}), .Y(_t{i}_));"
    for i, port in enumerate(HEADER_PORTS)
)


def netlist(body, module="kiln_control"):
    return (f"module {module}({', '.join(HEADER_PORTS)});\n  input clk;\n{body}\n"
            f"{PORT_TOUCH}\nendmodule\n")


def convert(text, module="kiln_control", subckt="kiln_logic"):
    return converter.to_spice(converter.parse_netlist(text, module),
                              converter.read_cell_pins(LIBRARY),
                              converter.parse_ports(text, module), subckt)


def test_pins_follow_library_order_not_verilog_order():
    text = netlist("  sg13g2_dfrbpq_1 _7_ (.RESET_B(rst_n), .D(_3_), .Q(code_4_), .CLK(gclk));")
    spice = convert(text)
    line = next(l for l in spice.splitlines() if l.startswith("x_7_"))
    assert line == "x_7_ code4 gclk _3_ rst_n vdd vss sg13g2_dfrbpq_1"


def test_swapped_inputs_stay_swapped():
    text = netlist("  sg13g2_nand2_1 g1 (.A(samp), .B(hit), .Y(n1));\n"
                   "  sg13g2_nand2_1 g2 (.A(hit), .B(samp), .Y(n2));")
    spice = convert(text)
    lines = spice.splitlines()
    assert "xg1 n1 samp hit vdd vss sg13g2_nand2_1" in lines
    assert "xg2 n2 hit samp vdd vss sg13g2_nand2_1" in lines


def test_subckt_header_and_escaped_ref():
    spice = convert(netlist(""))
    header = spice.splitlines()[0].split()
    assert header[:2] == [".subckt", "kiln_logic"]
    assert header[2:] == ["clk", "rst_n", "ref", "samp", "hit", "code0", "code1", "busy",
                          "vdd", "vss"]
    assert any(" ref " in l for l in spice.splitlines()[1:])


def test_ports_follow_the_header_order_of_each_part():
    text = netlist("", module="kiln_switched").replace(
        "module kiln_switched(clk, rst_n,", "module kiln_switched(rst_n, clk,")
    spice = convert(text, module="kiln_switched", subckt="kiln_logic_sw")
    header = spice.splitlines()[0].split()
    assert header[:4] == [".subckt", "kiln_logic_sw", "rst_n", "clk"]
    assert spice.splitlines()[-1] == ".ends kiln_logic_sw"


def test_two_parts_in_one_file_are_told_apart():
    text = netlist("  sg13g2_nand2_1 ga (.A(clk), .B(clk), .Y(na));", module="kiln_always_on")
    text += netlist("  sg13g2_nand2_1 gb (.A(hit), .B(hit), .Y(nb));", module="kiln_switched")
    always_on = convert(text, module="kiln_always_on", subckt="kiln_logic_ao")
    switched = convert(text, module="kiln_switched", subckt="kiln_logic_sw")
    assert "xga na clk clk vdd vss sg13g2_nand2_1" in always_on.splitlines()
    assert "xgb" not in always_on
    assert "xgb nb hit hit vdd vss sg13g2_nand2_1" in switched.splitlines()


def test_net_names():
    assert converter.net_name("rsel_7_") == "rsel7"
    assert converter.net_name("timer[3]") == "timer3"
    assert converter.net_name("\\ref ") == "ref"
    assert converter.net_name("_049_") == "_049_"


def test_unknown_cell_fails():
    text = netlist("  sg13g2_xor9_1 g1 (.A(samp), .Y(n1));")
    with pytest.raises(converter.NetlistError):
        convert(text)


def test_unconnected_pin_fails():
    text = netlist("  sg13g2_nand2_1 g1 (.A(samp), .Y(n1));")
    with pytest.raises(converter.NetlistError):
        convert(text)


def test_missing_port_fails():
    text = "module kiln_control(clk, win);\n  sg13g2_nand2_1 g1 (.A(clk), .B(clk), .Y(n1));\nendmodule\n"
    with pytest.raises(converter.NetlistError):
        convert(text)


def test_port_named_like_a_supply_fails():
    text = "module kiln_control(vdd);\n  sg13g2_nand2_1 g1 (.A(vdd), .B(vdd), .Y(n1));\nendmodule\n"
    with pytest.raises(converter.NetlistError):
        convert(text)


def test_garbled_input_fails():
    with pytest.raises(converter.NetlistError):
        converter.parse_netlist("module other(a); endmodule", "kiln_control")
    with pytest.raises(converter.NetlistError):
        converter.read_cell_pins("* nothing here\n")
    with pytest.raises(converter.NetlistError):
        converter.parse_netlist("module kiln_control(a);\n  assign a = b;\nendmodule", "kiln_control")
    with pytest.raises(converter.NetlistError):
        converter.parse_ports("module kiln_control;\nendmodule", "kiln_control")


def test_missing_file_fails(tmp_path):
    assert converter.main([str(tmp_path / "none.v"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.sp"), "--module", "kiln_control",
                           "--subckt", "kiln_logic"]) == 1

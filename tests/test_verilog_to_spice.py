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

# every kiln_logic port is touched once so the port check passes
PORT_TOUCH = "\n".join(
    f"  sg13g2_nand2_1 touch{i} (.A({port}), .B({port}), .Y(_t{i}_));"
    for i, port in enumerate(
        ["clk", "rst_n", "cal", "read", "frame", "pd", "\\ref ", "samp", "hit", "win"]
        + [f"code_{i}_" for i in range(6)]
        + ["en", "rst_b", "pre_b"]
        + [f"rsel_{i}_" for i in range(8)]
        + ["sae", "dout", "dvalid", "busy", "cal_err"]
    )
)


def netlist(body):
    return f"module kiln_control(clk, \\ref , code_0_);\n  input clk;\n{body}\n{PORT_TOUCH}\nendmodule\n"


def test_pins_follow_library_order_not_verilog_order():
    text = netlist("  sg13g2_dfrbpq_1 _7_ (.RESET_B(rst_n), .D(_3_), .Q(code_4_), .CLK(gclk));")
    spice = converter.to_spice(converter.parse_netlist(text, "kiln_control"),
                               converter.read_cell_pins(LIBRARY))
    line = next(l for l in spice.splitlines() if l.startswith("x_7_"))
    assert line == "x_7_ code4 gclk _3_ rst_n vdd vss sg13g2_dfrbpq_1"


def test_swapped_inputs_stay_swapped():
    text = netlist("  sg13g2_nand2_1 g1 (.A(samp), .B(hit), .Y(n1));\n"
                   "  sg13g2_nand2_1 g2 (.A(hit), .B(samp), .Y(n2));")
    spice = converter.to_spice(converter.parse_netlist(text, "kiln_control"),
                               converter.read_cell_pins(LIBRARY))
    lines = spice.splitlines()
    assert "xg1 n1 samp hit vdd vss sg13g2_nand2_1" in lines
    assert "xg2 n2 hit samp vdd vss sg13g2_nand2_1" in lines


def test_subckt_header_and_escaped_ref():
    spice = converter.to_spice(converter.parse_netlist(netlist(""), "kiln_control"),
                               converter.read_cell_pins(LIBRARY))
    header = spice.splitlines()[0].split()
    assert header[:2] == [".subckt", "kiln_logic"]
    assert header[2:] == converter.SUBCKT_PORTS
    assert any(" ref " in l for l in spice.splitlines()[1:])


def test_net_names():
    assert converter.net_name("rsel_7_") == "rsel7"
    assert converter.net_name("timer[3]") == "timer3"
    assert converter.net_name("\\ref ") == "ref"
    assert converter.net_name("_049_") == "_049_"


def test_unknown_cell_fails():
    text = netlist("  sg13g2_xor9_1 g1 (.A(samp), .Y(n1));")
    with pytest.raises(converter.NetlistError):
        converter.to_spice(converter.parse_netlist(text, "kiln_control"),
                           converter.read_cell_pins(LIBRARY))


def test_unconnected_pin_fails():
    text = netlist("  sg13g2_nand2_1 g1 (.A(samp), .Y(n1));")
    with pytest.raises(converter.NetlistError):
        converter.to_spice(converter.parse_netlist(text, "kiln_control"),
                           converter.read_cell_pins(LIBRARY))


def test_missing_port_fails():
    text = "module kiln_control(clk);\n  sg13g2_nand2_1 g1 (.A(clk), .B(clk), .Y(n1));\nendmodule\n"
    with pytest.raises(converter.NetlistError):
        converter.to_spice(converter.parse_netlist(text, "kiln_control"),
                           converter.read_cell_pins(LIBRARY))


def test_garbled_input_fails():
    with pytest.raises(converter.NetlistError):
        converter.parse_netlist("module other(a); endmodule", "kiln_control")
    with pytest.raises(converter.NetlistError):
        converter.read_cell_pins("* nothing here\n")
    with pytest.raises(converter.NetlistError):
        converter.parse_netlist("module kiln_control(a);\n  assign a = b;\nendmodule", "kiln_control")


def test_missing_file_fails(tmp_path):
    assert converter.main([str(tmp_path / "none.v"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.sp")]) == 1

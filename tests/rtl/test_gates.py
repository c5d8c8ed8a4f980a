"""Conversion of the flow's netlist to kit cells"""

import pytest

from flow import gates
from flow.gates import GateError

KIT_SPICE = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__ha_1 A B VGND VNB VPB VPWR COUT SUM
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
"""

KIT_VERILOG = """
module sky130_fd_sc_hd__inv_1 (
    Y, A );
    output Y;
    input A;
endmodule
module sky130_fd_sc_hd__ha_1 (
    COUT, SUM, A, B );
    output COUT;
    output SUM;
    input A;
    input B;
endmodule
module sky130_fd_sc_hd__dfrtp_1 (
    Q, CLK, D, RESET_B );
    output Q;
    input CLK;
    input D;
    input RESET_B;
endmodule
"""

NETLIST = r"""
module trim_sar (clk,
    rst_n,
    code);
 input clk;
 input rst_n;
 output [1:0] code;

 wire _000_;
 wire \bit_index[0] ;
 wire net1;

 // inverter on the register's output
 sky130_fd_sc_hd__inv_1 _101_ (.A(\bit_index[0] ),
    .Y(_000_));
 sky130_fd_sc_hd__dfrtp_1 \bit_index[0]$_DFF_ (.CLK(clk),
    .D(_000_),
    .RESET_B(rst_n),
    .Q(\bit_index[0] ));
 sky130_fd_sc_hd__ha_1 _102_ (.A(_000_),
    .B(1'b1),
    .SUM(net1));
 sky130_fd_sc_hd__inv_1 _103_ (.A(net1),
    .Y(code[1]));
 assign code[0] = net1;
endmodule
"""

STAND_IN = """* stand-in
.subckt trim_logic clk rst_n code0 code1 vdd vss
AIN [clk] [clk_digital] bridge
.model bridge adc_bridge(in_low=0.9
+ in_high=0.9)
XB0 code0_drive vss vss vdd vdd code0 sky130_fd_sc_hd__buf_4
XB1 code1_drive vss vss vdd vdd code1 sky130_fd_sc_hd__buf_4
CW0 code0 vss 10f
.ends trim_logic
"""


def convert(netlist_text=NETLIST, stand_in=STAND_IN):
    netlist = gates.parse_netlist(netlist_text)
    cells = sorted({cell for cell, _, _ in netlist.instances})
    pins = gates.cell_pins(KIT_SPICE, cells)
    outputs = gates.cell_outputs(KIT_VERILOG, cells)
    return gates.subcircuit(netlist, pins, outputs, stand_in)


def test_cells_follow_the_kit_pin_order():
    lines, header, elements = convert()
    print("\n".join(lines))
    assert lines[0] == "X_101_ n_bit_index_0 vss vss vdd vdd n__000_ sky130_fd_sc_hd__inv_1"
    assert lines[1] == ("Xbit_index_0__DFF_ clk n__000_ rst_n vss vss vdd vdd n_bit_index_0 "
                        "sky130_fd_sc_hd__dfrtp_1")
    assert header[1:] == ["trim_logic", "clk", "rst_n", "code0", "code1", "vdd", "vss"]
    assert [element.split()[0] for element in elements] == ["XB0", "XB1", "CW0"]


def test_constants_aliases_and_open_outputs():
    lines, _, _ = convert()
    half_adder = lines[2].split()
    assert half_adder[2] == "vdd"
    assert half_adder[7] == "open__102__cout"
    assert half_adder[8] == "code0_drive"
    assert lines[3].split()[-2] == "code1_drive"


def test_unconnected_input_fails():
    text = NETLIST.replace(".RESET_B(rst_n),\n", "")
    with pytest.raises(GateError, match="RESET_B"):
        convert(text)


def test_unknown_pin_fails():
    text = NETLIST.replace(".RESET_B(rst_n)", ".RESET_B(rst_n),\n    .SET_B(rst_n)")
    with pytest.raises(GateError, match="SET_B"):
        convert(text)


def test_output_without_buffer_fails():
    stand_in = STAND_IN.replace("XB1 code1_drive", "XB1 other_drive")
    with pytest.raises(GateError):
        convert(stand_in=stand_in)


def test_colliding_nodes_fail():
    text = NETLIST.replace(".D(_000_)", ".D(\\_000. )")
    with pytest.raises(GateError, match="both become"):
        convert(text)


@pytest.mark.parametrize("broken", [
    NETLIST.replace("endmodule", ""),
    NETLIST.replace(".Y(_000_));", ".Y(_000_))"),
    NETLIST.replace("sky130_fd_sc_hd__inv_1 _103_", "other_cell _103_"),
    NETLIST.replace("(.A(net1)", "(net1"),
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(GateError):
        convert(broken)


def test_cell_missing_from_kit_fails():
    with pytest.raises(GateError, match="ha_1"):
        gates.cell_pins(KIT_SPICE.replace("ha_1", "ha_2"), ["sky130_fd_sc_hd__ha_1"])


SPEF = r"""*SPEF "ieee 1481-1999"
*C_UNIT 1 %s

*NAME_MAP
*1 _000_
*2 bit_index\[0\]
*3 code[1]

*D_NET *1 0.0025
*D_NET *2 0.0100
*D_NET *3 0.0040
"""


@pytest.mark.parametrize("unit, scale", [("PF", 1.0), ("FF", 1e-3)])
def test_spef_loads_in_picofarads(unit, scale):
    loads = gates.spef_loads(SPEF % unit)
    assert loads["_000_"] == pytest.approx(0.0025 * scale)
    assert loads["bit_index[0]"] == pytest.approx(0.0100 * scale)


def test_wire_loads_land_on_cell_nodes():
    lines, _, _ = convert()
    used = {field for line in lines for field in line.split()[1:-1]}
    netlist = gates.parse_netlist(NETLIST)
    loads = gates.wire_loads(netlist, gates.spef_loads(SPEF % "PF"), used)
    print("\n".join(loads))
    assert "CW_n__000_ n__000_ vss 2.500f" in loads
    assert "CW_n_bit_index_0 n_bit_index_0 vss 10.000f" in loads
    assert "CW_code1_drive code1_drive vss 4.000f" in loads


def test_spef_without_unit_fails():
    with pytest.raises(GateError, match="unit"):
        gates.spef_loads((SPEF % "PF").replace("*C_UNIT 1 PF", ""))


def test_document_marks_failures_and_misses():
    results = {
        "tt": {"code": 15, "irr_db": 48.0, "idd_ma": 7.5, "minutes": 97.0, "failure": ""},
        "slow": {"code": 9, "irr_db": 30.0, "idd_ma": 6.5, "minutes": 106.0, "failure": ""},
        "fast": {"code": None, "irr_db": None, "idd_ma": None, "minutes": None, "failure": "ngspice timed out"},
    }
    netlist = {"path": "build/flow/results/sky130hd/trim_sar/base/6_final.v", "cells": 140, "md5": "0" * 32}
    text = gates.document(results, netlist)
    print(text)
    assert "| tt | 15 | 48.0 | 7.50 | 97 | met |" in text
    assert "| slow | 9 | 30.0 | 6.50 | 106 | below the limit |" in text
    assert "| fast |  |  |  |  | failed: ngspice timed out |" in text
    assert text.startswith("<!-- Generated by flow/gates.py")
    assert "| build/flow/results/sky130hd/trim_sar/base/6_final.v | 140 |" in text


def test_corner_result_reads_the_run(tmp_path):
    run = tmp_path / "tt/spec/system/tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("done_at             =  8.907417e-06\ncode = 15\nidd_ma = 7.53\n")
    (run / "post.log").write_text("reading system.raw\nirr_db = 48.5\ngain_db = -0.2\n")
    result = gates.corner_result(tmp_path / "tt")
    assert result == {"code": 15, "irr_db": 48.5, "idd_ma": 7.53, "minutes": None, "failure": ""}


def test_corner_without_figures_fails(tmp_path):
    (tmp_path / "slow").mkdir()
    (tmp_path / "slow.log").write_text("running\nsystem slow: ngspice timed out after 240 minutes\n")
    result = gates.corner_result(tmp_path / "slow")
    assert result["failure"] == "system slow: ngspice timed out after 240 minutes"
    assert result["irr_db"] is None

// Gate-level trim_sar for d_cosim

`timescale 1ns / 1ps

// Restore the port order of the RTL, because the flow's netlist sorts its ports
// and d_cosim binds ports by their order.
module trim_sar_gates (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       test,
    input  wire       cmp,
    output wire [4:0] code,
    output wire       int_rst,
    output wire       preset,
    output wire       cmp_clk,
    output wire       sdo,
    output wire       done
);

    trim_sar netlist (
        .clk(clk), .rst_n(rst_n), .test(test), .cmp(cmp),
        .code(code), .int_rst(int_rst), .preset(preset),
        .cmp_clk(cmp_clk), .sdo(sdo), .done(done)
    );

endmodule

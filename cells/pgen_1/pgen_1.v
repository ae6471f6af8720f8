// pgen_1: one high pulse on PCLK for each rising edge of CLK
`timescale 1ns / 1ps
module pgen_1 (
    input CLK,
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    output reg PCLK
);
    // the pulse's width at ss_0p50, the slowest characterised corner
    parameter WIDTH = 3300;

    initial PCLK = 1'b0;

    always @(posedge CLK) begin
        PCLK <= 1'b1;
        PCLK <= #WIDTH 1'b0;
    end
endmodule

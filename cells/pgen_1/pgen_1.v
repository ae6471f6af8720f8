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
    output PCLK
);
    // the extracted cell's pulse at ss_0p50, in ns
    parameter WIDTH = 3960;

    // CLK through a transport delay, as the chain passes every edge
    reg late = 1'b0;
    always @(CLK) late <= #WIDTH CLK;

    assign PCLK = CLK & ~late;
endmodule

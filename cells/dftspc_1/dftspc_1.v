// dftspc_1: D flip-flop, rising edge
`timescale 1ns / 1ps
module dftspc_1 (
    input D,
    input CLK,
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    output reg Q
);
    always @(posedge CLK) Q <= D;
endmodule

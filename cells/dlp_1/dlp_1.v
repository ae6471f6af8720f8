// dlp_1: latch, transparent while GATE is high
`timescale 1ns / 1ps
module dlp_1 (
    input D,
    input GATE,
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    output reg Q
);
    always @(*) begin
        if (GATE) Q = D;
    end
endmodule

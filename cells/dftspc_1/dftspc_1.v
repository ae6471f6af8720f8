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

    // specify: written by detenta specify from lib/ss_0p50/detenta.lib, not to be edited
    // each delay, setup and hold is the middle entry of its Liberty table
    specify
        // at input_net_transition 200 ns, total_output_net_capacitance 0.00495 pF
        (posedge CLK => (Q +: D)) = (1007.400, 1199.500);
        // at constrained_pin_transition 200 ns, related_pin_transition 200 ns
        $setuphold(posedge CLK, posedge D, 112.150, -29.473);
        $setuphold(posedge CLK, negedge D, 614.610, -573.180);
        $width(posedge CLK, 1115.000);
        $width(negedge CLK, 587.220);
    endspecify
    // end of specify
endmodule

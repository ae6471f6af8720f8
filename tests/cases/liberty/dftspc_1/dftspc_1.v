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

    // specify: written by detenta specify from tests/cases/liberty/dftspc_1.lib, not to be edited
    // each delay, setup and hold is the middle entry of its Liberty table
    specify
        // at input_net_transition 200 ns, total_output_net_capacitance 0.004 pF
        (posedge CLK => (Q +: D)) = (763.230, 1780.870);
        // at constrained_pin_transition 200 ns, related_pin_transition 300 ns
        $setuphold(posedge CLK, posedge D, -40.068, 61.215);
        $setuphold(posedge CLK, negedge D, 322.770, -311.640);
        $width(posedge CLK, 647.512);
        $width(negedge CLK, 262.310);
    endspecify
    // end of specify
endmodule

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

    // specify: written by detenta specify from lib/ss_0p50/detenta.lib, not to be edited
    // each delay, setup and hold is the middle entry of its Liberty table
    specify
        // at input_net_transition 200 ns, total_output_net_capacitance 0.00495 pF
        (posedge GATE => (Q +: D)) = (1202.800, 1083.100);
        (D +=> Q) = (1316.700, 813.560);
        // at constrained_pin_transition 200 ns, related_pin_transition 200 ns
        $setuphold(negedge GATE, posedge D, 1018.000, -962.580);
        $setuphold(negedge GATE, negedge D, 376.090, -344.390);
        $width(posedge GATE, 929.530);
    endspecify
    // end of specify
endmodule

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
        // at input_net_transition 200 ns, total_output_net_capacitance 0.0048 pF
        (posedge GATE => (Q +: D)) = (1197.900, 1076.800);
        (D +=> Q) = (1311.800, 807.240);
        // at constrained_pin_transition 200 ns, related_pin_transition 200 ns
        $setuphold(negedge GATE, posedge D, 1018.000, -962.600);
        $setuphold(negedge GATE, negedge D, 376.100, -344.390);
        $width(posedge GATE, 929.420);
    endspecify
    // end of specify
endmodule

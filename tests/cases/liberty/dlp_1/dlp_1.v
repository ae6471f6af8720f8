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

    // specify: written by detenta specify from tests/cases/liberty/detenta.lib, not to be edited
    // each delay, setup and hold is the middle entry of its Liberty table
    specify
        // at input_net_transition 200 ns, total_output_net_capacitance 0.004 pF
        (posedge GATE => (Q +: D)) = (401.700, 937.300);
        (D +=> Q) = (522.210, 1218.490);
        // at constrained_pin_transition 200 ns, related_pin_transition 300 ns
        $setuphold(negedge GATE, posedge D, 122.430, -44.520);
        $setuphold(negedge GATE, negedge D, 144.690, 66.780);
        $width(posedge GATE, 951.235);
    endspecify
    // end of specify
endmodule

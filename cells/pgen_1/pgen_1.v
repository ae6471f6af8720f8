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
    // The extracted cell's pulse at ss_0p50, in ns. A simulation that applies the specify
    // delays (iverilog -gspecify) delays the pulse's end by the specify fall delay as well,
    // which Liberty measures from CLK rising, so the timed pulse ends WIDTH late.
    parameter WIDTH = 5285;

    // CLK through a transport delay, as the chain passes every edge
    reg late = 1'b0;
    always @(CLK) late <= #WIDTH CLK;

    assign PCLK = CLK & ~late;

    // specify: written by detenta specify from lib/ss_0p50/detenta.lib, not to be edited
    // each delay, setup and hold is the middle entry of its Liberty table
    specify
        // at input_net_transition 200 ns, total_output_net_capacitance 0.00495 pF
        (CLK => PCLK) = (781.480, 6060.200);
        $width(posedge CLK, 5393.200);
        $width(negedge CLK, 2256.100);
    endspecify
    // end of specify
endmodule

// clk_1: template with one clock pin
module clk_1 (input CK);
endmodule

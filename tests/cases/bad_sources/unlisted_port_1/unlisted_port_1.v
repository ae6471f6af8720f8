// unlisted_port_1: output Y has no schematic port
module unlisted_port_1 (input A, output Y);
endmodule

// buf_1: template with an input and an output pin
module buf_1 (input A, output Y);
endmodule

// misnamed_1: template with one input pin
module misnamed_1 (input A);
endmodule

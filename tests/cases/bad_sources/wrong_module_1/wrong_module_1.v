// wrong_module_1: the model's module has another cell's name
module unlisted_port_1 (input A);
endmodule

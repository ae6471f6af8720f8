// portless_1: template only
module portless_1 ();
endmodule

// ok_1: template only
module ok_1 ();
endmodule

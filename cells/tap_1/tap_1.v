// tap_1: well and substrate tie, no logic
module tap_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND
`endif
);
endmodule

// Avens behavioural model: tap
`timescale 1ns/1ps
`celldefine
module tap (
`ifdef USE_POWER_PINS
    VPWR, VGND
`endif
);
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
`else
    supply1 VPWR;
    supply0 VGND;
`endif
    // No contents.
endmodule
`endcelldefine

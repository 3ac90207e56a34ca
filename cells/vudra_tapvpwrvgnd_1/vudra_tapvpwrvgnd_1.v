// ----------------------------------------------------------------------------
// vudra_tapvpwrvgnd_1.v    model of the well tap, which has no logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module vudra_tapvpwrvgnd_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND
`endif
);
endmodule
`endcelldefine

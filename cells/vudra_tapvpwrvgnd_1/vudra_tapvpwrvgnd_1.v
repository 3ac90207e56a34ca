// Written by char/verilog.py from vudra__tt_025C_1v80.lib; do not edit.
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

// Written by char/verilog.py from vudra__tt_025C_1v80.lib; do not edit.
`timescale 1ns / 1ps
`celldefine
module vudra_inv_1 (
    output Y,
    input  A
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);
    assign Y = ~A;

    // cell_rise and cell_fall at input slew 0.04 ns, load 0.002 pF
    specify
        (A => Y) = (0.0464, 0.0329);
    endspecify
endmodule
`endcelldefine

// Written by char/verilog.py from vudra__tt_025C_1v80.lib; do not edit.
`timescale 1ns / 1ps
`celldefine
primitive vudra_c2r_1_IQ (IQ, A, B, RESET_B);
    output IQ;
    input  A, B, RESET_B;
    reg    IQ;

    table
    //  A  B  RESET_B  :  IQ  :  IQ+
        ?  ?  0        :  ?   :  0 ;
        1  1  1        :  ?   :  1 ;
        0  0  1        :  ?   :  0 ;
        1  0  1        :  ?   :  - ;
        0  1  1        :  ?   :  - ;
    endtable
endprimitive

module vudra_c2r_1 (
    output Y,
    input  A,
    input  B,
    input  RESET_B
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);
    wire IQ;

    vudra_c2r_1_IQ node_IQ (IQ, A, B, RESET_B);
    assign Y = IQ;

    // cell_rise and cell_fall at input slew 0.04 ns, load 0.002 pF
    specify
        if (B & RESET_B) (A => Y) = 0.3901;
        if (~B & RESET_B) (A => Y) = 0.5330;
        if (A & RESET_B) (B => Y) = 0.4051;
        if (~A & RESET_B) (B => Y) = 0.5002;
        if (A & B) (RESET_B => Y) = (0.4383, 1.5761);
        if (A ^ B) (RESET_B => Y) = 1.4744;
    endspecify
endmodule
`endcelldefine

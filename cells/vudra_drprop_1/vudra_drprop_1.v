// Written by char/verilog.py from vudra__tt_025C_1v80.lib; do not edit.
`timescale 1ns / 1ps
`celldefine
primitive vudra_drprop_1_IP_T (IP_T, A_T, A_F, B_T, B_F);
    output IP_T;
    input  A_T, A_F, B_T, B_F;
    reg    IP_T;

    table
    //  A_T  A_F  B_T  B_F  :  IP_T  :  IP_T+
        0    0    0    0    :  ?     :  0 ;
        1    0    0    1    :  ?     :  1 ;
        0    1    1    0    :  ?     :  1 ;
        1    0    1    0    :  ?     :  - ;
        0    1    0    1    :  ?     :  - ;
        1    0    0    0    :  ?     :  - ;
        0    1    0    0    :  ?     :  - ;
        0    0    1    0    :  ?     :  - ;
        0    0    0    1    :  ?     :  - ;
        1    1    ?    ?    :  ?     :  x ;
        ?    ?    1    1    :  ?     :  x ;
    endtable
endprimitive

primitive vudra_drprop_1_IP_F (IP_F, A_T, A_F, B_T, B_F);
    output IP_F;
    input  A_T, A_F, B_T, B_F;
    reg    IP_F;

    table
    //  A_T  A_F  B_T  B_F  :  IP_F  :  IP_F+
        0    0    0    0    :  ?     :  0 ;
        1    0    0    1    :  ?     :  - ;
        0    1    1    0    :  ?     :  - ;
        1    0    1    0    :  ?     :  1 ;
        0    1    0    1    :  ?     :  1 ;
        1    0    0    0    :  ?     :  - ;
        0    1    0    0    :  ?     :  - ;
        0    0    1    0    :  ?     :  - ;
        0    0    0    1    :  ?     :  - ;
        1    1    ?    ?    :  ?     :  x ;
        ?    ?    1    1    :  ?     :  x ;
    endtable
endprimitive

module vudra_drprop_1 (
    output P_T,
    output P_F,
    input  A_T,
    input  A_F,
    input  B_T,
    input  B_F
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);
    wire IP_T, IP_F;

    vudra_drprop_1_IP_T node_IP_T (IP_T, A_T, A_F, B_T, B_F);
    vudra_drprop_1_IP_F node_IP_F (IP_F, A_T, A_F, B_T, B_F);
    assign P_T = IP_T;
    assign P_F = IP_F;

    // cell_rise and cell_fall at input slew 0.04 ns, load 0.002 pF
    specify
        if (B_F) (A_T => P_T) = 0.3189;
        if (B_T) (A_F => P_T) = 0.2984;
        if (A_F) (B_T => P_T) = 0.2929;
        if (A_T) (B_F => P_T) = 0.3105;
        if (~B_T & ~B_F) (A_T => P_T) = 1.0744;
        if (~B_T & ~B_F) (A_F => P_T) = 1.0643;
        if (~A_T & ~A_F) (B_T => P_T) = 1.0673;
        if (~A_T & ~A_F) (B_F => P_T) = 1.1725;
        if (B_T) (A_T => P_F) = 0.2970;
        if (B_F) (A_F => P_F) = 0.3124;
        if (A_T) (B_T => P_F) = 0.2863;
        if (A_F) (B_F => P_F) = 0.2996;
        if (~B_T & ~B_F) (A_T => P_F) = 0.9740;
        if (~B_T & ~B_F) (A_F => P_F) = 1.1205;
        if (~A_T & ~A_F) (B_T => P_F) = 1.1328;
        if (~A_T & ~A_F) (B_F => P_F) = 1.1055;
    endspecify
endmodule
`endcelldefine

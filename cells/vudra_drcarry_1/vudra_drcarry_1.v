// Written by char/verilog.py from vudra__tt_025C_1v80.lib; do not edit.
`timescale 1ns / 1ps
`celldefine
primitive vudra_drcarry_1_ICO_T (ICO_T, A_T, A_F, CI_T, CI_F, P_T, P_F);
    output ICO_T;
    input  A_T, A_F, CI_T, CI_F, P_T, P_F;
    reg    ICO_T;

    table
    //  A_T  A_F  CI_T  CI_F  P_T  P_F  :  ICO_T  :  ICO_T+
        0    0    0     0     0    0    :  ?      :  0 ;
        1    0    0     0     0    0    :  ?      :  - ;
        0    1    0     0     0    0    :  ?      :  - ;
        0    0    1     0     1    0    :  ?      :  1 ;
        1    0    1     0     1    0    :  ?      :  1 ;
        0    1    1     0     1    0    :  ?      :  1 ;
        0    0    0     1     1    0    :  ?      :  - ;
        1    0    0     1     1    0    :  ?      :  - ;
        0    1    0     1     1    0    :  ?      :  - ;
        0    0    0     0     1    0    :  ?      :  - ;
        1    0    0     0     1    0    :  ?      :  - ;
        0    1    0     0     1    0    :  ?      :  - ;
        1    0    0     0     0    1    :  ?      :  1 ;
        1    0    1     0     0    1    :  ?      :  1 ;
        1    0    0     1     0    1    :  ?      :  1 ;
        0    1    0     0     0    1    :  ?      :  - ;
        0    1    1     0     0    1    :  ?      :  - ;
        0    1    0     1     0    1    :  ?      :  - ;
        0    0    0     0     0    1    :  ?      :  - ;
        0    0    1     0     0    1    :  ?      :  - ;
        0    0    0     1     0    1    :  ?      :  - ;
        0    0    1     0     0    0    :  ?      :  - ;
        1    0    1     0     0    0    :  ?      :  - ;
        0    1    1     0     0    0    :  ?      :  - ;
        0    0    0     1     0    0    :  ?      :  - ;
        1    0    0     1     0    0    :  ?      :  - ;
        0    1    0     1     0    0    :  ?      :  - ;
        1    1    ?     ?     ?    ?    :  ?      :  x ;
        ?    ?    1     1     ?    ?    :  ?      :  x ;
        ?    ?    ?     ?     1    1    :  ?      :  x ;
    endtable
endprimitive

primitive vudra_drcarry_1_ICO_F (ICO_F, A_T, A_F, CI_T, CI_F, P_T, P_F);
    output ICO_F;
    input  A_T, A_F, CI_T, CI_F, P_T, P_F;
    reg    ICO_F;

    table
    //  A_T  A_F  CI_T  CI_F  P_T  P_F  :  ICO_F  :  ICO_F+
        0    0    0     0     0    0    :  ?      :  0 ;
        1    0    0     0     0    0    :  ?      :  - ;
        0    1    0     0     0    0    :  ?      :  - ;
        0    0    1     0     1    0    :  ?      :  - ;
        1    0    1     0     1    0    :  ?      :  - ;
        0    1    1     0     1    0    :  ?      :  - ;
        0    0    0     1     1    0    :  ?      :  1 ;
        1    0    0     1     1    0    :  ?      :  1 ;
        0    1    0     1     1    0    :  ?      :  1 ;
        0    0    0     0     1    0    :  ?      :  - ;
        1    0    0     0     1    0    :  ?      :  - ;
        0    1    0     0     1    0    :  ?      :  - ;
        1    0    0     0     0    1    :  ?      :  - ;
        1    0    1     0     0    1    :  ?      :  - ;
        1    0    0     1     0    1    :  ?      :  - ;
        0    1    0     0     0    1    :  ?      :  1 ;
        0    1    1     0     0    1    :  ?      :  1 ;
        0    1    0     1     0    1    :  ?      :  1 ;
        0    0    0     0     0    1    :  ?      :  - ;
        0    0    1     0     0    1    :  ?      :  - ;
        0    0    0     1     0    1    :  ?      :  - ;
        0    0    1     0     0    0    :  ?      :  - ;
        1    0    1     0     0    0    :  ?      :  - ;
        0    1    1     0     0    0    :  ?      :  - ;
        0    0    0     1     0    0    :  ?      :  - ;
        1    0    0     1     0    0    :  ?      :  - ;
        0    1    0     1     0    0    :  ?      :  - ;
        1    1    ?     ?     ?    ?    :  ?      :  x ;
        ?    ?    1     1     ?    ?    :  ?      :  x ;
        ?    ?    ?     ?     1    1    :  ?      :  x ;
    endtable
endprimitive

module vudra_drcarry_1 (
    output CO_T,
    output CO_F,
    input  A_T,
    input  A_F,
    input  CI_T,
    input  CI_F,
    input  P_T,
    input  P_F
`ifdef USE_POWER_PINS
    ,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
`endif
);
    wire ICO_T, ICO_F;

    vudra_drcarry_1_ICO_T node_ICO_T (ICO_T, A_T, A_F, CI_T, CI_F, P_T, P_F);
    vudra_drcarry_1_ICO_F node_ICO_F (ICO_F, A_T, A_F, CI_T, CI_F, P_T, P_F);
    assign CO_T = ICO_T;
    assign CO_F = ICO_F;

    // cell_rise and cell_fall at input slew 0.04 ns, load 0.002 pF
    specify
        if (P_T) (CI_T => CO_T) = 0.3451;
        if (CI_T) (P_T => CO_T) = 0.3526;
        if ((~P_T & ~CI_T) & ~CI_F) (posedge A_T => (CO_T +: A_T)) = 0.3248;
        if (CI_T | CI_F) (A_T => CO_T) = 0.3526;
        if (CI_T) (A_F => CO_T) = 0.3485;
        if (~A_F) (posedge P_F => (CO_T +: P_F)) = 0.3404;
        if (~P_T & ~P_F) (CI_T => CO_T) = 0.7181;
        if (~P_T & ~P_F) (CI_F => CO_T) = 0.7359;
        if (~CI_T & ~CI_F) (P_T => CO_T) = 0.7339;
        if (~CI_T & ~CI_F) (negedge P_F => (CO_T +: P_F)) = 0.6805;
        if (~CI_T & ~CI_F) (negedge A_T => (CO_T +: A_T)) = 0.7339;
        if (~CI_T & ~CI_F) (A_F => CO_T) = 0.6980;
        if (P_T) (CI_F => CO_F) = 0.3522;
        if (CI_F) (P_T => CO_F) = 0.3670;
        if ((~P_T & ~CI_T) & ~CI_F) (posedge A_F => (CO_F +: A_F)) = 0.3213;
        if (CI_T | CI_F) (A_F => CO_F) = 0.3670;
        if (CI_F) (A_T => CO_F) = 0.3510;
        if (~A_T) (posedge P_F => (CO_F +: P_F)) = 0.3381;
        if (~P_T & ~P_F) (CI_T => CO_F) = 0.6523;
        if (~P_T & ~P_F) (CI_F => CO_F) = 0.7116;
        if (~CI_T & ~CI_F) (P_T => CO_F) = 0.7645;
        if (~CI_T & ~CI_F) (negedge P_F => (CO_F +: P_F)) = 0.6842;
        if (~CI_T & ~CI_F) (A_T => CO_F) = 0.7161;
        if (~CI_T & ~CI_F) (negedge A_F => (CO_F +: A_F)) = 0.7645;
    endspecify
endmodule
`endcelldefine

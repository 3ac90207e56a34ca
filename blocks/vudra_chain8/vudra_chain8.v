// ----------------------------------------------------------------------------
// vudra_chain8.v    eight-bit dual-rail carry chain with input latches
// ----------------------------------------------------------------------------
module vudra_chain8 (A_F, A_T, B_F, B_T, CI_F, CI_T, ACK, RESET_B, CO_F, CO_T);
    input  [7:0] A_T;
    input  [7:0] A_F;
    input  [7:0] B_T;
    input  [7:0] B_F;
    input        CI_T;
    input        CI_F;
    input        ACK;
    input        RESET_B;
    output [7:0] CO_T;
    output [7:0] CO_F;

    wire         en;
    wire   [7:0] la_t;
    wire   [7:0] la_f;
    wire   [7:0] lb_t;
    wire   [7:0] lb_f;
    wire   [7:0] p_t;
    wire   [7:0] p_f;
    wire         lci_t;
    wire         lci_f;

    // latch enable
    vudra_inv_1 ack_inv (.A(ACK), .Y(en));

    // carry-in latches
    vudra_c2r_1 lat_ci_t (.A(CI_T), .B(en), .RESET_B(RESET_B), .Y(lci_t));
    vudra_c2r_1 lat_ci_f (.A(CI_F), .B(en), .RESET_B(RESET_B), .Y(lci_f));

    // bit 0
    vudra_c2r_1 lat_a_t0   (.A(A_T[0]), .B(en), .RESET_B(RESET_B), .Y(la_t[0]));
    vudra_c2r_1 lat_a_f0   (.A(A_F[0]), .B(en), .RESET_B(RESET_B), .Y(la_f[0]));
    vudra_c2r_1 lat_b_t0   (.A(B_T[0]), .B(en), .RESET_B(RESET_B), .Y(lb_t[0]));
    vudra_c2r_1 lat_b_f0   (.A(B_F[0]), .B(en), .RESET_B(RESET_B), .Y(lb_f[0]));
    vudra_drprop_1 prop0 (.A_T(la_t[0]), .A_F(la_f[0]), .B_T(lb_t[0]), .B_F(lb_f[0]),
                          .P_T(p_t[0]), .P_F(p_f[0]));
    vudra_drcarry_1 carry0 (.A_T(la_t[0]), .A_F(la_f[0]), .P_T(p_t[0]), .P_F(p_f[0]),
                            .CI_T(lci_t), .CI_F(lci_f), .CO_T(CO_T[0]), .CO_F(CO_F[0]));

    // bit 1
    vudra_c2r_1 lat_a_t1   (.A(A_T[1]), .B(en), .RESET_B(RESET_B), .Y(la_t[1]));
    vudra_c2r_1 lat_a_f1   (.A(A_F[1]), .B(en), .RESET_B(RESET_B), .Y(la_f[1]));
    vudra_c2r_1 lat_b_t1   (.A(B_T[1]), .B(en), .RESET_B(RESET_B), .Y(lb_t[1]));
    vudra_c2r_1 lat_b_f1   (.A(B_F[1]), .B(en), .RESET_B(RESET_B), .Y(lb_f[1]));
    vudra_drprop_1 prop1 (.A_T(la_t[1]), .A_F(la_f[1]), .B_T(lb_t[1]), .B_F(lb_f[1]),
                          .P_T(p_t[1]), .P_F(p_f[1]));
    vudra_drcarry_1 carry1 (.A_T(la_t[1]), .A_F(la_f[1]), .P_T(p_t[1]), .P_F(p_f[1]),
                            .CI_T(CO_T[0]), .CI_F(CO_F[0]), .CO_T(CO_T[1]), .CO_F(CO_F[1]));

    // bit 2
    vudra_c2r_1 lat_a_t2   (.A(A_T[2]), .B(en), .RESET_B(RESET_B), .Y(la_t[2]));
    vudra_c2r_1 lat_a_f2   (.A(A_F[2]), .B(en), .RESET_B(RESET_B), .Y(la_f[2]));
    vudra_c2r_1 lat_b_t2   (.A(B_T[2]), .B(en), .RESET_B(RESET_B), .Y(lb_t[2]));
    vudra_c2r_1 lat_b_f2   (.A(B_F[2]), .B(en), .RESET_B(RESET_B), .Y(lb_f[2]));
    vudra_drprop_1 prop2 (.A_T(la_t[2]), .A_F(la_f[2]), .B_T(lb_t[2]), .B_F(lb_f[2]),
                          .P_T(p_t[2]), .P_F(p_f[2]));
    vudra_drcarry_1 carry2 (.A_T(la_t[2]), .A_F(la_f[2]), .P_T(p_t[2]), .P_F(p_f[2]),
                            .CI_T(CO_T[1]), .CI_F(CO_F[1]), .CO_T(CO_T[2]), .CO_F(CO_F[2]));

    // bit 3
    vudra_c2r_1 lat_a_t3   (.A(A_T[3]), .B(en), .RESET_B(RESET_B), .Y(la_t[3]));
    vudra_c2r_1 lat_a_f3   (.A(A_F[3]), .B(en), .RESET_B(RESET_B), .Y(la_f[3]));
    vudra_c2r_1 lat_b_t3   (.A(B_T[3]), .B(en), .RESET_B(RESET_B), .Y(lb_t[3]));
    vudra_c2r_1 lat_b_f3   (.A(B_F[3]), .B(en), .RESET_B(RESET_B), .Y(lb_f[3]));
    vudra_drprop_1 prop3 (.A_T(la_t[3]), .A_F(la_f[3]), .B_T(lb_t[3]), .B_F(lb_f[3]),
                          .P_T(p_t[3]), .P_F(p_f[3]));
    vudra_drcarry_1 carry3 (.A_T(la_t[3]), .A_F(la_f[3]), .P_T(p_t[3]), .P_F(p_f[3]),
                            .CI_T(CO_T[2]), .CI_F(CO_F[2]), .CO_T(CO_T[3]), .CO_F(CO_F[3]));

    // bit 4
    vudra_c2r_1 lat_a_t4   (.A(A_T[4]), .B(en), .RESET_B(RESET_B), .Y(la_t[4]));
    vudra_c2r_1 lat_a_f4   (.A(A_F[4]), .B(en), .RESET_B(RESET_B), .Y(la_f[4]));
    vudra_c2r_1 lat_b_t4   (.A(B_T[4]), .B(en), .RESET_B(RESET_B), .Y(lb_t[4]));
    vudra_c2r_1 lat_b_f4   (.A(B_F[4]), .B(en), .RESET_B(RESET_B), .Y(lb_f[4]));
    vudra_drprop_1 prop4 (.A_T(la_t[4]), .A_F(la_f[4]), .B_T(lb_t[4]), .B_F(lb_f[4]),
                          .P_T(p_t[4]), .P_F(p_f[4]));
    vudra_drcarry_1 carry4 (.A_T(la_t[4]), .A_F(la_f[4]), .P_T(p_t[4]), .P_F(p_f[4]),
                            .CI_T(CO_T[3]), .CI_F(CO_F[3]), .CO_T(CO_T[4]), .CO_F(CO_F[4]));

    // bit 5
    vudra_c2r_1 lat_a_t5   (.A(A_T[5]), .B(en), .RESET_B(RESET_B), .Y(la_t[5]));
    vudra_c2r_1 lat_a_f5   (.A(A_F[5]), .B(en), .RESET_B(RESET_B), .Y(la_f[5]));
    vudra_c2r_1 lat_b_t5   (.A(B_T[5]), .B(en), .RESET_B(RESET_B), .Y(lb_t[5]));
    vudra_c2r_1 lat_b_f5   (.A(B_F[5]), .B(en), .RESET_B(RESET_B), .Y(lb_f[5]));
    vudra_drprop_1 prop5 (.A_T(la_t[5]), .A_F(la_f[5]), .B_T(lb_t[5]), .B_F(lb_f[5]),
                          .P_T(p_t[5]), .P_F(p_f[5]));
    vudra_drcarry_1 carry5 (.A_T(la_t[5]), .A_F(la_f[5]), .P_T(p_t[5]), .P_F(p_f[5]),
                            .CI_T(CO_T[4]), .CI_F(CO_F[4]), .CO_T(CO_T[5]), .CO_F(CO_F[5]));

    // bit 6
    vudra_c2r_1 lat_a_t6   (.A(A_T[6]), .B(en), .RESET_B(RESET_B), .Y(la_t[6]));
    vudra_c2r_1 lat_a_f6   (.A(A_F[6]), .B(en), .RESET_B(RESET_B), .Y(la_f[6]));
    vudra_c2r_1 lat_b_t6   (.A(B_T[6]), .B(en), .RESET_B(RESET_B), .Y(lb_t[6]));
    vudra_c2r_1 lat_b_f6   (.A(B_F[6]), .B(en), .RESET_B(RESET_B), .Y(lb_f[6]));
    vudra_drprop_1 prop6 (.A_T(la_t[6]), .A_F(la_f[6]), .B_T(lb_t[6]), .B_F(lb_f[6]),
                          .P_T(p_t[6]), .P_F(p_f[6]));
    vudra_drcarry_1 carry6 (.A_T(la_t[6]), .A_F(la_f[6]), .P_T(p_t[6]), .P_F(p_f[6]),
                            .CI_T(CO_T[5]), .CI_F(CO_F[5]), .CO_T(CO_T[6]), .CO_F(CO_F[6]));

    // bit 7
    vudra_c2r_1 lat_a_t7   (.A(A_T[7]), .B(en), .RESET_B(RESET_B), .Y(la_t[7]));
    vudra_c2r_1 lat_a_f7   (.A(A_F[7]), .B(en), .RESET_B(RESET_B), .Y(la_f[7]));
    vudra_c2r_1 lat_b_t7   (.A(B_T[7]), .B(en), .RESET_B(RESET_B), .Y(lb_t[7]));
    vudra_c2r_1 lat_b_f7   (.A(B_F[7]), .B(en), .RESET_B(RESET_B), .Y(lb_f[7]));
    vudra_drprop_1 prop7 (.A_T(la_t[7]), .A_F(la_f[7]), .B_T(lb_t[7]), .B_F(lb_f[7]),
                          .P_T(p_t[7]), .P_F(p_f[7]));
    vudra_drcarry_1 carry7 (.A_T(la_t[7]), .A_F(la_f[7]), .P_T(p_t[7]), .P_F(p_f[7]),
                            .CI_T(CO_T[6]), .CI_F(CO_F[6]), .CO_T(CO_T[7]), .CO_F(CO_F[7]));

endmodule

// ----------------------------------------------------------------------------
// vudra_invchain.v    inverter chains and the central cells
// ----------------------------------------------------------------------------
module vudra_invchain (A, RESET_B, Y, C, P_T, P_F, CO_T, CO_F);
    input  [7:0] A;
    input        RESET_B;
    output [7:0] Y;
    output [7:0] C;
    output [3:0] P_T;
    output [3:0] P_F;
    output [1:0] CO_T;
    output [1:0] CO_F;

    wire   [7:1] chain0;
    wire   [7:1] chain1;
    wire   [7:1] chain2;
    wire   [7:1] chain3;
    wire   [7:1] chain4;
    wire   [7:1] chain5;
    wire   [7:1] chain6;
    wire   [7:1] chain7;

    // chain 0
    vudra_inv_1 inv0_0 (.A(A[0]), .Y(chain0[1]));
    vudra_inv_1 inv0_1 (.A(chain0[1]), .Y(chain0[2]));
    vudra_inv_1 inv0_2 (.A(chain0[2]), .Y(chain0[3]));
    vudra_inv_1 inv0_3 (.A(chain0[3]), .Y(chain0[4]));
    vudra_inv_1 inv0_4 (.A(chain0[4]), .Y(chain0[5]));
    vudra_inv_1 inv0_5 (.A(chain0[5]), .Y(chain0[6]));
    vudra_inv_1 inv0_6 (.A(chain0[6]), .Y(chain0[7]));
    vudra_inv_1 inv0_7 (.A(chain0[7]), .Y(Y[0]));

    // chain 1
    vudra_inv_1 inv1_0 (.A(A[1]), .Y(chain1[1]));
    vudra_inv_1 inv1_1 (.A(chain1[1]), .Y(chain1[2]));
    vudra_inv_1 inv1_2 (.A(chain1[2]), .Y(chain1[3]));
    vudra_inv_1 inv1_3 (.A(chain1[3]), .Y(chain1[4]));
    vudra_inv_1 inv1_4 (.A(chain1[4]), .Y(chain1[5]));
    vudra_inv_1 inv1_5 (.A(chain1[5]), .Y(chain1[6]));
    vudra_inv_1 inv1_6 (.A(chain1[6]), .Y(chain1[7]));
    vudra_inv_1 inv1_7 (.A(chain1[7]), .Y(Y[1]));

    // chain 2
    vudra_inv_1 inv2_0 (.A(A[2]), .Y(chain2[1]));
    vudra_inv_1 inv2_1 (.A(chain2[1]), .Y(chain2[2]));
    vudra_inv_1 inv2_2 (.A(chain2[2]), .Y(chain2[3]));
    vudra_inv_1 inv2_3 (.A(chain2[3]), .Y(chain2[4]));
    vudra_inv_1 inv2_4 (.A(chain2[4]), .Y(chain2[5]));
    vudra_inv_1 inv2_5 (.A(chain2[5]), .Y(chain2[6]));
    vudra_inv_1 inv2_6 (.A(chain2[6]), .Y(chain2[7]));
    vudra_inv_1 inv2_7 (.A(chain2[7]), .Y(Y[2]));

    // chain 3
    vudra_inv_1 inv3_0 (.A(A[3]), .Y(chain3[1]));
    vudra_inv_1 inv3_1 (.A(chain3[1]), .Y(chain3[2]));
    vudra_inv_1 inv3_2 (.A(chain3[2]), .Y(chain3[3]));
    vudra_inv_1 inv3_3 (.A(chain3[3]), .Y(chain3[4]));
    vudra_inv_1 inv3_4 (.A(chain3[4]), .Y(chain3[5]));
    vudra_inv_1 inv3_5 (.A(chain3[5]), .Y(chain3[6]));
    vudra_inv_1 inv3_6 (.A(chain3[6]), .Y(chain3[7]));
    vudra_inv_1 inv3_7 (.A(chain3[7]), .Y(Y[3]));

    // chain 4
    vudra_inv_1 inv4_0 (.A(A[4]), .Y(chain4[1]));
    vudra_inv_1 inv4_1 (.A(chain4[1]), .Y(chain4[2]));
    vudra_inv_1 inv4_2 (.A(chain4[2]), .Y(chain4[3]));
    vudra_inv_1 inv4_3 (.A(chain4[3]), .Y(chain4[4]));
    vudra_inv_1 inv4_4 (.A(chain4[4]), .Y(chain4[5]));
    vudra_inv_1 inv4_5 (.A(chain4[5]), .Y(chain4[6]));
    vudra_inv_1 inv4_6 (.A(chain4[6]), .Y(chain4[7]));
    vudra_inv_1 inv4_7 (.A(chain4[7]), .Y(Y[4]));

    // chain 5
    vudra_inv_1 inv5_0 (.A(A[5]), .Y(chain5[1]));
    vudra_inv_1 inv5_1 (.A(chain5[1]), .Y(chain5[2]));
    vudra_inv_1 inv5_2 (.A(chain5[2]), .Y(chain5[3]));
    vudra_inv_1 inv5_3 (.A(chain5[3]), .Y(chain5[4]));
    vudra_inv_1 inv5_4 (.A(chain5[4]), .Y(chain5[5]));
    vudra_inv_1 inv5_5 (.A(chain5[5]), .Y(chain5[6]));
    vudra_inv_1 inv5_6 (.A(chain5[6]), .Y(chain5[7]));
    vudra_inv_1 inv5_7 (.A(chain5[7]), .Y(Y[5]));

    // chain 6
    vudra_inv_1 inv6_0 (.A(A[6]), .Y(chain6[1]));
    vudra_inv_1 inv6_1 (.A(chain6[1]), .Y(chain6[2]));
    vudra_inv_1 inv6_2 (.A(chain6[2]), .Y(chain6[3]));
    vudra_inv_1 inv6_3 (.A(chain6[3]), .Y(chain6[4]));
    vudra_inv_1 inv6_4 (.A(chain6[4]), .Y(chain6[5]));
    vudra_inv_1 inv6_5 (.A(chain6[5]), .Y(chain6[6]));
    vudra_inv_1 inv6_6 (.A(chain6[6]), .Y(chain6[7]));
    vudra_inv_1 inv6_7 (.A(chain6[7]), .Y(Y[6]));

    // chain 7
    vudra_inv_1 inv7_0 (.A(A[7]), .Y(chain7[1]));
    vudra_inv_1 inv7_1 (.A(chain7[1]), .Y(chain7[2]));
    vudra_inv_1 inv7_2 (.A(chain7[2]), .Y(chain7[3]));
    vudra_inv_1 inv7_3 (.A(chain7[3]), .Y(chain7[4]));
    vudra_inv_1 inv7_4 (.A(chain7[4]), .Y(chain7[5]));
    vudra_inv_1 inv7_5 (.A(chain7[5]), .Y(chain7[6]));
    vudra_inv_1 inv7_6 (.A(chain7[6]), .Y(chain7[7]));
    vudra_inv_1 inv7_7 (.A(chain7[7]), .Y(Y[7]));

    // C-elements on the outputs of neighbouring chains
    vudra_c2r_1 join0 (.A(Y[0]), .B(Y[1]), .RESET_B(RESET_B), .Y(C[0]));
    vudra_c2r_1 join1 (.A(Y[1]), .B(Y[2]), .RESET_B(RESET_B), .Y(C[1]));
    vudra_c2r_1 join2 (.A(Y[2]), .B(Y[3]), .RESET_B(RESET_B), .Y(C[2]));
    vudra_c2r_1 join3 (.A(Y[3]), .B(Y[4]), .RESET_B(RESET_B), .Y(C[3]));
    vudra_c2r_1 join4 (.A(Y[4]), .B(Y[5]), .RESET_B(RESET_B), .Y(C[4]));
    vudra_c2r_1 join5 (.A(Y[5]), .B(Y[6]), .RESET_B(RESET_B), .Y(C[5]));
    vudra_c2r_1 join6 (.A(Y[6]), .B(Y[7]), .RESET_B(RESET_B), .Y(C[6]));
    vudra_c2r_1 join7 (.A(Y[7]), .B(Y[0]), .RESET_B(RESET_B), .Y(C[7]));

    // propagate gates on pairs of outputs taken as rails
    vudra_drprop_1 prop0 (.A_T(C[0]), .A_F(C[1]), .B_T(C[2]), .B_F(C[3]), .P_T(P_T[0]), .P_F(P_F[0]));
    vudra_drprop_1 prop1 (.A_T(C[4]), .A_F(C[5]), .B_T(C[6]), .B_F(C[7]), .P_T(P_T[1]), .P_F(P_F[1]));
    vudra_drprop_1 prop2 (.A_T(Y[0]), .A_F(Y[1]), .B_T(Y[2]), .B_F(Y[3]), .P_T(P_T[2]), .P_F(P_F[2]));
    vudra_drprop_1 prop3 (.A_T(Y[4]), .A_F(Y[5]), .B_T(Y[6]), .B_F(Y[7]), .P_T(P_T[3]), .P_F(P_F[3]));

    // carry gates on the propagate outputs
    vudra_drcarry_1 carry0 (.P_T(P_T[0]), .P_F(P_F[0]), .CI_T(P_T[2]), .CI_F(P_F[2]), .A_T(C[0]), .A_F(C[1]),
                            .CO_T(CO_T[0]), .CO_F(CO_F[0]));
    vudra_drcarry_1 carry1 (.P_T(P_T[1]), .P_F(P_F[1]), .CI_T(P_T[3]), .CI_F(P_F[3]), .A_T(C[4]), .A_F(C[5]),
                            .CO_T(CO_T[1]), .CO_F(CO_F[1]));

endmodule

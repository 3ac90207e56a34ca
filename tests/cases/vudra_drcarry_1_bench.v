// ----------------------------------------------------------------------------
// vudra_drcarry_1_bench.v    carry, early and return edges of the carry gate
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module vudra_drcarry_1_bench;
    reg  A_T, A_F, CI_T, CI_F, P_T, P_F;
    wire CO_T, CO_F;

    vudra_drcarry_1 dut (.CO_T(CO_T), .CO_F(CO_F), .A_T(A_T), .A_F(A_F), .CI_T(CI_T), .CI_F(CI_F),
                         .P_T(P_T), .P_F(P_F));

    // each vector holds for 5 ns, well past every path delay; A and P move in one step
    task apply(input [5:0] vector);
        begin
            {A_T, A_F, CI_T, CI_F, P_T, P_F} = vector;
            #5 $display("step %b %b %b %b %b %b %b %b", A_T, A_F, CI_T, CI_F, P_T, P_F, CO_T, CO_F);
        end
    endtask

    always @(CO_T) $display("edge CO_T %b %0.3f", CO_T, $realtime);
    always @(CO_F) $display("edge CO_F %b %0.3f", CO_F, $realtime);

    initial begin
        apply(6'b000000);

        // CO_T early from A, then A and P leave with CI spacer
        apply(6'b100001);
        apply(6'b000000);

        // carry from CI_T under P true, A and P leaving last
        apply(6'b010010);
        apply(6'b011010);
        apply(6'b010010);
        apply(6'b000000);

        // CI_T first, A and P arriving last, CI leaving last
        apply(6'b001000);
        apply(6'b101010);
        apply(6'b001000);
        apply(6'b000000);
        apply(6'b001000);
        apply(6'b011010);
        apply(6'b001000);
        apply(6'b000000);

        // CI_F first, CO_T from A under P false
        apply(6'b000100);
        apply(6'b100101);
        apply(6'b000100);
        apply(6'b000000);

        // CO_F likewise
        apply(6'b010001);
        apply(6'b000000);
        apply(6'b100010);
        apply(6'b100110);
        apply(6'b100010);
        apply(6'b000000);
        apply(6'b000100);
        apply(6'b010110);
        apply(6'b000100);
        apply(6'b000000);
        apply(6'b000100);
        apply(6'b100110);
        apply(6'b000100);
        apply(6'b000000);
        apply(6'b001000);
        apply(6'b011001);
        apply(6'b001000);
        apply(6'b000000);

        // a new P before CI has returned to spacer, so both rails end high
        apply(6'b001000);
        apply(6'b011001);
        apply(6'b001000);
        apply(6'b101010);
        apply(6'b001000);
        apply(6'b000000);

        // illegal pairs
        apply(6'b110001);
        apply(6'b000000);
        apply(6'b001100);
        apply(6'b000000);
        apply(6'b000011);
        apply(6'b000000);
        $finish;
    end
endmodule

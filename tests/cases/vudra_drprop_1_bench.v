// ----------------------------------------------------------------------------
// vudra_drprop_1_bench.v    codes, held states and spacers of the propagate gate
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module vudra_drprop_1_bench;
    reg  A_T, A_F, B_T, B_F;
    wire P_T, P_F;

    vudra_drprop_1 dut (.P_T(P_T), .P_F(P_F), .A_T(A_T), .A_F(A_F), .B_T(B_T), .B_F(B_F));

    // each vector holds for 5 ns, well past every path delay
    task apply(input [3:0] vector);
        begin
            {A_T, A_F, B_T, B_F} = vector;
            #5 $display("step %b %b %b %b %b %b", A_T, A_F, B_T, B_F, P_T, P_F);
        end
    endtask

    always @(P_T) $display("edge P_T %b %0.3f", P_T, $realtime);
    always @(P_F) $display("edge P_F %b %0.3f", P_F, $realtime);

    initial begin
        apply(4'b0000);

        // P_T from each code, each input arriving last, each input leaving last
        apply(4'b1000);
        apply(4'b1001);
        apply(4'b1000);
        apply(4'b0000);
        apply(4'b0001);
        apply(4'b1001);
        apply(4'b0001);
        apply(4'b0000);
        apply(4'b0100);
        apply(4'b0110);
        apply(4'b0100);
        apply(4'b0110);
        apply(4'b0010);
        apply(4'b0000);
        apply(4'b0010);
        apply(4'b0110);
        apply(4'b0100);
        apply(4'b0000);

        // P_F likewise
        apply(4'b1000);
        apply(4'b1010);
        apply(4'b0010);
        apply(4'b0000);
        apply(4'b0010);
        apply(4'b1010);
        apply(4'b1000);
        apply(4'b0000);
        apply(4'b0100);
        apply(4'b0101);
        apply(4'b0001);
        apply(4'b0000);
        apply(4'b0001);
        apply(4'b0101);
        apply(4'b0100);
        apply(4'b0000);

        // B changes code without a spacer, so both rails end high
        apply(4'b1000);
        apply(4'b1010);
        apply(4'b1000);
        apply(4'b1001);
        apply(4'b0001);
        apply(4'b0000);

        // illegal pairs
        apply(4'b1100);
        apply(4'b0000);
        apply(4'b0011);
        apply(4'b0000);
        $finish;
    end
endmodule

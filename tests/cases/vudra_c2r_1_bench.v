// ----------------------------------------------------------------------------
// vudra_c2r_1_bench.v    reset, set, hold and clear of the C-element
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps
module vudra_c2r_1_bench;
    reg  A, B, RESET_B;
    wire Y;

    vudra_c2r_1 dut (.Y(Y), .A(A), .B(B), .RESET_B(RESET_B));

    // each vector holds for 5 ns, well past every path delay
    task apply(input [2:0] vector);
        begin
            {A, B, RESET_B} = vector;
            #5 $display("step %b %b %b %b", A, B, RESET_B, Y);
        end
    endtask

    always @(Y) $display("edge %b %0.3f", Y, $realtime);

    initial begin
        // reset with every input level, then release with both inputs high
        apply(3'b000);
        apply(3'b100);
        apply(3'b010);
        apply(3'b110);
        apply(3'b111);

        // hold high, clear, hold low, set
        apply(3'b011);
        apply(3'b001);
        apply(3'b101);
        apply(3'b111);
        apply(3'b101);
        apply(3'b001);
        apply(3'b011);
        apply(3'b111);

        // reset from a held high state
        apply(3'b011);
        apply(3'b010);
        apply(3'b011);

        // reset from both inputs high, then from the other held high state
        apply(3'b111);
        apply(3'b110);
        apply(3'b111);
        apply(3'b101);
        apply(3'b100);
        apply(3'b101);
        $finish;
    end
endmodule

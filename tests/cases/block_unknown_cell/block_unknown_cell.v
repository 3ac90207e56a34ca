// ----------------------------------------------------------------------------
// block_unknown_cell.v    a netlist naming a cell with no LEF
// ----------------------------------------------------------------------------
module block_unknown_cell (input A, output Y);
    wire middle;
    vudra_inv_1   first  (.A(A), .Y(middle));
    vudra_nand2_1 second (.A(middle), .B(A), .Y(Y));
endmodule

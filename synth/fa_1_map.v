// ============================================================================
// fa_1_map.v : Yosys full adders onto sky130_fd_sc_hd__fa_1
// ============================================================================

// extract_fa writes one $fa cell per bit. The ports are scalars because a
// [0:0] vector port passes its single-bit-vector attribute on to the carry
// net, which write_verilog then declares as a vector. A wider $fa is left
// unmapped, and map.ys stops on it.
(* techmap_celltype = "$fa" *)
module fa_1_map #(
    parameter WIDTH = 1
) (
    input  wire A,
    input  wire B,
    input  wire C,
    output wire X,
    output wire Y
);

    wire _TECHMAP_FAIL_ = WIDTH != 1;

    // X is the carry and Y the sum
    sky130_fd_sc_hd__fa_1 adder (
        .A    (A),
        .B    (B),
        .CIN  (C),
        .COUT (X),
        .SUM  (Y)
    );

endmodule

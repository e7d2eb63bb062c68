// ============================================================================
// power_demo.v : multiplexer bank, parity tree and AND-OR-invert terms
// ============================================================================

module power_demo (
    input  wire       select,
    input  wire [3:0] mux_a,
    input  wire [3:0] mux_b,
    output wire [3:0] mux_y_n,

    input  wire [7:0] parity_in,
    output wire       parity,

    input  wire [1:0] aoi_a1,
    input  wire [1:0] aoi_a2,
    input  wire [1:0] aoi_b1,
    input  wire [1:0] aoi_b2,
    input  wire [1:0] aoi_c1,
    output wire [1:0] aoi_y
);

    // inverting multiplexer bank
    // The output is inverted so that abc maps each bit onto one mux2i_2,
    // whose output is inverted too, rather than onto three nand2_1.
    assign mux_y_n = ~(select ? mux_b : mux_a);

    // parity tree
    assign parity = ^parity_in;

    // AND-OR-invert terms
    assign aoi_y = ~((aoi_a1 & aoi_a2) | (aoi_b1 & aoi_b2) | aoi_c1);

endmodule

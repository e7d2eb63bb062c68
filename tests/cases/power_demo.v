// ============================================================================
// power_demo.v : multiplexer bank, parity tree, AND-OR-invert terms, bus
// ============================================================================

module power_demo (
`ifdef THREE_STATE_BUS
    input  wire       bus_enable_n,
    input  wire [1:0] bus_data,
    output wire [1:0] bus,
`endif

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

`ifdef THREE_STATE_BUS
    // three-state bus, driven while bus_enable_n is low
    bufif0 bus_driver0 (bus[0], bus_data[0], bus_enable_n);
    bufif0 bus_driver1 (bus[1], bus_data[1], bus_enable_n);
`endif

endmodule

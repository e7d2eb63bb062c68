// ============================================================================
// power_demo.v : multiplexer bank, parity tree, AND-OR-invert terms, adder, bus
// ============================================================================

// The adder part stands behind DEMO_ADDER and the bus behind THREE_STATE_BUS,
// which ebbwatt map defines only when the library holds fa_1, or ebufn_4, with
// its internal power.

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
`ifdef DEMO_ADDER
    ,
    input  wire [1:0] adder_a,
    input  wire [1:0] adder_b,
    input  wire       adder_carry_in,
    output wire [1:0] adder_sum,
    output wire       adder_carry_out
`endif
);

    // inverting multiplexer bank
    // The output is inverted so that abc maps each bit onto one mux2i_2,
    // whose output is inverted too, rather than onto three nand2_1.
    assign mux_y_n = ~(select ? mux_b : mux_a);

    // parity tree
    assign parity = ^parity_in;

    // AND-OR-invert terms
    assign aoi_y = ~((aoi_a1 & aoi_a2) | (aoi_b1 & aoi_b2) | aoi_c1);

`ifdef DEMO_ADDER
    // 2-bit ripple-carry adder
    power_demo_adder adder (
        .a         (adder_a),
        .b         (adder_b),
        .carry_in  (adder_carry_in),
        .sum       (adder_sum),
        .carry_out (adder_carry_out)
    );
`endif

`ifdef THREE_STATE_BUS
    // three-state bus, driven while bus_enable_n is low
    bufif0 bus_driver0 (bus[0], bus_data[0], bus_enable_n);
    bufif0 bus_driver1 (bus[1], bus_data[1], bus_enable_n);
`endif

endmodule

// ----------------------------------------------------------------------------
// Adder part
// ----------------------------------------------------------------------------
// synth/map.ys extracts one full adder per bit and maps it onto fa_1.
`ifdef DEMO_ADDER
module power_demo_adder (
    input  wire [1:0] a,
    input  wire [1:0] b,
    input  wire       carry_in,
    output wire [1:0] sum,
    output wire       carry_out
);

    assign {carry_out, sum} = a + b + carry_in;

endmodule
`endif

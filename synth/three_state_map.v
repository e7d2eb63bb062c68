// ============================================================================
// three_state_map.v : three-state buffers onto ebufn_4
// ============================================================================

// ebufn_4 is enabled while TE_B is low, so the buffer's enable is inverted, and
// abc maps the inverter with the rest of the logic.
module \$_TBUF_ (input A, input E, output Y);
    wire disable_n;
    \$_NOT_ invert (.A(E), .Y(disable_n));
    sky130_fd_sc_hd__ebufn_4 _TECHMAP_REPLACE_ (.A(A), .TE_B(disable_n), .Z(Y));
endmodule

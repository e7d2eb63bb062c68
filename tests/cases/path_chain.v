// ============================================================================
// path_chain.v : timed chain of the target cells
// ============================================================================

module path_chain (in, tie_high, tie_low, out);
    input  in;
    input  tie_high;
    input  tie_low;
    output out;
    wire   n1, n2, n3, n4;

    sky130_fd_sc_hd__clkinv_8 u1 (.A(in), .Y(n1));
    sky130_fd_sc_hd__xnor2_1  u2 (.A(n1), .B(tie_low), .Y(n2));
    sky130_fd_sc_hd__a221oi_1 u3 (.A1(n2), .A2(tie_high), .B1(tie_high), .B2(tie_low), .C1(tie_low), .Y(n3));
    sky130_fd_sc_hd__mux2i_2  u4 (.A0(n3), .A1(tie_high), .S(tie_low), .Y(n4));
    sky130_fd_sc_hd__fa_1     u5 (.A(n4), .B(tie_low), .CIN(tie_high), .COUT(out));
endmodule

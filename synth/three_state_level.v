// ============================================================================
// three_state_level.v : three-state buffers as levels for the proof
// ============================================================================

// The SAT solver has no model of a floating output. A disabled buffer is given a
// low output on both sides of the miter, so a wrong enable differs wherever the
// data is high.
module \$tribuf (A, EN, Y);
    parameter WIDTH = 1;
    input  [WIDTH-1:0] A;
    input              EN;
    output [WIDTH-1:0] Y;
    assign Y = EN ? A : {WIDTH{1'b0}};
endmodule

// ==============================================================================
// cml_buf_2.v: behavioural model of the CML buffer
// ==============================================================================

module cml_buf_2 (
    input  wire A,
    input  wire A_N,
    output wire Y,
    output wire Y_N,
    input  wire VB,
    inout  wire VCC,
    inout  wire VEE
);

    // A_N is taken as the complement of A, so only A sets the outputs
    assign Y   = A;
    assign Y_N = !A;

endmodule

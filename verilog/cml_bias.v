// ==============================================================================
// cml_bias.v: tail bias generator, supply and bias ports only
// ==============================================================================

module cml_bias (
    input  wire IREF,
    output wire VB,
    inout  wire VCC,
    inout  wire VEE
);

endmodule

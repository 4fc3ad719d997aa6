// ==============================================================================
// cml_dff_2.v: behavioural model of the voted CML D flip-flop
// ==============================================================================

module cml_dff_2 (
    input  wire D,
    input  wire D_N,
    input  wire CLK,
    input  wire CLK_N,
    output reg  Q,
    output wire Q_N,
    input  wire VB,
    inout  wire VCC,
    inout  wire VEE
);

    // D_N and CLK_N are taken as the complements of D and CLK; the six
    // voted copies hold one value, so the model stores one bit
    always @(posedge CLK)
        Q <= D;

    assign Q_N = !Q;

endmodule

// Integral path alone (sync, accumulator, modulator) for the transistor loop deck,
// with one input and one output vector for d_cosim. A low rstb loads the preset, as
// the sequencer does at closing, and the gain stays at KI.
`timescale 1ps/1ps

module integral_cosim #(
    parameter [7:0] PRESET = 8'd128,
    parameter [3:0] KI     = 4'd7
) (
    input  [3:0] din,
    output [7:0] code
);

    wire ref_clk = din[0];
    wire sign    = din[1];
    wire rstb    = din[2];
    wire hold    = din[3];

    wire        up;
    wire [21:0] acc;

    kaurel_sync sync (
        .clk (ref_clk),
        .d   (sign),
        .q   (up)
    );

    kaurel_integ integ (
        .clk     (ref_clk),
        .rstb    (1'b1),
        .load    (!rstb),
        .hold    (hold),
        .up      (up),
        .back    (1'b0),
        .ki      (KI),
        .preset  (PRESET),
        .acc     (acc),
        .rail    (),
        .pressed ()
    );

    kaurel_sdm sdm (
        .clk  (ref_clk),
        .rstb (rstb),
        .acc  (acc),
        .code (code)
    );

endmodule

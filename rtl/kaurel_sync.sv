// Two-flop synchroniser for the sign flop output
`timescale 1ps/1ps

module kaurel_sync (
    input  logic clk,
    input  logic d,
    output logic q
);

    // No reset here: a reset value would be taken as a real sign and step the
    // accumulator once after rstb rises. Hold rstb low for two ref cycles instead.
    logic meta;

    always_ff @(posedge clk) begin
        meta <= d;
        q    <= meta;
    end

endmodule

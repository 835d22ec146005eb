// Integral path alone for the transistor loop deck: the first loop's 16-bit
// accumulator at a fixed gain and its first-order modulator, under one input and one
// output vector for d_cosim. The transistor loop keeps it until the whole logic can
// end that run (the logic's own accumulator is wider and geared).
`timescale 1ps/1ps

module integral_cosim #(
    parameter [7:0] PRESET = 8'd128,
    parameter [3:0] KI     = 4'd4
) (
    input  [3:0] din,
    output [7:0] code
);

    wire ref_clk = din[0];
    wire sign    = din[1];
    wire rstb    = din[2];
    wire hold    = din[3];

    wire up;

    kaurel_sync sync (
        .clk (ref_clk),
        .d   (sign),
        .q   (up)
    );

    // accumulator, saturating; a low rstb loads the preset with 0x80 below it
    localparam logic [15:0] TOP = 16'hffff;

    logic [15:0] acc;
    logic [8:0]  step;
    logic [16:0] raised;
    logic [16:0] lowered;

    assign step    = (KI > 4'd8) ? 9'd256 : (9'd1 << KI);
    assign raised  = {1'b0, acc} + {8'd0, step};
    assign lowered = {1'b0, acc} - {8'd0, step};

    always_ff @(posedge ref_clk) begin
        if (!rstb)
            acc <= {PRESET, 8'h80};
        else if (!hold)
            acc <= up ? (raised[16] ? TOP : raised[15:0]) : (lowered[16] ? 16'd0 : lowered[15:0]);
    end

    // modulator: the low byte's carry bumps the top byte
    logic [7:0] residue;
    logic [8:0] sum;
    logic [8:0] bumped;

    assign sum    = {1'b0, residue} + {1'b0, acc[7:0]};
    assign bumped = {1'b0, acc[15:8]} + {8'd0, sum[8]};
    assign code   = bumped[8] ? 8'hff : bumped[7:0];

    always_ff @(posedge ref_clk) begin
        if (!rstb)
            residue <= 8'd0;
        else
            residue <= sum[7:0];
    end

endmodule

// First-order sigma-delta modulator from the accumulator to the DAC code.
// The fractional bits below the code are added into a residue of the same width
// every ref cycle, and its carry bumps the code by one, so the code dithers
// between neighbours and its running mean is the accumulator in codes. The code
// leaves on a register, a ref cycle after the accumulator, and the DAC retimes it
// on the falling edge.
`timescale 1ps/1ps

module kaurel_sdm #(
    parameter int FRACTION = 14
) (
    input  logic                clk,
    input  logic                rstb,
    input  logic [FRACTION+7:0] acc,
    output logic [7:0]          code
);

    logic [FRACTION-1:0] residue;
    logic [FRACTION:0]   sum;
    logic [8:0]          bumped;
    logic [7:0]          modulated;

    assign sum    = {1'b0, residue} + {1'b0, acc[FRACTION-1:0]};
    assign bumped = {1'b0, acc[FRACTION+7:FRACTION]} + {8'd0, sum[FRACTION]};

    // At the top (255 with a carry) the code stays at 255 and the carry is lost
    assign modulated = bumped[8] ? 8'hff : bumped[7:0];

    // The carry and the increment take about 7 ns at the slow Liberty corner, more
    // than the half cycle to the DAC's falling edge, so the code is registered here.
    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            residue <= '0;
            code    <= 8'd128;
        end else begin
            residue <= sum[FRACTION-1:0];
            code    <= modulated;
        end
    end

endmodule

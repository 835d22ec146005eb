// First-order sigma-delta modulator from the 16-bit accumulator to the DAC code.
// The low byte is added into an 8-bit residue every ref cycle, and its carry
// bumps the top byte by one, so the code dithers between neighbours and its
// running mean is acc/256. The code is combinational from registers clocked on
// ref, and the DAC retimes it on the falling edge.
`timescale 1ps/1ps

module kaurel_sdm (
    input  logic        clk,
    input  logic        rstb,
    input  logic [15:0] acc,
    output logic [7:0]  code
);

    logic [7:0] residue;
    logic [8:0] sum;
    logic [8:0] bumped;

    assign sum    = {1'b0, residue} + {1'b0, acc[7:0]};
    assign bumped = {1'b0, acc[15:8]} + {8'd0, sum[8]};

    // At the top (0xff with a carry) the code stays at 255 and the carry is lost
    assign code = bumped[8] ? 8'hff : bumped[7:0];

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb)
            residue <= 8'd0;
        else
            residue <= sum[7:0];
    end

endmodule

// First-order sigma-delta modulator from the accumulator to the DAC code, stepping
// twice a ref cycle. On each rising edge the accumulator's fraction x and 2x are added
// to a residue in parallel, and the carries bump the codes of the first and second
// half cycle, so their mean is the accumulator in codes. The residue advances by 2x,
// and the second code reaches code_fall through a falling-edge register.
`timescale 1ps/1ps

module kaurel_sdm #(
    parameter int FRACTION = 14
) (
    input  logic                clk,
    input  logic                rstb,
    input  logic [FRACTION+7:0] acc,
    output logic [7:0]          code,
    output logic [7:0]          code_fall
);

    logic [FRACTION-1:0] residue;
    logic [FRACTION-1:0] fraction;
    logic [7:0]          whole;
    logic [FRACTION:0]   first_sum;
    logic [FRACTION+1:0] second_sum;
    logic                first_carry;
    logic                second_carry;
    logic [8:0]          first_bumped;
    logic [8:0]          second_bumped;
    logic [7:0]          first;
    logic [7:0]          second;
    logic [7:0]          second_held;

    assign fraction = acc[FRACTION-1:0];
    assign whole    = acc[FRACTION+7:FRACTION];

    // residue plus x and plus 2x, side by side
    assign first_sum  = {1'b0, residue} + {1'b0, fraction};
    assign second_sum = {2'b0, residue} + {1'b0, fraction, 1'b0};

    // The second sum carries 0, 1 or 2 times, the first 0 or 1 times, and the second half
    // cycle takes the difference. It is 0 or 1, and equals the XOR of the two low carry bits.
    assign first_carry  = first_sum[FRACTION];
    assign second_carry = second_sum[FRACTION] ^ first_carry;

    assign first_bumped  = {1'b0, whole} + {8'd0, first_carry};
    assign second_bumped = {1'b0, whole} + {8'd0, second_carry};

    // At the top (255 with a carry) both codes stay at 255 and the carry is lost
    assign first  = first_bumped[8] ? 8'hff : first_bumped[7:0];
    assign second = second_bumped[8] ? 8'hff : second_bumped[7:0];

    // The carries and increments take about 7 ns at the slow Liberty corner, more than a
    // half cycle, so both codes are registered on the rising edge.
    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            residue     <= '0;
            code        <= 8'd128;
            second_held <= 8'd128;
        end else begin
            residue     <= second_sum[FRACTION-1:0];
            code        <= first;
            second_held <= second;
        end
    end

    // Nothing may sit in front of this register, because it has only half a cycle
    always_ff @(negedge clk or negedge rstb) begin
        if (!rstb)
            code_fall <= 8'd128;
        else
            code_fall <= second_held;
    end

endmodule

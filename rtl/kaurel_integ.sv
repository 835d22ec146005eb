// Saturating integral accumulator of the loop.
// The count holds the DAC code in its top eight bits and fourteen fractional bits
// below it. Each ref cycle we add 3 * 2^ki of its LSBs (2^-14 of a code) when the
// synchronised sign is 1 and subtract as much when it is 0, so ki 12 moves 3/4 of a
// code a cycle and ki 1 a 2731st of one, clamping at the rails instead of wrapping.
// back makes that cycle's step nine times as large, taking back what the count ran
// past the target while the last sign was on its way, and kick makes it five times as
// large, a step back at the tracking gain. load puts the preset into the
// code bits with half a code below it, hold freezes the count, and pressed counts
// the cycles the count has sat on a rail.
`timescale 1ps/1ps

module kaurel_integ #(
    parameter int FRACTION = 14
) (
    input  logic                  clk,
    input  logic                  rstb,
    input  logic                  load,
    input  logic                  hold,
    input  logic                  up,
    input  logic                  back,
    input  logic                  kick,
    input  logic [3:0]            ki,
    input  logic [7:0]            preset,
    output logic [FRACTION+7:0]   acc,
    output logic                  rail,
    output logic [6:0]            pressed
);

    localparam int WIDTH = FRACTION + 8;
    localparam logic [WIDTH-1:0] TOP = '1;
    localparam logic [FRACTION-1:0] HALF = 1 << (FRACTION - 1);

    // ki above 12 is clamped so the step never exceeds one code
    logic [WIDTH-1:0] single;
    logic [WIDTH-1:0] step;
    assign single = (ki > 4'd12) ? WIDTH'(3) << 12 : WIDTH'(3) << ki;
    assign step   = kick ? single + (single << 2)
                  : back ? single + (single << 3) : single;

    // next count
    logic [WIDTH:0]   raised;
    logic [WIDTH:0]   lowered;
    logic [WIDTH-1:0] next;

    assign raised  = {1'b0, acc} + {1'b0, step};
    assign lowered = {1'b0, acc} - {1'b0, step};
    assign next    = up ? (raised[WIDTH] ? TOP : raised[WIDTH-1:0])
                        : (lowered[WIDTH] ? '0 : lowered[WIDTH-1:0]);

    assign rail = (acc == '0) || (acc == TOP);

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            acc     <= {8'd128, HALF};
            pressed <= 7'd0;
        end else if (load) begin
            acc     <= {preset, HALF};
            pressed <= 7'd0;
        end else if (!hold) begin
            acc <= next;
            if (!rail)
                pressed <= 7'd0;
            else if (pressed != 7'h7f)
                pressed <= pressed + 7'd1;
        end
    end

endmodule

// Saturating integral accumulator of the loop.
// Each ref cycle we add 2^ki when the synchronised sign is 1 and subtract it when
// the sign is 0, clamping at 0 and 65535 instead of wrapping. load puts the preset
// into the top byte with 0x80 below it, so the modulator starts mid-step, and hold
// freezes the count. pressed counts the cycles the count has sat on a rail.
`timescale 1ps/1ps

module kaurel_integ (
    input  logic        clk,
    input  logic        rstb,
    input  logic        load,
    input  logic        hold,
    input  logic        up,
    input  logic [3:0]  ki,
    input  logic [7:0]  preset,
    output logic [15:0] acc,
    output logic        rail,
    output logic [6:0]  pressed
);

    localparam logic [15:0] TOP = 16'hffff;

    // ki above 8 is clamped so the step never exceeds 256
    logic [8:0] step;
    assign step = (ki > 4'd8) ? 9'd256 : (9'd1 << ki);

    // next count
    logic [16:0] raised;
    logic [16:0] lowered;
    logic [15:0] next;

    assign raised  = {1'b0, acc} + {8'd0, step};
    assign lowered = {1'b0, acc} - {8'd0, step};
    assign next    = up ? (raised[16] ? TOP : raised[15:0])
                        : (lowered[16] ? 16'd0 : lowered[15:0]);

    assign rail = (acc == 16'd0) || (acc == TOP);

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            acc     <= 16'h8080;
            pressed <= 7'd0;
        end else if (load) begin
            acc     <= {preset, 8'h80};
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

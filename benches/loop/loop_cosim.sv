// d_cosim top of the loop decks: the integral path and the bench's lock watch,
// because ngspice runs one Icarus simulation per process.
`timescale 1ps/1ps

module loop_cosim #(
    parameter [7:0] PRESET = 8'd128,
    parameter [3:0] KI     = 4'd4
) (
    input  [4:0] din,
    output [8:0] dout
);

    wire [7:0] code;
    wire [0:0] done;

    integral_cosim #(.PRESET(PRESET), .KI(KI)) integral (
        .din  (din[3:0]),
        .code (code)
    );

    lockwatch watch (
        .din  ({din[1], din[4], din[0]}),
        .done (done)
    );

    assign dout = {done, code};

endmodule

// d_cosim top of the loop decks: the logic, its register writes after reset and the
// bench's stop, under one top because ngspice runs one Icarus simulation per process
`timescale 1ps/1ps

module logic_cosim #(
    parameter [2:0] BAND      = 3'd3,
    parameter [7:0] PRESET    = 8'd128,
    parameter [2:0] KI        = 3'd2,
    parameter [2:0] ICP       = 3'd3,
    parameter [3:0] NDIV      = 4'd10,
    parameter int   HOLD      = 30,
    parameter int   REVERSALS = 4
) (
    input  [4:0]  din,
    output [31:0] dout
);

    wire ref_clk = din[0];
    wire rstb    = din[1];
    wire fb      = din[2];
    wire sign    = din[3];
    wire pre     = din[4];

    logic       we;
    logic [2:0] addr;
    logic [7:0] wdata;
    logic       en;
    logic       ring_en;
    logic       pump_en;
    logic       div_rstb;
    logic [2:0] band;
    logic [1:0] nsel;
    logic [2:0] icp;
    logic [7:0] code;
    logic [7:0] code_fall;
    logic       locked;
    logic       cal_fail;
    logic       bias_fast;
    logic       done;

    kaurel_logic logic_top (
        .ref_clk  (ref_clk),
        .rstb     (rstb),
        .fb       (fb),
        .pre      (pre),
        .sign     (sign),
        .we       (we),
        .addr     (addr),
        .wdata    (wdata),
        .rdata    (),
        .en       (en),
        .ring_en  (ring_en),
        .pump_en  (pump_en),
        .div_rstb (div_rstb),
        .band     (band),
        .nsel     (nsel),
        .icp      (icp),
        .code     (code),
        .code_fall(code_fall),
        .locked   (locked),
        .cal_fail (cal_fail),
        .err      (),
        .bias_fast(bias_fast)
    );

    // Register writes, one a cycle, once the logic's reset synchroniser has let go.
    // The band write comes last of the two that restart the sequencer.
    int step;

    always @(posedge ref_clk or negedge rstb)
        if (!rstb)
            step <= 0;
        else if (step < 9)
            step <= step + 1;

    always_comb begin
        we    = 1'b1;
        addr  = 3'd0;
        wdata = 8'd0;
        case (step)
            3: {addr, wdata} = {3'd1, 4'd0, NDIV};
            4: {addr, wdata} = {3'd4, 5'd0, BAND};
            5: {addr, wdata} = {3'd0, 8'h01};      // en 1, auto 0, hold 0
            6: {addr, wdata} = {3'd3, 5'd0, KI};
            7: {addr, wdata} = {3'd2, 5'd0, ICP};
            8: {addr, wdata} = {3'd5, PRESET};
            default: we = 1'b0;
        endcase
    end

    // stop once locked has held HOLD cycles with REVERSALS sign reversals in them
    int        held = 0;
    bit        last_sign = 1'b0;
    bit [HOLD-1:0] flips = '0;
    int        reversals;

    always @(posedge ref_clk) begin
        flips = {flips[HOLD-2:0], sign != last_sign};
        last_sign = sign;
        held = locked ? held + 1 : 0;
        reversals = 0;
        for (int i = 0; i < HOLD; i++)
            reversals += flips[i];
        if (held >= HOLD && reversals >= REVERSALS)
            done = 1'b1;
    end

    initial done = 1'b0;

    // en crosses inverted. d_cosim holds every output at 0 through the operating point,
    // and the bias, which the logic enables from reset on, must be up there, because
    // from off it takes longer to start than the run can spare.
    // bias_fast and then code_fall go on top, so the other bits keep their places
    assign dout = {code_fall, bias_fast, done, locked, cal_fail, code, icp, nsel, band, div_rstb, pump_en, ring_en, !en};

endmodule

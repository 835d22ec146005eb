// Kaurel logic top: registers, sequencer with its pump choice, frequency and gain counters, integral path and lock rules
`timescale 1ps/1ps

module kaurel_logic (
    input  logic       ref_clk,
    input  logic       rstb,
    input  logic       fb,
    input  logic       pre,
    input  logic       sign,
    input  logic       we,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    output logic       en,
    output logic       ring_en,
    output logic       pump_en,
    output logic       div_rstb,
    output logic [2:0] band,
    output logic [1:0] nsel,
    output logic [2:0] icp,
    output logic [7:0] code,
    output logic [7:0] code_fall,
    output logic       locked,
    output logic       cal_fail,
    output logic       err,
    output logic       bias_fast
);

    // reset: asynchronous assert, release on ref
    logic [1:0] reset_sync;
    logic       resetb;

    always_ff @(posedge ref_clk or negedge rstb) begin
        if (!rstb)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign resetb = reset_sync[1];

    // sign and its reversals
    logic up;
    logic last_up;
    logic reversal;

    kaurel_sync sync (
        .clk (ref_clk),
        .d   (sign),
        .q   (up)
    );

    always_ff @(posedge ref_clk)
        last_up <= up;

    assign reversal = up != last_up;

    // registers
    logic       auto;
    logic       hold;
    logic [2:0] ki_reg;
    logic [2:0] band_reg;
    logic [7:0] dac;
    logic       restart;
    logic       rail;
    logic [7:0] count;
    logic       icp_write;
    logic [2:0] icp_chosen;

    kaurel_regs regs (
        .clk       (ref_clk),
        .rstb      (resetb),
        .we        (we),
        .addr      (addr),
        .wdata     (wdata),
        .rdata     (rdata),
        .band_used (band),
        .locked    (locked),
        .cal_fail  (cal_fail),
        .rail      (rail),
        .count     (count),
        .icp_write (icp_write),
        .icp_chosen (icp_chosen),
        .en        (en),
        .auto      (auto),
        .hold      (hold),
        .nsel      (nsel),
        .icp       (icp),
        .ki        (ki_reg),
        .band      (band_reg),
        .dac       (dac),
        .err       (err),
        .restart   (restart)
    );

    // sequencer
    logic        count_run;
    logic        count_short;
    logic [21:0] acc;
    logic [6:0]  pressed;
    logic        settled;
    logic        lost;
    logic        load;
    logic [7:0]  preset;
    logic [3:0]  ki;
    logic        back;
    logic        kick;
    logic        tracking;
    logic        pre_run;
    logic        pre_short;
    logic        pre_done;
    logic [7:0]  pre_count;
    logic        gain_high;
    logic [7:0]  gain_base;
    logic [7:0]  gain_low;
    logic        icp_fallback;
    logic        fb_done;
    logic [7:0]  fb_count;

    // prescaler counter for the fine search windows and the gain count
    localparam int GAIN_WINDOW = 24;

    kaurel_seq #(.GAIN_WINDOW(GAIN_WINDOW)) seq (
        .clk         (ref_clk),
        .rstb        (resetb),
        .en          (en),
        .auto        (auto),
        .restart     (restart),
        .band_reg    (band_reg),
        .ki_reg      (ki_reg),
        .dac         (dac),
        .reversal    (reversal),
        .count_done  (fb_done),
        .count       (fb_count),
        .pre_done    (pre_done),
        .pre_count   (pre_count),
        .low_count   (gain_low),
        .acc_high    (acc[21:14]),
        .pressed     (pressed),
        .settled     (settled),
        .lost        (lost),
        .ring_en     (ring_en),
        .div_rstb    (div_rstb),
        .pump_en     (pump_en),
        .band        (band),
        .count_run   (count_run),
        .count_short (count_short),
        .load        (load),
        .preset      (preset),
        .ki          (ki),
        .back        (back),
        .kick        (kick),
        .tracking    (tracking),
        .locked      (locked),
        .cal_fail    (cal_fail),
        .bias_fast   (bias_fast),
        .pre_run     (pre_run),
        .pre_short   (pre_short),
        .gain_high   (gain_high),
        .gain_base   (gain_base),
        .icp_write   (icp_write)
    );

    kaurel_fcount #(.WINDOW(GAIN_WINDOW), .SHORT(16)) pre_counter (
        .clk   (ref_clk),
        .rstb  (resetb),
        .fb    (pre),
        .run   (pre_run),
        .short (pre_short),
        .count (pre_count),
        .done  (pre_done)
    );

    always_ff @(posedge ref_clk or negedge resetb) begin
        if (!resetb)
            gain_low <= 8'd0;
        else if (pre_done && !gain_high)
            gain_low <= pre_count;
    end

    // the count register shows the last search window of either counter, then fb's in lock
    always_ff @(posedge ref_clk or negedge resetb) begin
        if (!resetb)
            count <= 8'd0;
        else if (fb_done)
            count <= fb_count;
        else if (pre_done && pre_short && !tracking)
            count <= pre_count;
    end

    kaurel_icp_table icp_table (
        .nsel     (nsel),
        .band     (band),
        .code     (gain_base),
        .low      (gain_low),
        .high     (pre_count),
        .icp      (icp_chosen),
        .fallback (icp_fallback)
    );

    kaurel_fcount fcount (
        .clk   (ref_clk),
        .rstb  (resetb),
        .fb    (fb),
        .run   (count_run),
        .short (count_short),
        .count (fb_count),
        .done  (fb_done)
    );

    // integral path
    kaurel_integ integ (
        .clk     (ref_clk),
        .rstb    (resetb),
        .load    (load),
        .hold    (hold || cal_fail),
        .up      (up),
        .back    (back),
        .kick    (kick),
        .ki      (ki),
        .preset  (preset),
        .acc     (acc),
        .rail    (rail),
        .pressed (pressed)
    );

    kaurel_sdm sdm (
        .clk       (ref_clk),
        .rstb      (resetb),
        .acc       (acc),
        .code      (code),
        .code_fall (code_fall)
    );

    kaurel_lockdet lockdet (
        .clk        (ref_clk),
        .rstb       (resetb),
        .tracking   (tracking),
        .locked     (locked),
        .reversal   (reversal),
        .count_done (locked ? fb_done : pre_done),
        .count      (locked ? fb_count : pre_count),
        .acc_high   (acc[21:14]),
        .pressed    (pressed),
        .settled    (settled),
        .lost       (lost)
    );

endmodule

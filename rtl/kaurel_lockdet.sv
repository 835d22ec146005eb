// Lock rules of the loop, evaluated every ref cycle.
// At the tracking gain, settled rises once the sign has reversed twice within 64
// cycles, the older reversal perhaps the one that stepped the gain down to it, or once
// two back-to-back count windows (16 cycles of the prescaler, 32 edges on target) have
// read 32 within one while the accumulator's top byte stayed within one code, which
// covers a settled loop whose limit cycle reverses the sign only every few hundred
// cycles. While locked, lost pulses when a 32-cycle count of fb is off 32 by 2 or more,
// or when the accumulator has pressed a rail for 64 cycles. A held sign alone never
// drops the lock.
`timescale 1ps/1ps

module kaurel_lockdet (
    input  logic       clk,
    input  logic       rstb,
    input  logic       tracking,
    input  logic       locked,
    input  logic       reversal,
    input  logic       count_done,
    input  logic [7:0] count,
    input  logic [7:0] acc_high,
    input  logic [6:0] pressed,
    output logic       settled,
    output logic       lost
);

    // A noiseless loop whose target sits near a code reverses only every 40 to 90
    // cycles at the tracking gain, so a 32-cycle span held off lock for microseconds.
    localparam int SPAN       = 64;
    localparam int TARGET     = 32;
    localparam int COUNT_OFF  = 2;
    localparam int LOST_PRESS = 64;
    localparam int QUIET_WINDOWS = 2;

    // Cycles since the last two reversals at the tracking gain. Two reversals lie
    // within one span when the older is at most SPAN - 2 cycles old, so the ages
    // saturate at SPAN - 1.
    localparam logic [5:0] OLD = 6'(SPAN - 1);

    logic [5:0] newest;
    logic [5:0] older;

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            newest <= OLD;
            older  <= OLD;
        end else if (!tracking) begin
            // the gear steps down on a reversal, so the last one before tracking counts
            if (reversal)
                newest <= 6'd0;
            else if (newest != OLD)
                newest <= newest + 6'd1;
            older <= OLD;
        end else if (reversal) begin
            newest <= 6'd0;
            older  <= newest;
        end else begin
            if (newest != OLD) newest <= newest + 6'd1;
            if (older != OLD) older <= older + 6'd1;
        end
    end

    // count windows on target with the code held
    logic       off_count;
    logic [1:0] quiet;
    logic [7:0] lowest;
    logic [7:0] highest;
    logic [7:0] next_low;
    logic [7:0] next_high;
    logic       wandered;

    assign off_count = count >= 8'(TARGET + COUNT_OFF) || count <= 8'(TARGET - COUNT_OFF);
    assign next_low  = acc_high < lowest ? acc_high : lowest;
    assign next_high = acc_high > highest ? acc_high : highest;
    assign wandered  = next_high - next_low > 8'd1;

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            quiet   <= 2'd0;
            lowest  <= 8'd0;
            highest <= 8'd0;
        end else if (!tracking || wandered || (count_done && off_count)) begin
            quiet   <= 2'd0;
            lowest  <= acc_high;
            highest <= acc_high;
        end else begin
            lowest  <= next_low;
            highest <= next_high;
            if (count_done && quiet != 2'd3)
                quiet <= quiet + 2'd1;
        end
    end

    assign settled = tracking && (older != OLD || quiet >= 2'(QUIET_WINDOWS));

    // loss of lock
    assign lost = locked && ((count_done && off_count) || pressed >= 7'(LOST_PRESS));

endmodule

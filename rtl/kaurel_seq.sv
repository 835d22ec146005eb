// Start-up and calibration sequencer of the loop.
// After the bias wait it starts the ring, releases the divider and, with auto set,
// picks the band by counting fb with the pump off and the accumulator at mid scale:
// a binary search over three windows, the first two of them half as long, then a
// window on the neighbour across the target, keeping the band whose count is nearer
// 32. It presets the accumulator from that count and closes the loop, holding the
// preset while the proportional path pulls the phase in. It then acquires at 3/4 of a
// code a cycle and steps the gain down by 2 at each sign reversal to the tracking
// gain, taking back the overshoot of each step, and moves the band when the
// accumulator presses a rail or settles within the drift reserve of one, before it
// declares lock. With auto set, the search and every band hop are followed by two
// windows that count the prescaler output with the pump off at codes 128 apart about
// the preset. The pump code is chosen from their difference, which is the ring's gain
// in its own band over N, and the preset moves to the code where the line through the
// two counts meets the target.
`timescale 1ps/1ps

module kaurel_seq #(
    parameter int GAIN_WINDOW = 24
) (
    input  logic       clk,
    input  logic       rstb,
    input  logic       en,
    input  logic       auto,
    input  logic       restart,
    input  logic [2:0] band_reg,
    input  logic [2:0] ki_reg,
    input  logic [7:0] dac,
    input  logic       reversal,
    input  logic       count_done,
    input  logic [7:0] count,
    input  logic       pre_done,
    input  logic [7:0] pre_count,
    input  logic [7:0] low_count,
    input  logic [7:0] acc_high,
    input  logic [6:0] pressed,
    input  logic       settled,
    input  logic       lost,
    output logic       ring_en,
    output logic       div_rstb,
    output logic       pump_en,
    output logic [2:0] band,
    output logic       count_run,
    output logic       count_short,
    output logic       load,
    output logic [7:0] preset,
    output logic [3:0] ki,
    output logic       back,
    output logic       kick,
    output logic       tracking,
    output logic       locked,
    output logic       cal_fail,
    output logic       bias_fast,
    output logic       pre_run,
    output logic       pre_short,
    output logic       gain_high,
    output logic [7:0] gain_base,
    output logic       icp_write
);

    // Timing in ref cycles
    // After en rises, bias and vcm come within 1 % of their settled values and the
    // filtered lines within one DAC LSB in 378 ns at ss_hot, 309 ns at tt and 264 ns at
    // ff_cold, with the blocks they feed as loads. bias_fast is high for the whole wait,
    // and 100 ns after it falls the DAC is within 0.33 LSB of its settled current.
    localparam int BIAS_WAIT = 58;
    localparam int DIVIDER_WAIT = 2;   // ring running before the divider is released
    localparam int SETTLE = 2;         // ring and divider after a band change, before a count

    // The accumulator holds its preset after closing until the sign is a real comparison
    // (detector 1, synchroniser 2, previous sign 1) and the proportional path has pulled
    // the phase in over about two of its time constants (8 cycles at tt in the model).
    localparam int PULL_IN = 12;

    // DAC scale at the lock centre, over the bands that reach 0.8 to 1.0 GHz at the three
    // corners, where one code moves the ring 0.19 to 0.27 % (3.81 uA LSB, block tables).
    // One count is 1/32 = 3.1 % of the target, which is 11.5 to 17 codes from the centre.
    localparam int CODES_PER_COUNT = 13;
    // Band steps of 13.5 to 15.3 % span 58 to 80 codes going faster from the top reserve's
    // edge and 37 to 66 codes going slower from the bottom one.
    localparam int BAND_STEP = 55;
    // Drift with band and code held falls by up to 8.9 % at ss_hot (the drift bench),
    // 71 to 79 codes below the top rail in bands 4 to 6 that lock there, 8.1 % at tt (58
    // to 62 codes) and 7.4 % at ff_cold (48 to 49). The largest rise, 6.9 % at ss_hot,
    // needs 20 to 24 codes above the bottom rail. So each rail has its own reserve, and
    // the two with the band step stay under 255 codes, or a hop from one reserve would
    // land in the other.
    localparam int DRIFT_RESERVE_TOP = 79;
    localparam int DRIFT_RESERVE_BOTTOM = 24;

    // Acquisition; gain ki moves the accumulator 3 * 2^ki / 16384 of a code a cycle
    localparam int HOP_PRESS = 16;     // rail cycles that move the band
    localparam logic [3:0] KI_ACQUIRE = 4'd12;
    localparam logic [3:0] KI_STEP = 4'd2;
    // From gain 4 the gear goes straight to the tracking gain. A step to 2 waited as long
    // for its reversal as the steps above it, about 20 cycles, for a gain that moves the
    // count only 1/1365 of a code a cycle.
    localparam logic [3:0] KI_LAST = 4'd4;

    // The tail of the pull-in can still reverse the sign once, so the gain holds this
    // long first. Each gear step holds it as long again, because a sign that chatters
    // at a crossing would otherwise take the gear down two or three steps in as many
    // cycles, far from the target.
    localparam int HOLD_OFF = 8;

    // Gain count: the two windows sit half a step either side of the preset, moved
    // inward as a pair near a rail, so that the ring's curvature cancels to first order.
    localparam int GAIN_HALF_STEP = 64;
    localparam int GAIN_SETTLE = 1;
    localparam int RESTORE = GAIN_SETTLE + 2;      // two cycles more for the preset from the line
    localparam int GAIN_TARGET = 2 * GAIN_WINDOW;   // prescaler edges on target, two an fb period
    localparam int RISE_MIN = 4;                    // below this the line is too coarse to move the preset

    localparam int TARGET = 32;
    localparam int SHORT_TRIALS = 2;   // first windows of 16 cycles, counted against 16
    // lock centre: at ss_hot, where both drift margins bind, the DAC leaves 6.7 % up and
    // 10.3 % down from here (drift bench); the bands were placed for this centre
    localparam int MID = 96;
    localparam int TIMER_BITS = $clog2((BIAS_WAIT > PULL_IN ? BIAS_WAIT : PULL_IN) + 1);

    typedef enum logic [3:0] {BIAS, START, SETTLE_BAND, COUNT, GAIN, CLOSE, ACQUIRE, LOCKED, FAIL} state_t;

    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic [1:0]            trial;
    logic                  searched;
    logic [2:0]            kept_band;
    logic [7:0]            kept_count;
    logic [3:0]            gear;
    logic [4:0]            quiet;
    logic [7:0]            base;
    logic                  restoring;

    function automatic logic [7:0] clamp(input int value);
        if (value < 0)
            return 8'd0;
        if (value > 255)
            return 8'd255;
        return value[7:0];
    endfunction

    function automatic logic [7:0] distance(input logic [7:0] value);
        return value > 8'(TARGET) ? value - 8'(TARGET) : 8'(TARGET) - value;
    endfunction

    // gain: the gear during acquisition, never below the tracking gain
    assign ki       = gear > {1'b0, ki_reg} ? gear : {1'b0, ki_reg};
    assign tracking = (state == ACQUIRE || state == LOCKED) && gear <= {1'b0, ki_reg};
    assign locked   = state == LOCKED;
    assign cal_fail = state == FAIL;

    // fb counts the coarse search windows, and back to back in lock for the loss-of-lock
    // rule
    assign count_run = (state == COUNT && int'(trial) < SHORT_TRIALS) || locked;

    // A coarse choice goes wrong only with the target within 6 % (one count in 16) of
    // the band counted, and the last two windows then still weigh that band against its
    // neighbour, so the first two windows are 16 cycles long.
    assign count_short = state == COUNT;

    // The last two search windows count the prescaler over 16 cycles, as many counts as
    // fb gives in 32. Their bands lie within about a band step of the target, so the
    // prescaler runs under 300 MHz there, while a coarse window can see twice that. The
    // lock rule's quiet windows at the tracking gain count it the same way until lock,
    // half as long as fb windows.
    logic       gain_run;
    logic       trial_done;
    logic [7:0] trial_count;

    assign pre_run     = (state == COUNT && int'(trial) >= SHORT_TRIALS) || gain_run || (tracking && !locked);
    assign pre_short   = state == COUNT || tracking;
    assign trial_done  = int'(trial) < SHORT_TRIALS ? count_done : pre_done;
    assign trial_count = int'(trial) < SHORT_TRIALS ? count : pre_count;

    // band moves during acquisition
    logic       pressing;
    logic       at_top;
    logic       near_top;
    logic       near_bottom;
    logic       faster;
    logic       slower;
    logic       hop;
    logic       fail;
    logic [7:0] shifted;

    assign pressing    = state == ACQUIRE && pressed >= 7'(HOP_PRESS);
    assign at_top      = acc_high[7];
    assign near_top    = acc_high > 8'(255 - DRIFT_RESERVE_TOP);
    assign near_bottom = acc_high < 8'(DRIFT_RESERVE_BOTTOM);
    assign faster      = pressing ? at_top : state == ACQUIRE && settled && near_top && band != 3'd7;
    assign slower      = pressing ? !at_top : state == ACQUIRE && settled && near_bottom && band != 3'd0;
    assign fail        = pressing && (at_top ? band == 3'd7 : band == 3'd0);
    assign hop         = (faster || slower) && !fail;

    // The code moves by one band step with the band, so the ring stays near the
    // frequency it had and the walk after the hop is short.
    assign shifted = faster ? clamp(int'(acc_high) - BAND_STEP) : clamp(int'(acc_high) + BAND_STEP);

    // A gear step comes with a sign reversal, and by then the count has run past the
    // target for the loop's delay (about 10 cycles), so that cycle steps back by eight
    // steps of the old gain on top of its own.
    // At the tracking gain each reversal kicks the count back by 4 steps. With the
    // target near a whole or half code the modulator holds one pattern until the count
    // has moved far enough from it, and each slip of the pattern then jolts the skew
    // by about 8 ps, which held one sign for 30 to 60 cycles in the model. The kick
    // moves the count across that dead zone, so the sign keeps reversing within the
    // lock rule's 64 cycles. A kick of 16 steps was the largest part of the bang-bang
    // path's gain at small amplitude: it lifted the model's 10 ps bandwidth at ff_cold,
    // N = 9, from 5.11 MHz (4 steps) and 4.91 MHz (none) to 5.58 MHz, over the 5.4 MHz
    // window, with the 100 ps figure at 5.16 MHz.
    // A reversal within BACK_RUN cycles of the one before is the sign chattering about
    // the target, not a run past it, so the gear steps down without taking anything back.
    localparam int BACK_RUN = 8;

    logic       shifting;
    logic [3:0] since;

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb)
            since <= 4'd0;
        else if (reversal)
            since <= 4'd0;
        else if (since != 4'hf)
            since <= since + 4'd1;
    end

    assign shifting = state == ACQUIRE && reversal && quiet == 5'd0 && gear > {1'b0, ki_reg}
                      && !hop && !settled;
    assign back     = shifting && since >= 4'(BACK_RUN);
    assign kick     = tracking && reversal;

    // accumulator preset, loaded on every cycle before the integral path runs
    logic [7:0] from_count;

    assign from_count = clamp(MID + (TARGET - int'(kept_count)) * CODES_PER_COUNT);
    assign load       = (state != ACQUIRE && state != LOCKED && state != FAIL) || hop;
    // gain windows, each a cycle after its code reaches the DAC
    logic [7:0] gain_low;
    logic [7:0] gain_code;

    assign gain_low  = base < 8'(GAIN_HALF_STEP) ? 8'd0
                     : base > 8'(255 - GAIN_HALF_STEP) ? 8'(255 - 2 * GAIN_HALF_STEP)
                     : base - 8'(GAIN_HALF_STEP);
    assign gain_code = restoring ? base : gain_high ? gain_low + 8'(2 * GAIN_HALF_STEP) : gain_low;
    assign gain_run  = state == GAIN && !restoring && timer >= TIMER_BITS'(GAIN_SETTLE);
    assign gain_base = base;

    // Preset from the two gain counts: the low window's code plus 128 codes for every
    // count short of the target, over the counts that 128 codes add. A combinational divide
    // took 28 ns at the slow Liberty corner, so the rise's reciprocal comes from a table,
    // and the counts, the product and the preset take a cycle each after the high window.
    localparam int RISE_MAX = 63;

    logic [7:0]  rise;
    logic [8:0]  inverse [RISE_MIN:RISE_MAX];
    logic        line_ok;
    logic        line_below;
    logic [5:0]  line_rise;
    logic [5:0]  line_away;
    logic [14:0] line_moved;
    logic [7:0]  refined;

    for (genvar r = RISE_MIN; r <= RISE_MAX; r++) begin : reciprocals
        assign inverse[r] = 9'((1024 + r / 2) / r);   // 1024 / r, rounded
    end

    // a count's distance from the gain target, held at 63
    function automatic logic [5:0] gain_apart(input logic [7:0] value);
        logic [7:0] apart;
        apart = value > 8'(GAIN_TARGET) ? value - 8'(GAIN_TARGET) : 8'(GAIN_TARGET) - value;
        return apart > 8'd63 ? 6'd63 : apart[5:0];
    endfunction

    assign rise = pre_count - low_count;

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            line_ok    <= 1'b0;
            line_below <= 1'b0;
            line_rise  <= 6'(RISE_MIN);
            line_away  <= 6'd0;
            line_moved <= '0;
        end else begin
            if (state == GAIN && gain_high && !restoring && pre_done) begin
                line_ok    <= pre_count >= low_count + 8'(RISE_MIN) && low_count <= 8'(255 - RISE_MIN);
                line_below <= low_count < 8'(GAIN_TARGET);
                line_rise  <= rise > 8'(RISE_MAX) ? 6'(RISE_MAX) : rise < 8'(RISE_MIN) ? 6'(RISE_MIN) : rise[5:0];
                line_away  <= gain_apart(low_count);
            end
            line_moved <= 15'((line_away * inverse[line_rise]) >> 3);
        end
    end

    assign refined = !line_ok ? base
                   : line_below ? clamp(int'(gain_low) + int'(line_moved)) : clamp(int'(gain_low) - int'(line_moved));

    assign preset = hop ? shifted : !auto ? dac : state == GAIN ? gain_code : searched ? base : 8'(MID);

    // pump code chosen as the gain count ends
    assign icp_write = auto && state == GAIN && gain_high && !restoring && pre_done;

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            state      <= BIAS;
            timer      <= '0;
            trial      <= 2'd0;
            searched   <= 1'b0;
            kept_band  <= 3'd0;
            kept_count <= 8'd0;
            gear       <= KI_ACQUIRE;
            quiet      <= 5'(HOLD_OFF);
            base       <= 8'(MID);
            gain_high  <= 1'b0;
            restoring  <= 1'b0;
            band       <= 3'd3;
            ring_en    <= 1'b0;
            div_rstb   <= 1'b0;
            pump_en    <= 1'b0;
            bias_fast  <= 1'b1;
        end else if (!en || restart) begin
            state     <= BIAS;
            timer     <= '0;
            trial     <= 2'd0;
            searched  <= 1'b0;
            gear      <= KI_ACQUIRE;
            quiet     <= 5'(HOLD_OFF);
            gain_high <= 1'b0;
            restoring <= 1'b0;
            ring_en   <= 1'b0;
            div_rstb  <= 1'b0;
            pump_en   <= 1'b0;
            bias_fast <= 1'b1;
        end else begin
            timer <= timer + 1'b1;

            case (state)
                BIAS: begin
                    if (timer == TIMER_BITS'(BIAS_WAIT - 1)) begin
                        state     <= START;
                        timer     <= '0;
                        ring_en   <= 1'b1;
                        bias_fast <= 1'b0;
                        band      <= auto ? 3'b100 : band_reg;
                    end
                end

                START: begin
                    if (timer == TIMER_BITS'(DIVIDER_WAIT - 1)) begin
                        state    <= SETTLE_BAND;
                        timer    <= '0;
                        div_rstb <= 1'b1;
                    end
                end

                SETTLE_BAND: begin
                    if (timer == TIMER_BITS'(SETTLE - 1)) begin
                        timer <= '0;
                        if (auto && !searched) begin
                            state <= COUNT;
                        end else if (auto) begin
                            state     <= GAIN;
                            base      <= from_count;
                            gain_high <= 1'b0;
                        end else begin
                            state   <= CLOSE;
                            pump_en <= 1'b1;
                        end
                    end
                end

                // A count above 32 is a ring too fast, so it clears the bit on trial
                COUNT: begin
                    if (trial_done) begin
                        state <= SETTLE_BAND;
                        timer <= '0;
                        trial <= trial + 2'd1;
                        case (trial)
                            2'd0: band <= count > 8'(TARGET / 2) ? 3'b010 : 3'b110;
                            2'd1: band <= {band[2], count <= 8'(TARGET / 2), 1'b1};
                            2'd2: begin
                                kept_band  <= band;
                                kept_count <= trial_count;
                                if (trial_count > 8'(TARGET))
                                    band <= band - 3'd1;
                                else if (band != 3'd7)
                                    band <= band + 3'd1;
                                else
                                    searched <= 1'b1;
                            end
                            default: begin
                                searched <= 1'b1;
                                if (distance(trial_count) < distance(kept_count))
                                    kept_count <= trial_count;
                                else
                                    band <= kept_band;
                            end
                        endcase
                    end
                end

                // Low window, then high window, then the preset back at the DAC before the
                // pump starts, so that the loop does not close on the high code.
                GAIN: begin
                    if (restoring) begin
                        if (timer == TIMER_BITS'(1))
                            base <= refined;
                        if (timer == TIMER_BITS'(RESTORE)) begin
                            state     <= CLOSE;
                            timer     <= '0;
                            restoring <= 1'b0;
                            pump_en   <= 1'b1;
                        end
                    end else if (pre_done) begin
                        timer <= '0;
                        if (!gain_high) begin
                            gain_high <= 1'b1;
                        end else begin
                            gain_high <= 1'b0;
                            restoring <= 1'b1;
                        end
                    end
                end

                CLOSE: begin
                    quiet <= 5'(HOLD_OFF);
                    if (timer == TIMER_BITS'(PULL_IN - 1))
                        state <= ACQUIRE;
                end

                ACQUIRE: begin
                    if (quiet != 5'd0)
                        quiet <= quiet - 5'd1;
                    if (fail) begin
                        state <= FAIL;
                    end else if (hop) begin
                        band  <= faster ? band + 3'd1 : band - 3'd1;
                        gear  <= KI_ACQUIRE;
                        quiet <= 5'(HOLD_OFF);
                        if (auto) begin
                            state     <= GAIN;
                            timer     <= '0;
                            base      <= shifted;
                            gain_high <= 1'b0;
                            pump_en   <= 1'b0;
                        end
                    end else if (settled) begin
                        state <= LOCKED;
                    end else if (shifting) begin
                        gear  <= gear > KI_LAST ? gear - KI_STEP : 4'd0;
                        quiet <= 5'(HOLD_OFF);
                    end
                end

                LOCKED: begin
                    if (lost) begin
                        state <= ACQUIRE;
                        gear  <= KI_ACQUIRE;
                        quiet <= 5'(HOLD_OFF);
                    end
                end

                default: ;
            endcase
        end
    end

endmodule

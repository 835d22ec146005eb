// Self-checking testbench of the logic
`timescale 1ps/1ps

module tb_logic;

    localparam int PERIOD = 10000;

    logic clk = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // Inputs change and checks run on the falling edge
    task automatic cycles(input int n);
        repeat (n) @(negedge clk);
    endtask

    // ------------------------------------------------------------------
    // Integral path: accumulator and modulator
    // ------------------------------------------------------------------

    logic        int_rstb;
    logic        int_load = 1'b0;
    logic        int_hold = 1'b0;
    logic        int_up = 1'b0;
    logic        int_back = 1'b0;
    logic        int_kick = 1'b0;
    logic [3:0]  int_ki = 4'd0;
    logic [7:0]  int_preset = 8'd128;
    logic [21:0] acc;
    logic        rail;
    logic [6:0]  pressed;
    logic [7:0]  code;
    logic [7:0]  code_fall;
    logic [21:0] forced;

    kaurel_integ integ (
        .clk     (clk),
        .rstb    (int_rstb),
        .load    (int_load),
        .hold    (int_hold),
        .up      (int_up),
        .back    (int_back),
        .kick    (int_kick),
        .ki      (int_ki),
        .preset  (int_preset),
        .acc     (acc),
        .rail    (rail),
        .pressed (pressed)
    );

    kaurel_sdm sdm (
        .clk       (clk),
        .rstb      (int_rstb),
        .acc       (acc),
        .code      (code),
        .code_fall (code_fall)
    );

    task automatic preset_to(input logic [7:0] value);
        int_load   = 1'b1;
        int_preset = value;
        cycles(1);
        int_load = 1'b0;
    endtask

    // stride per ki, both directions
    task automatic check_steps();
        logic [21:0] earlier;
        int stride;
        for (int k = 0; k <= 12; k++) begin
            int_ki = k[3:0];
            stride = 3 << k;
            preset_to(8'd128);
            int_up = 1'b1;
            for (int i = 0; i < 3; i++) begin
                earlier = acc;
                cycles(1);
                check(acc == earlier + stride, $sformatf("ki %0d up: %h to %h", k, earlier, acc));
            end
            int_up = 1'b0;
            for (int i = 0; i < 5; i++) begin
                earlier = acc;
                cycles(1);
                check(acc == earlier - stride, $sformatf("ki %0d down: %h to %h", k, earlier, acc));
            end
        end

        // a step back is nine strides, both directions
        for (int k = 0; k <= 12; k += 4) begin
            int_ki = k[3:0];
            stride = 27 << k;
            preset_to(8'd128);
            int_up = 1'b1;
            int_back = 1'b1;
            earlier = acc;
            cycles(1);
            check(acc == earlier + stride, $sformatf("ki %0d back up: %h to %h", k, earlier, acc));
            int_up = 1'b0;
            earlier = acc;
            cycles(1);
            check(acc == earlier - stride, $sformatf("ki %0d back down: %h to %h", k, earlier, acc));
            int_back = 1'b0;
            earlier = acc;
            cycles(1);
            check(acc == earlier - (3 << k), $sformatf("ki %0d after back: %h to %h", k, earlier, acc));
        end

        // a kick is 5 strides, both directions
        for (int k = 0; k <= 4; k += 2) begin
            int_ki = k[3:0];
            stride = 15 << k;
            preset_to(8'd128);
            int_up = 1'b1;
            int_kick = 1'b1;
            earlier = acc;
            cycles(1);
            check(acc == earlier + stride, $sformatf("ki %0d kick up: %h to %h", k, earlier, acc));
            int_up = 1'b0;
            earlier = acc;
            cycles(1);
            check(acc == earlier - stride, $sformatf("ki %0d kick down: %h to %h", k, earlier, acc));
            int_kick = 1'b0;
        end

        // ki above 12 is clamped to the stride of ki 12, 3/4 of a code
        int_ki = 4'd15;
        preset_to(8'd128);
        int_up = 1'b1;
        cycles(1);
        check(acc == 22'h205000, $sformatf("ki 15 clamp: %h", acc));
    endtask

    task automatic check_rails();
        int_ki = 4'd12;
        preset_to(8'd254);
        int_up = 1'b1;
        cycles(1);
        check(acc == 22'h3fd000 && !rail, $sformatf("below top: %h rail %b", acc, rail));
        cycles(1);
        check(acc == 22'h3fffff && rail && pressed == 0, $sformatf("top rail: %h rail %b", acc, rail));
        cycles(16);
        check(acc == 22'h3fffff && pressed == 16, $sformatf("top rail pressed: %h %0d", acc, pressed));
        cycles(200);
        check(acc == 22'h3fffff && pressed == 127 && code == 8'hff,
              $sformatf("top rail held: %h pressed %0d code %0d", acc, pressed, code));
        int_up = 1'b0;
        cycles(1);
        check(acc == 22'h3fcfff && !rail, $sformatf("off top rail: %h", acc));
        cycles(1);
        check(pressed == 0, $sformatf("pressed after the rail: %0d", pressed));

        preset_to(8'd1);
        int_up = 1'b0;
        cycles(1);
        check(acc == 22'h003000 && !rail, $sformatf("above bottom: %h rail %b", acc, rail));
        cycles(1);
        check(acc == 22'h000000 && rail, $sformatf("bottom rail: %h rail %b", acc, rail));
        cycles(20);
        check(acc == 22'h000000 && code == 8'd0 && pressed == 20,
              $sformatf("bottom rail held: %h code %0d pressed %0d", acc, code, pressed));
        int_up = 1'b1;
        cycles(1);
        check(acc == 22'h003000 && !rail, $sformatf("off bottom rail: %h", acc));

        // ki 0 at the rails
        int_ki = 4'd0;
        forced = 22'h3fff00;
        force integ.acc = forced;
        cycles(1);
        release integ.acc;
        int_up = 1'b1;
        cycles(300);
        check(acc == 22'h3fffff, $sformatf("ki 0 top rail: %h", acc));
    endtask

    task automatic check_hold();
        logic [21:0] frozen;
        logic [6:0]  count;
        int_ki = 4'd6;
        preset_to(8'd128);
        int_up = 1'b1;
        cycles(3);
        int_hold = 1'b1;
        cycles(1);
        frozen = acc;
        cycles(10);
        check(acc == frozen, $sformatf("hold up: %h to %h", frozen, acc));
        int_up = 1'b0;
        cycles(10);
        check(acc == frozen, $sformatf("hold down: %h to %h", frozen, acc));
        int_hold = 1'b0;
        cycles(1);
        check(acc == frozen - 192, $sformatf("release: %h to %h", frozen, acc));

        // hold also freezes the rail timer
        int_ki = 4'd12;
        preset_to(8'd255);
        int_up = 1'b1;
        cycles(5);
        int_hold = 1'b1;
        count = pressed;
        cycles(30);
        check(pressed == count && rail, $sformatf("pressed under hold: %0d to %0d", count, pressed));
        int_hold = 1'b0;
    endtask

    task automatic check_presets();
        logic [7:0] values [5] = '{8'd0, 8'd1, 8'd77, 8'd128, 8'd255};
        foreach (values[i]) begin
            int_hold = 1'b1;
            preset_to(values[i]);
            check(acc == {values[i], 14'h2000}, $sformatf("preset %0d: %h", values[i], acc));
            int_hold = 1'b0;
        end
    endtask

    // Hold the accumulator and average both half-cycle codes over 256 cycles
    task automatic mean_code(input logic [21:0] target, output real mean, output int low, output int high);
        int sum;
        int_hold = 1'b1;
        forced = target;
        force integ.acc = forced;
        sum = 0;
        low = 255;
        high = 0;
        for (int i = 0; i < 256; i++) begin
            // code_fall moves on this falling edge, so both codes are read just after it
            cycles(1);
            #1;
            sum += code + code_fall;
            if (code < low) low = code;
            if (code > high) high = code;
            if (code_fall < low) low = code_fall;
            if (code_fall > high) high = code_fall;
        end
        release integ.acc;
        int_hold = 1'b0;
        mean = sum / 512.0;
    endtask

    task automatic check_modulator();
        logic [21:0] targets [8] = '{22'h000000, 22'h000001, 22'h002000, 22'h1fe000,
                                    22'h200000, 22'h203000, 22'h048d15, 22'h3fbfff};
        real mean;
        int low;
        int high;
        logic [7:0] previous;
        foreach (targets[i]) begin
            mean_code(targets[i], mean, low, high);
            check(mean - targets[i] / 16384.0 <= 1.0 / 256 && targets[i] / 16384.0 - mean <= 1.0 / 256,
                  $sformatf("mean at %h: %f", targets[i], mean));
            check(high - low <= 1, $sformatf("spread at %h: %0d to %0d", targets[i], low, high));
        end

        // mid-stride toggles between neighbours every half cycle
        int_hold = 1'b1;
        forced = 22'h1fe000;
        force integ.acc = forced;
        cycles(2);
        for (int i = 0; i < 8; i++) begin
            previous = code_fall;
            cycles(1);
            #1;
            check(code != previous && (code == 127 || code == 128) && code_fall == previous,
                  $sformatf("0x1fe000 toggle: %0d then %0d", previous, code));
        end
        release integ.acc;
        int_hold = 1'b0;

        // at the top the code saturates instead of wrapping to 0
        mean_code(22'h3fffff, mean, low, high);
        check(low == 255 && high == 255, $sformatf("0x3fffff range %0d to %0d", low, high));
    endtask

    task automatic check_integral();
        int_rstb = 1'b0;
        cycles(1);
        check(acc == 22'h202000 && pressed == 0 && !$isunknown(code), $sformatf("reset: %h", acc));
        int_rstb = 1'b1;
        check_steps();
        check_rails();
        check_hold();
        check_presets();
        check_modulator();
    endtask

    // ------------------------------------------------------------------
    // Frequency counter
    // ------------------------------------------------------------------

    logic       count_rstb;
    logic       count_run = 1'b0;
    logic       count_short = 1'b0;
    logic       count_fb = 1'b0;
    logic [7:0] count;
    logic       count_done;
    real        count_half = 0.0;  // half period of fb in ps, 0 stops it

    always begin
        if (count_half > 0.0)
            #(count_half) count_fb = ~count_fb;
        else
            #(PERIOD / 4);
    end

    kaurel_fcount fcount (
        .clk   (clk),
        .rstb  (count_rstb),
        .fb    (count_fb),
        .run   (count_run),
        .short (count_short),
        .count (count),
        .done  (count_done)
    );

    task automatic next_count(output int value, output int waited);
        waited = 0;
        do begin
            cycles(1);
            waited++;
        end while (!count_done && waited < 200);
        value = count_done ? count : -1;
    endtask

    // three windows in a row with fb at ratio times ref
    task automatic check_ratio(input real ratio, input int low, input int high);
        int value;
        int waited;
        int window;
        window = count_short ? 16 : 32;
        count_half = PERIOD / (2.0 * ratio);
        next_count(value, waited);
        for (int i = 0; i < 3; i++) begin
            next_count(value, waited);
            check(value >= low && value <= high,
                  $sformatf("fb at %.4f x ref: count %0d, expected %0d to %0d", ratio, value, low, high));
            check(waited >= window + 1 && waited <= window + 8, $sformatf("window of %0d cycles", waited));
        end
    endtask

    task automatic check_counter();
        int value;
        int waited;
        count_rstb = 1'b0;
        cycles(2);
        check(count == 0 && !count_done, "counter reset");
        count_rstb = 1'b1;

        // no window without run
        count_half = PERIOD / 2.0;
        cycles(100);
        check(!count_done && count == 0, "counter idle without run");
        count_run = 1'b1;

        check_ratio(1.0, 31, 33);
        check_ratio(31.0 / 32, 30, 32);
        check_ratio(34.0 / 32, 33, 35);
        check_ratio(0.8, 25, 27);
        check_ratio(0.9, 28, 30);
        check_ratio(1.1, 34, 36);

        // short windows of 16 cycles
        count_short = 1'b1;
        check_ratio(1.0, 15, 17);
        check_ratio(0.8, 12, 14);
        check_ratio(1.1, 17, 19);
        count_short = 1'b0;
        check_ratio(1.0, 31, 33);

        // fb at 8, 9 and 10 times ref saturates the 8-bit count
        check_ratio(8.0, 255, 255);
        check_ratio(9.0, 255, 255);
        check_ratio(10.0, 255, 255);

        // a stopped fb reads 0 from the first whole window, low or high
        check_ratio(1.0, 31, 33);
        count_half = 0.0;
        next_count(value, waited);
        next_count(value, waited);
        check(value == 0, $sformatf("stopped fb: %0d", value));
        check(waited <= 36, $sformatf("stopped fb window of %0d cycles", waited));
        count_half = PERIOD / 2.0;
        wait (count_fb);
        count_half = 0.0;
        next_count(value, waited);
        next_count(value, waited);
        check(count_fb && value == 0, $sformatf("fb stopped high: %0d", value));

        // an fb that stops with the gate open still ends its window
        count_half = PERIOD / 2.0;
        next_count(value, waited);
        next_count(value, waited);
        cycles(15);
        count_half = 0.0;
        next_count(value, waited);
        check(value >= 0 && value < 30 && waited < 40, $sformatf("fb stopped in a window: %0d after %0d cycles", value, waited));
        next_count(value, waited);
        check(value == 0, $sformatf("window after fb stopped in one: %0d", value));

        // a dropped run abandons the window in progress and clears the count
        count_half = PERIOD / 2.0;
        next_count(value, waited);
        cycles(20);
        count_run = 1'b0;
        cycles(5);
        check(fcount.edges == 0, $sformatf("fb count after run dropped: %0d", fcount.edges));
        count_run = 1'b1;
        next_count(value, waited);
        check(value >= 31 && value <= 33 && waited >= 33 && waited <= 40,
              $sformatf("window after run restarts: %0d in %0d cycles", value, waited));
        count_run = 1'b0;
        count_half = 0.0;
    endtask

    // ------------------------------------------------------------------
    // Lock rules
    // ------------------------------------------------------------------

    logic       lock_rstb;
    logic       lock_tracking = 1'b0;
    logic       lock_locked = 1'b0;
    logic       lock_reversal = 1'b0;
    logic       lock_done = 1'b0;
    logic [7:0] lock_count = 8'd32;
    logic [6:0] lock_pressed = 7'd0;
    logic [7:0] lock_acc = 8'd128;
    logic       settled;
    logic       lost;

    kaurel_lockdet lockdet (
        .clk        (clk),
        .rstb       (lock_rstb),
        .tracking   (lock_tracking),
        .locked     (lock_locked),
        .reversal   (lock_reversal),
        .count_done (lock_done),
        .count      (lock_count),
        .acc_high   (lock_acc),
        .pressed    (lock_pressed),
        .settled    (settled),
        .lost       (lost)
    );

    task automatic reverse();
        lock_reversal = 1'b1;
        cycles(1);
        lock_reversal = 1'b0;
    endtask

    // two reversals apart by the given cycles, settled checked after the second; the
    // gain is off tracking long enough for any earlier reversal to age out
    task automatic reversals_apart(input int apart, input bit expected);
        lock_tracking = 1'b0;
        cycles(64);
        lock_tracking = 1'b1;
        reverse();
        cycles(apart - 1);
        check(!settled, $sformatf("settled after one reversal (%0d apart)", apart));
        reverse();
        check(settled == expected, $sformatf("reversals %0d cycles apart: settled %b", apart, settled));
    endtask

    // a count window result while locked
    task automatic window(input logic [7:0] value, input bit expected);
        lock_count = value;
        lock_done = 1'b1;
        #1;
        check(lost == expected, $sformatf("count %0d: lost %b", value, lost));
        cycles(1);
        lock_done = 1'b0;
        lock_count = 8'd0;
        #1;
        check(!lost, $sformatf("count %0d without done: lost", value));
    endtask

    // two count windows at the tracking gain, the top byte set before each window ends
    task automatic quiet_windows(input logic [7:0] count0, input logic [7:0] count1,
                                 input logic [7:0] code0, input logic [7:0] code1,
                                 input bit expected, input string what);
        lock_tracking = 1'b0;
        lock_acc = 8'd128;
        cycles(2);
        lock_tracking = 1'b1;
        for (int i = 0; i < 2; i++) begin
            cycles(20);
            lock_acc = i == 0 ? code0 : code1;
            cycles(16);
            check(!settled, $sformatf("%s: settled before window %0d", what, i + 1));
            lock_count = i == 0 ? count0 : count1;
            lock_done = 1'b1;
            cycles(1);
            lock_done = 1'b0;
        end
        #1;
        check(settled == expected, $sformatf("%s: settled %b", what, settled));
        lock_count = 8'd32;
        lock_acc = 8'd128;
    endtask

    task automatic check_lock_rules();
        bit dropped;
        lock_rstb = 1'b0;
        cycles(2);
        check(!settled && !lost, "lock rules reset");
        lock_rstb = 1'b1;

        // two reversals within 64 cycles at the tracking gain
        reversals_apart(1, 1'b1);
        reversals_apart(40, 1'b1);
        reversals_apart(63, 1'b1);
        reversals_apart(64, 1'b0);
        reversals_apart(120, 1'b0);
        cycles(61);
        check(!settled, "settled after the reversals have aged");

        // settled lasts while the older reversal is inside the span
        reversals_apart(10, 1'b1);
        cycles(53);
        check(settled, "settled 53 cycles on, older reversal 63 cycles back");
        cycles(1);
        check(!settled, "settled 54 cycles on, older reversal 64 cycles back");

        // reversals off the tracking gain settle nothing, but the last of them, the one
        // that steps the gain down, counts as the older of the two
        lock_tracking = 1'b0;
        cycles(64);
        reverse();
        cycles(3);
        reverse();
        check(!settled, "settled off the tracking gain");
        lock_tracking = 1'b1;
        cycles(10);
        check(!settled, "settled on reaching the tracking gain");
        reverse();
        check(settled, "no settle with a reversal 11 cycles before at the lower gear");
        lock_tracking = 1'b0;
        cycles(64);
        reverse();
        cycles(1);
        lock_tracking = 1'b1;
        cycles(62);
        reverse();
        check(!settled, "settled with the step-down reversal 64 cycles back");

        // two windows on target with the code held, and no reversal
        quiet_windows(8'd32, 8'd33, 8'd128, 8'd129, 1'b1, "two windows on target");
        quiet_windows(8'd31, 8'd32, 8'd129, 8'd128, 1'b1, "31 then 32");
        quiet_windows(8'd32, 8'd34, 8'd128, 8'd128, 1'b0, "second window off by 2");
        quiet_windows(8'd30, 8'd32, 8'd128, 8'd128, 1'b0, "first window off by 2");
        quiet_windows(8'd32, 8'd32, 8'd128, 8'd130, 1'b0, "code moved by 2");
        quiet_windows(8'd32, 8'd32, 8'd130, 8'd128, 1'b0, "code moved back by 2");
        lock_tracking = 1'b0;
        cycles(1);
        lock_tracking = 1'b1;

        // loss of lock only while locked, from the count and the rails
        lock_locked = 1'b0;
        window(8'd20, 1'b0);
        lock_pressed = 7'd100;
        #1;
        check(!lost, "rail while not locked");
        lock_pressed = 7'd0;
        lock_locked = 1'b1;
        window(8'd32, 1'b0);
        window(8'd31, 1'b0);
        window(8'd33, 1'b0);
        window(8'd30, 1'b1);
        window(8'd34, 1'b1);
        window(8'd0, 1'b1);
        window(8'd255, 1'b1);
        lock_pressed = 7'd63;
        #1;
        check(!lost, "rail pressed 63 cycles");
        lock_pressed = 7'd64;
        #1;
        check(lost, "rail pressed 64 cycles");
        lock_pressed = 7'd0;

        // one sign held for 3000 cycles with good counts keeps the lock
        dropped = 1'b0;
        for (int i = 0; i < 3000; i++) begin
            lock_count = 8'd32;
            lock_done = (i % 37) == 36;
            cycles(1);
            if (lost) dropped = 1'b1;
        end
        lock_done = 1'b0;
        check(!dropped, "lock dropped under a held sign");
        lock_locked = 1'b0;
        lock_tracking = 1'b0;
    endtask

    // ------------------------------------------------------------------
    // Logic top around a behavioural loop
    // ------------------------------------------------------------------

    // Ring of frequency base * BAND_RATIO^band * (1 + DAC_SPAN (code - 128) / 256)
    // in units of fref, plus a proportional term from the detector's skew, divided
    // by N. The detector pairs edges like a PFD: beyond a period it slips a cycle and
    // keeps its sign.
    localparam real BAND_RATIO = 1.13;
    localparam real DAC_SPAN = 0.36;
    localparam real GAIN = 0.2;

    logic       rstb;
    logic       fb = 1'b0;
    logic       pre = 1'b0;
    logic       sign = 1'b0;
    logic       we = 1'b0;
    logic [2:0] addr = 3'd0;
    logic [7:0] wdata = 8'd0;
    logic [7:0] rdata;
    logic       en;
    logic       ring_en;
    logic       pump_en;
    logic       div_rstb;
    logic [2:0] band;
    logic [1:0] nsel;
    logic [2:0] icp;
    logic [7:0] dac_code;
    logic       locked;
    logic       cal_fail;
    logic       err;
    logic       bias_fast;

    kaurel_logic dut (
        .ref_clk  (clk),
        .rstb     (rstb),
        .fb       (fb),
        .pre      (pre),
        .sign     (sign),
        .we       (we),
        .addr     (addr),
        .wdata    (wdata),
        .rdata    (rdata),
        .en       (en),
        .ring_en  (ring_en),
        .pump_en  (pump_en),
        .div_rstb (div_rstb),
        .band     (band),
        .nsel     (nsel),
        .icp      (icp),
        .code     (dac_code),
        .locked   (locked),
        .cal_fail (cal_fail),
        .err      (err),
        .bias_fast(bias_fast)
    );

    real base = 10.0;
    bit  dead = 1'b0;
    real skew = 0.0;
    real first_ref = 0.0;
    int  pairs = 0;

    function automatic real ring();
        return base * $pow(BAND_RATIO, band) * (1.0 + DAC_SPAN * (dac_code - 128.0) / 256.0);
    endfunction

    function automatic real fb_ratio();
        real proportional;
        proportional = pump_en ? GAIN * skew / PERIOD : 0.0;
        if (proportional > 0.03) proportional = 0.03;
        if (proportional < -0.03) proportional = -0.03;
        return ring() / (8 + nsel) * (1.0 + proportional);
    endfunction

    // base that puts the target N = 10 at this band and code
    function automatic real target_at(input int at_band, input real at_code);
        return 10.0 / ($pow(BAND_RATIO, at_band) * (1.0 + DAC_SPAN * (at_code - 128.0) / 256.0));
    endfunction

    // first ref edge after closing
    always @(posedge clk)
        if (!pump_en)
            first_ref = $realtime + PERIOD;

    always begin
        if (ring_en !== 1'b1 || div_rstb !== 1'b1 || dead) begin
            fb = 1'b0;
            pairs = 0;
            skew = 0.0;
            // with no fb the detector pumps up on every ref edge
            if (pump_en) sign = 1'b1;
            @(posedge clk);
        end else begin
            #(PERIOD / (2.0 * fb_ratio()));
            fb = 1'b1;
            // with the pump off the detector is held in reset and pairs edges afresh
            if (!pump_en)
                pairs = 0;
            if (pump_en) begin
                if (pairs == 0)
                    pairs = $rtoi($floor(($realtime - first_ref) / PERIOD + 0.5));
                else
                    pairs++;
                skew = $realtime - (first_ref + pairs * PERIOD);
                if (skew > PERIOD) begin
                    pairs++;
                    skew -= PERIOD;
                end else if (skew < -PERIOD) begin
                    pairs--;
                    skew += PERIOD;
                end
                sign = skew > 0.0;
            end
            #(PERIOD / (2.0 * fb_ratio()));
            fb = 1'b0;
        end
    end

    // prescaler output, two periods to one of fb
    always begin
        if (ring_en !== 1'b1 || div_rstb !== 1'b1 || dead) begin
            pre = 1'b0;
            @(posedge clk);
        end else begin
            #(PERIOD / (4.0 * fb_ratio()));
            pre = ~pre;
        end
    end

    // no output unknown once out of reset
    bit unknown_seen = 1'b0;

    always @(negedge clk) begin
        if (rstb && $isunknown({rdata, en, ring_en, pump_en, div_rstb, band, nsel, icp, dac_code,
                                locked, cal_fail, err, bias_fast}) && !unknown_seen) begin
            unknown_seen = 1'b1;
            $display("unknown output at %0t ps", $time);
        end
    end

    task automatic write(input logic [2:0] where, input logic [7:0] value);
        we = 1'b1;
        addr = where;
        wdata = value;
        cycles(1);
        we = 1'b0;
        addr = 3'd6;
    endtask

    task automatic read(input logic [2:0] where, output logic [7:0] value);
        addr = where;
        #1;
        value = rdata;
        addr = 3'd6;
    endtask

    task automatic restart_logic();
        rstb = 1'b0;
        dead = 1'b0;
        cycles(3);
        rstb = 1'b1;
    endtask

    // cycles until a signal rises, or -1 after limit cycles
    task automatic wait_locked(input int limit, output int took);
        took = 0;
        while (!locked && took < limit) begin
            cycles(1);
            took++;
        end
        if (!locked) took = -1;
    endtask

    task automatic wait_closed(input int limit, output int took);
        took = 0;
        while (!pump_en && took < limit) begin
            cycles(1);
            took++;
        end
        if (!pump_en) took = -1;
    endtask

    // lock held for a span with no drop, band and code steady
    task automatic hold_lock(input int span, input string what);
        int drops = 0;
        logic [2:0] kept = band;
        for (int i = 0; i < span; i++) begin
            cycles(1);
            if (!locked || band != kept) drops++;
        end
        check(drops == 0, $sformatf("%s: lock or band dropped in %0d of %0d cycles", what, drops, span));
    endtask

    task automatic check_reset_values();
        logic [7:0] value;
        logic [7:0] expected [8] = '{8'h03, 8'd10, 8'd3, 8'd1, 8'd3, 8'd128, 8'd0, 8'd0};
        rstb = 1'b0;
        cycles(3);
        for (int i = 0; i < 8; i++) begin
            read(i[2:0], value);
            check(value == expected[i], $sformatf("register %0d resets to %0d, reads %0d", i, expected[i], value));
        end
        check(en && !ring_en && !pump_en && !div_rstb && nsel == 2 && icp == 3 && !locked && !cal_fail && !err,
              "outputs in reset");
    endtask

    // enables in order: en at once, ring after the bias wait, divider, then closing
    task automatic check_start(output int closed);
        int ring_at = -1;
        int fast_until = -1;
        int divider_at = -1;
        closed = -1;
        base = target_at(5, 118.0);
        restart_logic();
        check(bias_fast, "bias_fast low in reset");
        for (int i = 1; i < 400 && closed < 0; i++) begin
            cycles(1);
            if (!bias_fast && fast_until < 0) fast_until = i;
            if (ring_en && ring_at < 0) ring_at = i;
            if (div_rstb && divider_at < 0) divider_at = i;
            if (pump_en && closed < 0) closed = i;
        end
        check(ring_at >= 58 && ring_at <= 62, $sformatf("ring_en %0d cycles after reset", ring_at));
        check(fast_until == ring_at, $sformatf("bias_fast fell %0d cycles after reset, ring_en %0d",
                                               fast_until, ring_at));
        // The ring here spans 0.36 of its frequency over the DAC, so the two gain windows of
        // 24 cycles, 128 codes apart, differ by 48 x 0.18 = 8.6 prescaler edges.
        // The rule's code stands where it parts from the table by two or more, else the table's.
        check(!dut.icp_fallback && dut.icp_table.rise >= 8 && dut.icp_table.rise <= 10
              && icp == dut.icp_chosen
              && icp == (dut.icp_table.apart >= 2 ? dut.icp_table.measured : dut.icp_table.listed),
              $sformatf("icp %0d at closing from a rise of %0d (fallback %0d, rule %0d, table %0d)",
                        icp, dut.icp_table.rise, dut.icp_fallback, dut.icp_table.measured,
                        dut.icp_table.listed));
        check(divider_at - ring_at >= 1 && divider_at - ring_at <= 2,
              $sformatf("div_rstb %0d cycles after ring_en", divider_at - ring_at));
        check(closed > divider_at + 4 * 17 + 2 * 25,
              $sformatf("closed %0d cycles after reset, before four search and two gain windows", closed));
    endtask

    // search, gear, lock; the target in band 5 at code 118, 22 codes above the lock centre
    task automatic check_lock();
        int closed;
        int took;
        int gears [8];
        int steps;
        logic [7:0] value;

        check_start(closed);
        check(band == 5, $sformatf("search ended in band %0d, not 5", band));
        // The gain counts put the preset on the line through them, within half a gain count
        // (15 codes here). The search's count alone is 22 codes and left it at 109.
        check(dac_code >= 118 - 8 && dac_code <= 118 + 8, $sformatf("preset code %0d for 118", dac_code));
        $display("preset code %0d for 118 at closing", dac_code);

        // the gain steps by 2 at each reversal down to 4, and from there to the tracking gain
        // a static queue here crashes Icarus 13, so the gains go into an array
        gears[0] = dut.ki;
        steps = 1;
        took = 0;
        while (!locked && took < 3000) begin
            cycles(1);
            took++;
            if (dut.ki != gears[steps - 1] && steps < 8) begin
                gears[steps] = dut.ki;
                steps++;
            end
        end
        check(locked, $sformatf("no lock %0d cycles after closing", took));
        check(steps == 6 && gears[0] == 12 && gears[1] == 10 && gears[2] == 8 && gears[3] == 6
              && gears[4] == 4 && gears[5] == 1,
              $sformatf("gain sequence %0d %0d %0d %0d %0d %0d of %0d", gears[0], gears[1], gears[2],
                        gears[3], gears[4], gears[5], steps));
        $display("lock %0d cycles after closing, %0d after reset", took, took + closed);

        hold_lock(2000, "band 5");
        check(dac_code >= 108 && dac_code <= 128, $sformatf("locked code %0d for 118", dac_code));
        read(3'd4, value);
        check(value == 5, $sformatf("band register reads %0d with auto 1", value));
        read(3'd7, value);
        check(value >= 31 && value <= 33, $sformatf("count register reads %0d in lock", value));
        read(3'd6, value);
        check(value == 8'b0001, $sformatf("status reads %b in lock", value));
    endtask

    // the search takes the band of the target for every band
    task automatic check_search();
        int closed;
        for (int b = 0; b < 8; b++) begin
            base = target_at(b, 120.0);
            restart_logic();
            wait_closed(400, closed);
            check(closed > 0 && band == b, $sformatf("target in band %0d, search ended in band %0d", b, band));
        end
    endtask

    // register refusals while locked: no restart, err until the next good write
    task automatic check_refusals();
        logic [7:0] value;
        logic [7:0] wrong [6] = '{8'd7, 8'd16, 8'd255, 8'd7, 8'd11, 8'd0};
        for (int i = 0; i < 6; i++) begin
            write(i < 3 ? 3'd3 : 3'd1, wrong[i]);
            check(err && locked, $sformatf("write of %0d to %s: err %b locked %b",
                                           wrong[i], i < 3 ? "ki" : "ndiv", err, locked));
            read(3'd6, value);
            check(value[2], "status err bit");
        end
        read(3'd3, value);
        check(value == 1, $sformatf("ki after refusals: %0d", value));
        read(3'd1, value);
        check(value == 10 && nsel == 2, $sformatf("ndiv after refusals: %0d nsel %0d", value, nsel));
        write(3'd2, 8'd5);
        check(err && icp == 5, "err cleared by an icp write");
        write(3'd3, 8'd3);
        check(!err && locked, "err not cleared by a good ki write");
        write(3'd3, 8'd2);
        hold_lock(200, "after refusals");
    endtask

    // a write of band or ndiv restarts the sequencer
    task automatic check_restarts();
        int took;
        logic [7:0] value;
        write(3'd4, 8'd2);
        check(!locked && !ring_en && !pump_en, "band write did not restart");
        wait_locked(4000, took);
        check(took > 0 && band == 5, $sformatf("relock after band write: %0d cycles, band %0d", took, band));

        // At N = 9 the target lies between band 4 at code 130 and band 5 at code 47. At the
        // lock centre both count 2 off target, so the search may keep either, and the code
        // in lock shows which frequency it found.
        write(3'd1, 8'd9);
        check(!locked && !ring_en && nsel == 1, "ndiv write did not restart");
        wait_locked(4000, took);
        read(3'd1, value);
        check(took > 0 && value == 9 && (band == 4 && dac_code >= 115 && dac_code <= 145
                                         || band == 5 && dac_code >= 32 && dac_code <= 62),
              $sformatf("relock at N 9: %0d cycles, band %0d, code %0d", took, band, dac_code));
        hold_lock(500, "N 9");
        write(3'd1, 8'd10);
        wait_locked(4000, took);
        check(took > 0 && band == 5, $sformatf("relock at N 10: %0d cycles, band %0d", took, band));
    endtask

    // a frequency step loses lock by the count, and the loop locks again
    task automatic check_loss();
        int took;
        base = base * 1.15;
        took = 0;
        while (locked && took < 200) begin
            cycles(1);
            took++;
        end
        check(!locked && took <= 80, $sformatf("lock lost %0d cycles after a 15 %% step", took));
        wait_locked(4000, took);
        check(took > 0, "no relock after a 15 % step");
        hold_lock(1000, "after a 15 % step");

        // hold freezes the accumulator in lock
        write(3'd0, 8'h07);
        cycles(2);
        check_frozen();
        write(3'd0, 8'h03);
    endtask

    task automatic check_frozen();
        logic [21:0] frozen;
        frozen = dut.acc;
        cycles(100);
        check(dut.acc == frozen, $sformatf("hold: accumulator %h to %h", frozen, dut.acc));
    endtask

    // with auto 0 the band and preset come from the registers
    task automatic manual(input logic [2:0] start_band, input logic [7:0] preset);
        restart_logic();
        cycles(2);
        write(3'd0, 8'h01);
        write(3'd5, preset);
        write(3'd4, {5'd0, start_band});
    endtask

    task automatic check_manual();
        int closed;
        int took;
        logic [7:0] value;

        // preset, band and icp taken as written
        base = target_at(3, 100.0);
        restart_logic();
        cycles(2);
        write(3'd0, 8'h01);
        write(3'd2, 8'd1);
        write(3'd5, 8'd90);
        write(3'd4, 8'd3);
        wait_closed(100, closed);
        check(closed > 0 && closed < 80 && band == 3 && (dac_code == 90 || dac_code == 91),
              $sformatf("auto 0: closed after %0d cycles in band %0d at code %0d", closed, band, dac_code));
        wait_locked(3000, took);
        read(3'd4, value);
        check(took > 0 && band == 3 && value == 3, $sformatf("auto 0 lock: %0d cycles, band %0d", took, band));
        read(3'd2, value);
        check(icp == 1 && value == 1, $sformatf("auto 0: icp %0d, reads %0d, 1 written", icp, value));

        // a code settled within the drift reserve moves one band and locks there
        base = target_at(2, 250.0);
        manual(3'd2, 8'd240);
        wait_locked(4000, took);
        check(took > 0 && band == 3 && dac_code > 130 && dac_code < 180,
              $sformatf("code near the top rail: lock in band %0d at code %0d", band, dac_code));
        base = target_at(6, 6.0);
        manual(3'd6, 8'd10);
        wait_locked(4000, took);
        check(took > 0 && band == 5 && dac_code > 60 && dac_code < 110,
              $sformatf("code near the bottom rail: lock in band %0d at code %0d after %0d cycles", band, dac_code, took));

        // a rail pressed in acquisition moves the band, twice here, to a code clear of
        // the drift reserves (32 over the bottom rail, 87 under the top)
        base = target_at(4, 150.0);
        manual(3'd2, 8'd128);
        wait_locked(6000, took);
        check(took > 0 && band == 4, $sformatf("band hops: lock in band %0d after %0d cycles", band, took));
    endtask

    // calibration failure at either end holds band and code
    task automatic fail_case(input real target, input logic [2:0] end_band, input logic [7:0] end_code);
        int took;
        int moved = 0;
        base = target;
        restart_logic();
        took = 0;
        while (!cal_fail && took < 6000) begin
            cycles(1);
            took++;
        end
        check(cal_fail && band == end_band && dac_code == end_code,
              $sformatf("cal_fail %b in band %0d at code %0d after %0d cycles", cal_fail, band, dac_code, took));
        for (int i = 0; i < 1000; i++) begin
            cycles(1);
            if (band != end_band || dac_code != end_code || locked || !cal_fail) moved++;
        end
        check(moved == 0, $sformatf("after cal_fail, %0d cycles moved", moved));
    endtask

    task automatic check_failures();
        logic [7:0] value;
        fail_case(target_at(7, 300.0), 3'd7, 8'd255);
        read(3'd6, value);
        check(value == 8'b1010, $sformatf("status after cal_fail at the top: %b", value));
        fail_case(target_at(0, -40.0), 3'd0, 8'd0);

        // a ring that stops in lock reads 0, loses lock and ends in band 7 at the top
        base = target_at(5, 150.0);
        restart_logic();
        begin
            int took;
            wait_locked(4000, took);
            dead = 1'b1;
            took = 0;
            while (!cal_fail && took < 4000) begin
                cycles(1);
                took++;
            end
            check(cal_fail && band == 7 && !locked, $sformatf("stopped ring: cal_fail %b band %0d", cal_fail, band));
            dead = 1'b0;
        end
    endtask

    task automatic check_top();
        check_reset_values();
        check_lock();
        check_refusals();
        check_restarts();
        check_loss();
        check_search();
        check_manual();
        check_failures();
        check(!unknown_seen, "an output of the logic was unknown");
    endtask

    initial begin
        check_integral();
        check_counter();
        check_lock_rules();
        check_top();

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish;
    end

endmodule

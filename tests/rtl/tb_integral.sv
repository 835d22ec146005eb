// Self-checking testbench for the integral path
`timescale 1ps/1ps

module tb_integral;

    localparam int PERIOD = 10000;

    logic        clk = 1'b0;
    logic        rstb;
    logic        hold;
    logic        up;
    logic [3:0]  ki;
    logic [7:0]  preset;
    logic [15:0] acc;
    logic        rail;
    logic [7:0]  code;

    // wrapper as d_cosim sees it
    logic        sign;
    logic        top_rstb;
    logic        top_hold;
    logic [7:0]  top_code;

    logic [15:0] forced;

    int seed = 1;
    int passed = 0;
    int failed = 0;

    always #(PERIOD / 2) clk = ~clk;

    kaurel_integ integ (
        .clk    (clk),
        .rstb   (rstb),
        .hold   (hold),
        .up     (up),
        .ki     (ki),
        .preset (preset),
        .acc    (acc),
        .rail   (rail)
    );

    kaurel_sdm sdm (
        .clk  (clk),
        .rstb (rstb),
        .acc  (acc),
        .code (code)
    );

    kaurel_integral #(.PRESET(8'd100), .KI(4'd4)) top (
        .din  ({top_hold, top_rstb, sign, clk}),
        .code (top_code)
    );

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

    task automatic load(input logic [7:0] value);
        rstb   = 1'b0;
        preset = value;
        cycles(2);
        rstb = 1'b1;
    endtask

    // stride size per ki, both directions
    task automatic check_steps();
        logic [15:0] earlier;
        int stride;
        for (int k = 0; k <= 8; k++) begin
            ki = k[3:0];
            stride = 1 << k;
            load(8'd128);
            up = 1'b1;
            for (int i = 0; i < 3; i++) begin
                earlier = acc;
                cycles(1);
                check(acc == earlier + stride, $sformatf("ki %0d up: %h to %h", k, earlier, acc));
            end
            up = 1'b0;
            for (int i = 0; i < 5; i++) begin
                earlier = acc;
                cycles(1);
                check(acc == earlier - stride, $sformatf("ki %0d down: %h to %h", k, earlier, acc));
            end
        end

        // ki above 8 is clamped to a stride of 256
        ki = 4'd15;
        load(8'd128);
        up = 1'b1;
        cycles(1);
        check(acc == 16'h8180, $sformatf("ki 15 clamp: %h", acc));
    endtask

    task automatic check_rails();
        ki = 4'd8;
        load(8'd254);
        up = 1'b1;
        cycles(1);
        check(acc == 16'hff80 && !rail, $sformatf("below top: %h rail %b", acc, rail));
        cycles(1);
        check(acc == 16'hffff && rail, $sformatf("top rail: %h rail %b", acc, rail));
        cycles(20);
        check(acc == 16'hffff && rail, $sformatf("top rail held: %h", acc));
        check(code == 8'hff, $sformatf("code at top rail: %0d", code));
        up = 1'b0;
        cycles(1);
        check(acc == 16'hfeff && !rail, $sformatf("off top rail: %h", acc));

        load(8'd1);
        up = 1'b0;
        cycles(1);
        check(acc == 16'h0080 && !rail, $sformatf("above bottom: %h rail %b", acc, rail));
        cycles(1);
        check(acc == 16'h0000 && rail, $sformatf("bottom rail: %h rail %b", acc, rail));
        cycles(20);
        check(acc == 16'h0000 && rail && code == 8'd0, $sformatf("bottom rail held: %h code %0d", acc, code));
        up = 1'b1;
        cycles(1);
        check(acc == 16'h0100 && !rail, $sformatf("off bottom rail: %h", acc));

        // ki 0 at the rails
        ki = 4'd0;
        load(8'd255);
        up = 1'b1;
        cycles(200);
        check(acc == 16'hffff, $sformatf("ki 0 top rail: %h", acc));
    endtask

    task automatic check_hold();
        logic [15:0] frozen;
        ki = 4'd6;
        load(8'd128);
        up = 1'b1;
        cycles(3);
        hold = 1'b1;
        cycles(1);
        frozen = acc;
        cycles(10);
        check(acc == frozen, $sformatf("hold up: %h to %h", frozen, acc));
        up = 1'b0;
        cycles(10);
        check(acc == frozen, $sformatf("hold down: %h to %h", frozen, acc));
        hold = 1'b0;
        cycles(1);
        check(acc == frozen - 64, $sformatf("release: %h to %h", frozen, acc));
    endtask

    task automatic check_presets();
        logic [7:0] values [5] = '{8'd0, 8'd1, 8'd77, 8'd128, 8'd255};
        foreach (values[i]) begin
            hold = 1'b1;
            load(values[i]);
            check(acc == {values[i], 8'h80}, $sformatf("preset %0d: %h", values[i], acc));
            hold = 1'b0;
        end

        // a preset also wins over hold
        hold = 1'b1;
        load(8'd42);
        check(acc == 16'h2a80, $sformatf("preset under hold: %h", acc));
        hold = 1'b0;
    endtask

    // Hold the accumulator and average the code over 256 cycles
    task automatic mean_code(input logic [15:0] target, output real mean, output int low, output int high);
        int sum;
        ki = 4'd8;
        hold = 1'b1;
        rstb = 1'b0;
        preset = target[15:8];
        cycles(2);
        rstb = 1'b1;
        forced = target;
        force integ.acc = forced;
        sum = 0;
        low = 255;
        high = 0;
        for (int i = 0; i < 256; i++) begin
            cycles(1);
            sum += code;
            if (code < low) low = code;
            if (code > high) high = code;
        end
        release integ.acc;
        hold = 1'b0;
        mean = sum / 256.0;
    endtask

    task automatic check_modulator();
        logic [15:0] targets [8] = '{16'h0000, 16'h0001, 16'h0080, 16'h7f80,
                                    16'h8000, 16'h80c0, 16'h1234, 16'hfeff};
        real mean;
        int low;
        int high;
        logic [7:0] previous;
        foreach (targets[i]) begin
            mean_code(targets[i], mean, low, high);
            check(mean - targets[i] / 256.0 <= 1.0 / 256 && targets[i] / 256.0 - mean <= 1.0 / 256,
                  $sformatf("mean at %h: %f", targets[i], mean));
            check(high - low <= 1, $sformatf("spread at %h: %0d to %0d", targets[i], low, high));
        end

        // mid-stride toggles between neighbours every cycle
        mean_code(16'h7f80, mean, low, high);
        check(low == 127 && high == 128, $sformatf("0x7f80 range %0d to %0d", low, high));
        hold = 1'b1;
        forced = 16'h7f80;
        force integ.acc = forced;
        for (int i = 0; i < 8; i++) begin
            previous = code;
            cycles(1);
            check(code != previous && (code == 127 || code == 128),
                  $sformatf("0x7f80 toggle: %0d then %0d", previous, code));
        end
        release integ.acc;
        hold = 1'b0;

        // at the top the code saturates instead of wrapping to 0
        mean_code(16'hffff, mean, low, high);
        check(low == 255 && high == 255, $sformatf("0xffff range %0d to %0d", low, high));
    endtask

    // Wrapper: two cycles of sign latency and no unknown code after reset
    task automatic check_wrapper();
        logic [15:0] earlier;
        sign = 1'b0;
        top_hold = 1'b0;
        top_rstb = 1'b0;
        cycles(3);
        check(!$isunknown(top_code), "wrapper code unknown in reset");
        check(top.acc == 16'h6480, $sformatf("wrapper preset: %h", top.acc));
        check(top_code == 8'd100, $sformatf("wrapper code after preset: %0d", top_code));

        sign = 1'b1;
        top_rstb = 1'b1;
        earlier = top.acc;
        cycles(1);
        check(top.acc == earlier - 16, $sformatf("wrapper old sign, cycle 1: %h", top.acc));
        cycles(1);
        check(top.acc == earlier - 32, $sformatf("wrapper old sign, cycle 2: %h", top.acc));
        cycles(1);
        check(top.acc == earlier - 16, $sformatf("wrapper new sign, cycle 3: %h", top.acc));

        for (int i = 0; i < 300; i++) begin
            sign = $random(seed) & 1;
            top_hold = ($random(seed) & 7) == 0;
            cycles(1);
            if ($isunknown(top_code) || $isunknown(top.acc)) begin
                check(1'b0, "wrapper output unknown");
                break;
            end
        end
        check(!$isunknown(top_code), "wrapper code known after random run");
    endtask

    initial begin
        rstb = 1'b0;
        hold = 1'b0;
        up = 1'b0;
        ki = 4'd0;
        preset = 8'd128;
        sign = 1'b0;
        top_rstb = 1'b0;
        top_hold = 1'b0;
        cycles(2);
        check(!$isunknown(acc) && !$isunknown(code) && !$isunknown(rail), "unknown after reset");

        check_steps();
        check_rails();
        check_hold();
        check_presets();
        check_modulator();
        check_wrapper();

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish;
    end

endmodule

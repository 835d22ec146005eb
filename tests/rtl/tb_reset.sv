// Reset test of the logic: no output may be unknown on any cycle after reset
`timescale 1ps/1ps

module tb_reset;

    localparam int PERIOD = 10000;
    localparam int RUN = 3000;
    localparam int OUTPUTS = 14;

    logic       clk = 1'b0;
    logic       rstb;
    logic       fb = 1'b0;
    logic       sign = 1'b0;
    logic [2:0] addr = 3'd0;
    logic [7:0] rdata;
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
    logic       err;
    logic       bias_fast;

    int seed = 7;
    bit unknown [OUTPUTS];

    always #(PERIOD / 2) clk = ~clk;

    // fb a little fast, sign at random a quarter cycle after ref
    always #(PERIOD * 49 / 100) fb = ~fb;

    always @(posedge clk) begin
        #(PERIOD / 4);
        sign = $random(seed) & 1;
        addr = addr + 3'd1;
    end

    kaurel_logic dut (
        .ref_clk  (clk),
        .rstb     (rstb),
        .fb       (fb),
        .sign     (sign),
        .we       (1'b0),
        .addr     (addr),
        .wdata    (8'd0),
        .rdata    (rdata),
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
        .err      (err),
        .bias_fast(bias_fast)
    );

    task automatic sample();
        logic [OUTPUTS-1:0] flags;
        flags = {$isunknown(rdata), $isunknown(en), $isunknown(ring_en), $isunknown(pump_en),
                 $isunknown(div_rstb), $isunknown(band), $isunknown(nsel), $isunknown(icp),
                 $isunknown(code), $isunknown(code_fall), $isunknown(locked), $isunknown(cal_fail), $isunknown(err),
                 $isunknown(bias_fast)};
        for (int i = 0; i < OUTPUTS; i++)
            if (flags[i]) unknown[i] = 1'b1;
    endtask

    initial begin
        int count;

        rstb = 1'b0;
        repeat (4) @(negedge clk);
        rstb = 1'b1;

        // after each edge, once the outputs have moved
        repeat (RUN) begin
            @(posedge clk);
            #1;
            sample();
            @(negedge clk);
            #1;
            sample();
        end

        count = 0;
        foreach (unknown[i])
            if (unknown[i]) count++;
        $display("unknown_outputs = %0d", count);
        $display("%0d passed, %0d failed", OUTPUTS - count, count);
        if (count != 0)
            $fatal(1);
        $finish;
    end

endmodule

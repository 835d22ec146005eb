// Plain Icarus run of the co-simulation check's stimulus, printing the same table
`timescale 1ps/1ps

module tb_cosim;

    logic        ref_clk = 1'b0;
    logic        rstb = 1'b0;
    logic        fb = 1'b0;
    logic        sign = 1'b1;
    logic        pre = 1'b0;
    logic [31:0] dout;

    logic_cosim top (
        .din  ({pre, sign, fb, rstb, ref_clk}),
        .dout (dout)
    );

    // edges of the deck's sources, at the middle of each 50 ps ramp
    initial begin
        #1025;
        forever begin
            ref_clk = 1'b1;
            #5000;
            ref_clk = 1'b0;
            #5000;
        end
    end

    initial begin
        #4025;
        forever begin
            fb = 1'b1;
            #5000;
            fb = 1'b0;
            #5000;
        end
    end

    initial begin
        #4025;
        forever begin
            pre = 1'b1;
            #2500;
            pre = 1'b0;
            #2500;
        end
    end

    initial #16025 rstb = 1'b1;

    // sign reversals, in ns
    int reversals [15] = '{1000, 1100, 1200, 1300, 1400, 1500, 1600, 1700, 1800, 1900, 2000, 2100, 2200, 2300, 2400};

    initial begin
        foreach (reversals[i]) begin
            #(reversals[i] * 1000 + 25 - $time);
            sign = ~sign;
        end
    end

    initial begin
        $display("cycle pump_en locked band code");
        for (int k = 0; k < 250; k++) begin
            #(k * 10000 + 8000 - $time);
            $display("%0d %0d %0d %0d %0d", k, dout[2], dout[21], dout[6:4], dout[19:12]);
        end
        $finish;
    end

endmodule

// Bench monitor for the transistor loop: asserts done once lock has held for
// HOLD cycles, so the run can stop. The figures come from kaurel.measure, which
// applies the same rule to the saved waveforms; this only decides when to stop.
`timescale 1ps/1ps

module lockwatch #(
    parameter integer SPAN      = 32,
    parameter integer REVERSALS = 2,
    parameter integer WINDOW_PS = 100,
    parameter integer HOLD      = 36
) (
    input  [2:0] din,
    output [0:0] done
);

    wire ref_clk = din[0];
    wire fb      = din[1];
    wire sign    = din[2];

    real    ref_time = -1.0e9;
    real    fb_time  = -1.0e9;
    reg     pending  = 1'b0;
    reg     last_sign = 1'b0;
    integer flips [0:SPAN-1];
    integer slot     = 0;
    integer locked   = 0;
    reg     finished = 1'b0;
    integer i;

    assign done[0] = finished;

    initial for (i = 0; i < SPAN; i = i + 1) flips[i] = 0;

    task cycle(input real skew);
        integer total;
        reg     near;
        begin
            near = (skew < WINDOW_PS && skew > -WINDOW_PS);
            if (locked > 0) begin
                locked = near ? locked + 1 : 0;
            end else begin
                total = 0;
                for (i = 0; i < SPAN; i = i + 1) total = total + flips[i];
                if (near && total >= REVERSALS) locked = 1;
            end
            if (locked >= HOLD) finished = 1'b1;
        end
    endtask

    // fb early: pair it with the ref edge that follows within half a period
    always @(posedge ref_clk) begin
        flips[slot] = (sign != last_sign);
        slot = (slot + 1) % SPAN;
        last_sign = sign;
        if ($realtime - fb_time < 5000.0) begin
            cycle(fb_time - $realtime);
            pending = 1'b0;
        end else begin
            pending = 1'b1;
        end
        ref_time = $realtime;
    end

    always @(posedge fb) begin
        fb_time = $realtime;
        if (pending && $realtime - ref_time < 5000.0) begin
            cycle($realtime - ref_time);
            pending = 1'b0;
        end
    end

endmodule

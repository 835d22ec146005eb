// Plain Icarus run of the settling run's logic top that prints the ref edges releasing
// the divider and closing the loop, so the bench can place the divider's reset phase
`timescale 1ps/1ps

module settle_sequence;

    localparam int PERIOD = 10000;

    logic        ref_clk = 1'b0;
    logic        rstb;
    logic [31:0] dout;
    int          edges = 0;
    bit          released = 1'b0;

    settle_cosim top (
        .din  ({3'b000, rstb, ref_clk}),
        .dout (dout)
    );

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    // edge 0 at PERIOD / 2, rstb released between edges 1 and 2 as in the deck
    initial begin
        rstb = 1'b0;
        #(2 * PERIOD);
        rstb = 1'b1;
    end

    always @(posedge ref_clk) begin
        #1;
        if (dout[3] && !released) begin
            $display("release_edge = %0d", edges);
            released = 1'b1;
        end
        if (dout[2]) begin
            $display("closing_edge = %0d", edges);
            $finish;
        end
        edges++;
        if (edges > 1000) begin
            $display("no closing in 1000 cycles");
            $fatal(1);
        end
    end

endmodule

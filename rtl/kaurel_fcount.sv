// Frequency counter: edges of fb (or of another divided ring clock) in a window of
// WINDOW ref cycles, or SHORT with short set.
// While run is high, windows follow each other. Each one clears the fb-side
// counter, opens the gate for the window, and waits until the closed gate has
// come back from the fb side through two flops before the count is taken on ref and
// done pulses. A run that drops abandons the window in progress.
`timescale 1ps/1ps

module kaurel_fcount #(
    parameter int WINDOW = 32,
    parameter int SHORT = 16
) (
    input  logic       clk,
    input  logic       rstb,
    input  logic       fb,
    input  logic       run,
    input  logic       short,
    output logic [7:0] count,
    output logic       done
);

    // An fb that stops with the gate open never returns the closed gate, so after
    // LATE cycles we take the count as it stands. Only an fb slower than a third of
    // ref gets there while still counting, and its count is far off 32 anyway.
    localparam int LATE = 8;

    typedef enum logic [1:0] {IDLE, OPEN, SHUT} state_t;

    state_t     state;
    logic [4:0] cycles;
    logic       gate;
    logic       clear;
    logic [1:0] back;

    // fb side
    // The clear comes from a ref flop and acts asynchronously, so a stopped fb
    // still reads 0. It is released a cycle before the gate opens, while the gate
    // is low and the counter holds, so no fb flop sees its input move at release.
    // The counter saturates at 255 through a flop of its own, because a compare of all
    // eight bits in its enable left the 333 MHz fb path 0.1 ns short at the slow corner.
    logic [1:0] gate_fb;
    logic [7:0] edges;
    logic       full;

    always_ff @(posedge fb or posedge clear) begin
        if (clear) begin
            gate_fb <= 2'b00;
            edges   <= 8'd0;
            full    <= 1'b0;
        end else begin
            gate_fb <= {gate_fb[0], gate};
            if (gate_fb[1] && !full) begin
                edges <= edges + 8'd1;
                full  <= edges == 8'hfe;
            end
        end
    end

    // window on ref
    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            state  <= IDLE;
            cycles <= 5'd0;
            gate   <= 1'b0;
            clear  <= 1'b1;
            back   <= 2'b00;
            count  <= 8'd0;
            done   <= 1'b0;
        end else begin
            back <= {back[0], gate_fb[1]};
            done <= 1'b0;

            if (!run) begin
                state <= IDLE;
                gate  <= 1'b0;
                clear <= 1'b1;
            end else begin
                case (state)
                    IDLE: begin
                        state  <= OPEN;
                        clear  <= 1'b0;
                        cycles <= 5'd0;
                    end

                    OPEN: begin
                        if (!gate) begin
                            gate <= 1'b1;
                        end else if (cycles == (short ? 5'(SHORT - 1) : 5'(WINDOW - 1))) begin
                            state  <= SHUT;
                            gate   <= 1'b0;
                            cycles <= 5'd0;
                        end else begin
                            cycles <= cycles + 5'd1;
                        end
                    end

                    // the fb-side count is still only once the low gate is back
                    default: begin
                        cycles <= cycles + 5'd1;
                        if (!back[1] || cycles == 5'(LATE - 1)) begin
                            state <= IDLE;
                            clear <= 1'b1;
                            count <= edges;
                            done  <= 1'b1;
                        end
                    end
                endcase
            end
        end
    end

endmodule

// Register block of the logic, written and read on ref.
// Writes of ndiv outside 8 to 10 and of ki above 6 are refused: the register keeps
// its value and err is set. err is sticky and clears on reset or on the next
// accepted write to ndiv or ki. An accepted write to band or ndiv restarts the
// sequencer through restart, which is combinational from the port. With auto set,
// the sequencer overwrites icp after each band search and hop, and the register
// always reads the code the pump is given.
`timescale 1ps/1ps

module kaurel_regs (
    input  logic       clk,
    input  logic       rstb,
    input  logic       we,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,

    // read-only sources
    input  logic [2:0] band_used,
    input  logic       locked,
    input  logic       cal_fail,
    input  logic       rail,
    input  logic [7:0] count,

    // pump code chosen by the sequencer
    input  logic       icp_write,
    input  logic [2:0] icp_chosen,

    // register values
    output logic       en,
    output logic       auto,
    output logic       hold,
    output logic [1:0] nsel,
    output logic [2:0] icp,
    output logic [2:0] ki,
    output logic [2:0] band,
    output logic [7:0] dac,
    output logic       err,
    output logic       restart
);

    localparam logic [2:0] CTRL   = 3'd0;
    localparam logic [2:0] NDIV   = 3'd1;
    localparam logic [2:0] ICP    = 3'd2;
    localparam logic [2:0] KI     = 3'd3;
    localparam logic [2:0] BAND   = 3'd4;
    localparam logic [2:0] DAC    = 3'd5;
    localparam logic [2:0] STATUS = 3'd6;

    // write checks
    logic ndiv_ok;
    logic ki_ok;
    logic refused;
    logic accepted_check;

    assign ndiv_ok        = wdata >= 8'd8 && wdata <= 8'd10;
    assign ki_ok          = wdata <= 8'd6;
    assign refused        = we && ((addr == NDIV && !ndiv_ok) || (addr == KI && !ki_ok));
    assign accepted_check = we && ((addr == NDIV && ndiv_ok) || (addr == KI && ki_ok));
    assign restart        = we && ((addr == NDIV && ndiv_ok) || addr == BAND);

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            en   <= 1'b1;
            auto <= 1'b1;
            hold <= 1'b0;
            nsel <= 2'd2;
            icp  <= 3'd3;
            ki   <= 3'd1;
            band <= 3'd3;
            dac  <= 8'd128;
            err  <= 1'b0;
        end else begin
            if (we) begin
                case (addr)
                    CTRL: {hold, auto, en} <= wdata[2:0];
                    // 8 to 10 leave ndiv - 8 in the two low bits
                    NDIV: if (ndiv_ok) nsel <= wdata[1:0];
                    ICP:  icp <= wdata[2:0];
                    // tracking gain, 3 * 2^ki / 16384 of a code a cycle (ki 1: 1/2731). The
                    // reset value is 1, because with the loop held near 4.5 MHz and the larger
                    // DAC step, ki 2 let the bang-bang path raise the model's 10 ps response
                    // past 6 MHz at ss_hot.
                    KI:   if (ki_ok) ki <= wdata[2:0];
                    BAND: band <= wdata[2:0];
                    DAC:  dac <= wdata;
                    default: ;
                endcase
            end

            if (icp_write && auto)
                icp <= icp_chosen;

            if (refused)
                err <= 1'b1;
            else if (accepted_check)
                err <= 1'b0;
        end
    end

    // read port
    always_comb begin
        case (addr)
            CTRL:    rdata = {5'd0, hold, auto, en};
            NDIV:    rdata = {6'd0, nsel} + 8'd8;
            ICP:     rdata = {5'd0, icp};
            KI:      rdata = {5'd0, ki};
            BAND:    rdata = {5'd0, auto ? band_used : band};
            DAC:     rdata = dac;
            STATUS:  rdata = {4'd0, rail, err, cal_fail, locked};
            default: rdata = count;  // count, address 7
        endcase
    end

endmodule

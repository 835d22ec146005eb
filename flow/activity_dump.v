// The whole kaurel_logic scope from SETTLE reference cycles after lock to the end of the run
`timescale 1ps/1ps

module kaurel_logic_dump;
  parameter integer SETTLE = 50;

  initial begin
    wait (kaurel_logic.locked === 1'b1);
    repeat (SETTLE) @(posedge kaurel_logic.ref_clk);
    $dumpfile("activity.vcd");
    $dumpvars(0, kaurel_logic);
  end
endmodule

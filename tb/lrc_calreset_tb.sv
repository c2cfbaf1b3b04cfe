// lirampclock controller reset test
// Outputs after reset, four-state
// Every input is driven except code_init, which is X and then Z (legal while start is low); code and done are
// checked with === at several clocks, and the bench ends with "reset_unknown = N" (outputs found X or Z).
`timescale 1ns/1ps
module lrc_calreset_tb;

  logic       clk, clk_en, rst_n, pd, start, window;
  logic [5:0] code_init;
  wire  [5:0] code;
  wire        done;

  lrc_calctrl dut (.clk(clk), .rst_n(rst_n), .pd(pd), .start(start), .code_init(code_init),
                   .window(window), .code(code), .done(done));

  // 10 MHz; CLK stops in power-down, as the macro's does
  initial clk = 1'b0;
  always #50 if (clk_en) clk = ~clk; else clk = 1'b0;

  int unknown = 0;

  function automatic bit known(input logic v);
    return v === 1'b0 || v === 1'b1;
  endfunction

  task automatic check(input string when);
    bit ok = 1'b1;
    for (int i = 0; i < 6; i++) ok &= known(code[i]);
    if (!ok)         begin unknown++; $display("tb: FAIL code %b %s", code, when); end
    if (!known(done)) begin unknown++; $display("tb: FAIL done %b %s", done, when); end
  endtask

  initial begin
    clk_en = 1'b1; rst_n = 1'b1; pd = 1'b0; start = 1'b0; window = 1'b0; code_init = 'x;
    repeat (3) @(posedge clk);

    // reset
    #20 rst_n = 1'b0;
    #1 check("in reset, before a clock");
    repeat (2) @(posedge clk);
    #1 check("in reset, two clocks");
    @(negedge clk) rst_n = 1'b1;

    // clocks after reset, a window high and low, code_init X then Z
    for (int c = 1; c <= 32; c++) begin
      @(posedge clk);
      if (c == 5)  window = 1'b1;
      if (c == 14) window = 1'b0;
      if (c == 16) code_init = 'z;
      if (c == 20) window = 1'b1;
      #1 if (c == 1 || c == 2 || c == 4 || c == 8 || c == 12 || c == 16 || c == 24 || c == 32) check($sformatf("%0d clocks after reset", c));
    end

    // power-down with CLK stopped, then released
    @(negedge clk) pd = 1'b1;
    clk_en = 1'b0;
    #500 check("in power-down");
    pd = 1'b0;
    #1000 clk_en = 1'b1;
    repeat (8) @(posedge clk);
    #1 check("8 clocks after power-down");

    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule

// lirampclock model: first edge and period at one code
// Plusargs +code=<D> +vdd=<V> +vbat=<V>; compile with -I DIR (DIR/lrc_params.svh).
`timescale 1ns/1ps
`include "lrc_params.svh"
module lrc_period_tb;

  real        vdd, vbat;
  logic       pd;
  logic [5:0] code;
  wire        clk;
  int         d;

  lirampclock_model #(`LRC_MODEL_PARAMS) dut (.VBAT(vbat), .VDD(vdd), .PD(pd), .CODE(code), .CLK(clk));

  // PD released at 100 ns
  localparam real T_REL_NS = 100.0;

  real t_first, t8, t40;
  int  n;

  initial begin
    pd = 1'b1;
    if (!$value$plusargs("code=%d", d) || !$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vbat=%f", vbat))
      $fatal(1, "lrc_period_tb: needs +code=<D> +vdd=<V> +vbat=<V>");
    if (d < 0 || d > 63) $fatal(1, "lrc_period_tb: code %0d out of 0..63", d);
    code = d[5:0];
    #(T_REL_NS) pd = 1'b0;

    // rising edges counted from 1, the first after the release
    n = 0;
    while (n < 40) begin
      @(posedge clk);
      n++;
      if (n == 1)  t_first = $realtime;
      if (n == 8)  t8 = $realtime;
      if (n == 40) t40 = $realtime;
    end
    $display("first_edge_us = %.6f", (t_first - T_REL_NS) * 1e-3);
    $display("period_ns = %.6f", (t40 - t8) / 32.0);
    $finish;
  end

  // a model that never starts
  initial begin
    #1ms;
    $fatal(1, "lrc_period_tb: fewer than 40 CLK edges in 1 ms");
  end

endmodule

// lirampclock calibration sweep
// The model under lrc_calctrl from every start code and window phase
// Plusargs +vdd=<V> +vbat=<V> [+phases=<N>]; compile with -I DIR (DIR/lrc_params.svh).
`timescale 1ns/1ps
`include "lrc_params.svh"
module lrc_calsweep_tb;

  // reference window: 12.8 us high (128 periods at 10 MHz), 2.0 us low
  localparam real WIN_HI_NS = 12800.0;
  localparam real WIN_LO_NS = 2000.0;
  localparam real F_TARGET_MHZ = 10.0;

  real        vdd, vbat;
  int         phases;
  logic       pd, rst_n, start, window;
  logic [5:0] code_init;
  wire        clk, done;
  wire [5:0]  code;

  lirampclock_model #(`LRC_MODEL_PARAMS) osc (.VBAT(vbat), .VDD(vdd), .PD(pd), .CODE(code), .CLK(clk));
  lrc_calctrl cal (.clk(clk), .rst_n(rst_n), .pd(pd), .start(start), .code_init(code_init),
                   .window(window), .code(code), .done(done));

  // the last window's count: the controller's counter just before the update clears it
  logic [8:0] last_count;
  always @(negedge clk) if (cal.count != 0) last_count = cal.count;

  // mean period over n rising edges, ns
  task automatic period(input int n, output real t);
    real t0;
    @(posedge clk) t0 = $realtime;
    repeat (n) @(posedge clk);
    t = ($realtime - t0) / n;
  endtask

  int  runs, unfinished, nwin;
  real worst, tp, f, err;

  initial begin
    pd = 1'b0; rst_n = 1'b0; start = 1'b0; window = 1'b0; code_init = '0;
    if (!$value$plusargs("vdd=%f", vdd) || !$value$plusargs("vbat=%f", vbat))
      $fatal(1, "lrc_calsweep_tb: needs +vdd=<V> +vbat=<V>");
    if (!$value$plusargs("phases=%d", phases)) phases = 4;
    if (phases < 1) $fatal(1, "lrc_calsweep_tb: +phases must be 1 or more");
    runs = 0; unfinished = 0; worst = 0.0;
    wait (clk === 1'b1);

    for (int s = 0; s < 64; s++)
      for (int k = 0; k < phases; k++) begin
        // reset, start with code_init
        @(negedge clk) rst_n = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        @(negedge clk) begin code_init = s[5:0]; start = 1'b1; end
        @(negedge clk) start = 1'b0;
        // period at the start code, then the first window's rising edge k/N of it after a point half a
        // step past a CLK rise (a window edge on a CLK edge would be a simulation race)
        repeat (2) @(posedge clk);
        period(4, tp);
        @(posedge clk);
        #(tp * (k + 0.5) / phases);

        // windows until done, at most five
        nwin = 0;
        last_count = '0;
        while (nwin < 5 && done !== 1'b1) begin
          window = 1'b1; #(WIN_HI_NS);
          window = 1'b0; #(WIN_LO_NS);
          nwin++;
        end
        if (done !== 1'b1 || nwin > 4) unfinished++;

        // frequency at the final code, from CLK, once the code has reached a ramp
        repeat (2) @(posedge clk);
        period(16, tp);
        f = 1e3 / tp;
        err = (f - F_TARGET_MHZ) / F_TARGET_MHZ * 100.0;
        if ((err < 0 ? -err : err) > worst) worst = err < 0 ? -err : err;
        runs++;
        $display("cal start=%0d phase=%0d code=%0d count=%0d windows=%0d f_mhz=%.4f err_pct=%.3f",
                 s, k, code, last_count, nwin, f, err);
      end

    $display("runs = %0d", runs);
    $display("unfinished = %0d", unfinished);
    $display("err_pct = %.4f", worst);
    $finish;
  end

endmodule

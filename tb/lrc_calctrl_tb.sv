// lirampclock calibration controller bench
// lrc_calctrl closes the loop around the model at typical (tt) and at the slow crossing (slow); every check
// prints "tb: FAIL <what>" when it fails, and the bench ends with "failures = N".
// Compile with -I CASES, where CASES/tt/lrc_params.svh and CASES/slow/lrc_params.svh hold the parameters.
`timescale 1ns/1ps
module lrc_calctrl_tb;

  // reference window: 12.8 us high (128 periods at 10 MHz), 2.0 us low
  localparam real WIN_HI_NS = 12800.0;
  localparam real WIN_LO_NS = 2000.0;
  localparam real F_TARGET_MHZ = 10.0;
  localparam real ERR_MAX_PCT = 2.0;

  // rails of the two parameter sets: typical, and the slow crossing
  real vdd_tt = 1.8, vbat_tt = 3.7;
  real vdd_sl = 1.62, vbat_sl = 3.0;

  // stimulus, shared by both loops
  logic       pd, rst_n, start, window;
  logic [5:0] code_init;

  // typical loop
  wire        clk_tt, done_tt;
  wire [5:0]  code_tt;
`include "tt/lrc_params.svh"
  lirampclock_model #(`LRC_MODEL_PARAMS) osc_tt (.VBAT(vbat_tt), .VDD(vdd_tt), .PD(pd), .CODE(code_tt), .CLK(clk_tt));
  lrc_calctrl cal_tt (.clk(clk_tt), .rst_n(rst_n), .pd(pd), .start(start), .code_init(code_init),
                      .window(window), .code(code_tt), .done(done_tt));

  // slow-crossing loop
  wire        clk_sl, done_sl;
  wire [5:0]  code_sl;
`undef LRC_MODEL_PARAMS
`include "slow/lrc_params.svh"
  lirampclock_model #(`LRC_MODEL_PARAMS) osc_sl (.VBAT(vbat_sl), .VDD(vdd_sl), .PD(pd), .CODE(code_sl), .CLK(clk_sl));
  lrc_calctrl cal_sl (.clk(clk_sl), .rst_n(rst_n), .pd(pd), .start(start), .code_init(code_init),
                      .window(window), .code(code_sl), .done(done_sl));

  // the loop under check
  logic      sel;   // 0: typical, 1: slow crossing
  wire       clk  = sel ? clk_sl  : clk_tt;
  wire       done = sel ? done_sl : done_tt;
  wire [5:0] code = sel ? code_sl : code_tt;

  int    failures = 0;
  string where;

  task automatic fail(input string what);
    failures++;
    $display("tb: FAIL %s: %s", where, what);
  endtask

  // the code holds still while a window is counted (start aside)
  always @(code_tt) if (!sel && window === 1'b1 && start !== 1'b1) fail("typical code moved inside a window");
  always @(code_sl) if (sel && window === 1'b1 && start !== 1'b1) fail("slow code moved inside a window");

  // mean period over n rising edges, ns
  task automatic period(input int n, output real t);
    real t0;
    @(posedge clk) t0 = $realtime;
    repeat (n) @(posedge clk);
    t = ($realtime - t0) / n;
  endtask

  // frequency error from 10 MHz at the present code, once it has reached a ramp
  task automatic freq_err(output real err);
    real tp;
    repeat (2) @(posedge clk);
    period(16, tp);
    err = (1e3 / tp - F_TARGET_MHZ) / F_TARGET_MHZ * 100.0;
  endtask

  function automatic real absr(input real x);
    return x < 0 ? -x : x;
  endfunction

  // reset, then start with code s
  task automatic reset_start(input int s);
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;
    @(negedge clk) begin code_init = s[5:0]; start = 1'b1; end
    @(negedge clk) start = 1'b0;
    if (code !== s[5:0]) fail($sformatf("code %0d after start, not the start code", code));
    if (done !== 1'b0)   fail("done after start");
  endtask

  // the first window's rising edge k + 1/2 quarters of a period after a CLK rise
  task automatic align(input int k);
    real tp;
    period(4, tp);
    @(posedge clk);
    #(tp * (k + 0.5) / 4);
  endtask

  // the update rule with the controller's DOFF of 64: the count is the CLK rising edges inside the window
  localparam int DOFF = 64;
  function automatic int rule(input int c, input int n);
    int v;
    if (n > 511) n = 511;
    v = ((c + DOFF) * n >> 7) - DOFF;
    return v < 0 ? 0 : v > 63 ? 63 : v;
  endfunction

  int edges;
  always @(posedge clk) if (window === 1'b1) edges++;

  // one window; one that the controller uses must leave the code the rule gives, or the code it had once done
  task automatic win(input real hi_ns, input real lo_ns, input bit used = 1'b1);
    int c, want;
    bit was_done;
    c = int'(code);
    was_done = done === 1'b1;
    edges = 0;
    window = 1'b1; #(hi_ns);
    window = 1'b0; #(lo_ns);
    if (used) begin
      want = was_done ? c : rule(c, edges);
      if (code !== want[5:0])
        fail($sformatf("code %0d after a window of %0d edges from %0d, the update gives %0d", code, edges, c, want));
    end
  endtask

  // a window of n periods and a quarter at the present code, opened half a period after a CLK rise, so that
  // no window edge meets a CLK edge
  task automatic aligned_win(input int n);
    real tp;
    period(4, tp);
    #(tp / 2);
    win((n + 0.25) * tp, WIN_LO_NS);
  endtask

  // normal windows until done, at most nmax; returns how many
  task automatic windows_until_done(input int nmax, output int n);
    n = 0;
    while (n < nmax && done !== 1'b1) begin
      win(WIN_HI_NS, WIN_LO_NS);
      n++;
    end
  endtask

  // done after at most nmax windows and within 2 % of 10 MHz
  task automatic finish_check(input int nmax, output real err);
    int n;
    windows_until_done(nmax, n);
    if (done !== 1'b1) fail($sformatf("not done after %0d windows", nmax));
    freq_err(err);
    if (absr(err) > ERR_MAX_PCT) fail($sformatf("final code %0d at %.3f %% from 10 MHz", code, err));
  endtask

  // windows of chosen lengths that each move the code: 1.25, 0.8 and 1 times the reference from code 32
  task automatic three_moving_windows(output logic [5:0] c3);
    logic [5:0] c;
    reset_start(32);
    c = code;
    win(WIN_HI_NS * 1.25, WIN_LO_NS);
    if (code === c || done !== 1'b0) fail("set-up: the 1.25x window kept the code");
    c = code;
    win(WIN_HI_NS * 0.8, WIN_LO_NS);
    if (code === c || done !== 1'b0) fail("set-up: the 0.8x window kept the code");
    c = code;
    win(WIN_HI_NS, WIN_LO_NS);
    if (code === c || done !== 1'b0) fail("set-up: the third window kept the code");
    c3 = code;
  endtask

  // after a window that pd touched: code kept, not done; the next window is the fourth counted
  task automatic after_touched(input logic [5:0] c3);
    real err;
    if (code !== c3) fail($sformatf("code %0d after the touched window, was %0d", code, c3));
    if (done !== 1'b0) fail("done after the touched window (used, or counted among the four)");
    win(WIN_HI_NS, WIN_LO_NS);
    if (done !== 1'b1) fail("not done after the fourth counted window");
    freq_err(err);
    if (absr(err) > ERR_MAX_PCT) fail($sformatf("final code %0d at %.3f %% from 10 MHz", code, err));
  endtask

  real        err, worst;
  int         n, nmax;
  logic [5:0] c3;

  initial begin
    sel = 1'b0; pd = 1'b0; rst_n = 1'b0; start = 1'b0; window = 1'b0; code_init = '0;
    #100 rst_n = 1'b1;

    // every start code at typical, window phase stepped by a quarter period
    worst = 0.0; nmax = 0;
    for (int s = 0; s < 64; s++) begin
      where = $sformatf("typical start %0d", s);
      reset_start(s);
      align(s % 4);
      windows_until_done(4, n);
      if (done !== 1'b1) fail("not done after four windows");
      freq_err(err);
      if (absr(err) > ERR_MAX_PCT) fail($sformatf("final code %0d at %.3f %% from 10 MHz", code, err));
      if (absr(err) > worst) worst = absr(err);
      if (n > nmax) nmax = n;
    end
    $display("tb: typical, start codes 0-63: worst %.3f %% from 10 MHz, at most %0d windows", worst, nmax);

    // start in the middle of a window, while the previous calibration counts it
    where = "start inside a window";
    reset_start(0);
    win(WIN_HI_NS, WIN_LO_NS);
    window = 1'b1; #(WIN_HI_NS / 2);
    @(negedge clk) begin code_init = 6'd63; start = 1'b1; end
    @(negedge clk) start = 1'b0;
    #(WIN_HI_NS / 2);
    window = 1'b0; #(WIN_LO_NS);
    if (code !== 6'd63) fail($sformatf("code %0d after the window start cut, not 63 (the window was used)", code));
    if (done !== 1'b0) fail("done after the window start cut");
    finish_check(4, err);

    // pd inside the fourth counted window
    where = "pd inside the fourth window";
    three_moving_windows(c3);
    window = 1'b1; #(WIN_HI_NS / 2);
    pd = 1'b1; #1000;
    pd = 1'b0; #(WIN_HI_NS / 2 - 1000);
    window = 1'b0; #(WIN_LO_NS);
    after_touched(c3);

    // pd across the fourth window's falling edge; the next window rises once CLK runs again
    where = "pd across the fourth window's fall";
    three_moving_windows(c3);
    window = 1'b1; #(WIN_HI_NS - 500);
    pd = 1'b1; #500;
    window = 1'b0; #500;
    pd = 1'b0;
    repeat (20) @(posedge clk);
    after_touched(c3);

    // pd across the first window's fall from code 63: that window would have moved the code far
    where = "pd across the first window's fall";
    reset_start(63);
    window = 1'b1; #(WIN_HI_NS - 500);
    pd = 1'b1; #500;
    window = 1'b0; #500;
    pd = 1'b0;
    repeat (20) @(posedge clk);
    if (code !== 6'd63) fail($sformatf("code %0d after the touched window, not 63", code));
    if (done !== 1'b0) fail("done after the touched window");
    finish_check(4, err);

    // slow crossing, start codes 0 to 3: the truncating update must climb to 10 MHz
    sel = 1'b1;
    worst = 0.0;
    for (int s = 0; s < 4; s++)
      for (int k = 0; k < 4; k++) begin
        where = $sformatf("slow start %0d phase %0d", s, k);
        reset_start(s);
        align(k);
        finish_check(4, err);
        if (absr(err) > worst) worst = absr(err);
      end
    $display("tb: slow crossing, start codes 0-3: worst %.3f %% from 10 MHz", worst);
    sel = 1'b0;

    // clamping at 0 and 63, and the count saturating at 511; each window starts half a period after a CLK
    // rise and lasts a quarter period past whole periods, so that no window edge meets a CLK edge
    where = "clamp at 0";
    reset_start(63);
    aligned_win(16);
    if (code !== 6'd0) fail($sformatf("code %0d after a 16-period window from 63, not 0", code));
    aligned_win(16);
    if (code !== 6'd0 || done !== 1'b1) fail($sformatf("code %0d, done %b after a second short window, not 0, 1", code, done));

    where = "clamp at 63";
    reset_start(0);
    aligned_win(300);
    if (code !== 6'd63) fail($sformatf("code %0d after a 300-period window from 0, not 63", code));
    aligned_win(300);
    if (code !== 6'd63 || done !== 1'b1) fail($sformatf("code %0d, done %b after a second long window, not 63, 1", code, done));

    // 540 periods: a count that wrapped at 512 would pull the code to 0
    where = "count saturation";
    reset_start(0);
    aligned_win(540);
    if (code !== 6'd63) fail($sformatf("code %0d after a 540-period window from 0, not 63", code));

    $display("failures = %0d", failures);
    $finish;
  end

  // a bench that hangs
  initial begin
    #50ms;
    where = "bench";
    fail("watchdog: not finished after 50 ms");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

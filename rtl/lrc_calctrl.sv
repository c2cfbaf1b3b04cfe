// lirampclock calibration controller
// Counts CLK edges while the reference window is high (12.8 us, so 128 at 10 MHz) and updates the code
// linearly: code' + DOFF = (code + DOFF) * count / 128, truncated, clamped to 0..63.
// Clocked by the oscillator's own CLK, which stops in power-down: pd clears the count and the window
// synchroniser and returns the controller to armed at once, keeping the code; a window that pd touched is
// never used and does not count as one of the four.
module lrc_calctrl #(
    parameter int DOFF = 64  // Dc of the extracted ramp nodes is 64.1 at typical; the update needs 64 or more
) (
    input  logic       clk,
    input  logic       rst_n,      // asynchronous, active low
    input  logic       pd,         // the macro's power-down; CLK is stopped while it is high
    input  logic       start,      // loads code_init and starts a calibration
    input  logic [5:0] code_init,
    input  logic       window,     // bench or tester reference, asynchronous to clk
    output logic [5:0] code,
    output logic       done
);

  // mode: idle after reset, calibrating, done; phase within a calibration
  typedef enum logic [1:0] {M_RESET = 2'd0, M_CAL = 2'd1, M_DONE = 2'd2} mode_t;
  typedef enum logic [1:0] {P_ARMED = 2'd0, P_COUNT = 2'd1, P_UPDATE = 2'd2} phase_t;

  mode_t      mode;
  phase_t     phase;
  logic [8:0] count;
  logic [2:0] nwin;
  logic       win_s1, win_s2, win_q;

  // pd clears what a window has gathered; the code and the mode stay
  wire clr_n = rst_n & ~pd;

  // window synchroniser and edge detect
  // All three flops preset to 1, so a window already high at reset, start or pd release is not taken:
  // counting begins only at a rising edge seen after a low.
  always_ff @(posedge clk or negedge clr_n)
    if (!clr_n) {win_s1, win_s2, win_q} <= 3'b111;
    else        {win_s1, win_s2, win_q} <= {window, win_s1, win_s2};

  wire win_rise = win_s2 & ~win_q;
  wire win_fall = ~win_s2 & win_q;

  // update: (code + DOFF) * count >> 7, less DOFF, clamped
  localparam int PW = 17;
  logic [PW-1:0] prod;
  logic signed [PW:0] next_s;
  logic [5:0]    next_code;
  always_comb begin
    prod   = ((PW'(code) + PW'(DOFF)) * PW'(count)) >> 7;
    next_s = $signed({1'b0, prod}) - (PW+1)'(DOFF);
    if (next_s < 0)       next_code = 6'd0;
    else if (next_s > 63) next_code = 6'd63;
    else                  next_code = next_s[5:0];
  end

  // phase and count: returned to armed and cleared by pd
  always_ff @(posedge clk or negedge clr_n)
    if (!clr_n) begin
      phase <= P_ARMED;
      count <= '0;
    end else if (mode != M_CAL || start) begin
      phase <= P_ARMED;
      count <= '0;
    end else begin
      case (phase)
        P_ARMED:  if (win_rise) begin phase <= P_COUNT; count <= 9'd1; end
        P_COUNT:  if (win_fall) phase <= P_UPDATE;
                  else if (count != 9'h1ff) count <= count + 9'd1;
        P_UPDATE: begin phase <= P_ARMED; count <= '0; end
        default:  phase <= P_ARMED;
      endcase
    end

  // mode, code and the window count
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode <= M_RESET;
      code <= 6'd32;
      nwin <= '0;
      done <= 1'b0;
    end else if (start) begin
      mode <= M_CAL;
      code <= code_init;
      nwin <= '0;
      done <= 1'b0;
    end else if (mode == M_CAL && phase == P_UPDATE) begin
      code <= next_code;
      nwin <= nwin + 3'd1;
      if (next_code == code || nwin == 3'd3) begin
        mode <= M_DONE;
        done <= 1'b1;
      end
    end

endmodule

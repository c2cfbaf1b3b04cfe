// lirampclock behavioural model
// Half period h = C(D)*VREF/I_RAMP + tau, one ramp each; T(D) = 2*h.
//   C(D) = C0*(DC + sum_i W_i*CODE[i])
//   tau  = TAU_LO + (TAU_HI - TAU_LO)*(VDD - VDD_LO)/(VDD_HI - VDD_LO)
// Parameters come from block simulations at one corner (lrc_params.svh); times in seconds, delays in ns.
`timescale 1ns/1ps
module lirampclock_model #(
    parameter real VREF_V = 0, IRAMP_A = 0, C0_F = 0, DC = 0,
    parameter real W0 = 0, W1 = 0, W2 = 0, W3 = 0, W4 = 0, W5 = 0,   // bit weights in units of C0
    parameter real TAU_LO_S = 0, TAU_HI_S = 0, VDD_LO_V = 0, VDD_HI_V = 0, TWAKE_S = 0
) (
    input  real        VBAT,
    input  real        VDD,
    input  logic       PD,
    input  logic [5:0] CODE,
    output logic       CLK
);

  // VBAT range 3.0-4.1 V; a rail more than 0.2 V below its range is taken as absent
  localparam real VBAT_LO_V = 3.0;
  localparam real ABSENT_V  = 0.2;

  // an unset parameter
  initial
    if (VREF_V == 0 || IRAMP_A == 0 || C0_F == 0 || DC == 0 ||
        W0 == 0 || W1 == 0 || W2 == 0 || W3 == 0 || W4 == 0 || W5 == 0 ||
        TAU_LO_S == 0 || TAU_HI_S == 0 || VDD_LO_V == 0 || VDD_HI_V == 0 || TWAKE_S == 0)
      $fatal(1, "lirampclock_model: a parameter is unset (0)");

  // C(D), F
  function automatic real cap(input logic [5:0] d);
    cap = C0_F * (DC + W0 * d[0] + W1 * d[1] + W2 * d[2] + W3 * d[3] + W4 * d[4] + W5 * d[5]);
  endfunction

  // tau, s
  function automatic real tau(input real vdd);
    tau = TAU_LO_S + (TAU_HI_S - TAU_LO_S) * (vdd - VDD_LO_V) / (VDD_HI_V - VDD_LO_V);
  endfunction

  // h(D), s
  function automatic real half(input logic [5:0] d, input real vdd);
    half = cap(d) * VREF_V / IRAMP_A + tau(vdd);
  endfunction

  // running: PD low and both rails present
  wire run = !PD && VDD >= VDD_LO_V - ABSENT_V && VBAT >= VBAT_LO_V - ABSENT_V;

  // CLK: low while stopped; first rising edge TWAKE after the start, then a toggle every h,
  // the code taken at the start of each ramp
  initial begin
    CLK = 1'b0;
    forever begin
      wait (run === 1'b1);
      fork
        begin
          #(TWAKE_S * 1e9);
          forever begin
            CLK = ~CLK;
            #(half(CODE, VDD) * 1e9);
          end
        end
        wait (run !== 1'b1);
      join_any
      disable fork;
      CLK = 1'b0;
    end
  end

endmodule

# Design failures

Each failure met while designing lirampclock: what failed, its cause, and the fix. Figures name the run.

## lrc_capdac: series strings lost their binary weight
Failed: with the plan's 8, 4 and 2 plate strings for bits 0-2, the 7-to-8 step was about 2.5 LSB
(DNL +1.4 to +1.7 LSB at the carries, `python3 bench/capdac_strays.py`).
Cause: each inner node of a series string carries about 0.6-2.0 fF to substrate (met3 plate area and fringe),
and an off bit's floating switch node still loads the ramp; the strays stay fixed while the MIM moves +-15 %.
Fix: strings of 5, 3 and 2 plates with the plate orientation (met3 or capm towards the switch) chosen by the
script's search, and the unit plates of bits 3-5 turned met3-to-switch so they lose the same fraction; worst
DNL 0.33 LSB over all 63 steps at cap nom, high and low (`signoff sim build/dev/h3.toml capdac --corner
tt|ss|ff`: +0.14 / -0.02 / +0.32 LSB at the carries).

## lrc_phase: power-down leakage of short pfets
Failed: the first lrc_phase drew 0.9 uA in power-down at ff, 125 C (`bench/phase.sp` at ff).
Cause: an off pfet_01v8 at l = 0.15 um leaks 15-380 nA at ff, 125 C.
Fix: every pfet at l = 0.25 um; 6.3 nA at ff, 125 C.

## lrc_phase: discharge delay spread over corners
Failed: a delay stage whose slow edge was a pfet varied by 2.1 times over corners.
Cause: the pfet is weakest at ss, -40 C.
Fix: both edges are delayed by nfet-discharge stages (l = 1.9 um into a 2 x 2 um gate load); tau_d
1.78-4.44 ns over corners and temperature ends (`signoff sim build/dev/h3.toml phase`).

## Whole-macro benches: period moved with the simulator's step
Failed: the osc bench at tt, code 29 gave 7.515 MHz with 0.1 ns steps and 7.602 MHz with 1 ns steps at
reltol 1e-3, a 1.2 % error, while 0.1 ns steps made each 4 us run take about 110 s.
Cause: with the default reltol the truncation-error control let the comparator's crossing and the discharge
be resolved coarsely.
Fix: reltol 1e-4 in the configuration's [spice] options with a 1 ns step limit: 7.519 MHz against
7.516 MHz at 0.05 ns, in a quarter of the time (runs of run.sp from `signoff sim signoff/lirampclock.toml
osc --corner tt --at code=29`, by hand with the step and reltol changed).

## lrc_bias, lrc_vref, lrc_rampsrc: first cut
- Mirror devices of different widths fell in different model bins of the kit (ratio errors of 30-50 %).
  Fix: every mirror device is one W=2 L=2 unit instance; ratios by count.
- pfet_01v8 W=0.42 L=20 fails the ss model's parameter check (Pclm < 0). Fix: L=15.
- A thick-oxide W=0.42 L=20 pfet at 3.7 V still passes 2 uA, too strong for a weak pull-up. Fix: the
  start-up pull-up comes from VDD, and the power-down default pull-up has its gates at VDD.
- A capacitor kick at PD release overdrove every mirror (25 uA, VREF 2.9 V). Fix: kick removed.
- A bias branch for the nfet cascode gate deadlocked the start-up. Fix: that cascode is gated at VDD.
- With no current, the VBPC diode sat at VBAT and the cascodes stayed off, so the loops could not start.
  Fix: the start-up also pulls VBPC.
- VBPC fed from the PTAT loop gave a microsecond-long settling tail. Fix: VBPC is fed from the CTAT loop.
- vbn carried about 1 pF of gates and slewed for about 1 us. Fix: W=5 L=1 fingers (tt settle 1.4 to
  0.55 us).
- The start-up overshoot charged the RDY timer and fired RDY at 0.25 us. Fix: the timer is held reset
  while the start-up is active.
- RDY glitched high when VDD rose late. Fix: a capacitor from VDD to the timer's sense node.
- Switching off a VREF precharge at RDY stepped VREF by 3-8 % and dipped every bias current by 7 %. Fix:
  VREF is driven permanently by about 8 uA into R0/4 (115 kOhm), time constant 115 ns with 1 pF.
- The start-up overshoot on VCL drove a ramp to 2.23 V when VDD rose late. Fix: VCL held at VSS while
  the start-up is active.
- Trapezoidal integration made the probe currents of the start-up bench ring by 3 % between steps. Fix:
  the block benches use gear integration.
- A plain operating point of the bias can land in a zero-current or partial state (ss 27 C, ff -40 and
  125 C): benches take the bias from a transient.

## lrc_comppair: first cut
- Stage 2 starved at ss, -40 C, 1.62 V: stage 1's outputs sat at VDD - Vsg(pfet), about 0.67 V. Fix: short
  pfet loads and a level-shifted resistive CMFB (0.5 uA through 440 kOhm).
- The first tail, lvt W/L = 4, drew 60-100 uA per stage at the crossing. Fix: W/L = 0.84.
- The first converter (one pfet against a ramp-gated sink) moved its threshold with the short pfet's
  drain-voltage sensitivity; at ff, 125 C the converter node sat mid-rail (166 uA) and the output tripped
  33 ns early. Fix: pfets on both stage-2 outputs compared by an nfet mirror.
- A slow CMFB (100 fF pole on the load gates) let stage 1's common mode collapse to 0.2 V as the tail
  woke, giving 4-9 ns delay. Fix: a MIM bypass across the shift resistor.
- Opening the CMFB loop with 1 TH / 1 TF gave wrong operating points. Fix: Tian's method with a 0 V probe,
  the loop closed at DC.
- Stage 2's CMFB resistors were left on a floating midpoint after an edit. Fix: they go to FB.
- With mismatch, the converter flipped high while the ramp was low, both outputs stuck at 1 and the
  oscillator stopped. Fix: mirror ratio 3, 0.5 uA floors and a 0.25 uA floor pull-down on the converter.
- Input-pair offset gave up to 4.8 ns delay at code 63 (ss, -40 C, 4 samples). Fix: pair W = 8 um (about
  4 mV sigma) and stage-1 loads W = 8 um.

## Whole macro: the ramp node carried 160 fF beyond the capacitor array
Failed: at tt, code 0, the half period was 51 ns where 30 ns was planned; the offset Dt came out about 106
codes instead of about 69, which shrinks the code range below the corner spread (requirement 1, design
review F1, F6). Run: a copy of the osc deck at tt, code 0, with the ramp, VREF and CLK written out.
Cause: lrc_rampsrc's eight-finger thick-oxide clamp (gate-source capacitance on the ramp) and the W = 36 um
cascode whose drain follows the ramp.

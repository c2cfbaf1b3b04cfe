* lrc_rampsrc: ramp current sources
*
* Each ramp: I_RAMP = 10 P units (VBP) + 7 C units (VBC), unit pfet W=2 L=2, one cascode (VBPC): about 8 uA,
* equal to I_VREF, so the half period is R*C*I_VREF/I_RAMP + tau with R = R0/4 (lrc_vref).
* Every mirror device of the macro is this unit, as a separate instance: sky130's model bins do not scale
* from one W to another. A and B are separate, identical instances, so that they mismatch independently.
* The 10:7 mix gives I_RAMP a TC near zero, so I_VREF/I_RAMP carries minus R0's TC and the period is flat.
* The node behind the clamp (ak, bk) follows the ramp while the clamp conducts, so every device on either
* node loads the ramp: hence a narrow cascode and a one-finger clamp. The block adds about 11 fF to each ramp
* at 0 V, the worst bias (ramp_node_cap_ff, signoff sim bench/dev.toml startup).
* Clamp Mcl (gate VCL): passes I_RAMP unchanged while the ramp is below the knee VCL - Vgs(I_RAMP) and stops
* it above; its replica in lrc_bias (Mkr) runs near the clamp's current density.
* Bleed Mbl: a sink of about I_RAMP/25 from each ramp; with the discharge never asserted the ramp settles
* where the clamp's subthreshold current equals the bleed.
* In power-down VCL = 0 and the mirrors are off: no current reaches the ramps.
* Junctions: diffusion 0.5 um long beside each gate (ad = as = 0.5*W, pd = ps = 2*(W + 0.5)).
*
.subckt lrc_rampsrc VBAT VSS VBP VBPC VBC VCL RAMPA RAMPB
* ramp A: P units (VBP), C units (VBC)
XAp1 ai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XAp2 ai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XAp3 ai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XAp4 ai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XAp5 ai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XAp6 ai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XAp7 ai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XAp8 ai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XAp9 ai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XAp10 ai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XAc1 ai VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XAc2 ai VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XAc3 ai VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XAc4 ai VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XAc5 ai VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XAc6 ai VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XAc7 ai VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
* cascode: narrow, its drain ak follows the ramp; L=0.6 is the shortest L whose drain current does not rise
* with Vsd; lrc_vref's cascode is the same device at the same current, so both mirrors' units sit at one Vsd
XAk ak VBPC ai VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.6 ad=3 as=3 pd=13 ps=13
* clamp: one finger, shortest L (it is in triode below the knee, so its whole channel is on the ramp)
XAcl ak VCL RAMPA VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* bleed: one finger of the two-finger diode Mbd; W=0.5 L=5 keeps its drain small
XAbl RAMPA vbl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=5 ad=0.25 as=0.25 pd=2 ps=2
* ramp B: P units (VBP), C units (VBC)
XBp1 bi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XBp2 bi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XBp3 bi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XBp4 bi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XBp5 bi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XBp6 bi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XBp7 bi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XBp8 bi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XBp9 bi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XBp10 bi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XBc1 bi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XBc2 bi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XBc3 bi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XBc4 bi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XBc5 bi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XBc6 bi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XBc7 bi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
* cascode: narrow, its drain bk follows the ramp
XBk bk VBPC bi VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.6 ad=3 as=3 pd=13 ps=13
* clamp: one finger, shortest L (its channel is on the ramp below the knee)
XBcl bk VCL RAMPB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* bleed: one finger of the bleed diode
XBbl RAMPB vbl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=5 ad=0.25 as=0.25 pd=2 ps=2
* bleed reference: one C unit (about 0.63 uA) into a diode of two fingers; each bleed is one finger
XLc1 li VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XLk vbl VBPC li VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XMbd1 vbl vbl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=5 ad=0.25 as=0.25 pd=2 ps=2
XMbd2 vbl vbl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=5 ad=0.25 as=0.25 pd=2 ps=2
.ends lrc_rampsrc

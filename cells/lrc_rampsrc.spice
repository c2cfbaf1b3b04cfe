* lrc_rampsrc: the two ramp currents of lirampclock, with clamp and bleed
*
* Each ramp: I_RAMP = 10 P units (VBP) + 7 C units (VBC), unit pfet W=2 L=2 (every mirror device of the
* macro is this unit, as a separate instance: sky130's model bins do not scale from one W to another), one
* cascode (VBPC): about 8.0 uA at tt, 27 C, equal to I_VREF (lrc_vref drives R0/4 with about 8 uA), so the
* half period is R*C*I_VREF/I_RAMP + tau with R = R0/4. The 10:7 mix gives I_RAMP a TC near zero (7.57, 7.69,
* 7.65 uA at -40, 27, 125 C, tt, ramp at 0.6 V), so I_VREF/I_RAMP (1.068, 1.033, 0.985, as in the first cut)
* carries minus R0's TC and the period is flat (design review F1; scratch operating point, signoff sim
* build/dev/h1.toml dev2 --corner tt --at temp=-40,27,125). A and B are separate, identical instances (they
* must mismatch independently).
* Ramp-node capacitance (design review F1, F6): the node behind the clamp (ak, bk) follows the ramp while the
* clamp conducts, so every device on either node loads the ramp. Hence a narrow cascode (W=6 L=0.6, the
* shortest L whose drain current does not rise with Vsd: at L=0.5 the kit's model adds up to 4 uA at ff,
* 125 C with the ramp at 0 V) and a one-finger clamp at the shortest L (W=1 L=0.5; it is in triode below the
* knee, so its whole channel is on the ramp). lrc_rampsrc adds about 11 fF to each ramp at 0 V, the worst
* bias (10.9-11.9 fF over corners, -40..125 C, VBAT 3.0-4.1; ramp_node_cap_ff, signoff sim build/dev/h1.toml
* startup); the first cut (36 um cascode, 8 clamp fingers W=2 L=1.5) added about 130 fF.
* Cascode headroom: W=6 L=0.6 at 8 uA holds the units' Vsd near 0.29 V (tt), as the first cut's wide cascode
* did; lrc_vref's cascode is the same device at the same current, so the two mirrors see the same Vsd.
* Clamp Mcl (gate VCL): passes I_RAMP unchanged while the ramp is below the knee VCL - Vgs(I_RAMP) and stops
* it above. Its replica in lrc_bias (Mkr, W=0.5 L=2 at about 1 uA) runs near the clamp's W/L current density.
* I_RAMP changes by at most 0.24 % from a ramp of 0.6 V to 1.15 V, and 0.29 % to 1.25 V, over corners,
* -40..125 C and VBAT 3.0-4.1 (the bleed's own rise; scratch dc sweep, signoff sim build/dev/h1.toml dev3).
* Bleed Mbl: a sink of about I_RAMP/25 from each ramp (one finger of the two-finger diode Mbd; W=0.5 L=5
* keeps its drain small). With the discharge never asserted the ramp settles where the clamp's subthreshold
* current equals the bleed: 1.57-1.80 V over corners, -40..125 C and VBAT 3.0-4.1, never above 1.81 V in any
* state (design review F3; stuck_v and ramp_max_v, signoff sim build/dev/h1.toml ceiling). In power-down
* VCL = 0 and the mirrors are off: no current reaches the ramps.
* Junction areas: diffusion 0.5 um long beside each gate (ad = as = 0.5*W, pd = ps = 2*(W + 0.5)).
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
* cascode: narrow, its drain ak follows the ramp
XAk ak VBPC ai VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.6 ad=3 as=3 pd=13 ps=13
* clamp: one finger, shortest L (its channel is on the ramp below the knee)
XAcl ak VCL RAMPA VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* bleed: one finger of the bleed diode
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

* lrc_rampsrc: steered ramp current source
*
* One source I_RAMP = 10 P units (VBP) + 7 C units (VBC), unit pfet W=1.5 L=20, one cascode (VBPC): about 8 uA,
* equal to I_VREF, so the half period is R*C*I_VREF/I_RAMP + tau with R = R0/4 (lrc_vref). Two pfet
* switches steer it from the cascode's drain k to the ramp that charges (SELAN = 0: ramp A, SELBN = 0: ramp B);
* the held ramp gets none, so its discharge switch carries no current for its half period.
* Every unit of I_VREF and I_RAMP is this long unit, as a separate instance: sky130's model bins do not scale
* from one W to another. Both halves share the one source, so its mismatch moves both halves alike.
* The 10:7 mix gives I_RAMP a TC near zero, so I_VREF/I_RAMP carries minus R0's TC and the period is flat.
* Switches: g5v0d10v5 pfets in the mirror's VBAT well, gates from lrc_phase (VDD domain, break before make).
* The on switch's gate is at VSS, so k sits one Vsg above VSS (about 1.3-1.8 V at 8 uA with the body at
* VBAT, in saturation over the whole ramp), well inside the cascode's range at VBAT 3.0 V; the off switch's
* gate at VDD is then within a few hundred mV of its source, far from its threshold (about 1.4 V with the
* body effect), so it stays off at any ramp voltage. A thin-oxide switch on the ramp side would need its gate
* a Vgs above a ramp of 1.15 V, more than VDD gives at ss. Between the break and the make the current is
* stored on k and reaches the new ramp at the make, so the ramp's effective start is the break.
* The node behind each clamp (ak, bk) follows its ramp while the clamp conducts, so the switch drain and the
* clamp load the ramp; k stays nearly still and does not. The block adds about 8.0 fF to the selected ramp at
* 0 V, the worst bias (ramp_node_cap_ff, signoff sim bench/dev.toml startup --corner tt; 11.3 fF with the
* cascode's drain on the ramp).
* Clamp Mcl (gate VCL): passes I_RAMP unchanged while the ramp is below the knee VCL - Vgs(I_RAMP) and stops
* it above; its replica in lrc_bias (Mkr) runs near the clamp's current density. A stopped ramp lets k rise
* until the cascode runs out of headroom; k above VDD + |Vt| turns the other switch on, whose clamp stops
* its ramp too.
* Bleed Mbl: a sink of about I_RAMP/25 from each ramp; with the discharge never asserted the ramp settles
* where the clamp's subthreshold current equals the bleed.
* In power-down VCL = 0 and the mirrors are off: no current reaches the ramps; with VDD absent both switch
* gates are at VSS (both on) and the clamps and mirrors are off.
* Junctions: diffusion 0.5 um long beside each gate (ad = as = 0.5*W, pd = ps = 2*(W + 0.5)).
*
.subckt lrc_rampsrc VBAT VSS VBP VBPC VBC VCL SELAN SELBN RAMPA RAMPB
* the bank: P units (VBP), C units (VBC); long units (low gm/Id) for the ratio I_VREF/I_RAMP
XAp1 ai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XAp2 ai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XAp3 ai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XAp4 ai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XAp5 ai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XAp6 ai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XAp7 ai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XAp8 ai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XAp9 ai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XAp10 ai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XAc1 ai VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XAc2 ai VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XAc3 ai VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XAc4 ai VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XAc5 ai VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XAc6 ai VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XAc7 ai VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
* cascode: narrow; L=0.6 is the shortest L whose drain current does not rise with Vsd; lrc_vref's cascode is
* the same device at the same current, so both mirrors' units sit at one Vsd
XAk k VBPC ai VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.6 ad=3 as=3 pd=13 ps=13
* switches: shortest L; W=1 halves the charge that the make takes from the new ramp through the gate edge
* and the channel (tau 0.07 ns shorter than W=2 at fs, 125 C, 1.62 V, and Dc 0.12 lower), and keeps the
* switch saturated at 8 uA
XSa ak SELAN k VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSb bk SELBN k VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* ramp A: clamp of one finger, shortest L (it is in triode below the knee, so its whole channel is on the ramp)
XAcl ak VCL RAMPA VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* bleed: one finger of the two-finger diode Mbd; W=0.5 L=5 keeps its drain small
XAbl RAMPA vbl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=5 ad=0.25 as=0.25 pd=2 ps=2
* ramp B: clamp and bleed as ramp A's
XBcl bk VCL RAMPB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XBbl RAMPB vbl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=5 ad=0.25 as=0.25 pd=2 ps=2
* bleed reference: one C unit (about 0.63 uA) into a diode of two fingers; each bleed is one finger; the long
* unit of the bank, since it sits on the same line
XLc1 li VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XLk vbl VBPC li VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XMbd1 vbl vbl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=5 ad=0.25 as=0.25 pd=2 ps=2
XMbd2 vbl vbl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=5 ad=0.25 as=0.25 pd=2 ps=2
.ends lrc_rampsrc

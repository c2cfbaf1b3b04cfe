* lrc_bias: battery-side bias
*
* Wide-swing cascoded constant-Gm core (PTAT unit current I_P, weak-inversion pair 1:8 over Rb) and a CTAT
* leg (I_C = Vgs(Mc1)/Rc), both in g5v0d10v5 devices on VBAT. Inside, VBP and VBC are the gates of the short
* pfet mirror devices that carry I_P and I_C (W=2 L=2; about 0.35 uA and 0.64 uA at tt, 27 C) and VBPC their
* cascode gate. The ports VBPL and VBCL are lines of long units (W=1.5 L=20) at the same currents, each held by
* a driver, and VBPCL their cascode gate; lrc_vref and lrc_rampsrc mix their currents from these three lines.
* Also here: the start-up (a limited pull on VBP, VBPC and VBC from VDD, shut off by the running core), the
* PD shifter VDD -> VBAT (reads power-down while VDD is absent), the clamp gate VCL from a replica of the
* ramp clamp in lrc_rampsrc, the comparator floor currents IFLA and IFLB, and RDY (VDD domain) once a replica
* of VREF has settled.
* Power-down (PD = 1, or VDD absent): VBP, VBC, VBPC, VBPCL at VBAT; vbn, c1, VCL, the start-up and the RDY
* detector's inner nodes (m, m2, t) at VSS; sv at VSS with PD = 1 and at VBAT with VDD absent; VBPL, VBCL
* and their reference drains at VSS; x at VDD while PD = 1 or the start-up is active; RDY = 0.
* Junctions: diffusion 0.5 um long each side of the gate.
* Resistors: strings of one unit, res_high_po W=0.35 L=76 (about 76 kOhm at 30 C, tc1 +514 ppm/C), over the
* substrate (body VSS) but for Rpc, the lines' Rz and the replicas' source strings, over an n-well on VBAT
* (below). R0's unit in lrc_vref is W=0.69 of the
* same resistance, so that R0/Rb, R0/Rc and Rkn/R0 carry no sheet corner; the MOS corner's poly CD moves R0's
* unit by half as much as this one's.
*
* lrc_bias_core has C1 and C1G apart: C1G is Mc2's gate, where the CTAT loop's stability bench opens it.
* lrc_bias, at the end, joins them.
.subckt lrc_bias_core VBAT VDD VSS PD VBPL VBPCL VBCL VCL IFLA IFLB RDY C1 C1G
*
* ---------------------------------------------------------------- PD shifter, VDD -> VBAT
* VDD-domain inverter: pdb_lv = !PD (0 while VDD is absent).
XIl1p pdb_lv PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.42 as=0.42 pd=2.68 ps=2.68
XIl1n pdb_lv PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.21 as=0.21 pd=1.84 ps=1.84
* cross-coupled shifter: pdx = 1 (VBAT) in power-down. The pull-downs are wide thick nfets driven at VDD
* (overdrive 0.7 V at ss, -40 C, 1.62 V); the cross-coupled pfets are long so that the pull-downs win.
XLnA pdx pdb_lv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XLnB pdxb PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XLpA pdx pdxb VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
XLpB pdxb pdx VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
* default to power-down while VDD is absent: a weak pull-up of pdx by three long pfets in series whose gates
* are at VDD: about 1 uA with VDD absent, tens of nA (tt, 3.7 V) while VDD is present and LnA holds pdx low.
XLpW1 pdx VDD lpw1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XLpW2 lpw1 VDD lpw2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XLpW3 lpw2 VDD VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
* VBAT inverters: pd_hb = !pdx, pd_h = pdx buffered (they drive the power-down switches below)
XIh1p pd_hb pdx VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XIh1n pd_hb pdx VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XIh2p pd_h pd_hb VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XIh2n pd_h pd_hb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
*
* ---------------------------------------------------------------- PTAT core (constant-Gm, weak inversion)
* each branch carries 2 I_P = n*VT*ln(8)/Rb through two units, so a one-unit mirror device carries I_P;
* the doubled current doubles the gm that drives VBP, whose load is every P mirror of the macro
* pfet side: wide-swing cascode, the diode VBP taken at the top of its cascode
* Mn1 (2 fingers) and Mn2 (16): identical separate instances, so that they match; W/L = 5 a finger keeps them
* in weak inversion at every corner, and W=5 L=1 keeps vbn's gate load small
* Mn2c, gated at c1 (Mc2's gate, about 1.5-2.2 V above VSS, up whenever the core runs), holds Mn2's Vds near
* Mn1's whatever VBAT is, with no bias branch of its own to start. Gated at VDD, it coupled VDD's rise into the
* loop: I_P ran about 5 % high while both rails rose in 5 us (ff, 125 C).
* Mp1, Mp2: W=4 L=4 a finger (W/L of the unit, four times its area): their mismatch moves I_P against I_C,
* which I_VREF and I_RAMP weigh differently; I_P's sigma 3.9 % against 4.8 % with W=2 L=2 (bench startup,
* sf_lo, 12 samples, on a copy with the core's units resized)
XMp1a p1i VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMp1b p1i VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMp1ca vbn VBPC p1i VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XMp1cb vbn VBPC p1i VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XMn1a vbn vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XMn1b vbn vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XMp2a p2i VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMp2b p2i VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMp2ca VBP VBPC p2i VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XMp2cb VBP VBPC p2i VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XMn2c VBP C1 n2i VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
XMn2_01 n2i vbn ns2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XMn2_02 n2i vbn ns2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XMn2_03 n2i vbn ns2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XMn2_04 n2i vbn ns2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XMn2_05 n2i vbn ns2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XMn2_06 n2i vbn ns2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XMn2_07 n2i vbn ns2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XMn2_08 n2i vbn ns2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XMn2_09 n2i vbn ns2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XMn2_10 n2i vbn ns2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XMn2_11 n2i vbn ns2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XMn2_12 n2i vbn ns2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XMn2_13 n2i vbn ns2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XMn2_14 n2i vbn ns2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XMn2_15 n2i vbn ns2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XMn2_16 n2i vbn ns2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
* Rb: two strings of 3 units in parallel (1.5 units); R0/Rb is a ratio of units, so VREF's PTAT part has
* no sheet corner
XRb1 ns2 rb1 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRb2 rb1 rb2 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRb3 rb2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRb4 ns2 rb4 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRb5 rb4 rb5 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRb6 rb5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=76
* cascode gate VBPC: a long pfet diode (two W=0.42 L=6) whose Vsg exceeds the unit's by the mirror devices'
* Vsd; fed by Mnb, a copy of Mc1, from the CTAT loop, which settles first (fed from the PTAT loop, VBPC and
* that loop pull each other into a slow tail); one copy into two diodes sets the density of two into four
* at half the current
* Cbpc (MIM, about 150 fF, to VBAT so that VBPC follows VBAT's ramp) stands in for cascode gate load that the
* narrow ramp and VREF cascodes do not give: without it the start-up ran away at ss, -40 C, VBAT 3.0 V
* (the ceiling bench at ss, -40 C, VBAT 3.0 V on a copy without Cbpc; that run was not kept)
XMpb1 VBPC VBPC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMpb2 VBPC VBPC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMnb1 VBPCL vr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
XCbpc VBPC VBAT sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* VBPCL, the long units' cascode gate: 8 units (about 0.39 V) below VBPC on Mnb1's current; a long unit needs
* about 0.46 V (its Vdsat) where a short one needs 0.3 V. The string lies over an n-well on VBAT, so that VBPCL
* follows a rise of VBAT rather than lag it by the string's charge, which widened the long units' Vsd.
XRpc1 VBPC pcl1 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRpc2 pcl1 pcl2 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRpc3 pcl2 pcl3 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRpc4 pcl3 pcl4 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRpc5 pcl4 pcl5 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRpc6 pcl5 pcl6 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRpc7 pcl6 pcl7 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRpc8 pcl7 VBPCL VBAT sky130_fd_pr__res_high_po w=0.35 l=76
*
* ---------------------------------------------------------------- CTAT leg: I_C = Vgs(Mc1)/Rc
* Mc1 senses vr = I_C*Rc; Mc2 follows and closes the loop; the pfet mirror copies I_C 1:1 into Mc1
* Ccc (MIM) on c1, the loop's high-impedance node: the dominant pole
XMpc1 c1i VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XMpc1c c1 VBPC c1i VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XMc1 c1 vr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
XMpc2 c2i VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XMpc2c VBC VBPC c2i VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XMc2 VBC C1G vr VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
XCcc c1 VSS sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
* Rc: 17 units in series (I_C about 0.64 uA at 27 C): with it, equal P and C units are flat in I*R (VREF)
* and 10 P + 7 C units flat in I (I_RAMP)
XRc01 vr rc01 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRc02 rc01 rc02 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRc03 rc02 rc03 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRc04 rc03 rc04 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRc05 rc04 rc05 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRc06 rc05 rc06 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRc07 rc06 rc07 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRc08 rc07 rc08 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRc09 rc08 rc09 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRc10 rc09 rc10 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRc11 rc10 rc11 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRc12 rc11 rc12 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRc13 rc12 rc13 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRc14 rc13 rc14 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRc15 rc14 rc15 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRc16 rc15 rc16 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRc17 rc16 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=76
*
* ---------------------------------------------------------------- start-up
* s: pulled up from VDD by two long pfet_01v8 in series (0.4-0.65 uA; the first is off when PD = 1); while
* s is high the long nfets Ms1..Ms3 pull VBP, VBPC and VBC down until both loops conduct
* Ms1..Ms3 at L=2: at L=4 the lines were let go 0.53 us after the release at ss, 125 C, VBAT 4.1 V, the
* slowest start (0.37 us at L=2), and the first edge came up to 3.03 us after it over mismatch. Where s rests
* part way (fs, -40 C, 1.98 V, below) they still pull VBP and VBC a little: with res and cap high there I_P
* reads 0.47 % and VREF 0.19 % higher than at L=4 (bench startup)
* Msx (gate vbn) and Msy (gate vr) then pull s to VSS, and the start-up draws only the string's current;
* Msr holds s at VSS in power-down
* Msy senses vr = I_C*Rc, like Mc1 at twice its W/L: s falls only once I_C is near its running value, so a
* CTAT leg or a cascode gate VBPC starved while VBAT rises keeps the start-up on.
* s's threshold also sets how far the loops have come when the start-up lets go: a lower one (Msy at L=2, a
* wider Msx, or a weaker pull-up) left the loops to creep (over 1 us at ss, 125 C) or let VREF overshoot so
* that RDY came early (ff, VBAT 3.0 V). With fs transistors at -40 C and VDD 1.98 V s does not fall all the
* way: 0.68 V with res and cap low, and about 1.07 V with them high; over mismatch at ss, -40 C, 1.98 V it
* rests anywhere from about 0.1 V to 1 V. So only the start-up's own pull-downs (Ms1 to Ms3) and Msp take s;
* the logic that it gates (x's pull-up, RDY's latch, C_T's reset, VCL's hold) reads it well above half of
* VDD at the cold end (sb and sa, below).
XMsu1 s PD su1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMsu2 su1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMsx s vbn sx VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XMsy sx vr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
XMsr s pd_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* sl: holds the long-unit lines at VSS (below); pulled up by four long pfets (0.21-0.32 uA), and down once the
* core and the CTAT mirror conduct (vbn and c1 up), well before s falls, so that the lines, fully on, do not
* drive VREF towards VBAT for as long as the start-up works on the core. Mlx at Mn1's L, two of its fingers:
* sl falls below 60 mV at every corner (at W=5 L=0.5 under two pull-ups it sat at 0.95 V at fs, -40 C,
* 1.98 V, where the hold switches conduct).
XMlu1 sl PD slu1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMlu2 slu1 VSS slu2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMlu3 slu2 VSS slu3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMlu4 slu3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMlx sl vbn slx VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
XMly slx c1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XMlr sl pd_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* sv: holds the lines as sl does when power-down ends by VDD's rise. sl is pulled up from VDD, so when VDD
* rises with VBAT or after it the core conducts before sl is up; sv is on VBAT and is up first. Eight long
* pfets gated at VDD pull it up, strongly with VDD absent and weakly with VDD present; Mvx and Mly pull it
* down once the core conducts; Mvr holds it at VSS while PD = 1, and Mvk once sl is up, so that a release by
* PD, or one where sl rises in time, is left to sl. While both rails rise from 0, before VDD runs the
* start-up, Mvf follows sp, which Csp couples up with VBAT, so that sv follows VBAT and the lines, which their
* gate load couples to VBAT, stay at VSS; s, once up, empties sp.
* Msq holds sp at VSS while the CTAT mirror conducts and Mspd while PD = 1. An open sp would follow a later
* rise of VBAT (a slow ramp with VDD present), and Mvf would pull sv up against Mvx and half hold the lines;
* charged while VBAT rises with VDD absent, it would drive Mvr through Mvf in power-down.
* The chain's gates couple VDD's rise into sv, which may then sit a junction above VBAT for a moment.
XMvu1 sv VDD svu1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMvu2 svu1 VDD svu2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMvu3 svu2 VDD svu3 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMvu4 svu3 VDD svu4 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMvu5 svu4 VDD svu5 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMvu6 svu5 VDD svu6 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMvu7 svu6 VDD svu7 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMvu8 svu7 VDD VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMvx sv vbn slx VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=5 as=5 pd=21 ps=21
XMvr sv PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XMvk sv sl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMvf VBAT sp sv VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XCsp sp VBAT sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMsp sp s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMsq sp c1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMspd sp PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMs1 VBP s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMs2 VBPC s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
* Mvc: a follower from VBAT that keeps VBPC within a threshold of VBP during the start-up; off in operation
XMvc VBAT VBP VBPC VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XMs3 VBC s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.21 as=0.21 pd=1.84 ps=1.84
*
* ---------------------------------------------------------------- power-down switches
XSp1 VBP pd_hb VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSp2 VBPC pd_hb VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSp3 VBC pd_hb VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSn1 vbn pd_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XSn3 c1 pd_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XSn4 VCL pd_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
* VCL is also held at VSS while the start-up is active (sa high): the start-up overshoot must not reach the
* ramps
XSn5 VCL sa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
*
* ---------------------------------------------------------------- floor currents into the comparators
* about 1 uA each, one P and one C unit (VREF's mix), cascoded; separate instances for A and B. The P units
* are the core's Mp1, Mp2 device (W=4 L=4): a W=2 L=2 unit on its VBP carries about 18 % more.
XFpa fai VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XFca fai VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XFka IFLA VBPC fai VBAT sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XFpb fbi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XFcb fbi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XFkb IFLB VBPC fbi VBAT sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
*
* ---------------------------------------------------------------- clamp gate VCL
* VCL = I_KN*Rkn + Vgs(Mkr): the clamp passes full current up to about the knee V_KN = I_KN*Rkn
* I_KN: one P and one C unit (about 1 uA, VREF's mix, so the knee is flat in I*R); the P unit as Mp1, Mp2
* Mkr: replica of the ramp clamp near its current density (W/L = 1/4 at I_KN against 2 at I_RAMP) and at its
* body bias; its longer L raises its threshold, and Rkn (17 units) sets the knee back
* Ckn (MIM, about 130 fF) holds VCL against the clamps' gate kick at each discharge and filters the start-up's
* current overshoot, which a never-discharged ramp would follow
XKp kni VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XKc kni VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XKk VCL VBPC kni VBAT sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XMkr VCL VCL kn VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.25 as=0.25 pd=2 ps=2
XCkn VCL VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRk01 kn rk01 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRk02 rk01 rk02 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRk03 rk02 rk03 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRk04 rk03 rk04 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRk05 rk04 rk05 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRk06 rk05 rk06 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRk07 rk06 rk07 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRk08 rk07 rk08 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRk09 rk08 rk09 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRk10 rk09 rk10 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRk11 rk10 rk11 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRk12 rk11 rk12 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRk13 rk12 rk13 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRk14 rk13 rk14 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRk15 rk14 rk15 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRk16 rk15 rk16 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRk17 rk16 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=76
* Skn: until RDY, the last unit of Rkn is shorted and the knee sits one unit (about 75 mV) lower. A ramp left
* charging with VDD late stops there, and the comparators' kick at RDY's edge (about 0.18 V on each ramp at ff,
* 125 C, 4.1 V) then tops out near 1.90 V instead of 1.98 V. Running ramps are discharged until RDY, so this
* moves no period.
XSkn rk16 rdyb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
*
* ---------------------------------------------------------------- RDY: settling detector
* The detector runs on after RDY: nothing here switches at RDY but the latch, so RDY steps no line. Cutting
* it at RDY (a foot under the detector and the replica) left the replica's long units out of saturation and
* moved VBPL and VBCL, and VREF with them, by up to 1.4 % for 0.7 us after RDY (sf, -40 C).
* y: a replica of VREF at an eighth of its current, on the same long-unit lines: one P and one C unit,
* cascoded, into 8R (12 units) with Cy (MIM); Cy's current at a given error of y is err/Ry, whatever Cy is
* Cy 7.5 x 7.5 um: Ry*Cy about 3.4 R*Cv; with Cy's readout (1/gm of Md) in series, y settles after VREF, and
* at 8.8 x 8.8 um RDY came 0.19 us later at fs, 125 C with VREF already within 0.1 %
* Cy's current, y's rate of change, is taken from b, fed by I0 and held by the diode Md (4 fingers)
* I0, Ir, Ir2: I_C/2 each (the eighth replica with I_C/2 keeps the quarter replica's threshold in y's relative
* error at half the current), each two strings of four C units in series: the unit's density at four times the
* area of two units in series, since each side's margin at rest is a difference of mirrors. With two units,
* Ir/I0 spread 6 % (sigma) and one sample in 24 held m high at rest at -40 C (Ir 23 % above I0), so RDY never
* rose; with eight, 3 % (bench rdymargin). Md, Mm, Mr fingers W=4 L=4.
* falling: Mm (5 fingers) against Ir: while Cy draws more than 0.2*I0 from b, Mm loses, m rises and Tu holds
* C_T reset. 1.5 times Md (Mm at W=4.8) let C_T run during the overshoot's decay at fs, 125 C (RDY with VREF
* up to 14.5 % off in 4 of 12 samples)
* rising: Mr (3 fingers) against Ir2: while Cy pushes more than 0.33*I0 into b, m2 falls and Tv holds C_T reset
XYp1 yi VBPL VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XYc1 yi VBCL VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
* cascode at VREF's Vk density (W=6 L=0.6 for 16 units)
XYk y VBPCL yi VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.6 ad=0.75 as=0.75 pd=4 ps=4
XRy01 y ry01 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRy02 ry01 ry02 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRy03 ry02 ry03 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRy04 ry03 ry04 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRy05 ry04 ry05 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRy06 ry05 ry06 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRy07 ry06 ry07 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRy08 ry07 ry08 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRy09 ry08 ry09 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRy10 ry09 ry10 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRy11 ry10 ry11 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRy12 ry11 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=76
XCy y b sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
XI0a1 i0a1 VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XI0a2 i0a2 VBC i0a1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XI0a3 i0a3 VBC i0a2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XI0a4 i0i VBC i0a3 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XI0b1 i0b1 VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XI0b2 i0b2 VBC i0b1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XI0b3 i0b3 VBC i0b2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XI0b4 i0i VBC i0b3 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XI0k b VBPC i0i VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XMd1 b b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMd2 b b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMd3 b b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMd4 b b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMm1 m b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMm2 m b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMm3 m b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMm4 m b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMm5 m b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XIra1 ira1 VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XIra2 ira2 VBC ira1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XIra3 ira3 VBC ira2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XIra4 iri VBC ira3 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XIrb1 irb1 VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XIrb2 irb2 VBC irb1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XIrb3 irb3 VBC irb2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XIrb4 iri VBC irb3 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XIrk m VBPC iri VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XMr1 m2 b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMr2 m2 b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMr3 m2 b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XIr2a1 ir2a1 VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XIr2a2 ir2a2 VBC ir2a1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XIr2a3 ir2a3 VBC ir2a2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XIr2a4 ir2i VBC ir2a3 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XIr2b1 ir2b1 VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XIr2b2 ir2b2 VBC ir2b1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XIr2b3 ir2b3 VBC ir2b2 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XIr2b4 ir2i VBC ir2b3 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XIr2k m2 VBPC ir2i VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XIvp m2b m2 VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XIvn m2b m2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
* m and m2 held low in power-down, where their sources and sinks are all off and they would float
* m2 is also held low while the start-up is active (sa high), so that the rising side starts from its
* 'moving' state and holds C_T reset over the peak of y's overshoot. Left to Ir2, which the start-up drives
* hard, m2 would stand at VBAT when the lines let go, and with VDD rising over microseconds fall too late.
XSn6 m2 pd_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XSn8 m2 sa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XSn7 m pd_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XTv t m2b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
* Mk clamps m a threshold above VSS, so that m swings less than a volt and returns at once when y slows;
* with Tu it mirrors the excess of Ir over Mm 96 times (W/L 12 against 1/8), so a few nA of it reset C_T.
* At W=2 Tu emptied C_T only in part when the comparator fired late (ss, -40 C), and RDY came early. At W=4,
* with the faster start, C_T charged part way near the overshoot's peak, where y turns and neither side holds
* it, and the persistence that followed was short (VREF 0.52 % off at RDY in one of 16 samples at fs, res and
* cap low, 125 C); at W=8 the falling side let go later as y slowed, and the first edge came 0.13 us later at
* ss, 125 C, VBAT 4.1 V.
XMk m m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=4 ad=0.25 as=0.25 pd=2 ps=2
XTu t m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3 as=3 pd=13 ps=13
* persistence: C_T charged by I_T = I_P/2 (two P units in series, cascoded) until Mt, a copy of Mc1, trips a
* little below Vgs(Mc1); VREF's error when the falling comparator lets C_T go is about 0.2*I0/(I_P + I_C) of
* its value (some 6 %), which its decay must cut to under 0.5 % before RDY
* I_P/2 rather than I_C/2: cold, the comparator lets C_T go while VREF still tracks y, hot, y lags VREF (Md's
* gm falls); the PTAT source makes the persistence about three times longer at -40 C than at 125 C, where
* I_C/2 made it shorter (RDY with VREF 2.6 % off at ss, -40 C)
* C_T 6.5 x 6.5 um: a smaller C_T lets RDY rise on the tail of a slow swing of VREF that the replica does not
* show (about 1 % over 0.5 us at ff, 125 C, with VDD rising late); a larger one delays RDY at fs, 125 C
* C_T is also reset in power-down and while the start-up is active (sa high)
XTp1 tm VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XTp2 ti VBP tm VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XTk t VBPC ti VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XCt t VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
* Tc: two diodes that hold t below the top of Tp's range, so that Tp stays in saturation after RDY and its
* gate charge does not move VBP
XTc1 t t tc1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XTc2 tc1 tc1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XTr t pd_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XTs t sa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.25 as=0.25 pd=2 ps=2
XMt x t VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
* Ml: RDY holds x low until PD, through Mls, which the start-up opens: RDY glitches high while VDD rises
* after a loss of VDD, and latched, it held RDY through the whole start
* sb = !s, read at 1.23 V at fs, -40 C, 1.98 V (0.62 VDD) and at 0.48-0.74 VDD over the corners (the inverter
* alone, dc), and sa = !sb: s left near 1.17 V at 1.98 V once the loops run reads as let go; during the start
* s stands near VDD. The thick-oxide nfet's threshold lifts the trip point most at the cold end, where s rests
* highest, and its gate adds only about 1 fF to s, whose slow rise times the start. The pfet's threshold caps
* the trip point: twice its W moves it by 5-35 mV. Mxs pulls x up while the start-up is active.
XMl x RDY ml VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMls ml sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XSbp sb s VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=3 ps=3
XSbn sb s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
XSap sa sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XSan sa sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMxs x sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.21 as=0.21 pd=1.84 ps=1.84
* Mxp: PD pulls x up at once; the weak string alone took longer than a 0.5 us power-down at ss, 125 C,
* and RDY rose again at the release
XMxp x pdb_lv VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.21 as=0.21 pd=1.84 ps=1.84
* x: held up by a weak string of long pfets (about 0.15 uA from VDD), so x = 1 (not ready) whenever Mt is off
* Cx couples x up with a late-rising VDD, which x would otherwise lag, glitching RDY high
* RDY = !(x | PD), buffered by two inverters
XCx VDD x sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XXp1 x VSS xp1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XXp2 xp1 VSS xp2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XXp3 xp2 VSS xp3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XXp4 xp3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.21 as=0.21 pd=1.84 ps=1.84
* NOR2 (x, PD) -> rdy0
XNp1 nr1 x VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=3 ps=3
XNp2 rdy0 PD nr1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=3 ps=3
XNn1 rdy0 x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XNn2 rdy0 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.21 as=0.21 pd=1.84 ps=1.84
XB1p rdyb rdy0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=3 ps=3
XB1n rdyb rdy0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.25 as=0.25 pd=2 ps=2
XB2p RDY rdyb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=1 as=1 pd=5 ps=5
XB2n RDY rdyb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.5 as=0.5 pd=3 ps=3
*
* ---------------------------------------------------------------- long-unit lines VBPL and VBCL
* The units of I_VREF and I_RAMP (lrc_vref, lrc_rampsrc) are long, W=1.5 L=20, on lines of their own, so that
* the core's lines VBP and VBC stay short and fast. Each line is held by a loop: a reference of two long units
* in series (one unit's density at half the unit current) feeds its drain d against a replica of the core's
* own current-setting side; d drives a native nfet follower that pulls the line up, and a sink of I_P (one
* finger on vbn) pulls it down. The follower's Vgs (about 0.37 V at ss, -40 C) keeps d above the line, so the
* reference and the replica keep their headroom at VBAT 3.0 V. About 1.2 uA in all at tt.
* Cf (MIM, 5 x 5 um) behind Rz (12 units, about 0.9 MOhm) on each d: Cf sets the loop's dominant pole, Rz a
* zero near the line's own pole (follower gm over the gate load of the long units, about 1.2 pF). Cf and Rz's
* body are on VBAT, which d follows: on VSS they would draw d's share of a VBAT ramp from the reference, and
* VREF would run high while VBAT rises (about 15 % at 0.37 V/us, against about 3 % with them on VBAT).
* Cf alone rang at 5 x 5 um, and at 8 x 8 and 9 x 9 um the lines crept for a microsecond after their first
* approach, so that VREF came within 0.3 % only about 2.5 us after the release at fs, 125 C (bench startup).
* Each d still sits low by what the rest of its load draws while VBAT rises, most of it tied to the native
* follower, whose body is the substrate. The replicas' source strings make up for it: their units over an
* n-well on VBAT push a current in step with VBAT's rise into the replica's source, which takes as much off
* the replica's pull on d (all 6 units of VBPL's, the top 10 of VBCL's). With both rails rising in 10 us (ff,
* 125 C; lrc_bias, lrc_vref and lrc_rampsrc alone) VREF and I_RAMP run 1.4 and 1.6 % high near the ramp's end;
* the strings take about 1 % off each. More of VBCL's string over VBAT would take I_C's error below I_P's, and
* I_RAMP, with more P units than I_VREF, would then run further ahead of VREF.
* Start: in power-down and until the core conducts (sl or sv high) the line and d are held at VSS, with the
* reference's source and the follower's drain open, so each start rises from below, where the follower is
* strong; the long units run above their current until the lines settle, and RDY waits for VREF.
* VBPL: a quarter replica of Mn2's side (4 fingers on vbn over 6 units, four times Rb), cascoded as Mn2c (gate
* c1)
XLps lps VBPL lp1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XLp2 lpd VBPL lps VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XLqk lpd C1 lqi VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1 ad=1.25 as=1.25 pd=6 ps=6
XLq1 lqi vbn lqs VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XLq2 lqi vbn lqs VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XLq3 lqi vbn lqs VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XLq4 lqi vbn lqs VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
XLr1 lqs lr1 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XLr2 lr1 lr2 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XLr3 lr2 lr3 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XLr4 lr3 lr4 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XLr5 lr4 lr5 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XLr6 lr5 VSS VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XLpc lpz VBAT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRzp01 lpd rzp01 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzp02 rzp01 rzp02 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzp03 rzp02 rzp03 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzp04 rzp03 rzp04 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzp05 rzp04 rzp05 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzp06 rzp05 rzp06 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzp07 rzp06 rzp07 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzp08 rzp07 rzp08 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzp09 rzp08 rzp09 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzp10 rzp09 rzp10 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzp11 rzp10 rzp11 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzp12 rzp11 lpz VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XLpf lpfd lpd VBPL VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=5 as=5 pd=21 ps=21
XLpb VBPL vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
* VBCL: a half replica of Mc2 and Rc on Mc2's gate (W=2, 34 units)
XLcs lcs0 VBCL lc1 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XLc2 lcd VBCL lcs0 VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XLqc lcd C1G lcs VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5
XLr07 lcs lc01 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XLr08 lc01 lc02 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XLr09 lc02 lc03 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XLr10 lc03 lc04 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XLr11 lc04 lc05 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XLr12 lc05 lc06 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XLr13 lc06 lc07 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XLr14 lc07 lc08 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XLr15 lc08 lc09 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XLr16 lc09 lc10 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XLr17 lc10 lc11 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr18 lc11 lc12 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr19 lc12 lc13 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr20 lc13 lc14 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr21 lc14 lc15 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr22 lc15 lc16 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr23 lc16 lc17 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr24 lc17 lc18 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr25 lc18 lc19 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr26 lc19 lc20 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr27 lc20 lc21 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr28 lc21 lc22 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr29 lc22 lc23 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr30 lc23 lc24 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr31 lc24 lc25 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr32 lc25 lc26 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr33 lc26 lc27 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr34 lc27 lc28 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr35 lc28 lc29 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr36 lc29 lc30 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr37 lc30 lc31 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr38 lc31 lc32 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr39 lc32 lc33 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLr40 lc33 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=76
XLcc lcz VBAT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XRzc01 lcd rzc01 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzc02 rzc01 rzc02 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzc03 rzc02 rzc03 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzc04 rzc03 rzc04 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzc05 rzc04 rzc05 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzc06 rzc05 rzc06 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzc07 rzc06 rzc07 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzc08 rzc07 rzc08 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzc09 rzc08 rzc09 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzc10 rzc09 rzc10 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzc11 rzc10 rzc11 VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XRzc12 rzc11 lcz VBAT sky130_fd_pr__res_high_po w=0.35 l=76
XLcf lcfd lcd VBCL VSS sky130_fd_pr__nfet_05v0_nvt w=10 l=1 ad=5 as=5 pd=21 ps=21
XLcb VBCL vbn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=2.5 as=2.5 pd=11 ps=11
* start and power-down: the references' sources and the followers' drains open in power-down (W=2 L=0.5:
* a few mV at the reference's current), lines and d held at VSS in power-down and while sl or sv is high
XSl1 lp1 pd_h VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XSl2 lc1 pd_h VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XSl3 lpfd pd_h VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XSl4 lcfd pd_h VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XSl5 VBPL pd_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSl6 VBCL pd_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSl7 lpd pd_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSl8 lcd pd_h VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSl9 VBPL sl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSl10 VBCL sl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSl11 lpd sl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSl12 lcd sl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSl13 VBPL sv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSl14 VBCL sv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSl15 lpd sv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSl16 lcd sv VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
.ends lrc_bias_core

.subckt lrc_bias VBAT VDD VSS PD VBP VBPC VBC VCL IFLA IFLB RDY
Xc VBAT VDD VSS PD VBP VBPC VBC VCL IFLA IFLB RDY c1 c1 lrc_bias_core
.ends lrc_bias

* lrc_phase: phase logic
* SR latch set by OUTA, reset by OUTB; CLK = latch (buffered); DLY = CLK delayed by tau_d;
* DISA = CLK & DLY | HOLD, DISB = !CLK & !DLY | HOLD (release at once, discharge late), HOLD = PD | !RDY.
* Ramp-current select for lrc_rampsrc's switches (0 = on): SELAN = !Qb (ramp A charges while CLK = 0),
* SELBN = !Q (ramp B while CLK = 1). Break before make from the NOR latch itself: on a set Qb falls before Q
* rises, on a reset Q falls before Qb rises, so the old ramp's switch turns off one gate before the new one's
* turns on. In a hold Q = 0 and Qb = 1: ramp A is selected, its source held by DISA.
* The release edges leave the latch before the CLK buffer: DISB's gate takes Qb (one stage after OUTA), DISA's
* takes Q (one stage after OUTB), so the block's part of tau is three gates.
* HOLD resets the latch through the latch's own NOR (reset dominant), so Q = 0 from the operating point on.
* In a hold Qb follows OUTA; DISB stays above 0.9 VDD.
* All static CMOS in 01v8 devices: no static current but leakage.
* Junctions: single-finger devices, ad = as = W*0.29 um, pd = ps = 2*(W + 0.29) um.
* Every pfet is l >= 0.25 um: an off pfet_01v8 of l = 0.15 leaks far more at ff, 125 C; the block draws
* 7.8 nA in power-down there (signoff sim bench/dev.toml phase --corner ff --at temp=125 --at vdd=1.98).
.subckt lrc_phase VDD VSS PD RDY OUTA OUTB DISA DISB CLK SELAN SELBN

* ---- HOLD = NAND(!PD, RDY), HOLDb = !HOLD; minimum devices (static inputs)
XMp1 PDb  PD  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn1 PDb  PD  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2 HOLD PDb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp3 HOLD RDY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn2 HOLD PDb nh1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMn3 nh1  RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp4 HOLDb HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two NAND inputs
XMn4 HOLDb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- latch: Qb = NOR(OUTA, Q), Q = NOR(OUTB, HOLD, Qb); feedback input next to the output
XMp5 nl1 OUTA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp6 Qb  Q    nl1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn5 Qb  OUTA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set edge: Qb releases ramp B
XMn6 Qb  Q    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp7 nl2 HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3-stack, wide for the set edge (OUTA to CLK)
XMp8 nl3 OUTB nl2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp9 Q   Qb   nl3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn7 Q   OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset edge: Q releases ramp A
XMn8 Q   HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn9 Q   Qb   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- CLK buffer: Qn = !Q, CLK = !Qn, sized for a buf_2 input plus 20 fF outside
XMp10 Qn  Q   VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMn10 Qn  Q   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMp11 CLK Qn  VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn11 CLK Qn  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- select drivers: SELAN = !Qb, SELBN = !Q; each drives one g5v0d10v5 switch gate (W=1 L=0.5) and its
* route. The break is the new ramp's effective start (the current of the gap waits on lrc_rampsrc's k), so
* its pull-up is the wider device; the make may be slow as long as it follows the discharge release
XMps1 SELAN Qb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ break: the old switch off, the new ramp's start
XMns1 SELAN Qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ make
XMps2 SELBN Q  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ break
XMns2 SELBN Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ make

* ---- delay tau_d: two starved stages, each squared up by plain inverters; stage 1 delays CLK rising,
* stage 2 CLK falling
* the slow edge is always an nfet_01v8 of l = 1.83 um discharging a MOS gate load of the same Cox, so both
* CLK edges are delayed by the same kind of edge; the fast pull-up is a minimum pfet
* l = 1.83 um and the slow DIS pull-ups (l = 0.42) share tau_d: the starved stage alone spreads more over
* corners
XMsp1 S1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast release
XMsn1 S1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.83 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved discharge
XMsc1 VSS S1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load ~ 36 fF
XMip1 S1b S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMin1 S1b S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMip2 S1c S1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMin2 S1c S1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsp2 S2 S1c VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast release
XMsn2 S2 S1c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.83 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ starved discharge
XMsc2 VSS S2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load ~ 36 fF
XMpd2 DLYb S2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnd2 DLYb S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpd3 DLY DLYb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnd3 DLY DLYb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- DISA = NAND(NAND(Q, DLY), HOLDb): the release edge comes from the latch node Q, one stage after OUTB
XMpa1 A1 Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ release edge: A1 rises
XMpa2 A1 DLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMna1 A1 Q na1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMna2 na1 DLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpa3 DISA A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ discharge edge, slow on purpose: part of tau_d
XMpa4 DISA HOLDb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMna3 DISA A1 na2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases at once
XMna4 na2 HOLDb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- DISB = NAND(NAND(Qb, DLYb), HOLDb): the release edge comes from Qb, one stage after OUTA
XMpb1 B1 Qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ release edge: B1 rises
XMpb2 B1 DLYb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnb1 B1 Qb nb1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnb2 nb1 DLYb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpb3 DISB B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMpa3
XMpb4 DISB HOLDb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb3 DISB B1 nb2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases at once
XMnb4 nb2 HOLDb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads inside the block (estimates, about 10 um of met1 each)
CwQ   Q   VSS 0.5f
CwCLK CLK VSS 0.5f
.ends lrc_phase

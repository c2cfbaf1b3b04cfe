* lrc_comppair: the two adaptively biased continuous-time comparators on one VREF (the architecture, Blocks)
* lrc_comp: OUT = 1 when INP (the ramp) > INN (VREF), full VDD swing; OUT = 0 while RDYB = 1.
*   lrc_comp_st1, lrc_comp_st2: nfet_01v8_lvt pair; pfet_01v8 loads whose gates G are set by the resistive
*     CMFB (res_high_po from each output to a midpoint); tail = nfet_01v8_lvt gated by the ramp, in parallel
*     with a floor mirrored from IFL, so a stage draws its full current only as the ramp nears VREF
*     (a comparator draws 10.0 uA on average over a 10 MHz cycle at tt, 27 C, against 67.6 uA for a fixed-bias
*     copy of equal delay: signoff sim bench/dev.toml adaptive --corner tt).
*     FB (the CMFB network's output) and G are one net in lrc_comp; they are separate ports only so that
*     the CMFB loop can be opened there by the stability bench.
*   lrc_comp_out: pfets like stage 2's loads on both outputs, compared by an nfet mirror (a threshold that
*     tracks the loads' Vsg at every corner), an inverter, and a NOR with RDYB for the full-swing output.
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W + 0.29) (one finger, 0.29 um source/drain strip).
* Currents below are at the crossing (ramp = VREF = 0.9 V), ss, -40 C, 1.62 V unless named otherwise.
* Delays and slopes are from the comp bench (signoff sim bench/dev.toml comp --corner ss --at temp=-40,125),
* margins from the cmfb bench, currents from the adaptive bench; per-device figures (Vgs spreads, currents at
* the crossing) were read from operating points of single devices while sizing, in decks not kept.

* ---------------------------------------------------------------- stage 1: ramp against VREF
* OUTP rises with INP. The CMFB midpoint cm sits I_ls*(R_ls + R/2) above the loads' gate (0.12-0.2 V): at ss,
* -40 C, 1.62 V a bare midpoint leaves the outputs at VDD - Vsg(pfet), about 0.67 V at the crossing, too low
* for stage 2's lvt pair and tail (0.61 + 0.15 V), which then starves; the shift lifts them to about 0.79 V.
.subckt lrc_comp_st1 VDD VSS INP INN RAMP IFL OUTP OUTN FB G
* input pair: W*L = 4 um2 each, 4.1 mV sigma of Vgs (ss); VREF's charge kick about 2 mV on 1 pF (review F4:
* under 4.5 mV). At W = 4 the offset spread gave 4.8 ns delay at code 63 over 4 samples (ss, -40 C)
XMa OUTN INP s VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb OUTP INN s VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* adaptive tail: W/L = 0.84 gives about 13 uA at Vgs = 0.9 V, flat over corners to 20 %; off below 0.5 V.
* Sized at ss, -40 C, 1.62 V (review F2): W/L 0.6 costs 0.2-0.3 ns there and saves 16 % of the current
XMt s RAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* floor: half of IFL (0.5 uA) keeps the stage biased and its outputs 45 mV apart while the ramp is low
XMf s IFL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* loads: short for a low Vsg (0.9 V at 6 uA, ss, -40 C); W = 8 for matching (8.4 mV sigma of Vsg at W = 4)
XMpa OUTP G VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpb OUTN G VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* CMFB resistors: about 90 kOhm each (the differential load, gain about 17); shift: about 440 kOhm carrying
* half of IFL
XRa OUTP cm VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRb OUTN cm VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRls cm FB VSS sky130_fd_pr__res_high_po w=0.35 l=450
XMls FB IFL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the shift resistor is bypassed for the loop: without it R_ls and the gates make a pole near 1 MHz and the
* CMFB is far too slow for the tail's wake-up (stage 1's common mode fell to 0.2 V at the crossing)
XCls cm FB sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends lrc_comp_st1

* ---------------------------------------------------------------- stage 2
* OUTP rises with INP. Inputs at stage 1's common mode (0.79 V at the crossing at ss, -40 C; 1.8 V at ff, 125 C).
.subckt lrc_comp_st2 VDD VSS INP INN RAMP IFL OUTP OUTN FB G
* pair: short and wide, weak inversion, for the lowest Vgs (0.61 V at 3 uA, ss, -40 C); its offset is
* divided by stage 1's gain
XMa OUTN INP s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb OUTP INN s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* adaptive tail as in stage 1
XMt s RAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* floor: half of IFL, as in stage 1
XMf s IFL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpa OUTP G VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpb OUTN G VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRa OUTP FB VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRb OUTN FB VSS sky130_fd_pr__res_high_po w=0.35 l=100
* no shift here: stage 2 drives only the converter's pfets. Capacitors across the CMFB resistors raise the
* margin (to 95 deg) but load the outputs: 0.5 ns more delay at ss; without them the margin is 55 deg or more
.ends lrc_comp_st2

* ---------------------------------------------------------------- converter and buffer
* OUT = 1 when INP > INN (and RDYB = 0). Mpx and Mpy are quarter copies of stage 2's loads; the mirror gives
* Mnx 6 times Mnd, so x stays low until INN is about 50 mV below INP (under 2 mV at the comparator's input)
* and x is held low while the ramp is low against the quarter pfets' and the mirror's mismatch. At 1.5 times,
* with 0.25 uA floors, 5 of 16 comparators were high before the ramp at ss (a sizing deck not kept); at 3
* times, at sf, -40 C, 1.98 V (fast pfets, slow nfets) one of 8 samples of the drawn pair held x mid-rail
* while its ramp was low and fired at a ramp of 0.59 V (signoff sim signoff/lirampclock_crossings.toml osc
* --corner sf_fast --at code=61, sample 2: 10.77 MHz; 9.74 MHz at 6 times). Its current scales with stage
* 2's, so it is adaptive as well.
* Small, short mirror and inverter: x is the slowest node after stage 2 (0.2 ns saved at ss against
* W 1/1.5 L 0.5 and a 1/0.5 inverter).
* VDDS is the comparator's switched rail (stages, converter, inverter and the NOR's pull-up); the NOR's
* pull-downs drive OUT low while the switched rail is off. The pull-up is on VDDS so that OUT can't rise as
* RDY opens the rail: y rises with VDDS, while with the pull-up on VDD, RDYB fell before y rose and OUT
* pulsed to 0.63 V at ff, 125 C (0.51 V at ss, 125 C) over 16 samples (comp bench, wake_glitch_v).
.subckt lrc_comp_out VDD VDDS VSS INP INN IFL RDYB OUT
XMpx x INN VDDS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpy nd INP VDDS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnd nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMnx x nd VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
* floor pull-down, a quarter of IFL (0.25 uA): while the ramp is low the pfets above carry tens of nA and
* their mismatch (25 mV sigma at this size) outweighs the 20-40 mV that stage 2 gives them, so x flipped high
* (1 of 8 comparators, ss, -40 C, real blocks); near the crossing they carry 1.5-3 uA and this is a small shift
XMfx x IFL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
* inverter, then NOR with RDYB (OUT parked at 0 before RDY, design review F7); OUT drives lrc_phase's latch
XMpi y x VDDS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMni y x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpo1 no1 RDYB VDDS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpo2 OUT y no1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMno1 OUT y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMno2 OUT RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends lrc_comp_out

* ---------------------------------------------------------------- one comparator
.subckt lrc_comp VDD VSS INP INN IFL RDYB OUT
* floor reference: IFL (about 1 uA from lrc_bias's cascoded pfet) into a diode, 0.6-0.8 V over corners;
* the four mirrors draw 1.75 uA from VDD at all times (0.5 + 0.5 floors, 0.5 level shift, 0.25 at x)
XMfd IFL IFL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rail switch: in power-down and before RDY the floors are zero and the ramps low, yet the stages' loads
* and the lvt pairs and tails leaked 4.6 uA for the pair at ff, 125 C (pd bench). A high-Vt header cuts
* them; W = 12 um keeps its drop under 15 mV at the 30 uA peak of a crossing (ss, -40 C).
XMh vdds RDYB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
X1 vdds VSS INP INN INP IFL o1p o1n g1 g1 lrc_comp_st1
X2 vdds VSS o1p o1n INP IFL o2p o2n g2 g2 lrc_comp_st2
X3 VDD vdds VSS o2p o2n IFL RDYB OUT lrc_comp_out
.ends lrc_comp

.subckt lrc_comppair VDD VSS VREF RAMPA RAMPB IFLA IFLB RDY OUTA OUTB
* RDY inverter shared by both comparators' output gates
XMpr rdyb RDY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnr rdyb RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XA VDD VSS RAMPA VREF IFLA rdyb OUTA lrc_comp
XB VDD VSS RAMPB VREF IFLB rdyb OUTB lrc_comp
.ends lrc_comppair

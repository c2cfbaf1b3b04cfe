* lrc_comppair: comparator pair
* Two adaptively biased continuous-time comparators on one VREF.
* lrc_comp: OUT = 1 when INP (the ramp) > INN (VREF), full VDD swing; OUT = 0 while RDYB = 1.
*   lrc_comp_st1, lrc_comp_st2: nfet_01v8_lvt pair; pfet_01v8 loads whose gates G are set by the resistive
*     CMFB (res_high_po from each output to a midpoint); tail = nfet_01v8_lvt gated by the ramp, in parallel
*     with a floor mirrored from IFL, so a stage draws its full current only as the ramp nears VREF
*     (a comparator draws 15.7 uA on average over a 10 MHz cycle at tt, 27 C, against 88.7 uA for a fixed-bias
*     copy of equal delay: signoff sim signoff/lirampclock.toml adaptive --corner tt).
*     FB (the CMFB network's output) and G are one net in lrc_comp; they are separate ports only so that
*     the CMFB loop can be opened there by the stability bench.
*   lrc_comp_out: pfets like stage 2's loads on both outputs, compared by an nfet mirror (a threshold that
*     tracks the loads' Vsg at every corner), an inverter, and a NOR with RDYB for the full-swing output;
*     x is reset once the ramp is discharged.
* Junction areas: ad = as = 0.29*W, pd = ps = 2*(W + 0.29) (one finger, 0.29 um source/drain strip).

* ---------------------------------------------------------------- stage 1: ramp against VREF
* OUTP rises with INP. The level shift puts the outputs' common mode I_ls*(R_ls + R/2) above the loads' gate:
* a bare midpoint would leave the outputs at VDD - Vsg(pfet), at ss, -40 C, 1.62 V too low for stage 2's lvt
* pair and tail.
.subckt lrc_comp_st1 VDD VSS INP INN RAMP IFL OUTP OUTN FB G
* input pair: W*L = 4 um2 each for the offset; W = 8 keeps the delay spread from it small at code 63
XMa OUTN INP s VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMb OUTP INN s VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* adaptive tail: W/L = 0.84 sets the stage's full current at the crossing (sized for the delay at ss, -40 C,
* 1.62 V); off while the ramp is low
XMt s RAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* floor: half of IFL (0.5 uA) keeps the stage biased and its outputs apart while the ramp is low
XMf s IFL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* loads: short for a low Vsg; W = 8 for matching
XMpa OUTP G VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpb OUTN G VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* CMFB resistors: about 90 kOhm each, the differential load; shift: about 440 kOhm carrying half of IFL
XRa OUTP cm VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRb OUTN cm VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRls cm FB VSS sky130_fd_pr__res_high_po w=0.35 l=450
* Mls, one floor unit: two units put stage 1's loads in triode at 125 C (at tt, 125 C their Vsd fell to 32 mV)
XMls FB IFL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cls bypasses the shift resistor for the loop: R_ls and the gates alone make a pole far too slow for the
* tail's wake-up
XCls cm FB sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends lrc_comp_st1

* ---------------------------------------------------------------- stage 2
* OUTP rises with INP. Inputs at stage 1's common mode.
.subckt lrc_comp_st2 VDD VSS INP INN RAMP IFL OUTP OUTN FB G
* pair: short and wide, weak inversion, for the lowest Vgs; its offset is divided by stage 1's gain
XMa OUTN INP s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb OUTP INN s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* adaptive tail, 1.5 times stage 1's: stage 2 and the converter after it set most of the delay at code 63;
* twice stage 1's put the macro at 204 uW at tt
XMt s RAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=1 ad=0.37 as=0.37 pd=3.1 ps=3.1
* floor: half of IFL, as in stage 1
XMf s IFL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpa OUTP G VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpb OUTN G VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRa OUTP FB VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRb OUTN FB VSS sky130_fd_pr__res_high_po w=0.35 l=100
* lead capacitors across the CMFB resistors (about 5.5 fF each): the resistors and the load gates made a
* pole near the loop's crossover (44 deg at ss, -40 C); these make FB follow the outputs there
XCa OUTP FB sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCb OUTN FB sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
* no shift here: stage 2 drives only the converter's pfets
.ends lrc_comp_st2

* ---------------------------------------------------------------- converter and buffer
* OUT = 1 when INP > INN (and RDYB = 0). Mpx and Mpy are quarter copies of stage 2's loads; its current
* scales with stage 2's, so it is adaptive as well.
* VDDS is the comparator's switched rail (stages, converter, inverter, the reset's and the NOR's pull-ups);
* the NOR's pull-downs drive OUT low while the switched rail is off.
.subckt lrc_comp_out VDD VDDS VSS INP INN RAMP IFL RDYB OUT
* Mnx is twice Mnd, so x rises once INN is below INP by about n*Ut*ln 2 (6 times adds about 0.45 ns at code
* 63's slope at ss: signoff sim bench/dev.toml pair --schematic --corner ss); the floor pull-down below holds x
* low while the ramp is low, and the reset pulls it down once the ramp is discharged
* mirror and inverter small and short: x is the slowest node after stage 2
XMpx x INN VDDS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpy nd INP VDDS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnd nd nd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMnx x nd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* floor pull-down, a quarter of IFL (0.25 uA): while the ramp is low the pfets above carry only tens of nA
* and their mismatch would flip x high; near the crossing it is a small shift
XMfx x IFL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
* reset: after a trip the stages run on their floors, where stage 1's outputs are only I_floor*R apart and
* the floor pull-down slews x down in some 30 ns; rl pulls x low once the ramp is discharged. x high and y
* low open the pull-up; the lvt nfet holds rl low while the ramp is above about 0.4 V (from before the
* crossing to the discharge)
XMrq rq RDYB VDDS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrp rl y rq VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrn rl RAMP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrx x rl VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* inverter, then NOR with RDYB (OUT held at 0 before RDY); OUT drives lrc_phase's latch
* the NOR's pull-up is on VDDS, so that OUT can't rise as RDY opens the rail: y rises with VDDS
XMpi y x VDDS VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMni y x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpo1 no1 RDYB VDDS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpo2 OUT y no1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMno1 OUT y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMno2 OUT RDYB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends lrc_comp_out

* ---------------------------------------------------------------- one comparator
.subckt lrc_comp VDD VSS INP INN IFL RDYB OUT
* floor reference: IFL (about 1 uA from lrc_bias's cascoded pfet) into a diode; the four mirrors draw
* 1.75 uA from VDD whatever the ramp (0.5 + 0.5 floors, 0.5 level shift, 0.25 at x)
XMfd IFL IFL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rail switch: in power-down and before RDY the stages' loads and the lvt pairs and tails still leak at
* ff, 125 C; a high-Vt header cuts them, and W = 12 um keeps its drop small at the current peak of a crossing
XMh vdds RDYB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
X1 vdds VSS INP INN INP IFL o1p o1n g1 g1 lrc_comp_st1
X2 vdds VSS o1p o1n INP IFL o2p o2n g2 g2 lrc_comp_st2
X3 VDD vdds VSS o2p o2n INP IFL RDYB OUT lrc_comp_out
.ends lrc_comp

.subckt lrc_comppair VDD VSS VREF RAMPA RAMPB IFLA IFLB RDY OUTA OUTB
* RDY inverter shared by both comparators' output gates
XMpr rdyb RDY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnr rdyb RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XA VDD VSS RAMPA VREF IFLA rdyb OUTA lrc_comp
XB VDD VSS RAMPB VREF IFLB rdyb OUTB lrc_comp
.ends lrc_comppair

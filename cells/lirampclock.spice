* lirampclock: top level
* 10 MHz relaxation-oscillator macro. Benches include it; it is not a signoff cell.
* Ports: VBAT (3.0-4.1 V), VDD (1.62-1.98 V), VSS, PD (1 = power-down), CODE0..CODE5 (binary, 0 = fastest,
* CODE0 the LSB), CLK (full swing, VDD domain).
* T(D) = 2*(R*C(D)*I_VREF/I_RAMP + tau), C(D) = C0*(D + Dc): ramps A and B charge in turn from lrc_rampsrc's
* one source, steered by lrc_phase's selects (SELAN, SELBN) to the ramp that charges,
* each compared with VREF = I_VREF*R (R about R0/4, lrc_vref) by its own adaptively biased comparator in
* lrc_comppair.
* Route loads are wire-load estimates, not devices: blocks in one column about 150 um tall, 0.2 fF/um of
* met2 with its neighbours.
.subckt lirampclock VBAT VDD VSS PD CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CLK
xbias VBAT VDD VSS PD VBP VBPC VBC VCL IFLA IFLB RDY lrc_bias
xvref VBAT VSS VBP VBPC VBC RDY VREF lrc_vref
xramp VBAT VSS VBP VBPC VBC VCL SELAN SELBN RAMPA RAMPB lrc_rampsrc
xcapa RAMPA VDD VSS DISA CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 lrc_capdac
xcapb RAMPB VDD VSS DISB CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 lrc_capdac
xcomp VDD VSS VREF RAMPA RAMPB IFLA IFLB RDY OUTA OUTB lrc_comppair
xphase VDD VSS PD RDY OUTA OUTB DISA DISB CLK SELAN SELBN lrc_phase
* route loads (estimates): ramps and VREF run about 40 um, gates and selects 60 um, logic nets 30 um
Cw_rampa RAMPA VSS 8f
Cw_rampb RAMPB VSS 8f
Cw_vref VREF VSS 10f
Cw_vbp VBP VSS 12f
Cw_vbpc VBPC VSS 12f
Cw_vbc VBC VSS 12f
Cw_vcl VCL VSS 8f
Cw_ifla IFLA VSS 6f
Cw_iflb IFLB VSS 6f
Cw_rdy RDY VSS 6f
Cw_outa OUTA VSS 6f
Cw_outb OUTB VSS 6f
Cw_disa DISA VSS 6f
Cw_disb DISB VSS 6f
Cw_clk CLK VSS 6f
Cw_sela SELAN VSS 12f
Cw_selb SELBN VSS 12f
.ends lirampclock

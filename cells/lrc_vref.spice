* lrc_vref: VREF for lirampclock
*
* VREF = I_VREF * R with I_VREF mixed from the bias gates of lrc_bias: P units (VBP) and C units (VBC), unit
* pfet W=2 L=2 as separate instances (sky130's model bins do not scale from one W to another), one cascode
* (VBPC). I_P rises about +2700 ppm/C, I_C falls about -2200 ppm/C (tt); equal P and C units put the TC of
* I_VREF at minus R0's (res_high_po tc1 +514 ppm/C, tc2 +1.22 ppm/C2, tnom 30 C, from the kit's
* models_resistors.spice), so VREF is flat over -40..125 C (design review F2): 0.912 V at tt, 27 C; 0.887-0.936 V
* at every corner, -40 and 125 C, VBAT 3.0 and 4.1 V, VDD 1.62 and 1.98 V (vref_v, signoff sim
* build/dev/h1.toml startup).
* R = R0/4: six units of res_high_po W=0.35 L=76 in series (R0, about 460 kOhm) in parallel with R0/3 (two
* units), fed with 8 P + 8 C units (about 7.9 uA, equal to I_RAMP). Cv: about 1 pF of MIM on VREF (design
* review F4). Why R0/4 and 4x the current (design review F4, F7): VREF must be within 1 % of its final value
* when RDY rises, after a start-up whose overshoot drives VREF well above 1 V; R0*Cv alone is 460 ns, R0*Cv/4
* 115 ns. The low impedance also divides the comparators' kickback on VREF by four.
* Cascode Vk: W=6 L=0.6, the same device at the same current as lrc_rampsrc's ramp cascodes, so the units of
* both mirrors sit at the same Vsd (about 0.29 V at tt) and I_VREF/I_RAMP keeps its TC.
* Pre-RDY clamp Vq (the only use of RDY here): a pfet from VREF to VSS, gate RDY, body VBAT. While RDY = 0 it
* conducts once VREF rises above its threshold (raised by the body at VBAT), which cuts the start-up
* overshoot that VREF must decay from before RDY; once RDY = 1 (VDD, above VREF) it is off. With it,
* VREF is within -0.16..+0.26 % of its final value when RDY rises, at every corner, -40 and 125 C, both VBAT
* and VDD ends (vref_err_at_rdy_pct, signoff sim build/dev/h1.toml startup); without it 0.25-0.30 % at ff and
* tt (0.03 % against 0.25 % at ff, 125 C, 4.1 V). A precharge switched off at RDY stepped VREF by a few %
* (opening a switch in VREF's current paths); the clamp carries no current once VREF is settled, so releasing
* it steps nothing (vref_v with and without it agrees to 0.04 mV at tt).
*
.subckt lrc_vref VBAT VSS VBP VBPC VBC RDY VREF
* I_VREF: 8 P units + 8 C units
XVp1 vi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XVp2 vi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XVp3 vi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XVp4 vi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XVp5 vi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XVp6 vi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XVp7 vi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XVp8 vi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XVc1 vi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XVc2 vi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XVc3 vi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XVc4 vi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XVc5 vi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XVc6 vi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XVc7 vi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XVc8 vi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=1 as=1 pd=5 ps=5
XVk VREF VBPC vi VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.6 ad=3 as=3 pd=13 ps=13
* R0 (six units) and R0/3 (two units and the centring trim)
XR01 VREF r01 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XR02 r01 r02 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XR03 r02 r03 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XR04 r03 r04 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XR05 r04 r05 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XR06 r05 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRp1 VREF rp1 VSS sky130_fd_pr__res_high_po w=0.35 l=76
XRp2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=0.35 l=76
* centring trim: 0.26 of a unit in the R0/3 leg raises R (and VREF, and the period's RC part) by 9.6 %, so
* that the code range's two ends sit symmetrically about 10 MHz at the slowest and fastest crossings, where
* the code range is tightest; the same material keeps R's TC. With L = 21 um, code 2 ran at 10.10 MHz (9.98 to
* 10.44 over 8 samples) at the slowest crossing and code 61 at 9.82 MHz (9.67 to 10.17) at the fastest
* (signoff sim signoff/lirampclock_crossings.toml osc --corner fs_slow --at code=2, and --corner sf_fast
* --at code=61, drawn pair extracted); L = 19.5 um lowers R by 0.7 %.
XRp3 rp2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.5
* pre-RDY clamp: off once RDY = 1; L=0.6 (at L=0.5 the kit's thick pfet leaks from its drain at high Vds)
XVq VSS RDY VREF VBAT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.6 ad=2 as=2 pd=9 ps=9
* bypass
XCv VREF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends lrc_vref

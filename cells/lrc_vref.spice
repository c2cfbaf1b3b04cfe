* lrc_vref: reference voltage
*
* VREF = I_VREF*R with I_VREF mixed from the long-unit lines of lrc_bias: P units (VBP) and C units (VBC), unit
* pfet W=1.5 L=20 as separate instances (sky130's model bins do not scale from one W to another; the long unit
* runs at a low gm/Id, so its threshold mismatch moves its current little), one cascode (VBPC).
* I_P rises and I_C falls with temperature; equal P and C units put the TC of I_VREF at minus R0's
* (res_high_po tc1 +514 ppm/C, tc2 +1.22 ppm/C2, tnom 30 C, from the kit's resistor models), so VREF is flat
* over -40..125 C.
* R = R0/4: six units of res_high_po W=0.69 L=161.48 in series (R0, about 460 kOhm) in parallel with R0/3 (two
* units and the centring trim), fed with 8 P + 8 C units (about 7.9 uA, equal to I_RAMP). Cv: about 0.25 pF
* of MIM on VREF.
* W=0.69: the kit's MOS corners also move the poly CD, by which a W=0.69 unit reads about -1.6 % at ss and
* +1.6 % at ff, half as much as a W=0.35 unit; R sets the period, so it spreads that much less over the
* corners. L=161.48 gives the resistance of lrc_bias's unit (W=0.35 L=76) at tt. VREF, R over lrc_bias's Rb
* and Rc, moves by the difference: about +1.7 % at ss and -1.7 % at ff.
* R0/4 and 4 times the current: VREF must be within 1 % of its final value when RDY rises, after a start-up
* whose overshoot drives it well above its final value. The low impedance also divides the comparators'
* kickback on VREF by four.
* Cv 11 x 11 um: R*Cv about 29 ns. I_RAMP follows the lines at once and VREF follows I_VREF through R*Cv, so
* whenever the bias moves (the start-up's overshoot, a rise of VBAT and its end) VREF/I_RAMP, which sets the
* period, is off by about R*Cv times the bias's rate of change. With 22 x 22 um (115 ns), the periods just after
* both rails stopped rising in 4.5 us ran 1.7 % long (ff, 125 C).
* Cascode Vk: W=6 L=0.6, the same device at the same current as lrc_rampsrc's ramp cascodes, so the units of
* both mirrors sit at the same Vsd and I_VREF/I_RAMP keeps its TC.
* RDY is not used here (lrc_bias raises it once a replica of VREF has settled). A pre-RDY clamp on VREF
* held VREF below its settled value at fs and ss, and its gate kicked VREF at RDY's edge.
*
.subckt lrc_vref VBAT VSS VBP VBPC VBC RDY VREF
* I_VREF: 8 P units + 8 C units, long (W=1.5 L=20): with W=2 L=2 the ratio I_VREF/I_RAMP spread 2 % (sigma)
XVp1 vi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XVp2 vi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XVp3 vi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XVp4 vi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XVp5 vi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XVp6 vi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XVp7 vi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XVp8 vi VBP VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XVc1 vi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XVc2 vi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XVc3 vi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XVc4 vi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XVc5 vi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XVc6 vi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XVc7 vi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XVc8 vi VBC VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=20 ad=0.75 as=0.75 pd=4 ps=4
XVk VREF VBPC vi VBAT sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.6 ad=3 as=3 pd=13 ps=13
* R0 (six units) and R0/3 (two units and the centring trim)
XR01 VREF r01 VSS sky130_fd_pr__res_high_po w=0.69 l=161.48
XR02 r01 r02 VSS sky130_fd_pr__res_high_po w=0.69 l=161.48
XR03 r02 r03 VSS sky130_fd_pr__res_high_po w=0.69 l=161.48
XR04 r03 r04 VSS sky130_fd_pr__res_high_po w=0.69 l=161.48
XR05 r04 r05 VSS sky130_fd_pr__res_high_po w=0.69 l=161.48
XR06 r05 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=161.48
XRp1 VREF rp1 VSS sky130_fd_pr__res_high_po w=0.69 l=161.48
XRp2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=0.69 l=161.48
* centring trim: about a quarter of a unit (L=41.55 um) in the R0/3 leg raises R, VREF and the period's RC part
* by about 9 %, so that the code range's two ends sit symmetrically about 10 MHz at the slowest and fastest
* crossings over their mismatch samples, where the range is tightest; the same material keeps R's TC
* L = 41.55 um: with 38.95 um code 61 at the fastest crossing read 10.018 MHz in one of 8 samples; 2.6 um more
* lowers f by about 0.45 % (signoff run signoff/lirampclock_crossings.toml: code 2 at fs_slow 10.038-10.240 MHz,
* code 61 at sf_fast 9.723-9.971 MHz over the samples)
XRp3 rp2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=41.55
* bypass
XCv VREF VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
.ends lrc_vref

* lrc_capdac: ramp capacitor C(D) = C0*(D + Dc), D = D5..D0, for one ramp of lirampclock.
* Every weight and Coff is the same 4 um x 4 um sky130_fd_pr__cap_mim_m3_1 plate (about 34.6 fF at tt), so
* the ratios do not move with the MIM corner. Separate instances, no m=.
* Plate orientation: c1 is the met3 bottom plate (faces the substrate, about 1.0 fF to it), c0 the capm/met4
* top plate (about 0.3 fF): the kit's Magic extraction names the device '*mimcap *m3', top plate first.
* The strays are plain capacitors to VSS (wire-load / parasitic estimates):
*   CB 1.0 fF = met3 plate 4.4 um square (capm + 0.2 um bottom surround of the kit's Magic device) over
*               field, 12.37 aF/um2 area and 40.99 aF/um fringe (sky130A.tech, extract style ngspice,
*               allm3 defaultareacap/defaultperimeter): 0.96 fF, + 0.04 fF met3 link
*   CT 0.3 fF = capm/met4 top plate (shielded by its own met3) + about 5 um of met4 link at 36.68 aF/um
*               fringe and 8.42 aF/um2 (allm4 defaultperimeter/areacap)
*   0.1 fF    = li/met1 link to each bottom-plate switch (its junction is in the transistor's ad/pd)
* Series strings lose weight to their inner-node strays; string lengths and
* orientations are chosen with bench/capdac_strays.py --search so that every step is binary to within 0.33 LSB
* at cap nom/high/low (worst DNL over all 63 steps, that script's DESIGN table): bit 0 = 5 plates
* (orientation bbtbt), bit 1 = 3 plates (bbt), bit 2 = 2 plates (tt), bits 3/4/5 = 1/2/4 single plates
* each with its own switch and its met3 plate to the switch ('b': 1.1 fF + a 0.84 um switch, so the unit
* loses about the fraction the strings lose at every cap corner).
* Coff = 5 plates and a fine step of one plate in series with one (about half a plate, 17.5 fF at tt;
* bench/capdac_strays.py prints it): the comparator's inputs and wiring, lrc_rampsrc's output and the route add
* about 11 LSB to the ramp, so that the macro's Dc is 64.0 at tt with the drawn pair extracted; the calibration's
* truncating update wants D + Doff >= 64 at every code, Doff being Dc at tt (architecture, Budgets). Six whole
* plates gave 66.9 with the schematic pair: whole plates step Dc by 8.5 LSB.
* Notation below: b = c1 (met3) faces the switch end, t = c0 (capm) faces the switch end.
* Measured, the array alone (signoff sim signoff/lirampclock.toml capdac --corner tt|ss|ff, with 3/4 of a plate
* in Coff's step): C0 4.09 / 4.81 / 3.44 fF, DNL at every carry (7/8, 15/16, 31/32) +0.14 / -0.02 / +0.32 LSB
* (the plan's 8-4-2 strings: +1.4 to +1.7 LSB by the same script); the step does not move C0 or the DNL.
* Measured with the ramp node's real load (lrc_rampsrc's steered source, the drawn pair extracted, route;
* dc_ramp of signoff sim bench/dev.toml tau --corner tt): Dc 64.02 (64.70 with a source of its own on each
* ramp, whose cascode drain followed the ramp).
* Bit = 1 ties the bit's switch node to VSS. Off-state switch nodes and string nodes have no DC path
* (a deck may set .option rshunt).
.subckt lrc_capdac RAMP VDD VSS DIS D0 D1 D2 D3 D4 D5

* ---- Coff: 5 plates, met3 plate on VSS (its substrate stray shorted), capm on RAMP
XCoff1 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCoff2 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCoff3 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCoff4 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCoff5 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* ---- Coff's fine step: one plate (met3 on RAMP) in series with one (capm on the inner node nf, met3 on VSS):
* about half a plate, the step that lands Dc just above 64 with the drawn pair's ramp wiring (3/4 of a plate
* gave 66.2, 2/3 gave 65.5, half a plate with its capm on RAMP 63.98: signoff sim bench/dev.toml tau
* --corner tt --at temp=27, dc_ramp); turning Cf1 puts its met3 stray on RAMP (about +0.15 LSB)
XCf1 nf   RAMP sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCf2 nf   VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Csf  nf  VSS 0.7f   $ CT (Cf1 capm) + CT (Cf2 capm) + 0.1 link
* strays on RAMP: capm sides 0.3 (bit 0) + 0.3 (bit 1) + 7 x 0.3 (units) + 5 x 0.3 (Coff), met3 sides
* 1.0 (bit 2) + 1.0 (Cf1), about 1.0 fF of met2 RAMP bus inside the block: 7.2 fF (estimate)
CsRAMP RAMP VSS 7.2f

* ---- bit 0: 5 plates in series, orientation b b t b t (RAMP -> B0)
XC0a RAMP n0a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC0b n0a  n0b sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC0c n0c  n0b sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC0d n0c  n0d sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC0e B0   n0d sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cs0a n0a VSS 1.3f   $ CB (C0a met3) + CT (C0b capm)
Cs0b n0b VSS 2.0f   $ CB (C0b met3) + CB (C0c met3)
Cs0c n0c VSS 0.6f   $ CT (C0c capm) + CT (C0d capm)
Cs0d n0d VSS 2.0f   $ CB (C0d met3) + CB (C0e met3)
Cs0e B0  VSS 0.4f   $ CT (C0e capm) + 0.1 link
XM0 B0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: on-R irrelevant (ps), off junction small

* ---- bit 1: 3 plates in series, orientation b b t
XC1a RAMP n1a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1b n1a  n1b sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC1c B1   n1b sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cs1a n1a VSS 1.3f   $ CB (C1a met3) + CT (C1b capm)
Cs1b n1b VSS 2.0f   $ CB (C1b met3) + CB (C1c met3)
Cs1c B1  VSS 0.4f   $ CT (C1c capm) + 0.1 link
XM1 B1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as bit 0

* ---- bit 2: 2 plates in series, orientation t t
XC2a n2a RAMP sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC2b B2  n2a  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cs2a n2a VSS 1.3f   $ CT (C2a capm) + CB (C2b met3)
Cs2b B2  VSS 0.4f   $ CT (C2b capm) + 0.1 link
XM2 B2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as bit 0

* ---- bits 3-5: unit cells (plate capm on RAMP, met3 on its own switch); 0.84 um switch sets the off-state
* node (1.1 fF + junction) so the unit's loss tracks the strings' over the cap corners
XC3  RAMP B3  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cs3  B3  VSS 1.1f   $ CB + 0.1 link
XM3  B3  D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4a RAMP B4a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cs4a B4a VSS 1.1f   $ CB + 0.1 link
XM4a B4a D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4b RAMP B4b sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cs4b B4b VSS 1.1f   $ CB + 0.1 link
XM4b B4b D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5a RAMP B5a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cs5a B5a VSS 1.1f   $ CB + 0.1 link
XM5a B5a D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5b RAMP B5b sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cs5b B5b VSS 1.1f   $ CB + 0.1 link
XM5b B5b D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5c RAMP B5c sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cs5c B5c VSS 1.1f   $ CB + 0.1 link
XM5c B5c D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5d RAMP B5d sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cs5d B5d VSS 1.1f   $ CB + 0.1 link
XM5d B5d D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- discharge switch: RAMP from 1.15 V to under 20 mV within 15 ns of CLK, tau_d included, with 8 uA still
* flowing in. w = 1 um: half the gate load and channel charge of 2 um, so it turns off sooner after DIS falls
* and kicks the ramp less (0.13 ns off tau to the ramp's 20 mV rise at tt, tau bench). dis_ns 3.1 / 3.8 /
* 2.7 ns tt / ss / ff with 443-594 fF from 1.3-1.8 V (signoff sim signoff/lirampclock.toml capdac --corner
* tt|ss|ff); CLK to the ramp under 20 mV 8.3 ns at ss 125 C (signoff sim bench/dev.toml phase --corner ss
* --at temp=125 --at vdd=1.62, ramp_low_ns); the 8 uA leaves 6-9 mV across it while held (tau bench).
XMdis RAMP DIS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VDD unused inside (bit and DIS drivers are outside); kept for the fixed port list
.ends lrc_capdac

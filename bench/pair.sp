lirampclock pair bench
* The drawn comparator pair alone, delay from each ramp's VREF crossing to its output's mid-rail
* The pair (its extracted netlist under signoff/lrc_comppair.toml) with bench sources in place of the blocks
* around it:
*   VREF: about 8 uA from VBAT into R0/4 of res_high_po as in lrc_vref (six W=0.35 L=76 units in series, in
*     parallel with two units and a 0.35 x 18 um piece, as in lrc_vref) with 1 pF of cap_mim_m3_1 (22 x 22 um). The current is
*     0.6 V over one such unit (about 7.8 uA at 27 C), so that it scales as 1/R like lrc_bias's and VREF
*     tracks lrc_vref's over corners and temperature; a fixed 8 uA would put VREF, and the tail's overdrive,
*     too high at ss;
*   ramps: 8 uA from VBAT into each ramp's MIM plate, held discharged by an nfet_01v8 (W=2, L=0.15, as
*     lrc_capdac's) until the release at 1.2 us, and discharged again after the crossing as lrc_phase would;
*     A carries the code-0 load (about 300 fF, 27 mV/ns at tt) and B the code-63 load (about 560 fF, 14 mV/ns);
*   IFLA, IFLB: about 1 uA each from VBAT through a res_high_po (W=0.35, L=2880, about 2.4 MOhm) into the
*     comparator's own diode;
*   RDY through 500 Ohm with a 1 ns edge at 1.0 us; discharge gates through 500 Ohm with 1 ns edges;
*   OUTA, OUTB each loaded by a NOR input of lrc_phase's latch (pfet_01v8 W=0.84 L=0.25, nfet_01v8
*     W=0.42 L=0.15) and 6 fF of route; ramps 8 fF and VREF 10 fF of route outside the pair.
* Figures, A then B:
*   delay_ns = t(OUT mid-rail, rising) - t(ramp = VREF, rising)
*   slope    = ramp slope from VREF - 0.3 V to VREF - 0.05 V (mV/ns)
*   vos_mv   = ramp - VREF at the output's mid-rail crossing (rising) in a second, slow run: the ramp sources
*              off, the discharge gates low, and each ramp driven in turn through 1 kOhm from VREF - 40 mV to
*              VREF + 60 mV at 0.5 mV/ns (VREF as the first run found it); the delay times the slope (a few
*              mV, alike in every sample) is left in
.csparam vddp={vdd}
Vbat vbat_s 0 {vbat}
Rbat vbat_s vbat 1
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 1
Vrdy rdy_s 0 PWL(0 0 1.0u 0 1.001u {vdd})
Rrdy rdy_s rdy 500
* discharge gates: high until the release, high again 60 ns (A) and 110 ns (B) after it
Vdisa disa_s 0 PWL(0 {vdd} 1.2u {vdd} 1.201u 0 1.26u 0 1.261u {vdd})
Rdisa disa_s disa 500
Vdisb disb_s 0 PWL(0 {vdd} 1.2u {vdd} 1.201u 0 1.31u 0 1.311u {vdd})
Rdisb disb_s disb 500
* slow-run ramp drives: open (1 TOhm) in the first run
Vsla sla 0 0
Rsla sla rampa 1e12
Vslb slb 0 0
Rslb slb rampb 1e12

* ---- VREF
Vsns vsns 0 0.6
XRsns vsns 0 0 sky130_fd_pr__res_high_po w=0.35 l=76
Fvref vbat vref Vsns -1
XR01 vref r01 0 sky130_fd_pr__res_high_po w=0.35 l=76
XR02 r01 r02 0 sky130_fd_pr__res_high_po w=0.35 l=76
XR03 r02 r03 0 sky130_fd_pr__res_high_po w=0.35 l=76
XR04 r03 r04 0 sky130_fd_pr__res_high_po w=0.35 l=76
XR05 r04 r05 0 sky130_fd_pr__res_high_po w=0.35 l=76
XR06 r05 0 0 sky130_fd_pr__res_high_po w=0.35 l=76
XRp1 vref rp1 0 sky130_fd_pr__res_high_po w=0.35 l=76
XRp2 rp1 rp2 0 sky130_fd_pr__res_high_po w=0.35 l=76
XRp3 rp2 0 0 sky130_fd_pr__res_high_po w=0.35 l=18
XCv vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ---- ramps
Ira vbat rampa 8u
XCra rampa 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XMda rampa disa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Irb vbat rampb 8u
XCrb rampb 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMdb rampb disb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- floor currents
XRfa vbat ifla 0 sky130_fd_pr__res_high_po w=0.35 l=2880
XRfb vbat iflb 0 sky130_fd_pr__res_high_po w=0.35 l=2880

Xcomp vdd 0 vref rampa rampb ifla iflb rdy outa outb lrc_comppair

* ---- loads: a NOR input of the phase latch on each output (its other input low), and route
XPa1 na outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPa2 za 0 na vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNa1 za outa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNa2 za 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPb1 nb outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPb2 zb 0 nb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNb1 zb outb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNb2 zb 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw_outa outa 0 6f
Cw_outb outb 0 6f
Cw_rampa rampa 0 8f
Cw_rampb rampb 0 8f
Cw_vref vref 0 10f

.control
set num_threads=1
save v(rampa) v(rampb) v(vref) v(outa) v(outb)
tran 0.02n 1.33u 0 0.2n
let vm = 0.5*vddp
meas tran txa when v(rampa)=v(vref) rise=1 td=1.2u
meas tran txb when v(rampb)=v(vref) rise=1 td=1.2u
let tda = txa - 3n
let tdb = txb - 3n
meas tran toa when v(outa)=$&vm rise=1 td=$&tda
meas tran tob when v(outb)=$&vm rise=1 td=$&tdb
meas tran vxa find v(vref) at=txa
meas tran vxb find v(vref) at=txb
let va1 = vxa - 0.3
let va2 = vxa - 0.05
let vb1 = vxb - 0.3
let vb2 = vxb - 0.05
meas tran ta1 when v(rampa)=$&va1 rise=1 td=1.2u
meas tran ta2 when v(rampa)=$&va2 rise=1 td=1.2u
meas tran tb1 when v(rampb)=$&vb1 rise=1 td=1.2u
meas tran tb2 when v(rampb)=$&vb2 rise=1 td=1.2u
let delay_a = (toa-txa)*1e9
let delay_b = (tob-txb)*1e9
echo "delay_ns = $&delay_a"
echo "delay_ns = $&delay_b"
let sa = 0.25e-6/(ta2-ta1)
let sb = 0.25e-6/(tb2-tb1)
echo "slope_code0_mv_per_ns = $&sa"
echo "slope_code63_mv_per_ns = $&sb"
echo "vref_v = $&vxa"
* ---- slow run: RDY at 0.1 us, A's ramp from 0.2 us, B's from 0.5 us
let v0 = vxa - 0.04
let v1 = vxa + 0.06
alter Ira 0
alter Irb 0
alter @vdisa[pwl] = [ 0 0 1u 0 ]
alter @vdisb[pwl] = [ 0 0 1u 0 ]
alter @vrdy[pwl] = [ 0 0 0.1u 0 0.101u $&vddp ]
alter @vsla[pwl] = [ 0 0 0.2u 0 0.25u $&v0 0.45u $&v1 0.46u 0 ]
alter @vslb[pwl] = [ 0 0 0.5u 0 0.55u $&v0 0.75u $&v1 0.76u 0 ]
alter Rsla 1k
alter Rslb 1k
tran 0.05n 0.8u 0 0.5n
let vm = 0.5*vddp
meas tran tsa when v(outa)=$&vm rise=1 td=0.25u
meas tran tsb when v(outb)=$&vm rise=1 td=0.55u
meas tran rsa find v(rampa) at=tsa
meas tran rsb find v(rampb) at=tsb
meas tran fsa find v(vref) at=tsa
meas tran fsb find v(vref) at=tsb
let vos_a = (rsa-fsa)*1e3
let vos_b = (rsb-fsb)*1e3
echo "vos_mv = $&vos_a"
echo "vos_mv = $&vos_b"
.endc
.end

lirampclock tau bench
* From one ramp's VREF crossing to the other ramp's release, each half cycle
* The real blocks wired as in the top cell except for the codes: lrc_bias, lrc_vref, lrc_rampsrc, ramp A's
* lrc_capdac at code 0 and ramp B's at code 63, the pair on VREF, and lrc_phase closing the loop. PD falls at
* 50 ns through 500 Ohm with a 1 ns edge; codes through 500 Ohm (lrc_tb_code); CLK drives a buf_2 and 20 fF.
* Figures from the first crossings after 2.8 us (RDY, from the settling detector, is due by 2.5 us), A then B:
*   tau_ns    = t(other DIS falls through VDD/2) - t(ramp = VREF, rising): comparator, latch, discharge gate
*   tau20_ns  = t(other ramp 20 mV above its discharged level) - t(ramp = VREF): the above plus the
*               discharge switch's turn-off and the ramp's start
*   tau0_ns   = t0 - t(ramp = VREF), t0 the other ramp's start: its 0.1-0.9 V line extended back to its
*               discharged level (the release, the steered charge and the ramp's first part together)
*   comp_ns   = t(OUT at VDD/2, rising) - t(ramp = VREF): the comparator's part
*   break_ns, make_ns = t(the old ramp's select rises through VDD/2) and t(the new ramp's select falls
*               through VDD/2) - t(ramp = VREF): the current's switch-over
*   dc_ramp   = 63*tA/(tB - tA), tA and tB the times of ramps A and B from 0.1 V to 0.9 V: Dc with the
*               ramp node's real load (both ramps share the source's bias, so the current cancels)
.include $ROOT/bench/harness.spice
.csparam vddp={vdd}
Vbat vbat_s 0 {vbat}
Rbat vbat_s vbat 1
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 1
Vpd pd_s 0 PWL(0 {vdd} 50n {vdd} 51n 0)
Rpd pd_s pd 500
Xca a0 a1 a2 a3 a4 a5 0 lrc_tb_code code=0 lvl={vdd}
Xcb b0 b1 b2 b3 b4 b5 0 lrc_tb_code code=63 lvl={vdd}
Xbias vbat vdd 0 pd vbp vbpc vbc vcl ifla iflb rdy lrc_bias
Xvref vbat 0 vbp vbpc vbc rdy vref lrc_vref
Xramp vbat 0 vbp vbpc vbc vcl sela selb rampa rampb lrc_rampsrc
Xcapa rampa vdd 0 disa a0 a1 a2 a3 a4 a5 lrc_capdac
Xcapb rampb vdd 0 disb b0 b1 b2 b3 b4 b5 lrc_capdac
Xcomp vdd 0 vref rampa rampb ifla iflb rdy outa outb lrc_comppair
Xphase vdd 0 pd rdy outa outb disa disb clk sela selb lrc_phase
* route loads as in the top cell (estimates, 0.2 fF/um of met2): ramps and VREF 40 um, gates 60 um, logic 30 um
Cw_rampa rampa 0 8f
Cw_rampb rampb 0 8f
Cw_vref vref 0 10f
Cw_vbp vbp 0 12f
Cw_vbpc vbpc 0 12f
Cw_vbc vbc 0 12f
Cw_vcl vcl 0 8f
Cw_ifla ifla 0 6f
Cw_iflb iflb 0 6f
Cw_rdy rdy 0 6f
Cw_outa outa 0 6f
Cw_outb outb 0 6f
Cw_disa disa 0 6f
Cw_disb disb 0 6f
Cw_clk clk 0 6f
Cw_sela sela 0 12f
Cw_selb selb 0 12f
Xload clk vdd 0 lrc_tb_clkload
.control
set num_threads=1
save v(rampa) v(rampb) v(vref) v(outa) v(outb) v(disa) v(disb) v(sela) v(selb)
tran 0.05n 3.1u 0 0.2n
let vm = 0.5*vddp
* crossings: A (code 0), then B (code 63) after it
meas tran txa when v(rampa)=v(vref) rise=1 td=2.8u
meas tran txb when v(rampb)=v(vref) rise=1 td=$&txa
* comparator outputs
let tda = txa - 3n
let tdb = txb - 3n
meas tran toa when v(outa)=$&vm rise=1 td=$&tda
meas tran tob when v(outb)=$&vm rise=1 td=$&tdb
* release of the other ramp: its DIS falling through VDD/2
meas tran trb when v(disb)=$&vm fall=1 td=$&tda
meas tran tra when v(disa)=$&vm fall=1 td=$&tdb
* the other ramp's discharged level at the crossing, and its rise by 20 mV
meas tran vb0 find v(rampb) at=txa
meas tran va0 find v(rampa) at=txb
let vb20 = vb0 + 0.02
let va20 = va0 + 0.02
meas tran t20b when v(rampb)=$&vb20 rise=1 td=$&txa
meas tran t20a when v(rampa)=$&va20 rise=1 td=$&txb
* ramp times from 0.1 V to 0.9 V in the half cycles that follow
meas tran ta1 when v(rampa)=0.1 rise=1 td=$&txb
meas tran ta2 when v(rampa)=0.9 rise=1 td=$&txb
meas tran tb1 when v(rampb)=0.1 rise=1 td=$&txa
meas tran tb2 when v(rampb)=0.9 rise=1 td=$&txa
* the select edges
meas tran tbka when v(sela)=$&vm rise=1 td=$&tda
meas tran tmkb when v(selb)=$&vm fall=1 td=$&tda
meas tran tbkb when v(selb)=$&vm rise=1 td=$&tdb
meas tran tmka when v(sela)=$&vm fall=1 td=$&tdb
* each ramp's start: its 0.1-0.9 V line back to its discharged level
let t0b = tb1 - (0.1 - vb0)*(tb2 - tb1)/0.8
let t0a = ta1 - (0.1 - va0)*(ta2 - ta1)/0.8
let tau0_a = (t0b-txa)*1e9
let tau0_b = (t0a-txb)*1e9
let break_a = (tbka-txa)*1e9
let make_a = (tmkb-txa)*1e9
let break_b = (tbkb-txb)*1e9
let make_b = (tmka-txb)*1e9
let tau_a = (trb-txa)*1e9
let tau_b = (tra-txb)*1e9
let tau20_a = (t20b-txa)*1e9
let tau20_b = (t20a-txb)*1e9
let comp_a = (toa-txa)*1e9
let comp_b = (tob-txb)*1e9
let dc_ramp = 63*(ta2-ta1)/((tb2-tb1)-(ta2-ta1))
echo "tau_ns = $&tau_a"
echo "tau_ns = $&tau_b"
echo "tau20_ns = $&tau20_a"
echo "tau20_ns = $&tau20_b"
echo "tau0_ns = $&tau0_a"
echo "tau0_ns = $&tau0_b"
echo "break_ns = $&break_a"
echo "break_ns = $&break_b"
echo "make_ns = $&make_a"
echo "make_ns = $&make_b"
echo "comp_ns = $&comp_a"
echo "comp_ns = $&comp_b"
echo "dc_ramp = $&dc_ramp"
.endc
.end

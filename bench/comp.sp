lirampclock comp bench
* Comparator delay from the ramp's VREF crossing to the buffered output's mid-rail
* The real blocks, wired as in the top cell except for the codes: lrc_bias, lrc_vref (VREF with its 1 pF),
* lrc_rampsrc, ramp A's lrc_capdac at code codea and ramp B's at code codeb (by default 0 and 63, the fastest
* and slowest slopes; in the macro both arrays hold one code), the pair with both comparators on VREF, and
* lrc_phase closing the loop as in the macro (so each ramp is discharged tau_d after its comparator trips, and
* OUTA/OUTB carry their real load). PD falls at 50 ns through 500 Ohm with a 1 ns edge; codes through 500 Ohm
* (lrc_tb_code). Figures from the first crossings after 3.0 us, A then B. RDY, from the settling detector, rises
* at 2.32-2.40 us at ss nominal but as late as 2.93 us in the samples (ss, 125 C, sample 13: signoff sim
* signoff/lirampclock.toml comp --corner ss), where a window from 2.8 us left no crossing of a code-63 ramp
* before the run's end; the run ends at 3.3 us, after ramp B's first code-63 crossing for an RDY up to about
* 3.1 us:
*   delay_ns = t(OUT mid-rail, rising) - t(ramp = VREF, rising), each comparator (A at codea, B at codeb)
*   slope    = ramp slope from VREF - 0.3 V to VREF - 0.05 V (mV/ns), kick = VREF(crossing) - VREF(15 ns earlier)
*              (mV); the names say the default codes: code0 is ramp A's, code63 ramp B's
*   wake_glitch_v = highest OUTA before ramp A's first crossing and OUTB before ramp B's first, from RDY's rise
*                   on (a comparator that fires as its rail switch opens; 0 V is clean)
.param codea=0 codeb=63
.include $ROOT/bench/harness.spice
.csparam vddp={vdd}
Vbat vbat_s 0 {vbat}
Rbat vbat_s vbat 1
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 1
Vpd pd_s 0 PWL(0 {vdd} 50n {vdd} 51n 0)
Rpd pd_s pd 500
Xca a0 a1 a2 a3 a4 a5 0 lrc_tb_code code={codea} lvl={vdd}
Xcb b0 b1 b2 b3 b4 b5 0 lrc_tb_code code={codeb} lvl={vdd}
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
save v(rampa) v(rampb) v(vref) v(outa) v(outb) v(rdy)
tran 0.05n 3.3u 0 0.5n
let vm = 0.5*vddp
meas tran txa when v(rampa)=v(vref) rise=1 td=3.0u
meas tran txb when v(rampb)=v(vref) rise=1 td=3.0u
let tda = txa - 3n
let tdb = txb - 3n
meas tran toa when v(outa)=$&vm rise=1 td=$&tda
meas tran tob when v(outb)=$&vm rise=1 td=$&tdb
let tsa = txa - 50n
let tsb = txb - 50n
meas tran vxa find v(vref) at=txa
meas tran vxb find v(vref) at=txb
let va1 = vxa - 0.3
let va2 = vxa - 0.05
let vb1 = vxb - 0.3
let vb2 = vxb - 0.05
meas tran ta1 when v(rampa)=$&va1 rise=1 td=$&tsa
meas tran ta2 when v(rampa)=$&va2 rise=1 td=$&tsa
meas tran tb1 when v(rampb)=$&vb1 rise=1 td=$&tsb
meas tran tb2 when v(rampb)=$&vb2 rise=1 td=$&tsb
let tta = txa - 15n
let ttb = txb - 15n
meas tran vpa find v(vref) at=tta
meas tran vpb find v(vref) at=ttb
let delay_a = (toa-txa)*1e9
let delay_b = (tob-txb)*1e9
echo "delay_ns = $&delay_a"
echo "delay_ns = $&delay_b"
let sa = 0.25e-6/(ta2-ta1)
let sb = 0.25e-6/(tb2-tb1)
echo "slope_code0_mv_per_ns = $&sa"
echo "slope_code63_mv_per_ns = $&sb"
let ka = (vxa-vpa)*1e3
let kb = (vxb-vpb)*1e3
echo "kick_code0_mv = $&ka"
echo "kick_code63_mv = $&kb"
echo "vref_v = $&vxa"
* outputs between RDY's rise and each ramp's first crossing
meas tran trdy when v(rdy)=$&vm rise=1
meas tran txa1 when v(rampa)=v(vref) rise=1 td=$&trdy
meas tran txb1 when v(rampb)=v(vref) rise=1 td=$&trdy
let tea = txa1 - 1n
let teb = txb1 - 1n
meas tran gla max v(outa) from=$&trdy to=$&tea
meas tran glb max v(outb) from=$&trdy to=$&teb
let wake_glitch_v = gla
if glb gt gla
  let wake_glitch_v = glb
end
echo "wake_glitch_v = $&wake_glitch_v"
.endc
.end

lirampclock power-on bench
* Bias start-up while VBAT rises slowly with PD low
* Blocks and loads as in the startup bench: lrc_bias, lrc_vref, lrc_rampsrc, two lrc_capdac on the ramps (code
* 32, discharge held by DIS as lrc_phase holds it before RDY), lrc_comppair on VREF, the ramps, IFLA/IFLB and
* RDY. Route loads as in the top (wire-load estimates).
* VBAT rises linearly from 0 to vbat in 20 us (0.1 to 20.1 us); PD is 0 throughout. VDD:
*   vddmode = 0  VDD at vdd from t = 0
*   vddmode = 1  VDD follows VBAT 0.2 V below it, up to vdd (a regulator fed from VBAT)
* Then PD is pulsed high from 24.0 to 24.5 us, a start that is known to work, and the values 2.8-3.0 us after
* its release are the reference (the running bias). The core currents judged are those of the startup bench
* (PTAT through Rb, CTAT through Rc):
*   settle_us    = from VBAT's end (20.1 us) to the last instant before 24.0 us that either current is outside
*                  1 % of its reference; a bias that never arrives reads the whole window, 3.9 us
*   ptat_err_pct, ctat_err_pct, vref_err_pct = each at 23.9-24.0 us against its reference
*   rdy_end      = RDY at 23.9-24.0 us over VDD (1 = ready)
* PD comes through 1 kOhm with 2 ns edges; DIS and D5 follow VDD through 1 kOhm.
* Internal nodes of string capacitors have no DC path: rshunt below (1e12 Ohm) gives them one.
.option rshunt=1e12
.param vddmode=0
* VBAT's slope, and the times at which VBAT - 0.2 V reaches 0 and vdd
.param tv0=0.1u tv1=20.1u
.param tdd0={tv0 + (tv1-tv0)*0.2/vbat} tdd1={tv0 + (tv1-tv0)*(vdd+0.2)/vbat}
Vbat vbat 0 dc {vbat} PWL(0 0 {tv0} 0 {tv1} {vbat})
Vdd vdd 0 dc {vdd} PWL(0 {vdd*(1-vddmode)} {tdd0} {vdd*(1-vddmode)} {tdd1} {vdd})
Vpd pds 0 PWL(0 0 24.0u 0 24.002u {vdd} 24.5u {vdd} 24.502u 0)
Rpd pds pd 1k
Rdisa vdd disa 1k
Rdisb vdd disb 1k
Rd5 vdd d5 1k
Xbias vbat vdd 0 pd vbp vbpc vbc vcl ifla iflb rdy lrc_bias
Xvref vbat 0 vbp vbpc vbc rdy vref lrc_vref
* the ramp source steered to ramp A as lrc_phase holds it before RDY: SELAN = 0, SELBN follows VDD
Xramp vbat 0 vbp vbpc vbc vcl 0 vdd rampa rampb lrc_rampsrc
Xcapa rampa vdd 0 disa 0 0 0 0 0 d5 lrc_capdac
Xcapb rampb vdd 0 disb 0 0 0 0 0 d5 lrc_capdac
Xcomp vdd 0 vref rampa rampb ifla iflb rdy outa outb lrc_comppair
Coa outa 0 5f
Cob outb 0 5f
* route loads (estimates, as in the top): ramps and VREF about 40 um, gates 60 um, logic nets 30 um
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
.control
set num_threads=1
save @r.xbias.xc.xrb3.rbody[i] @r.xbias.xc.xrb6.rbody[i] @r.xbias.xc.xrc17.rbody[i] v(vbat) v(vdd) v(rdy) v(vref)
tran 2n 27.5u 0 5n
let ip = @r.xbias.xc.xrb3.rbody[i] + @r.xbias.xc.xrb6.rbody[i]
let ic = @r.xbias.xc.xrc17.rbody[i]
meas tran pR avg ip from=27.3u to=27.5u
meas tran cR avg ic from=27.3u to=27.5u
meas tran vR avg v(vref) from=27.3u to=27.5u
meas tran pE avg ip from=23.9u to=24u
meas tran cE avg ic from=23.9u to=24u
meas tran vE avg v(vref) from=23.9u to=24u
meas tran rE avg v(rdy) from=23.9u to=24u
meas tran dE avg v(vdd) from=23.9u to=24u
let win = (time gt 20.1u) * (time lt 24u)
let bp = (abs(ip - pR) - 0.01*abs(pR)) gt 0
let bc = (abs(ic - cR) - 0.01*abs(cR)) gt 0
let b = ((bp + bc) gt 0) * win
let settle_us = (vecmax(b*time) - 20.1u)*1e6
if settle_us < 0
  let settle_us = 0
end
let ptat_err_pct = abs(pE - pR)/abs(pR)*100
let ctat_err_pct = abs(cE - cR)/abs(cR)*100
let vref_err_pct = abs(vE - vR)/vR*100
let rdy_end = rE/dE
let ip_ua = abs(pR)*1e6
let ic_ua = abs(cR)*1e6
let vref_v = vR
echo "settle_us = $&settle_us"
echo "ptat_err_pct = $&ptat_err_pct"
echo "ctat_err_pct = $&ctat_err_pct"
echo "vref_err_pct = $&vref_err_pct"
echo "rdy_end = $&rdy_end"
echo "i_ptat_ua = $&ip_ua"
echo "i_ctat_ua = $&ic_ua"
echo "vref_v = $&vref_v"
.endc
.end

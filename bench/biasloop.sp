lirampclock biasloop bench
* Loop gain and phase margin of lrc_bias's CTAT loop
* The CTAT leg (Mc1 senses vr = I_C*Rc, Mc2 follows, the VBC mirror copies I_C into Mc1) is opened at Mc2's
* gate: lrc_bias_core is lrc_bias with that gate as its own port C1G (lrc_bias joins C1 and C1G). A 0 V source
* joins them here, so the loop stays closed at DC with its real loading on both sides, and the loop gain is
* taken by Tian's method from two ac runs, as in the cmfb bench:
*   run 1, 1 V in series (Vs):    a = -v(C1)/v(C1G)
*   run 2, 1 A into C1G (Is):     b = i/(i + 1), i the current from C1 into C1G
*   k = (1 + a)/(1 - b),  T = (a - k)/(1 + k);  pm_deg = 180 + phase(T) where |T| = 1
* Loads as in the startup bench: lrc_vref and lrc_rampsrc on the bias gates, two lrc_capdac (code 32, held
* discharged as before RDY), lrc_comppair on VREF, the ramps, IFLA/IFLB and RDY; route loads as in the top.
* The operating point is the running one (VBAT and VDD up, PD = 0), started by .nodeset: a plain operating
* point of the bias can fall into its zero-current state. ic_ua prints I_C there; below 0.2 uA no margin is
* printed. An intact lrc_bias with the same loads on its outputs' gates (lrc_vref, lrc_rampsrc) runs beside it:
* ic_block_ua, its I_C, shows that the opened copy sits at the block's own operating point.
.option rshunt=1e12
.nodeset v(vbp)={vbat-1.1} v(vbc)={vbat-1.15} v(vbpc)={vbat-1.45} v(vcl)=2.9
.nodeset v(bp)={vbat-1.1} v(bc)={vbat-1.15} v(bpc)={vbat-1.45} v(bcl)=2.9
* the start-up's and the lines' hold nodes at rest: without them the operating point failed at ff, -40 C
.nodeset v(xbias.sv)=0 v(xbias.sp)=0 v(xbias.sl)=0 v(xbias.s)=0 v(xblk.xc.sv)=0 v(xblk.xc.sp)=0 v(xblk.xc.sl)=0 v(xblk.xc.s)=0
Vbat vbat 0 {vbat}
Vdd vdd 0 {vdd}
Rpd 0 pd 1k
Rdisa vdd disa 1k
Rdisb vdd disb 1k
Rd5 vdd d5 1k
Xbias vbat vdd 0 pd vbp vbpc vbc vcl ifla iflb rdy c1 c1g lrc_bias_core
Vs c1g c1 dc 0 ac 1
Is 0 c1g dc 0 ac 0
Xvref vbat 0 vbp vbpc vbc rdy vref lrc_vref
* the ramp source steered to ramp A, as lrc_phase holds it before RDY (SELAN = 0, SELBN = VDD)
Xramp vbat 0 vbp vbpc vbc vcl 0 vdd rampa rampb lrc_rampsrc
Xcapa rampa vdd 0 disa 0 0 0 0 0 d5 lrc_capdac
Xcapb rampb vdd 0 disb 0 0 0 0 0 d5 lrc_capdac
Xcomp vdd 0 vref rampa rampb ifla iflb rdy outa outb lrc_comppair
Coa outa 0 5f
Cob outb 0 5f
* the intact block, for its operating point
Xblk vbat vdd 0 pd bp bpc bc bcl bfla bflb brdy lrc_bias
Xbvref vbat 0 bp bpc bc brdy bvref lrc_vref
Xbramp vbat 0 bp bpc bc bcl 0 vdd bra brb lrc_rampsrc
Rbra bra 0 1k
Rbrb brb 0 1k
XMbfa bfla bfla 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbfb bflb bflb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cbrdy brdy 0 6f
* route loads (estimates, as in the top)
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
save c1 c1g vs#branch @r.xbias.xrc17.rbody[i] @r.xblk.xc.xrc17.rbody[i]
* The operating point from a transient alone (optran: no plain iteration, no gmin or source stepping; 10 ns
* steps over 10 us, the supplies up), started from the nodesets. Gmin stepping settled at ss, 125 C on a point
* that draws 93 mA from VBAT with the PD shifter half way; source stepping fails at every corner, and the
* transient that ngspice then runs from its last step had not ended after 30 minutes at ff, 125 C (100 ns
* steps) and at tt, 125 C (10 ns steps) with the start-up's pull-downs at L=2.
optran 0 0 0 10n 10u 0
op
let ic_ua = @r.xbias.xrc17.rbody[i]*1e6
echo "ic_ua = $&ic_ua"
let ic_block_ua = @r.xblk.xc.xrc17.rbody[i]*1e6
echo "ic_block_ua = $&ic_block_ua"
ac dec 40 1 10G
alter @vs[acmag]=0
alter @is[acmag]=1
ac dec 40 1 10G
let a = -ac1.v(c1)/ac1.v(c1g)
let i = -ac2.vs#branch
let b = i/(i+1)
let k = (1+a)/(1-b)
let t = (a-k)/(1+k)
let m = db(t)
let p = 180/pi*cph(t)
meas ac dcg find m at=1
echo "loop_gain_db = $&dcg"
if op1.ic_ua gt 0.2
* a loop whose gain never reaches 1 cannot ring: its margin is then the whole 180 degrees
  let pm = 180
  if dcg gt 0
    meas ac fu when m=0 fall=1
    meas ac ph find p at=fu
    let pm = 180 + ph
    let fu_mhz = fu/1e6
    echo "ugf_mhz = $&fu_mhz"
  end
  echo "pm_deg = $&pm"
else
  echo "biasloop: the operating point is not the running one (I_C $&op1.ic_ua uA); pm_deg not printed"
end
.endc
.end

lirampclock startup bench
* Bias start-up after a VBAT power-on ramp, after the PD release, and after VDD rises late
* Blocks: lrc_bias, lrc_vref, lrc_rampsrc, each loaded by its next stage: lrc_vref and lrc_rampsrc on the bias
* gates, two lrc_capdac on the ramps (code 32, discharge held by DIS as lrc_phase holds it before RDY), and
* lrc_comppair on VREF, the ramps, IFLA/IFLB and RDY. Route loads as in the top (wire-load estimates).
* One transient, three events:
*   A  0.1-0.4 us: VBAT ramps 0 -> vbat with VDD present and PD = 0 (power-on); t_A = VBAT at 90 %.
*   B  PD = 1 from 2.0 us, released at 2.5 us; t_B = PD falling through vdd/2.
*   C  VDD falls at 6.5 us (VBAT stays, PD = 0, so the macro reads power-down), rises again 7.1-7.3 us;
*      t_C = VDD at 90 %.
* B's window is 4 us long, so that RDY may come as late as 3 us after the release and still be seen, and so
* that VREF has settled again by the window's end: it steps at RDY's edge (about 3 % at ss, 125 C, 4.1 V) and
* decays in about 0.2 us.
* The bias currents judged are the core's own: the PTAT current (through Rb) and the CTAT current (through
* Rc) of lrc_bias; settle_us is the time from each event to the last instant either is outside 1 % of its
* value at the end of that event's window.
* Also printed: VREF, I_VREF (through R0 and R0/3), I_RAMP (port of ramp A, held at VSS), their ratio
* I_VREF/I_RAMP (the period's mirror factor; ratio_mid with ramp A's port at 0.5 V, see the end), the floor
* current, the core currents, rdy_us (RDY's rise after the PD release) and vref_err_at_rdy_pct (VREF at that instant
* against vref_v, VREF at the end of the release's window, absolute: the first periods after RDY must be right).
* vref_v, not VREF in the operating point below (vref_op_v, printed): in 2 of 8 samples at sf, res and cap low,
* -40 C, 1.98 V, 4.1 V gmin stepping settled on a point with the PD shifter half way and VREF at VBAT.
* The currents and vref_v are averages over 3.8-4.0 us after the release.
* ramp_node_cap_ff: the capacitance that lrc_rampsrc adds to ramp A (the ramp node and the node behind its
* clamp, which follows it), from an ac admittance at 10 MHz after the transient: the running operating point
* (the sources' dc values: VBAT up, VDD up, PD = 0), a 1 V ac source in series with ramp A's port (Vra), whose
* load is the discharged lrc_capdac (a few kOhm, far below 1/(2*pi*10 MHz*C)), so i(Vra) = j*w*C. The ramp sits
* at VSS there, the worst bias for the junctions. i_ramp_op_ua shows that the operating point is the running
* one (about 8 uA; near 0 would void the figure).
* Inputs come through 1 kOhm with 2 ns edges (PD, DIS, D5); supplies ramp as stated (the dc values serve only
* the operating point of the capacitance probe).
* Internal nodes of string capacitors have no DC path: rshunt below (1e12 Ohm) gives them one.
.option rshunt=1e12
* Gear integration: trapezoidal rule rings on the probe currents from one time step to the next.
.option method=gear
* a start for the running operating point of the capacitance probe (the op after the transient); the
* transient's own start, at VBAT = 0, is unique
.nodeset v(vbp)={vbat-1.1} v(vbc)={vbat-1.15} v(vbpc)={vbat-1.45} v(vcl)=2.9
.param tr=2n
* end of B's window (VDD falls) and of the run
.param tbe=6.5u tce=8.8u
.csparam tbe={tbe}
.csparam tce={tce}
Vbat vbat 0 dc {vbat} PWL(0 0 0.1u 0 0.4u {vbat})
Vdd vdd 0 dc {vdd} PWL(0 {vdd} {tbe} {vdd} {tbe+50n} 0 {tbe+0.6u} 0 {tbe+0.8u} {vdd})
* PD: VDD-domain logic, 1 from 2.0 to 2.5 us
Vpd pds 0 dc 0 PWL(0 0 2.0u 0 {2.0u+tr} {vdd} 2.5u {vdd} {2.5u+tr} 0)
Rpd pds pd 1k
* DIS follows VDD (held discharged, as lrc_phase does before RDY); code 32: D5 = 1
Rdisa vdd disa 1k
Rdisb vdd disb 1k
Rd5 vdd d5 1k
Xbias vbat vdd 0 pd vbp vbpc vbc vcl ifla_b iflb rdy lrc_bias
Vfla ifla_b ifla 0
Xvref vbat 0 vbp vbpc vbc rdy vref lrc_vref
* the ramp source steered to ramp A as lrc_phase holds it before RDY: SELAN = 0, SELBN follows VDD
Xramp vbat 0 vbp vbpc vbc vcl 0 vdd rampa_s rampb lrc_rampsrc
Vra rampa_s rampa dc 0 ac 1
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
save @r.xbias.xc.xrb3.rbody[i] @r.xbias.xc.xrb6.rbody[i] @r.xbias.xc.xrc17.rbody[i] v(vbat) v(vdd) v(pd) v(rdy) v(vref) i(Vfla) i(Vra) @r.xvref.xr06.rbody[i] @r.xvref.xrp2.rbody[i]
tran 1n $&tce 0 2n
let tcd = tbe + 0.5u
let tb1 = tbe - 0.1u
let tb2 = tbe - 0.2u
let tc1 = tce - 0.1u
meas tran vbmax max v(vbat)
meas tran vdmax max v(vdd)
let vh = 0.9*vbmax
let vhd = 0.5*vdmax
let vhd9 = 0.9*vdmax
meas tran tA when v(vbat)=vh rise=1
meas tran tB when v(pd)=vhd fall=1
meas tran tC when v(vdd)=vhd9 rise=1 td=$&tcd
let ip = @r.xbias.xc.xrb3.rbody[i] + @r.xbias.xc.xrb6.rbody[i]
let ic = @r.xbias.xc.xrc17.rbody[i]
meas tran pA avg ip from=1.9u to=2.0u
meas tran pB avg ip from=$&tb1 to=$&tbe
meas tran pC avg ip from=$&tc1 to=$&tce
meas tran cA avg ic from=1.9u to=2.0u
meas tran cB avg ic from=$&tb1 to=$&tbe
meas tran cC avg ic from=$&tc1 to=$&tce
let wA = (time gt tA) * (time lt 2.0u)
let dpA = abs(ip - pA) - 0.01*abs(pA)
let dcA = abs(ic - cA) - 0.01*abs(cA)
let epA = dpA gt 0
let ecA = dcA gt 0
let bA = epA + ecA
let bA = bA gt 0
let bA = bA * wA
let wB = (time gt tB) * (time lt tbe)
let dpB = abs(ip - pB) - 0.01*abs(pB)
let dcB = abs(ic - cB) - 0.01*abs(cB)
let epB = dpB gt 0
let ecB = dcB gt 0
let bB = epB + ecB
let bB = bB gt 0
let bB = bB * wB
let wC = (time gt tC) * (time lt tce)
let dpC = abs(ip - pC) - 0.01*abs(pC)
let dcC = abs(ic - cC) - 0.01*abs(cC)
let epC = dpC gt 0
let ecC = dcC gt 0
let bC = epC + ecC
let bC = bC gt 0
let bC = bC * wC
let sA = (vecmax(bA*time) - tA)*1e6
let sB = (vecmax(bB*time) - tB)*1e6
let sC = (vecmax(bC*time) - tC)*1e6
if sA < 0
  let sA = 0
end
if sB < 0
  let sB = 0
end
if sC < 0
  let sC = 0
end
meas tran trB when v(rdy)=vhd rise=1 td=2.5u
meas tran vref_end avg v(vref) from=$&tb2 to=$&tbe
meas tran vref_rdy find v(vref) when v(rdy)=vhd rise=1 td=2.5u
meas tran ivref0 avg @r.xvref.xr06.rbody[i] from=$&tb2 to=$&tbe
meas tran ivrefp avg @r.xvref.xrp2.rbody[i] from=$&tb2 to=$&tbe
let ivref = abs(ivref0) + abs(ivrefp)
meas tran iramp avg i(Vra) from=$&tb2 to=$&tbe
let rdy_us = (trB - tB)*1e6
let i_vref_ua = abs(ivref)*1e6
let i_ramp_ua = abs(iramp)*1e6
let ratio = i_vref_ua/i_ramp_ua
meas tran iflb avg i(Vfla) from=$&tb2 to=$&tbe
let ifl_ua = abs(iflb)*1e6
let ip_ua = abs(pB)*1e6
let ic_ua = abs(cB)*1e6
echo "settle_us = $&sA"
echo "settle_us = $&sB"
echo "settle_us = $&sC"
echo "vref_v = $&vref_end"
echo "i_vref_ua = $&i_vref_ua"
echo "i_ramp_ua = $&i_ramp_ua"
echo "ratio = $&ratio"
echo "i_floor_ua = $&ifl_ua"
echo "i_ptat_ua = $&ip_ua"
echo "i_ctat_ua = $&ic_ua"
echo "rdy_us = $&rdy_us"
let vref_rdy_err_pct = abs(vref_rdy - vref_end)/vref_end*100
echo "vref_err_at_rdy_pct = $&vref_rdy_err_pct"
* ramp-node capacitance of lrc_rampsrc: running operating point (dc values of the sources), ac at 10 MHz
op
let i_ramp_op_ua = abs(i(Vra))*1e6
echo "i_ramp_op_ua = $&i_ramp_op_ua"
let vref_op_v = v(vref)
echo "vref_op_v = $&vref_op_v"
ac lin 1 10meg 10meg
let cr = abs(imag(i(Vra)))/(2*pi*1e7)*1e15
echo "ramp_node_cap_ff = $&cr"
* the mirror factor with ramp A's port at 0.5 V, inside the ramp's span: there the bleed takes its share
* of I_RAMP (at 0 V it takes none), so ratio_mid is the factor that the period sees
alter @vra[dc]=0.5
op
let i_ramp_mid_ua = abs(i(Vra))*1e6
let i_vref_op_ua = (abs(@r.xvref.xr06.rbody[i]) + abs(@r.xvref.xrp2.rbody[i]))*1e6
let ratio_mid = i_vref_op_ua/i_ramp_mid_ua
echo "i_ramp_mid_ua = $&i_ramp_mid_ua"
echo "ratio_mid = $&ratio_mid"
.endc
.end

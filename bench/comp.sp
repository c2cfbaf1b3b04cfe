lirampclock comp bench
* Comparator delay from the ramp's VREF crossing to the buffered output's mid-rail
* The real blocks, wired as in the top cell except for the codes: lrc_bias, lrc_vref (VREF with its 1 pF),
* lrc_rampsrc, ramp A's and ramp B's lrc_capdac, the pair with both comparators on VREF, and lrc_phase closing
* the loop as in the macro (so each ramp is discharged tau_d after its comparator trips, and OUTA/OUTB carry
* their real load). PD falls at 50 ns through 500 Ohm with a 1 ns edge; codes through 500 Ohm (lrc_tb_code3).
* Three segments of one run, each code change a 0.2 ns edge:
*   1  to 3.3 us: ramp A at codea, ramp B at codeb (by default 0 and 63, the fastest and slowest slopes);
*      figures from the first crossings after 3.0 us. RDY, from the settling detector, rises at 2.32-2.40 us at
*      ss nominal but as late as 2.93 us in the samples (ss, 125 C, sample 13), where a window from 2.8 us left
*      no crossing of a code-63 ramp before 3.3 us.
*   2  3.3-3.8 us: both ramps at code 63, as in the macro at its slowest slope; first crossings after 3.5 us
*      (a settled code-63 period after the change).
*   3  3.8-4.1 us: both ramps at code 0, the fastest slope; first crossings after 3.95 us.
* A crossing that a segment does not hold before its end leaves its figure unprinted.
*   delay_ns        = t(OUT mid-rail, rising) - t(ramp = VREF, rising), each comparator, segment 1
*   delay_code63_ns, delay_code0_ns: the same, segments 2 and 3
*   slope    = ramp slope from VREF - 0.3 V to VREF - 0.05 V (mV/ns), kick = VREF(crossing) - VREF(15 ns earlier)
*              (mV), segment 1; the names say the default codes: code0 is ramp A's, code63 ramp B's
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
Xca a0 a1 a2 a3 a4 a5 0 lrc_tb_code3 c1={codea} c2=63 c3=0 t2=3.3u t3=3.8u lvl={vdd}
Xcb b0 b1 b2 b3 b4 b5 0 lrc_tb_code3 c1={codeb} c2=63 c3=0 t2=3.3u t3=3.8u lvl={vdd}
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
tran 0.05n 4.1u 0 0.5n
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
compose lastv values $&txa $&txb $&toa $&tob
let last = vecmax(lastv)
if last lt 3.3u
  echo "delay_ns = $&delay_a"
  echo "delay_ns = $&delay_b"
else
  echo "comp: a crossing after 3.0 us falls after the code change at 3.3 us; delay_ns not printed"
end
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
* segments 2 and 3: both ramps at one code
foreach seg 2 3
  if $seg eq 2
    let ts = 3.5u
    let te = 3.79u
  else
    let ts = 3.95u
    let te = 4.09u
  end
* a measure that finds nothing keeps its old value: each starts from 1 s, past any segment's end
  let sxa = 1
  let sxb = 1
  let soa = 1
  let sob = 1
  meas tran sxa when v(rampa)=v(vref) rise=1 td=$&ts
  meas tran sxb when v(rampb)=v(vref) rise=1 td=$&ts
  let sda = sxa - 3n
  let sdb = sxb - 3n
  meas tran soa when v(outa)=$&vm rise=1 td=$&sda
  meas tran sob when v(outb)=$&vm rise=1 td=$&sdb
  let sa = (soa-sxa)*1e9
  let sb = (sob-sxb)*1e9
  compose lastv values $&sxa $&sxb $&soa $&sob
  let last = vecmax(lastv)
  if last lt te
    if $seg eq 2
      echo "delay_code63_ns = $&sa"
      echo "delay_code63_ns = $&sb"
    else
      echo "delay_code0_ns = $&sa"
      echo "delay_code0_ns = $&sb"
    end
  else
    echo "comp: a crossing of segment $seg falls after its end; its delays not printed"
  end
end
.endc
.end

lirampclock adaptive bench
* Average 1.8 V current of the adaptive comparator against a fixed-bias copy of equal delay
* Run by bench/pairvariant.py on the extracted pair. Two identical stimulus networks, one for the drawn pair
* (lrc_comppair) and one for its fixed-bias variant (lrc_comppair_fixed: the same extracted netlist with each
* lvt tail's gate on a fixed voltage VFIX instead of its ramp). Each network: VREF from 0.9 V through
* 460 kOhm with 1 pF; IFL about 1 uA from VBAT through 2.4 MOhm; each ramp an 8 uA source (50 MOhm, 1 ns
* edges) into the 10 MHz code's capacitance (360 fF beside the pair's own input and wiring, about 410 fF in
* all, code 28), discharged by an nfet_01v8 switch driven through 500 Ohm with 1 ns edges, in the
* oscillator's phase order: A released at 10 ns, tripping near 57 ns, where B is released; each ramp
* discharged 5 ns after its trip; period 100 ns.
* Outputs loaded by 6 fF (lrc_phase's latch input and route). Each pair has its own 1.8 V source.
* VFIX is trimmed by bisection so that the fixed copy's delay equals the adaptive one's (A, third cycle);
* currents are averaged over that cycle (200-300 ns), per comparator (pair current / 2).
.param vfix=0.9
.csparam vddp={vdd}
Vbt vbat 0 {vbat}
Vrdy rdy_s 0 {vdd}
Rrdy rdy_s rdy 500
Vdis1 dsa_s 0 PWL(0 {vdd} 10n {vdd} 11n 0 62n 0 63n {vdd} 110n {vdd} 111n 0 162n 0 163n {vdd} 210n {vdd} 211n 0 262n 0 263n {vdd} 310n {vdd})
Vdis2 dsb_s 0 PWL(0 {vdd} 57n {vdd} 58n 0 112n 0 113n {vdd} 157n {vdd} 158n 0 212n 0 213n {vdd} 257n {vdd} 258n 0 312n 0 313n {vdd})
Vis ion 0 PWL(0 0 1n 8u)
* ---- network 1: the product pair
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Vr1 vr1s 0 0.9
Rr1 vr1s vref1 460k
Cr1 vref1 0 1p
Rfa1 vbat ifla1 2.4meg
Rfb1 vbat iflb1 2.4meg
Ga1 0 rampa1 ion 0 1
Ra1 rampa1 0 50meg
Ca1 rampa1 0 360f
Rsa1 dsa_s dsa1 500
XMsa1 rampa1 dsa1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Gb1 0 rampb1 ion 0 1
Rb1 rampb1 0 50meg
Cb1 rampb1 0 360f
Rsb1 dsb_s dsb1 500
XMsb1 rampb1 dsb1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpair vdda 0 vref1 rampa1 rampb1 ifla1 iflb1 rdy outa1 outb1 lrc_comppair
Coa1 outa1 0 6f
Cob1 outb1 0 6f
* ---- network 2: the fixed-bias variant
Vddf vddf_s 0 {vdd}
Rddf vddf_s vddf 1
Vfx vfix_s 0 {vfix}
Rfx vfix_s vfix 10k
Vr2 vr2s 0 0.9
Rr2 vr2s vref2 460k
Cr2 vref2 0 1p
Rfa2 vbat ifla2 2.4meg
Rfb2 vbat iflb2 2.4meg
Ga2 0 rampa2 ion 0 1
Ra2 rampa2 0 50meg
Ca2 rampa2 0 360f
Rsa2 dsa_s dsa2 500
XMsa2 rampa2 dsa2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Gb2 0 rampb2 ion 0 1
Rb2 rampb2 0 50meg
Cb2 rampb2 0 360f
Rsb2 dsb_s dsb2 500
XMsb2 rampb2 dsb2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfix vddf 0 vref2 rampa2 rampb2 ifla2 iflb2 rdy outa2 outb2 vfix lrc_comppair_fixed
Coa2 outa2 0 6f
Cob2 outb2 0 6f
.control
set num_threads=1
save v(rampa1) v(vref1) v(outa1) v(rampa2) v(vref2) v(outa2) i(Vdda) i(Vddf)
let vm = 0.5*vddp
let lo = 0.5
let hi = 1.4
let n = 0
while n < 9
  let mid = (lo+hi)/2
  alterparam vfix = $&mid
  reset
  tran 0.05n 300n
  meas tran x1 when v(rampa1)=v(vref1) rise=3
  meas tran o1 when v(outa1)=$&vm rise=3
  meas tran x2 when v(rampa2)=v(vref2) rise=3
  meas tran o2 when v(outa2)=$&vm rise=3
  let d1 = o1 - x1
  let d2 = o2 - x2
  if d2 gt d1
    let lo = mid
  else
    let hi = mid
  end
  let n = n + 1
end
meas tran ia avg i(Vdda) from=200n to=300n
meas tran if avg i(Vddf) from=200n to=300n
let ia_ua = -ia*1e6/2
let if_ua = -if*1e6/2
let ratio_pct = 100*ia_ua/if_ua
let d1ns = d1*1e9
let d2ns = d2*1e9
echo "vfix_v = $&mid"
echo "delay_adaptive_ns = $&d1ns"
echo "delay_fixed_ns = $&d2ns"
echo "i_adaptive_ua = $&ia_ua"
echo "i_fixed_ua = $&if_ua"
echo "ratio_pct = $&ratio_pct"
.endc
.end

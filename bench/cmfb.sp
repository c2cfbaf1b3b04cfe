lirampclock cmfb: phase margin of each comparator stage's resistive common-mode feedback loop
* The comparator is built from its own stage subcircuits (lrc_comp_st1, lrc_comp_st2, lrc_comp_out, as in
* lrc_comp). In copy 1 stage 1's loop, in copy 2 stage 2's, is probed between its CMFB network's output (FB)
* and its load gates (G), which lrc_comp joins: here a 0 V source joins them (the loop stays closed at DC and
* keeps its real loading on both sides), and the loop gain is taken by Tian's method from two ac runs:
*   run 1, 1 V in series (Vs):   a = -v(FB)/v(G)
*   run 2, 1 A into G (Is):      b = i/(i + 1), i the current from FB into G
*   k = (1 + a)/(1 - b),  T = (a - k)/(1 + k);  pm_deg = 180 + phase(T) where |T| = 1 (stage 1, then stage 2).
* Bias at the crossing, where the tail's current is largest before the trip: ramp = VREF = 0.9 V (VREF
* through its 460 kOhm with 1 pF; the ramp node from 0.9 V through 1 kOhm with the code-0 capacitance, 300 fF),
* IFL about 1 uA from VBAT through 2.4 MOhm into the comparator's diode; each stage is loaded by the next, the
* buffer by lrc_phase's latch input and route (6 fF). The pair itself sits at the same bias below. The
* copies run from VDD directly, without lrc_comp's rail switch (an on pfet of a few hundred Ohm in the supply,
* outside the CMFB loop).
Vdd vdd 0 {vdd}
Vbt vbat 0 {vbat}
Vrdy rdy 0 {vdd}
* ---- copy 1: stage 1 opened
Vr1 vr1s 0 0.9
Rr1 vr1s vref1 460k
Cr1 vref1 0 1p
Vp1 vp1s 0 0.9
Rp1 vp1s ramp1 1k
Cp1 ramp1 0 300f
Rf1 vbat ifl1 2.4meg
XMd1 ifl1 ifl1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa1 vdd 0 ramp1 vref1 ramp1 ifl1 a1p a1n fb1 g1 lrc_comp_st1

* the opened gate's load, kept on the returning side: two gates like the stage's loads
XMg1a vdd fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg1b vdd fb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rb1 fb1 g1 1
Vs1 g1 fb1 dc 0 ac 1
Is1 0 g1 dc 0 ac 0
Xa2 vdd 0 a1p a1n ramp1 ifl1 a2p a2n h1 h1 lrc_comp_st2
Xa3 vdd vdd 0 a2p a2n ifl1 0 outa lrc_comp_out
Cla outa 0 6f
* ---- copy 2: stage 2 opened
Vr2 vr2s 0 0.9
Rr2 vr2s vref2 460k
Cr2 vref2 0 1p
Vp2 vp2s 0 0.9
Rp2 vp2s ramp2 1k
Cp2 ramp2 0 300f
Rf2 vbat ifl2 2.4meg
XMd2 ifl2 ifl2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb1 vdd 0 ramp2 vref2 ramp2 ifl2 b1p b1n h2 h2 lrc_comp_st1
Xb2 vdd 0 b1p b1n ramp2 ifl2 b2p b2n fb2 g2 lrc_comp_st2

XMg2a vdd fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg2b vdd fb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rb2 fb2 g2 1
Vs2 g2 fb2 dc 0 ac 1
Is2 0 g2 dc 0 ac 0
Xb3 vdd vdd 0 b2p b2n ifl2 0 outb lrc_comp_out
Clb outb 0 6f
* ---- the pair itself at the same bias (its file carries the stage subcircuits used above)
Vr3 vr3s 0 0.9
Rr3 vr3s vref3 460k
Cr3 vref3 0 1p
Vp3 vp3s 0 0.9
Rp3 vp3s ramp3 1k
Cp3 ramp3 0 300f
Rf3 vbat ifl3 2.4meg
Rf4 vbat ifl4 2.4meg
Xpair vdd 0 vref3 ramp3 ramp3 ifl3 ifl4 rdy outp3 outp4 lrc_comppair
Cl3 outp3 0 6f
Cl4 outp4 0 6f
.control
set num_threads=1
save fb1 g1 fb2 g2 vs1#branch vs2#branch
ac dec 40 1k 100G
alter @vs1[acmag]=0
alter @vs2[acmag]=0
alter @is1[acmag]=1
alter @is2[acmag]=1
ac dec 40 1k 100G
let a1 = -ac1.v(fb1)/ac1.v(g1)
let a2 = -ac1.v(fb2)/ac1.v(g2)
let i1 = -ac2.vs1#branch
let i2 = -ac2.vs2#branch
let b1 = i1/(i1+1)
let b2 = i2/(i2+1)
let k1 = (1+a1)/(1-b1)
let k2 = (1+a2)/(1-b2)
let t1 = (a1-k1)/(1+k1)
let t2 = (a2-k2)/(1+k2)
let m1 = db(t1)
let m2 = db(t2)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
meas ac dc1 find m1 at=1e3
meas ac dc2 find m2 at=1e3
echo "st1_loop_gain_db = $&dc1"
echo "st2_loop_gain_db = $&dc2"
* a loop whose gain never reaches 1 cannot ring: its margin is then the whole 180 degrees
let pm1 = 180
let pm2 = 180
if dc1 gt 0
  meas ac fu1 when m1=0 fall=1
  meas ac ph1 find p1 at=fu1
  let pm1 = 180 + ph1
  let fu1m = fu1/1e6
  echo "st1_ugf_mhz = $&fu1m"
end
if dc2 gt 0
  meas ac fu2 when m2=0 fall=1
  meas ac ph2 find p2 at=fu2
  let pm2 = 180 + ph2
  let fu2m = fu2/1e6
  echo "st2_ugf_mhz = $&fu2m"
end
echo "pm_deg = $&pm1"
echo "pm_deg = $&pm2"
.endc
.end

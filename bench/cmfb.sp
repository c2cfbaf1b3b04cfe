lirampclock cmfb bench
* Phase margin of each comparator stage's resistive common-mode feedback loop, drawn pair
* Run by bench/pairvariant.py on the extracted pair: in copy n the CMFB loop of one stage (A1, A2, B1, B2:
* comparator, stage) is opened between its CMFB network's output (FB) and its load gates (G), which are one net
* in the drawn pair; a 0 V source joins them here, so the loop stays closed at DC with its real loading on both
* sides, and the loop gain is taken by Tian's method from two ac runs:
*   run 1, 1 V in series (Vs):   a = -v(FB)/v(G)
*   run 2, 1 A into G (Is):      b = i/(i + 1), i the current from FB into G
*   k = (1 + a)/(1 - b),  T = (a - k)/(1 + k);  pm_deg = 180 + phase(T) where |T| = 1
* Bias at the crossing, where the tail's current is largest before the trip: the opened comparator's ramp =
* VREF = 0.9 V (VREF through R0/4, 115 kOhm, with 1 pF; the ramp from 0.9 V through 1 kOhm with the code-0
* capacitance, 300 fF), the other ramp at VSS through 1 kOhm; IFLA and IFLB about 1 uA each from VBAT through
* 2.4 MOhm into the pair's diodes; RDY high; outputs loaded by lrc_phase's latch input and route (6 fF).
Vdd vdd 0 {vdd}
Vbt vbat 0 {vbat}
Vrdy rdy_s 0 {vdd}
Rrdy rdy_s rdy 500
* ---- copy 1: comparator A, stage 1 opened
Vr1 vr1s 0 0.9
Rr1 vr1s vref1 115k
Cr1 vref1 0 1p
Vp1 vp1s 0 0.9
Rp1 vp1s rx1 1k
Cp1 rx1 0 300f
Rq1 ry1 0 1k
Cq1 ry1 0 300f
Rfa1 vbat ifa1 2.4meg
Rfb1 vbat ifb1 2.4meg
X1 vdd 0 vref1 rx1 ry1 ifa1 ifb1 rdy oa1 ob1 fb1 g1 lrc_comppair_open_a1
Vs1 g1 fb1 dc 0 ac 1
Is1 0 g1 dc 0 ac 0
Coa1 oa1 0 6f
Cob1 ob1 0 6f
* ---- copy 2: comparator A, stage 2 opened
Vr2 vr2s 0 0.9
Rr2 vr2s vref2 115k
Cr2 vref2 0 1p
Vp2 vp2s 0 0.9
Rp2 vp2s rx2 1k
Cp2 rx2 0 300f
Rq2 ry2 0 1k
Cq2 ry2 0 300f
Rfa2 vbat ifa2 2.4meg
Rfb2 vbat ifb2 2.4meg
X2 vdd 0 vref2 rx2 ry2 ifa2 ifb2 rdy oa2 ob2 fb2 g2 lrc_comppair_open_a2
Vs2 g2 fb2 dc 0 ac 1
Is2 0 g2 dc 0 ac 0
Coa2 oa2 0 6f
Cob2 ob2 0 6f
* ---- copy 3: comparator B, stage 1 opened
Vr3 vr3s 0 0.9
Rr3 vr3s vref3 115k
Cr3 vref3 0 1p
Vp3 vp3s 0 0.9
Rp3 vp3s rx3 1k
Cp3 rx3 0 300f
Rq3 ry3 0 1k
Cq3 ry3 0 300f
Rfa3 vbat ifa3 2.4meg
Rfb3 vbat ifb3 2.4meg
X3 vdd 0 vref3 ry3 rx3 ifa3 ifb3 rdy oa3 ob3 fb3 g3 lrc_comppair_open_b1
Vs3 g3 fb3 dc 0 ac 1
Is3 0 g3 dc 0 ac 0
Coa3 oa3 0 6f
Cob3 ob3 0 6f
* ---- copy 4: comparator B, stage 2 opened
Vr4 vr4s 0 0.9
Rr4 vr4s vref4 115k
Cr4 vref4 0 1p
Vp4 vp4s 0 0.9
Rp4 vp4s rx4 1k
Cp4 rx4 0 300f
Rq4 ry4 0 1k
Cq4 ry4 0 300f
Rfa4 vbat ifa4 2.4meg
Rfb4 vbat ifb4 2.4meg
X4 vdd 0 vref4 ry4 rx4 ifa4 ifb4 rdy oa4 ob4 fb4 g4 lrc_comppair_open_b2
Vs4 g4 fb4 dc 0 ac 1
Is4 0 g4 dc 0 ac 0
Coa4 oa4 0 6f
Cob4 ob4 0 6f
.control
set num_threads=1
save fb1 g1 fb2 g2 fb3 g3 fb4 g4 vs1#branch vs2#branch vs3#branch vs4#branch
ac dec 40 1k 100G
alter @vs1[acmag]=0
alter @vs2[acmag]=0
alter @vs3[acmag]=0
alter @vs4[acmag]=0
alter @is1[acmag]=1
alter @is2[acmag]=1
alter @is3[acmag]=1
alter @is4[acmag]=1
ac dec 40 1k 100G
* copy 1
let a = -ac1.v(fb1)/ac1.v(g1)
let i = -ac2.vs1#branch
let b = i/(i+1)
let k = (1+a)/(1-b)
let t = (a-k)/(1+k)
let m = db(t)
let p = 180/pi*cph(t)
meas ac dcg find m at=1e3
echo "loop_gain_db = $&dcg"
* a loop whose gain never reaches 1 cannot ring: its margin is then the whole 180 degrees
let pm = 180
if dcg gt 0
  meas ac fu when m=0 fall=1
  meas ac ph find p at=fu
  let pm = 180 + ph
  let fum = fu/1e6
  echo "ugf_mhz = $&fum"
end
echo "pm_deg = $&pm"
* copy 2
let a = -ac1.v(fb2)/ac1.v(g2)
let i = -ac2.vs2#branch
let b = i/(i+1)
let k = (1+a)/(1-b)
let t = (a-k)/(1+k)
let m = db(t)
let p = 180/pi*cph(t)
meas ac dcg find m at=1e3
echo "loop_gain_db = $&dcg"
* a loop whose gain never reaches 1 cannot ring: its margin is then the whole 180 degrees
let pm = 180
if dcg gt 0
  meas ac fu when m=0 fall=1
  meas ac ph find p at=fu
  let pm = 180 + ph
  let fum = fu/1e6
  echo "ugf_mhz = $&fum"
end
echo "pm_deg = $&pm"
* copy 3
let a = -ac1.v(fb3)/ac1.v(g3)
let i = -ac2.vs3#branch
let b = i/(i+1)
let k = (1+a)/(1-b)
let t = (a-k)/(1+k)
let m = db(t)
let p = 180/pi*cph(t)
meas ac dcg find m at=1e3
echo "loop_gain_db = $&dcg"
* a loop whose gain never reaches 1 cannot ring: its margin is then the whole 180 degrees
let pm = 180
if dcg gt 0
  meas ac fu when m=0 fall=1
  meas ac ph find p at=fu
  let pm = 180 + ph
  let fum = fu/1e6
  echo "ugf_mhz = $&fum"
end
echo "pm_deg = $&pm"
* copy 4
let a = -ac1.v(fb4)/ac1.v(g4)
let i = -ac2.vs4#branch
let b = i/(i+1)
let k = (1+a)/(1-b)
let t = (a-k)/(1+k)
let m = db(t)
let p = 180/pi*cph(t)
meas ac dcg find m at=1e3
echo "loop_gain_db = $&dcg"
* a loop whose gain never reaches 1 cannot ring: its margin is then the whole 180 degrees
let pm = 180
if dcg gt 0
  meas ac fu when m=0 fall=1
  meas ac ph find p at=fu
  let pm = 180 + ph
  let fum = fu/1e6
  echo "ugf_mhz = $&fum"
end
echo "pm_deg = $&pm"
.endc
.end

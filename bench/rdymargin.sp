lirampclock rdymargin bench
* The settling detector's margins at rest: lrc_bias at its running operating point, y settled
* At rest Mm (5/4 of Md, which carries I0) must out-sink Ir, so that m sits low and Tu lets C_T charge, and Ir2
* must out-source Mr (3/4 of Md), so that m2 sits high and Tv lets C_T charge. Each margin is a difference of
* mirrors, so mismatch moves it; below zero the detector holds C_T reset at rest and RDY never rises.
*   fall_margin_pct = (Mm - Ir)/I0,  rise_margin_pct = (Ir2 - Mr)/I0   (nominally 25 % each)
* Each current is read where its device works when the detector trips: I0, Ir and Mr at rest; Mm and Ir2 once
* probe currents of 1 uA (some three times I0) push m up to Mk's clamp and pull m2 down, so that Mm and Ir2's
* cascode leave the triode region that they sit in at rest. The sources' currents are their cascodes' (I0 is
* Md's, Cy's being nil at rest); Mr's at rest is Ir2's, and Mm's under the probe is Ir's and the probe's less
* Mk's.
* One transient: PD released at 0.1-0.12 us and the bias left to start by itself (an operating point of the running
* bias failed, or took minutes, in some samples), the rest reading at 3.5 us, the probes stepped on at 3.6 us,
* the second reading at 6 us, once the bias loops have settled from the step's kick through the devices'
* overlap capacitance. ic_ua prints I_C at 3.5 us; below 0.2 uA the bias has not started and no margin is
* printed. Also printed: s_rest_v, the start-up's node at rest, which the logic reads at about two thirds of
* VDD.
.option rshunt=1e12
* Gear integration and a 20 ns PD edge: with the trapezoidal rule one sample at ff, -40 C, and with a 2 ns edge
* one at ff, 125 C, stalled on the PD release (time step too small).
.option method=gear
Vbat vbat 0 {vbat}
Vdd vdd 0 {vdd}
Vpd pds 0 PWL(0 {vdd} 0.1u {vdd} 0.12u 0)
Rpd pds pd 1k
Xbias vbat vdd 0 pd vbp vbpc vbc vcl ifla iflb rdy lrc_bias
XMfa ifla ifla 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfb iflb iflb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Crdy rdy 0 6f
* probes on the detector's inner nodes: Ifa pushes current into m, Ifr draws it from m2
Ifa 0 xbias.xc.m dc 0 PWL(0 0 3.6u 0 3.61u 1u)
Ifr xbias.xc.m2 0 dc 0 PWL(0 0 3.6u 0 3.61u 1u)
.control
set num_threads=1
save xbias.xc.m xbias.xc.m2 xbias.xc.s @m.xbias.xc.xi0k.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xbias.xc.xirk.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xbias.xc.xir2k.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xbias.xc.xmk.msky130_fd_pr__nfet_g5v0d10v5[id] @r.xbias.xc.xrc17.rbody[i]
tran 2n 6u
meas tran icr find @r.xbias.xc.xrc17.rbody[i] at=3.5u
let ic_ua = icr*1e6
echo "ic_ua = $&ic_ua"
if ic_ua gt 0.2
  let i0 = abs(@m.xbias.xc.xi0k.msky130_fd_pr__pfet_g5v0d10v5[id])
  let ir = abs(@m.xbias.xc.xirk.msky130_fd_pr__pfet_g5v0d10v5[id])
  let ir2 = abs(@m.xbias.xc.xir2k.msky130_fd_pr__pfet_g5v0d10v5[id])
  let imm = ir + 1u - @m.xbias.xc.xmk.msky130_fd_pr__nfet_g5v0d10v5[id]
  meas tran i0r find i0 at=3.5u
  meas tran irr find ir at=3.5u
  meas tran imrr find ir2 at=3.5u
  meas tran mr find v(xbias.xc.m) at=3.5u
  meas tran m2r find v(xbias.xc.m2) at=3.5u
  meas tran sr find v(xbias.xc.s) at=3.5u
  meas tran i0p find i0 at=6u
  meas tran immp find imm at=6u
  meas tran ir2p find ir2 at=6u
  meas tran mp find v(xbias.xc.m) at=6u
  meas tran m2p find v(xbias.xc.m2) at=6u
  let i0_na = i0r*1e9
  let i0_shift_pct = (i0p - i0r)/i0r*100
  echo "i0_na = $&i0_na"
  echo "i0_shift_pct = $&i0_shift_pct"
  echo "m_rest_v = $&mr"
  echo "m2_rest_v = $&m2r"
  echo "s_rest_v = $&sr"
  echo "m_probe_v = $&mp"
  echo "m2_probe_v = $&m2p"
  let fall_margin_pct = (immp - irr)/i0r*100
  let rise_margin_pct = (ir2p - imrr)/i0r*100
  echo "fall_margin_pct = $&fall_margin_pct"
  echo "rise_margin_pct = $&rise_margin_pct"
else
  echo "rdymargin: the bias has not started (I_C $&ic_ua uA at 3.5 us); no margin printed"
end
.endc
.end

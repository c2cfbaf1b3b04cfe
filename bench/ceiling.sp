lirampclock ceiling bench
* Highest ramp voltage running, with VBAT first, with VDD late and the discharge never asserted, and in
* power-down
* Blocks: lrc_bias, lrc_vref, lrc_rampsrc; each ramp loaded by its lrc_capdac (code 0: the fastest ramp and
* creep) and the comparator inputs (lrc_comppair). Route loads as in the top (wire-load estimates).
* Two transients: states A, C and B in the first, state R in the second:
*   A  0-1.2 us: VBAT ramps 0 -> vbat over 0.1-0.4 us while VDD is absent (PD unreadable, DIS dead).
*   C  1.2-12.2 us: VDD rises late (1.2-1.4 us) with PD = 0 and DIS held at 0: the bias starts and the
*      selected ramp A charges with the discharge never asserted until it stops at the stuck level (clamp and
*      bleed); the source's drain k then rises until ramp B's switch conducts too, and B stops at its own.
*   B  12.2-13.0 us: PD = 1; DIS = 1 as lrc_phase holds it in power-down; max taken from 12.3 us.
*   R  a second transient of 3 us: the whole macro (cells/lirampclock.spice, in power-down during the first
*      transient) running at code 0, the fastest ramp and so the largest overshoot past VREF, PD released at
*      50 ns; max of both ramps over the run (RDY, from the settling detector, is due by 2.5 us).
* ramp_max_v is printed for each state (both ramps); stuck_v is each ramp at 12.2 us, and rise_mv its rise
* over the last 1 us of state C (11 us with the discharge held off: the ramp has stopped rising when this is
* well under a mV).
* Inputs come through 1 kOhm with 2 ns edges. String-capacitor inner nodes get a DC path by rshunt (1e12 Ohm).
* KLU gives the default solver's figures within 0.01 % in about 17 % less time (an osc run at tt, 1.62 V, -40 C).
.option klu
.option rshunt=1e12
.csparam vddp={vdd}
.option method=gear
.param tr=2n
Vbat vbat 0 PWL(0 0 0.1u 0 0.4u {vbat})
Vdd vdd 0 PWL(0 0 1.2u 0 1.4u {vdd})
Vpd pds 0 PWL(0 0 12.2u 0 {12.2u+tr} {vdd})
Rpd pds pd 1k
Vdis diss 0 PWL(0 0 12.2u 0 {12.2u+tr} {vdd})
Rdisa diss disa 1k
Rdisb diss disb 1k
Xbias vbat vdd 0 pd vbp vbpc vbc vcl ifla iflb rdy lrc_bias
Xvref vbat 0 vbp vbpc vbc rdy vref lrc_vref
* the ramp source steered to ramp A as lrc_phase holds it: SELAN = 0, SELBN follows VDD (both switches on
* while VDD is absent)
Xramp vbat 0 vbp vbpc vbc vcl 0 vdd rampa rampb lrc_rampsrc
Xcapa rampa vdd 0 disa 0 0 0 0 0 0 lrc_capdac
Xcapb rampb vdd 0 disb 0 0 0 0 0 0 lrc_capdac
Xcomp vdd 0 vref rampa rampb ifla iflb rdy outa outb lrc_comppair
Coa outa 0 5f
Cob outb 0 5f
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
* state R: the running macro, on supplies of its own, CLK loaded by lrc_tb_clkload
.include $ROOT/cells/lirampclock.spice
.include $ROOT/bench/harness.spice
Vbr vbr 0 {vbat}
Vdr vdr 0 {vdd}
Vpdr pdr_s 0 PWL(0 {vdd} 20u {vdd})
Rpdr pdr_s pdr 500
Xcoder r0 r1 r2 r3 r4 r5 0 lrc_tb_code code=0 lvl={vdd}
Xrun vbr vdr 0 pdr r0 r1 r2 r3 r4 r5 clkr lirampclock
Xloadr clkr vdr 0 lrc_tb_clkload
.control
set num_threads=1
save v(rampa) v(rampb) v(xrun.rampa) v(xrun.rampb)
tran 2n 13u 0 5n
meas tran mAa max v(rampa) from=0 to=1.2u
meas tran mAb max v(rampb) from=0 to=1.2u
meas tran mCa max v(rampa) from=1.2u to=12.2u
meas tran mCb max v(rampb) from=1.2u to=12.2u
meas tran mBa max v(rampa) from=12.3u to=13u
meas tran mBb max v(rampb) from=12.3u to=13u
meas tran sa find v(rampa) at=12.2u
meas tran sb find v(rampb) at=12.2u
meas tran pa find v(rampa) at=11.2u
meas tran pb find v(rampb) at=11.2u
let vbat_up = max(mAa, mAb)
let vdd_late_stuck = max(mCa, mCb)
let pdown = max(mBa, mBb)
let ra = (sa - pa)*1000
let rb = (sb - pb)*1000
echo "ramp_max_v = $&vbat_up"
echo "ramp_max_v = $&vdd_late_stuck"
echo "ramp_max_v = $&pdown"
echo "stuck_v = $&sa"
echo "stuck_v = $&sb"
echo "rise_mv = $&ra"
echo "rise_mv = $&rb"
* state R: release the macro's power-down and run it
alter @vpdr[pwl] = [ 0 $&vddp 50n $&vddp 51n 0 ]
tran 1n 3u 0 1n
meas tran mRa max v(xrun.rampa) from=0 to=3u
meas tran mRb max v(xrun.rampb) from=0 to=3u
let running = max(mRa, mRb)
echo "ramp_max_v = $&running"
.endc
.end

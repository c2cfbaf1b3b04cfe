lirampclock VDD-rise bench
* First edge, settling, shortest pulse and VREF at RDY after the rails rise with PD low
* The whole macro on transistors. PD is 0 throughout, through 500 Ohm; the macro reads power-down while VDD is
* absent and runs only once VBAT is up, so the later rail's rise is the release. VBAT and VDD:
*   vddmode = 0  both rise from 0 together, from 0.1 us over tramp
*   vddmode = 1  VBAT at vbat from t = 0, VDD rises from 0 at 3.0 us over tramp (VDD late)
*   vddmode = 2  VDD at vdd from t = 0, VBAT rises from 0 at 0.1 us over tramp (VBAT late)
* tramp is 1 us unless set (the rows run at 1 us).
* The CLK load's buffer is on VDD. Figures, times from the end of the last rail's rise (t_v):
*   first_edge_us       = first rising mid-rail CLK crossing, in us from t_v
*   settle_err_pct      = worst |P(k) - Ts| / Ts over the periods P(k) = r(k+1) - r(k) from the eighth edge on,
*                         Ts the settled period (mean of the last four periods of the run)
*   min_pulse_pct       = shortest CLK high or low time from the first rising edge to the last, over Ts
*   vref_err_at_rdy_pct = |VREF at RDY's rise - VREF settled| / VREF settled, VREF settled its mean over the
*                         run's last 0.2 us
* The run ends 5 us after t_v, time for 14 rising edges at code 63 at ss.
.option klu
.param code=0 vddmode=0 tramp=1u
.param m1={vddmode==1 ? 1 : 0} m2={vddmode==2 ? 1 : 0}
.param tv0={0.1u + 2.9u*m1} tv1={tv0 + tramp} tstop={tv1 + 5u}
.include $ROOT/cells/lirampclock.spice
.include $ROOT/bench/harness.spice
.csparam vddp={vdd}
.csparam tv1p={tv1}
.csparam tstopp={tstop}
Vbat vbat_s 0 PWL(0 {vbat*m1} 0.1u {vbat*m1} {0.1u + tramp} {vbat})
Rbat vbat_s vbat 1
Vdd vdd_s 0 PWL(0 {vdd*m2} {tv0} {vdd*m2} {tv1} {vdd})
Rdd vdd_s vdd 1
Vpd pd_s 0 0
Rpd pd_s pd 500
Xcode c0 c1 c2 c3 c4 c5 0 lrc_tb_code code={code} lvl={vdd}
Xdut vbat vdd 0 pd c0 c1 c2 c3 c4 c5 clk lirampclock
Vddl vddl 0 PWL(0 {vdd*m2} {tv0} {vdd*m2} {tv1} {vdd})
Xload clk vddl 0 lrc_tb_clkload
.control
set num_threads=1
save v(clk) v(xdut.vref) v(xdut.rdy)
let vm = 0.5*vddp
tran 1n $&tstopp
let n = length(time)
let mid = v(clk) gt vm
let nr = floor(mean(mid[1,n-1]*(1-mid[0,n-2]))*(n-1) + 0.5)
echo "rising_edges = $&nr"
let tend0 = tstopp - 0.2u
meas tran vref_end avg v(xdut.vref) from=$&tend0 to=$&tstopp
meas tran vref_rdy find v(xdut.vref) when v(xdut.rdy)=$&vm rise=1
let vref_err_at_rdy_pct = abs(vref_rdy - vref_end)/vref_end*100
echo "vref_settled_v = $&vref_end"
echo "vref_at_rdy_v = $&vref_rdy"
echo "vref_err_at_rdy_pct = $&vref_err_at_rdy_pct"
meas tran trdy when v(xdut.rdy)=$&vm rise=1
let rdy_us = (trdy - tv1p)*1e6
echo "rdy_us = $&rdy_us"
if nr ge 14
* the falls between the rises: CLK starts low, so fall k follows rise k; nr - 1 of them are needed
  let nf = nr - 1
  let r = vector(nr)
  let fl = vector(nf)
  let k = 0
  while k lt nr
    let kk = k + 1
    meas tran tr when v(clk)=$&vm rise=$&kk
    let r[k] = tr
    let k = k + 1
  end
  let k = 0
  while k lt nf
    let kk = k + 1
    meas tran tf when v(clk)=$&vm fall=$&kk
    let fl[k] = tf
    let k = k + 1
  end
  let first_edge_us = (r[0] - tv1p)*1e6
  echo "first_edge_us = $&first_edge_us"
  let np = nr - 1
  let p = r[1,nr-1] - r[0,nr-2]
  let ts = mean(p[np-4,np-1])
  let err = abs(p[7,np-1] - ts)/ts*100
  let settle_err_pct = vecmax(err)
  let ts_ns = ts*1e9
  echo "settled_period_ns = $&ts_ns"
  echo "settle_err_pct = $&settle_err_pct"
  let high = fl[0,nf-1] - r[0,nf-1]
  let low = r[1,nf] - fl[0,nf-1]
  let minh = vecmin(high)
  let minl = vecmin(low)
  let min_pulse_pct = minh/ts*100
  if minl lt minh
    let min_pulse_pct = minl/ts*100
  end
  echo "min_pulse_pct = $&min_pulse_pct"
else
  echo "vddrise: fewer than 14 rising CLK edges in 5 us after t_v; settle_err_pct and min_pulse_pct not printed"
  if nr ge 1
    meas tran tr when v(clk)=$&vm rise=1
    let first_edge_us = (tr - tv1p)*1e6
    echo "first_edge_us = $&first_edge_us"
  end
end
.endc
.end

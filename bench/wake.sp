lirampclock wake bench
* First edge, settling and shortest pulse after power-down release
* The whole macro on transistors. PD falls at 50 ns (mid-edge 50.5 ns) through a 500 Ohm driver.
*   first_edge_us  = first rising mid-rail CLK crossing after the release, in us from the release
*   settle_err_pct = worst |P(k) - Ts| / Ts over the periods P(k) = r(k+1) - r(k) from the eighth edge on,
*                    Ts the settled period (mean of the last four periods of the run)
*   min_pulse_pct  = shortest CLK high or low time from the first rising edge to the last, over Ts
* KLU gives the default solver's figures within 0.01 % in about 17 % less time (an osc run at tt, 1.62 V, -40 C).
.option klu
.param code=0
.include $ROOT/cells/lirampclock.spice
.include $ROOT/bench/harness.spice
.csparam vddp={vdd}
Vbat vbat_s 0 {vbat}
Rbat vbat_s vbat 1
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 1
Vpd pd_s 0 PWL(0 {vdd} 50n {vdd} 51n 0)
Rpd pd_s pd 500
Xcode c0 c1 c2 c3 c4 c5 0 lrc_tb_code code={code} lvl={vdd}
Xdut vbat vdd 0 pd c0 c1 c2 c3 c4 c5 clk lirampclock
Vddl vddl 0 {vdd}
Xload clk vddl 0 lrc_tb_clkload
.control
set num_threads=1
save v(clk)
let vm = 0.5*vddp
tran 1n 5.05u
let n = length(time)
let mid = v(clk) gt vm
let nr = floor(mean(mid[1,n-1]*(1-mid[0,n-2]))*(n-1) + 0.5)
echo "rising_edges = $&nr"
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
  let first_edge_us = (r[0] - 50.5n)*1e6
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
  echo "wake: fewer than 14 rising CLK edges in 5 us; settle_err_pct and min_pulse_pct not printed"
  if nr ge 1
    meas tran tr when v(clk)=$&vm rise=1
    let first_edge_us = (tr - 50.5n)*1e6
    echo "first_edge_us = $&first_edge_us"
  end
end
.endc
.end

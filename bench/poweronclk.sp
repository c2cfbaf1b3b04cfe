lirampclock power-on clock bench
* The whole macro while VBAT rises slowly with PD low
* The whole macro on transistors. VBAT rises linearly from 0 to vbat in 20 us (0.1 to 20.1 us); PD is 0
* throughout, through 500 Ohm. VDD:
*   vddmode = 0  VDD at vdd from t = 0
*   vddmode = 1  VDD follows VBAT 0.2 V below it, up to vdd (a regulator fed from VBAT)
* Figures, from the CLK edges of 20.1 to 24.1 us (VBAT at its end):
*   rising_edges   = rising mid-rail CLK crossings in that window
*   freq_mhz       = (N - 1) / (t_N - t_1) over them (printed for N >= 2)
*   min_pulse_pct  = shortest CLK high or low time between them, over the mean period (printed for N >= 3)
*   first_edge_us  = the first rising CLK edge of the whole run, in us from t = 0
.option klu
.param code=26 vddmode=0
.param tv0=0.1u tv1=20.1u
.param tdd0={tv0 + (tv1-tv0)*0.2/vbat} tdd1={tv0 + (tv1-tv0)*(vdd+0.2)/vbat}
.include $ROOT/cells/lirampclock.spice
.include $ROOT/bench/harness.spice
.csparam vddp={vdd}
Vbat vbat 0 PWL(0 0 {tv0} 0 {tv1} {vbat})
Vdd vdd 0 PWL(0 {vdd*(1-vddmode)} {tdd0} {vdd*(1-vddmode)} {tdd1} {vdd})
Vpd pd_s 0 0
Rpd pd_s pd 500
Xcode c0 c1 c2 c3 c4 c5 0 lrc_tb_code code={code} lvl={vdd}
Xdut vbat vdd 0 pd c0 c1 c2 c3 c4 c5 clk lirampclock
Vddl vddl 0 {vdd}
Xload clk vddl 0 lrc_tb_clkload
.control
set num_threads=1
save v(clk)
tran 1n 24.1u
let vm = 0.5*vddp
let n = length(time)
let mid = v(clk) gt vm
let rise = mid[1,n-1]*(1-mid[0,n-2])
let fall = mid[0,n-2]*(1-mid[1,n-1])
let win = time[0,n-2] ge 20.1u
let nall = floor(mean(rise)*(n-1) + 0.5)
let nr = floor(mean(win*rise)*(n-1) + 0.5)
let nf = floor(mean(win*fall)*(n-1) + 0.5)
echo "rising_edges = $&nr"
if nall ge 1
  meas tran tf1 when v(clk)=$&vm rise=1
  let first_edge_us = tf1*1e6
  echo "first_edge_us = $&first_edge_us"
end
if nr ge 2
  meas tran ta when v(clk)=$&vm rise=1 from=20.1u
  meas tran tb when v(clk)=$&vm rise=$&nr from=20.1u
  let freq_mhz = (nr-1)/(tb-ta)/1e6
  echo "freq_mhz = $&freq_mhz"
end
if nr ge 3
* the window's rises and falls in time order; the shortest interval between neighbours
  let r = vector(nr)
  let fl = vector(nf)
  let k = 0
  while k lt nr
    let kk = k + 1
    meas tran tr when v(clk)=$&vm rise=$&kk from=20.1u
    let r[k] = tr
    let k = k + 1
  end
  let k = 0
  while k lt nf
    let kk = k + 1
    meas tran tq when v(clk)=$&vm fall=$&kk from=20.1u
    let fl[k] = tq
    let k = k + 1
  end
  let minw = 1
  let i = 0
  while i lt nr
    let j = 0
    while j lt nf
      let w = abs(fl[j] - r[i])
      if w lt minw
        let minw = w
      end
      let j = j + 1
    end
    let i = i + 1
  end
  let min_pulse_pct = minw*freq_mhz*1e6*100
  echo "min_pulse_pct = $&min_pulse_pct"
end
.endc
.end

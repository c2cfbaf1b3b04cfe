lirampclock tempco bench
* Frequency at code 32 at -40, 27 and 125 C (typical process and rails)
* The whole macro on transistors, three transients; frequency as in the osc bench.
*   drift_pct = (fmax - fmin) / f(27 C) * 100
* KLU gives the default solver's figures within 0.01 % in about 17 % less time (an osc run at tt, 1.62 V, -40 C).
.option klu
.param code=32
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
let f = vector(3)
let tc = vector(3)
let tc[0] = -40
let tc[1] = 27
let tc[2] = 125
let k = 0
while k lt 3
  let t_now = tc[k]
  option temp = $&t_now
  tran 1n 4.05u
  meas tran tfirst when v(clk)=$&vm rise=1 from=3.05u
  meas tran tlast when v(clk)=$&vm rise=6 from=3.05u
  let f[k] = 5/(tlast-tfirst)/1e6
  let k = k + 1
end
let f_cold = f[0]
let f_room = f[1]
let f_hot = f[2]
echo "freq_mhz_m40c = $&f_cold"
echo "freq_mhz_27c = $&f_room"
echo "freq_mhz_125c = $&f_hot"
let drift_pct = (vecmax(f) - vecmin(f))/f[1]*100
echo "drift_pct = $&drift_pct"
.endc
.end

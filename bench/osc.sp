lirampclock osc bench
* Frequency and full-swing CLK cycles from 3 to 4 us after power-down release
* The whole macro on transistors. PD falls at 50 ns through a 500 Ohm driver with a 1 ns edge; the window
* for both figures is 3.05 to 4.05 us, i.e. 3 to 4 us after the release.
*   cycles   = full-swing cycles in the window: the lesser of the rises through 90 % and falls through 10 % of VDD
*   freq_mhz = (N - 1) / (t_N - t_1) over the N rising mid-rail crossings in the window (printed only for N >= 2)
* A crossing is counted only when both samples around it lie in the window: a CLK edge that fell on 3.05 us
* was counted from the samples but not found by meas from 3.05 us.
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
tran 1n 4.05u
let n = length(time)
let win = time[0,n-2] ge 3.05u
let hi = v(clk) gt (0.9*vddp)
let lo = v(clk) lt (0.1*vddp)
let mid = v(clk) gt (0.5*vddp)
let up90 = mean(win*hi[1,n-1]*(1-hi[0,n-2]))*(n-1)
let dn10 = mean(win*lo[1,n-1]*(1-lo[0,n-2]))*(n-1)
let nmid = mean(win*mid[1,n-1]*(1-mid[0,n-2]))*(n-1)
let cycles = up90
if dn10 lt cycles
  let cycles = dn10
end
echo "cycles = $&cycles"
if nmid ge 2
  let vm = 0.5*vddp
  meas tran tfirst when v(clk)=$&vm rise=1 from=3.05u
  meas tran tlast when v(clk)=$&vm rise=$&nmid from=3.05u
  let freq_mhz = (nmid-1)/(tlast-tfirst)/1e6
  echo "freq_mhz = $&freq_mhz"
else
  echo "osc: fewer than two rising CLK edges from 3 to 4 us; freq_mhz not printed"
end
.endc
.end

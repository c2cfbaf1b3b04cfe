lirampclock power bench
* Total power from VBAT and VDD at the code nearest 10 MHz
* The whole macro on transistors. Two transients at codes 0 and 63 give the period law T(D), linear in D;
* the code nearest 10 MHz is round(63 * (100 ns - T(0)) / (T(63) - T(0))), clamped to 0..63, and a third
* transient at that code gives the power, averaged over the whole periods from 3 to 4 us after the release.
* The CLK load has a supply of its own.
*   total_uw = VBAT * mean I(VBAT) + VDD * mean I(VDD)
* KLU gives the default solver's figures within 0.01 % in about 17 % less time (an osc run at tt, 1.62 V, -40 C).
.option klu
.param code=0
.include $ROOT/cells/lirampclock.spice
.include $ROOT/bench/harness.spice
.csparam vddp={vdd}
.csparam vbatp={vbat}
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
save v(clk) i(vbat) i(vdd)
let vm = 0.5*vddp
let per = vector(2)
alterparam code=0
reset
tran 1n 4.05u
meas tran ta when v(clk)=$&vm rise=1 from=3.05u
meas tran tb when v(clk)=$&vm rise=6 from=3.05u
let per[0] = (tb-ta)/5
alterparam code=63
reset
tran 1n 4.05u
meas tran ta when v(clk)=$&vm rise=1 from=3.05u
meas tran tb when v(clk)=$&vm rise=6 from=3.05u
let per[1] = (tb-ta)/5
let c10 = floor(63*(100n - per[0])/(per[1] - per[0]) + 0.5)
if c10 lt 0
  let c10 = 0
end
if c10 gt 63
  let c10 = 63
end
echo "code_10mhz = $&c10"
alterparam code=$&c10
reset
tran 1n 4.05u
meas tran ta when v(clk)=$&vm rise=1 from=3.05u
meas tran tb when v(clk)=$&vm rise=6 from=3.05u
meas tran ibat avg i(vbat) from=ta to=tb
meas tran idd avg i(vdd) from=ta to=tb
let freq_mhz = 5/(tb-ta)/1e6
let vbat_uw = -ibat*vbatp*1e6
let vdd_uw = -idd*vddp*1e6
let total_uw = vbat_uw + vdd_uw
echo "freq_mhz = $&freq_mhz"
echo "vbat_uw = $&vbat_uw"
echo "vdd_uw = $&vdd_uw"
echo "total_uw = $&total_uw"
.endc
.end

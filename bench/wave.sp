lirampclock wave bench
* The main job's run, the macro at typical at the code nearest 10 MHz
* The whole macro on transistors, as in the osc bench. From 3 to 4 us after the release it prints frequency,
* CLK duty cycle and the power from each rail; the run goes to wave.txt in the run folder (time, CLK,
* RAMPA, RAMPB, VREF), which bench/plot_wave.py turns into a PNG. The code (26) is the one the power bench
* finds nearest 10 MHz at tt. No row reads this bench.
.param code=26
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
save v(clk) v(xdut.rampa) v(xdut.rampb) v(xdut.vref) i(vbat) i(vdd)
let vm = 0.5*vddp
tran 1n 4.05u 0 0.2n
meas tran ta when v(clk)=$&vm rise=1 from=3.05u
meas tran tb when v(clk)=$&vm rise=6 from=3.05u
meas tran tf when v(clk)=$&vm fall=1 td=ta
meas tran ibat avg i(vbat) from=ta to=tb
meas tran idd avg i(vdd) from=ta to=tb
let freq_mhz = 5/(tb-ta)/1e6
let duty_pct = (tf-ta)/((tb-ta)/5)*100
let vbat_uw = -ibat*vbatp*1e6
let vdd_uw = -idd*vddp*1e6
let total_uw = vbat_uw + vdd_uw
echo "freq_mhz = $&freq_mhz"
echo "duty_pct = $&duty_pct"
echo "vbat_uw = $&vbat_uw"
echo "vdd_uw = $&vdd_uw"
echo "total_uw = $&total_uw"
set wr_singlescale
wrdata wave.txt v(clk) v(xdut.rampa) v(xdut.rampb) v(xdut.vref)
.endc
.end

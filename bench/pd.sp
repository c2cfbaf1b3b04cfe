lirampclock pd bench
* Power-down current of the macro from both rails, taken from a transient
* The rails power up with PD held at 1 (VBAT 0 to 0.2 us, then VDD 0.3 to 0.5 us, PD following VDD), so every
* state comes from the circuit's own power-down reset and not from an operating point. The current is the
* mean over 1.5 to 2 us. The CLK load has a supply of its own.
*   current_ua = mean(I(VBAT) + I(VDD)) in uA
.param code=32
.include $ROOT/cells/lirampclock.spice
.include $ROOT/bench/harness.spice
Vbat vbat_s 0 PWL(0 0 0.2u {vbat})
Rbat vbat_s vbat 1
Vdd vdd_s 0 PWL(0 0 0.3u 0 0.5u {vdd})
Rdd vdd_s vdd 1
Vpd pd_s 0 PWL(0 0 0.3u 0 0.5u {vdd})
Rpd pd_s pd 500
Xcode c0 c1 c2 c3 c4 c5 0 lrc_tb_code code={code} lvl={vdd}
Xdut vbat vdd 0 pd c0 c1 c2 c3 c4 c5 clk lirampclock
Vddl vddl 0 PWL(0 0 0.3u 0 0.5u {vdd})
Xload clk vddl 0 lrc_tb_clkload
.control
set num_threads=1
save i(vbat) i(vdd) v(clk)
tran 1n 2u
meas tran ibat avg i(vbat) from=1.5u to=2u
meas tran idd avg i(vdd) from=1.5u to=2u
let ibat_ua = -ibat*1e6
let idd_ua = -idd*1e6
let current_ua = ibat_ua + idd_ua
echo "ibat_ua = $&ibat_ua"
echo "idd_ua = $&idd_ua"
echo "current_ua = $&current_ua"
.endc
.end

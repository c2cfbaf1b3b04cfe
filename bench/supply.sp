lirampclock supply bench
* Frequency change at code 32 as VBAT moves over 3.0, 3.7 and 4.1 V
* The whole macro on transistors, three transients; each frequency is measured as in the osc bench
* (rising mid-rail CLK crossings from 3 to 4 us after power-down release).
*   shift_pct = (fmax - fmin) / fmin * 100, printed only when every run shows its own edges
* A failed meas keeps the previous run's value, so each run counts its own rising edges in the window from
* its own waveform, clears both edge times before measuring, and prints them; a run with fewer than six
* edges, or with an edge time that was not renewed, stops the figure.
* KLU gives the default solver's figures within 0.01 % in about 17 % less time (an osc run at tt, 1.62 V, -40 C).
.option klu
.param code=32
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
save v(clk)
let vm = 0.5*vddp
let f = vector(3)
let vb = vector(3)
let vb[0] = 3.0
let vb[1] = 3.7
let vb[2] = 4.1
let good = 0
let k = 0
while k lt 3
  let v_now = vb[k]
  alter vbat dc = $&v_now
  tran 1n 4.05u
* this run's rising edges in the window
  let n = length(time)
  let win = time[0,n-2] ge 3.05u
  let mid = v(clk) gt vm
  let nmid = floor(mean(win*mid[1,n-1]*(1-mid[0,n-2]))*(n-1) + 0.5)
  let tfirst = 0
  let tlast = 0
  if nmid ge 6
    meas tran tfirst when v(clk)=$&vm rise=1 from=3.05u
    meas tran tlast when v(clk)=$&vm rise=6 from=3.05u
  end
  echo "supply: VBAT $&v_now V, $&nmid rising edges from 3.05 to 4.05 us, first $&tfirst s, sixth $&tlast s"
  if tfirst gt 3.05u
    if tlast gt tfirst
      let f[k] = 5/(tlast-tfirst)/1e6
      let good = good + 1
    end
  end
  let k = k + 1
end
if good eq 3
  let f_3v0 = f[0]
  let f_3v7 = f[1]
  let f_4v1 = f[2]
  echo "freq_mhz_vbat_3v0 = $&f_3v0"
  echo "freq_mhz_vbat_3v7 = $&f_3v7"
  echo "freq_mhz_vbat_4v1 = $&f_4v1"
  let shift_pct = (vecmax(f) - vecmin(f))/vecmin(f)*100
  echo "vbat_corner = $&vbatp"
  echo "shift_pct = $&shift_pct"
else
  echo "supply: only $&good of 3 VBAT runs showed six rising CLK edges of their own; shift_pct not printed"
end
.endc
.end

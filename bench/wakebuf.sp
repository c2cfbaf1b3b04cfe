lirampclock wakebuf bench
* Wake-up of the whole macro with its inputs from standard cells, for runs over mismatch samples
* The whole macro on transistors. PD and CODE0..CODE5 come from sky130_fd_sc_hd__buf_2 cells on VDD, PD released
* at 0.1 us with a 200 ps edge at the buffer's input; CLK drives a buf_2 and 20 fF. No initial condition.
*   rdy_us              = RDY's rise through mid-rail, in us from the release
*   first_edge_us       = the first rising mid-rail CLK crossing, in us from the release
*   vref_err_at_rdy_pct = |VREF at RDY's rise - VREF over 5.5-6 us| / VREF over 5.5-6 us
* Also printed: mend, the detector's node m over 5.5-6 us (near VSS at rest; near a threshold while it holds C_T
* reset). A run in which RDY or CLK never rises ends in an error: its measure finds no crossing.
.option klu
.param code=63
.include $ROOT/cells/lirampclock.spice
.csparam vddp={vdd}
Vbat vbat 0 {vbat}
Vdd vdd 0 {vdd}
Vpdi pdi 0 PWL(0 {vdd} 0.1u {vdd} 0.1002u 0)
* code bits, bit k of the parameter code at the VDD level
Vb0 n0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vb1 n1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vb2 n2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vb3 n3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vb4 n4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vb5 n5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Xbpd pdi 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
Xb0 n0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
Xb1 n1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
Xb2 n2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
Xb3 n3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
Xb4 n4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
Xb5 n5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
Xdut vbat vdd 0 pd c0 c1 c2 c3 c4 c5 clk lirampclock
Xl clk 0 0 vdd vdd clko sky130_fd_sc_hd__buf_2
Cl clk 0 20f
.control
set num_threads=1
save v(clk) v(xdut.rdy) v(xdut.vref) v(xdut.xbias.xc.m) v(xdut.xbias.xc.t)
tran 1n 6u
let vm = 0.5*vddp
meas tran trdy when v(xdut.rdy)=$&vm rise=1
meas tran tclk when v(clk)=$&vm rise=1
meas tran mend avg v(xdut.xbias.xc.m) from=5.5u to=6u
meas tran vrend avg v(xdut.vref) from=5.5u to=6u
meas tran vrrdy find v(xdut.vref) when v(xdut.rdy)=$&vm rise=1
let rdy_us = (trdy - 0.1001u)*1e6
let first_edge_us = (tclk - 0.1001u)*1e6
let vref_err_at_rdy_pct = abs(vrrdy - vrend)/vrend*100
echo "rdy_us = $&rdy_us"
echo "first_edge_us = $&first_edge_us"
echo "vref_err_at_rdy_pct = $&vref_err_at_rdy_pct"
.endc
.end

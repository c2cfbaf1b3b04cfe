lrc_phase bench
* Latch delays, discharge delay tau_d, release, PD/RDY hold
* OUTA/OUTB come as comparator-like pulses (0.3 ns edges) through 1 kOhm; PD and RDY through 1 kOhm with
* 0.2 ns edges. Loads: DISA and DISB each drive the DIS gate of an lrc_capdac (code 31, its ramp charged by
* a bench 8 uA source, the macro's ramp current); CLK drives a kit sky130_fd_sc_hd__buf_2 plus 20 fF; SELAN
* and SELBN each drive the gate of a g5v0d10v5 pfet as lrc_rampsrc's switches (W=1 L=0.5, source and body at
* 1.6 V, the switch's k) plus 12 fF of route.
* Timeline: 0-20 ns RDY = 0 with an OUTA pulse at 5 ns (must be ignored); RDY rises at 20 ns; OUTA at 30 ns
* sets CLK; OUTB at 80 ns resets it; OUTA at 130 ns sets it again; PD rises at 140 ns while CLK = 1; an
* OUTA pulse at 155 ns during PD (must be ignored). The block has its own supply source to read its PD current.
* Release: outa_release_ns = OUTA to DISB falling, outb_release_ns = OUTB to DISA falling (the block's part of
* tau); release_a_ns and release_b_ns are taken from CLK and come out negative, as the release edge leaves the
* latch before the CLK buffer.
* Ramp-current select: gap_set_ns = SELBN falling - SELAN rising (through VDD/2) after OUTA, gap_reset_ns =
* SELAN falling - SELBN rising after OUTB (break before make: both positive); sel_hold_ok = 1 when SELBN is
* above 90 % of VDD in both holds and SELAN below 10 % once the OUTA pulse inside each hold has ended (13-19 ns,
* 163-170 ns): ramp A selected. An OUTA pulse in a hold turns SELAN off as it clears Qb; the comparator pair
* parks OUTA low in both holds.
.option rshunt=1e12
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}
Vpd  pd0  0 pwl(0 0 140n 0 140.2n {vdd})
Rpd  pd0 pd 1k
Vrdy rdy0 0 pwl(0 0 20n 0 20.2n {vdd})
Rrdy rdy0 rdy 1k
Va outa0 0 pwl(0 0 5n 0 5.3n {vdd} 11n {vdd} 11.3n 0 30n 0 30.3n {vdd} 36n {vdd} 36.3n 0
+ 130n 0 130.3n {vdd} 136n {vdd} 136.3n 0 155n 0 155.3n {vdd} 161n {vdd} 161.3n 0)
Ra outa0 outa 1k
Vb outb0 0 pwl(0 0 80n 0 80.3n {vdd} 86n {vdd} 86.3n 0)
Rb outb0 outb 1k

X1 vddp 0 pd rdy outa outb disa disb clk sela selb lrc_phase

* loads: the two discharge switches (code 31 capdacs), the clock buffer
XA ra vdd 0 disa dh dh dh dh dh 0 lrc_capdac
XB rb vdd 0 disb dh dh dh dh dh 0 lrc_capdac
Rdh dh vdd 1k
Ira 0 ra 8u
Irb 0 rb 8u
XBUF clk 0 0 vdd vdd clkout sky130_fd_sc_hd__buf_2
Cclk clk 0 20f
Cout clkout 0 5f
Vk k 0 1.6
XSa ka sela k k sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XSb kb selb k k sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
Rka ka 0 100k
Rkb kb 0 100k
Cwsa sela 0 12f
Cwsb selb 0 12f

.control
set num_threads=1
save v(vdd) v(clk) v(disa) v(disb) v(outa) v(outb) v(pd) v(ra) v(sela) v(selb) i(vddp)
tran 20p 170n
let vh = 0.5*v(vdd)[0]
let vlo = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]
meas tran tda trig v(outa) val=$&vh rise=1 td=25n targ v(clk) val=$&vh rise=1 td=25n
meas tran tdb trig v(outb) val=$&vh rise=1 td=75n targ v(clk) val=$&vh fall=1 td=75n
meas tran tau_a trig v(clk) val=$&vh rise=1 td=25n targ v(disa) val=$&vh rise=1 td=25n
meas tran tau_b trig v(clk) val=$&vh fall=1 td=75n targ v(disb) val=$&vh rise=1 td=75n
meas tran trel_b trig v(clk) val=$&vh rise=1 td=25n targ v(disb) val=$&vh fall=1 td=25n
meas tran trel_a trig v(clk) val=$&vh fall=1 td=75n targ v(disa) val=$&vh fall=1 td=75n
* the block's part of tau: comparator output to the other ramp's release
meas tran tsb trig v(outa) val=$&vh rise=1 td=25n targ v(disb) val=$&vh fall=1 td=25n
meas tran tsa trig v(outb) val=$&vh rise=1 td=75n targ v(disa) val=$&vh fall=1 td=75n
meas tran tlow trig v(clk) val=$&vh rise=1 td=125n targ v(ra) val=0.02 fall=1 td=125n
meas tran vra find v(ra) at=130n
meas tran tpd trig v(pd) val=$&vh rise=1 targ v(clk) val=$&vh fall=1 td=138n
* hold: RDY = 0 (1-19 ns, OUTA pulse inside) and PD = 1 (145-170 ns, OUTA pulse inside)
meas tran clk1 max v(clk) from=1n to=19n
meas tran disa1 min v(disa) from=1n to=19n
meas tran disb1 min v(disb) from=1n to=19n
meas tran clk2 max v(clk) from=145n to=170n
meas tran disa2 min v(disa) from=145n to=170n
meas tran disb2 min v(disb) from=145n to=170n
meas tran ipd avg i(vddp) from=165n to=170n
* select: break and make after each comparator edge, and the hold states
meas tran sbk1 when v(sela)=$&vh rise=1 td=25n
meas tran smk1 when v(selb)=$&vh fall=1 td=25n
meas tran sbk2 when v(selb)=$&vh rise=1 td=75n
meas tran smk2 when v(sela)=$&vh fall=1 td=75n
meas tran sela1 max v(sela) from=13n to=19n
meas tran selb1 min v(selb) from=1n to=19n
meas tran sela2 max v(sela) from=163n to=170n
meas tran selb2 min v(selb) from=145n to=170n
let sel_hold_ok = 0
if (sela1 < vlo) & (sela2 < vlo) & (selb1 > vhi) & (selb2 > vhi)
  let sel_hold_ok = 1
end
let gap_set_ns = (smk1 - sbk1)*1e9
let gap_reset_ns = (smk2 - sbk2)*1e9
let pd_hold_ok = 0
if (clk1 < vlo) & (clk2 < vlo) & (disa1 > vhi) & (disb1 > vhi) & (disa2 > vhi) & (disb2 > vhi)
  let pd_hold_ok = 1
end
let tau_d_ns = tau_a*1e9
let tau_d_b_ns = tau_b*1e9
let outa_clk_ns = tda*1e9
let outb_clk_ns = tdb*1e9
let release_a_ns = trel_a*1e9
let release_b_ns = trel_b*1e9
let outa_release_ns = tsb*1e9
let outb_release_ns = tsa*1e9
let ramp_low_ns = tlow*1e9
let pd_clk_ns = tpd*1e9
let ipd_na = -ipd*1e9
echo "tau_d_ns = $&tau_d_ns"
echo "tau_d_b_ns = $&tau_d_b_ns"
echo "outa_clk_ns = $&outa_clk_ns"
echo "outb_clk_ns = $&outb_clk_ns"
echo "release_a_ns = $&release_a_ns"
echo "release_b_ns = $&release_b_ns"
echo "outa_release_ns = $&outa_release_ns"
echo "outb_release_ns = $&outb_release_ns"
echo "ramp_at_set_v = $&vra"
echo "ramp_low_ns = $&ramp_low_ns"
echo "pd_clk_ns = $&pd_clk_ns"
echo "pd_hold_ok = $&pd_hold_ok"
echo "ipd_na = $&ipd_na"
echo "gap_set_ns = $&gap_set_ns"
echo "gap_reset_ns = $&gap_reset_ns"
echo "sel_hold_ok = $&sel_hold_ok"
.endc
.end

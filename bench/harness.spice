* Bench harness
* Shared by the whole-macro benches: stimulus and loads only, never part of the product.

* lrc_tb_code: CODE0..CODE5 at the VDD level, each through 500 Ohm (a register's output impedance).
* Bit k of the parameter code is floor(code/2^k) mod 2.
.subckt lrc_tb_code C0 C1 C2 C3 C4 C5 VSS params: code=0 lvl=1.8
Vb0 n0 VSS {lvl*(floor(code/1)-2*floor(code/2))}
Vb1 n1 VSS {lvl*(floor(code/2)-2*floor(code/4))}
Vb2 n2 VSS {lvl*(floor(code/4)-2*floor(code/8))}
Vb3 n3 VSS {lvl*(floor(code/8)-2*floor(code/16))}
Vb4 n4 VSS {lvl*(floor(code/16)-2*floor(code/32))}
Vb5 n5 VSS {lvl*(floor(code/32)-2*floor(code/64))}
Rb0 n0 C0 500
Rb1 n1 C1 500
Rb2 n2 C2 500
Rb3 n3 C3 500
Rb4 n4 C4 500
Rb5 n5 C5 500
.ends lrc_tb_code

* lrc_tb_clkload: the CLK load, a sky130_fd_sc_hd__buf_2 and 20 fF of route.
* VDDL feeds the buffer apart from the macro, so that supply currents count the macro alone.
.subckt lrc_tb_clkload CLK VDDL VSS
Xb CLK VSS VSS VDDL VDDL CLKO sky130_fd_sc_hd__buf_2
Cr CLK VSS 20f
.ends lrc_tb_clkload

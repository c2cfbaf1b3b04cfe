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

* lrc_tb_code3: CODE0..CODE5 at the VDD level through 500 Ohm, holding code c1, then c2 from t2 and c3 from t3,
* each change a 0.2 ns edge (a register loaded mid-run).
.subckt lrc_tb_code3 C0 C1 C2 C3 C4 C5 VSS params: c1=0 c2=0 c3=0 t2=1 t3=2 lvl=1.8
Vb0 n0 VSS PWL(0 {lvl*(floor(c1/1)-2*floor(c1/2))} {t2} {lvl*(floor(c1/1)-2*floor(c1/2))}
+ {t2+0.2n} {lvl*(floor(c2/1)-2*floor(c2/2))} {t3} {lvl*(floor(c2/1)-2*floor(c2/2))}
+ {t3+0.2n} {lvl*(floor(c3/1)-2*floor(c3/2))})
Vb1 n1 VSS PWL(0 {lvl*(floor(c1/2)-2*floor(c1/4))} {t2} {lvl*(floor(c1/2)-2*floor(c1/4))}
+ {t2+0.2n} {lvl*(floor(c2/2)-2*floor(c2/4))} {t3} {lvl*(floor(c2/2)-2*floor(c2/4))}
+ {t3+0.2n} {lvl*(floor(c3/2)-2*floor(c3/4))})
Vb2 n2 VSS PWL(0 {lvl*(floor(c1/4)-2*floor(c1/8))} {t2} {lvl*(floor(c1/4)-2*floor(c1/8))}
+ {t2+0.2n} {lvl*(floor(c2/4)-2*floor(c2/8))} {t3} {lvl*(floor(c2/4)-2*floor(c2/8))}
+ {t3+0.2n} {lvl*(floor(c3/4)-2*floor(c3/8))})
Vb3 n3 VSS PWL(0 {lvl*(floor(c1/8)-2*floor(c1/16))} {t2} {lvl*(floor(c1/8)-2*floor(c1/16))}
+ {t2+0.2n} {lvl*(floor(c2/8)-2*floor(c2/16))} {t3} {lvl*(floor(c2/8)-2*floor(c2/16))}
+ {t3+0.2n} {lvl*(floor(c3/8)-2*floor(c3/16))})
Vb4 n4 VSS PWL(0 {lvl*(floor(c1/16)-2*floor(c1/32))} {t2} {lvl*(floor(c1/16)-2*floor(c1/32))}
+ {t2+0.2n} {lvl*(floor(c2/16)-2*floor(c2/32))} {t3} {lvl*(floor(c2/16)-2*floor(c2/32))}
+ {t3+0.2n} {lvl*(floor(c3/16)-2*floor(c3/32))})
Vb5 n5 VSS PWL(0 {lvl*(floor(c1/32)-2*floor(c1/64))} {t2} {lvl*(floor(c1/32)-2*floor(c1/64))}
+ {t2+0.2n} {lvl*(floor(c2/32)-2*floor(c2/64))} {t3} {lvl*(floor(c2/32)-2*floor(c2/64))}
+ {t3+0.2n} {lvl*(floor(c3/32)-2*floor(c3/64))})
Rb0 n0 C0 500
Rb1 n1 C1 500
Rb2 n2 C2 500
Rb3 n3 C3 500
Rb4 n4 C4 500
Rb5 n5 C5 500
.ends lrc_tb_code3

* lrc_tb_clkload: the CLK load, a sky130_fd_sc_hd__buf_2 and 20 fF of route.
* VDDL feeds the buffer apart from the macro, so that supply currents count the macro alone.
.subckt lrc_tb_clkload CLK VDDL VSS
Xb CLK VSS VSS VDDL VDDL CLKO sky130_fd_sc_hd__buf_2
Cr CLK VSS 20f
.ends lrc_tb_clkload

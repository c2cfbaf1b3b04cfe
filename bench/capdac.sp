lrc_capdac bench
* Capacitance on RAMP per code from a constant-current ramp, and the discharge time
* Each code is its own lrc_capdac instance, charged by a bench current source of 8 uA (the ramp current of
* the macro) after its discharge switch is released through 1 kOhm from a bench source with a 0.2 ns edge.
* C(D) = I * t(0.1 V -> 0.9 V) / 0.8 V (the ramp's working range up to VREF). Code bits reach their gates
* through 1 kOhm from VDD or VSS. Strings' inner nodes have no DC path: rshunt 1e12 Ohm (35 ms on a plate).
* The last instance (code 63 plus 30 fF for the comparator input and source output, estimate) is charged
* past 1.15 V and then discharged with the 8 uA still flowing in: dis_ns = DIS at half VDD to RAMP < 20 mV.
* dc is the array's own offset, Coff and the off bits; the ramp node's load in the macro (the comparator's
* inputs, lrc_rampsrc's output, the route) adds to it: the tau bench's dc_ramp gives Dc with that load.
.option rshunt=1e12
Vdd vdd 0 {vdd}
Vdis disb 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
Vdis2 disb2 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 100n 0 100.2n {vdd})

* code 0
X0 r0 vdd 0 dis0 d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 lrc_capdac
Rdis0 dis0 disb 1k
Rd0_0 d0_0 0 1k
Rd0_1 d0_1 0 1k
Rd0_2 d0_2 0 1k
Rd0_3 d0_3 0 1k
Rd0_4 d0_4 0 1k
Rd0_5 d0_5 0 1k
I0 0 r0 8u
* code 7
X1 r1 vdd 0 dis1 d1_0 d1_1 d1_2 d1_3 d1_4 d1_5 lrc_capdac
Rdis1 dis1 disb 1k
Rd1_0 d1_0 vdd 1k
Rd1_1 d1_1 vdd 1k
Rd1_2 d1_2 vdd 1k
Rd1_3 d1_3 0 1k
Rd1_4 d1_4 0 1k
Rd1_5 d1_5 0 1k
I1 0 r1 8u
* code 8
X2 r2 vdd 0 dis2 d2_0 d2_1 d2_2 d2_3 d2_4 d2_5 lrc_capdac
Rdis2 dis2 disb 1k
Rd2_0 d2_0 0 1k
Rd2_1 d2_1 0 1k
Rd2_2 d2_2 0 1k
Rd2_3 d2_3 vdd 1k
Rd2_4 d2_4 0 1k
Rd2_5 d2_5 0 1k
I2 0 r2 8u
* code 15
X3 r3 vdd 0 dis3 d3_0 d3_1 d3_2 d3_3 d3_4 d3_5 lrc_capdac
Rdis3 dis3 disb 1k
Rd3_0 d3_0 vdd 1k
Rd3_1 d3_1 vdd 1k
Rd3_2 d3_2 vdd 1k
Rd3_3 d3_3 vdd 1k
Rd3_4 d3_4 0 1k
Rd3_5 d3_5 0 1k
I3 0 r3 8u
* code 16
X4 r4 vdd 0 dis4 d4_0 d4_1 d4_2 d4_3 d4_4 d4_5 lrc_capdac
Rdis4 dis4 disb 1k
Rd4_0 d4_0 0 1k
Rd4_1 d4_1 0 1k
Rd4_2 d4_2 0 1k
Rd4_3 d4_3 0 1k
Rd4_4 d4_4 vdd 1k
Rd4_5 d4_5 0 1k
I4 0 r4 8u
* code 31
X5 r5 vdd 0 dis5 d5_0 d5_1 d5_2 d5_3 d5_4 d5_5 lrc_capdac
Rdis5 dis5 disb 1k
Rd5_0 d5_0 vdd 1k
Rd5_1 d5_1 vdd 1k
Rd5_2 d5_2 vdd 1k
Rd5_3 d5_3 vdd 1k
Rd5_4 d5_4 vdd 1k
Rd5_5 d5_5 0 1k
I5 0 r5 8u
* code 32
X6 r6 vdd 0 dis6 d6_0 d6_1 d6_2 d6_3 d6_4 d6_5 lrc_capdac
Rdis6 dis6 disb 1k
Rd6_0 d6_0 0 1k
Rd6_1 d6_1 0 1k
Rd6_2 d6_2 0 1k
Rd6_3 d6_3 0 1k
Rd6_4 d6_4 0 1k
Rd6_5 d6_5 vdd 1k
I6 0 r6 8u
* code 63
X7 r7 vdd 0 dis7 d7_0 d7_1 d7_2 d7_3 d7_4 d7_5 lrc_capdac
Rdis7 dis7 disb 1k
Rd7_0 d7_0 vdd 1k
Rd7_1 d7_1 vdd 1k
Rd7_2 d7_2 vdd 1k
Rd7_3 d7_3 vdd 1k
Rd7_4 d7_4 vdd 1k
Rd7_5 d7_5 vdd 1k
I7 0 r7 8u
* code 63 (discharge test)
X8 r8 vdd 0 dis8 d8_0 d8_1 d8_2 d8_3 d8_4 d8_5 lrc_capdac
Rdis8 dis8 disb2 1k
Rd8_0 d8_0 vdd 1k
Rd8_1 d8_1 vdd 1k
Rd8_2 d8_2 vdd 1k
Rd8_3 d8_3 vdd 1k
Rd8_4 d8_4 vdd 1k
Rd8_5 d8_5 vdd 1k
I8 0 r8 8u
Cl8 r8 0 30f

.control
set num_threads=1
tran 20p 115n 0 20p
meas tran ta0 when v(r0)=0.1 rise=1
meas tran tb0 when v(r0)=0.9 rise=1
let c0 = 8e-6*(tb0-ta0)/0.8
meas tran ta1 when v(r1)=0.1 rise=1
meas tran tb1 when v(r1)=0.9 rise=1
let c7 = 8e-6*(tb1-ta1)/0.8
meas tran ta2 when v(r2)=0.1 rise=1
meas tran tb2 when v(r2)=0.9 rise=1
let c8 = 8e-6*(tb2-ta2)/0.8
meas tran ta3 when v(r3)=0.1 rise=1
meas tran tb3 when v(r3)=0.9 rise=1
let c15 = 8e-6*(tb3-ta3)/0.8
meas tran ta4 when v(r4)=0.1 rise=1
meas tran tb4 when v(r4)=0.9 rise=1
let c16 = 8e-6*(tb4-ta4)/0.8
meas tran ta5 when v(r5)=0.1 rise=1
meas tran tb5 when v(r5)=0.9 rise=1
let c31 = 8e-6*(tb5-ta5)/0.8
meas tran ta6 when v(r6)=0.1 rise=1
meas tran tb6 when v(r6)=0.9 rise=1
let c32 = 8e-6*(tb6-ta6)/0.8
meas tran ta7 when v(r7)=0.1 rise=1
meas tran tb7 when v(r7)=0.9 rise=1
let c63 = 8e-6*(tb7-ta7)/0.8
meas tran tdis when v(disb2)=0.5*v(vdd) rise=1 from=90n
meas tran tlow when v(r8)=0.02 fall=1 from=100n
meas tran vpre find v(r8) at=100n
let lsb = (c63-c0)/63
let c0_ff = lsb*1e15
let coff_ff = c0*1e15
let dc = c0/lsb
let dnl_7_8_lsb = (c8-c7)/lsb-1
let dnl_15_16_lsb = (c16-c15)/lsb-1
let dnl_31_32_lsb = (c32-c31)/lsb-1
let step_7_8_lsb = (c8-c7)/lsb
let c63_ff = c63*1e15
let dis_ns = (tlow-tdis)*1e9
echo "c0_ff = $&c0_ff"
echo "coff_ff = $&coff_ff"
echo "dc = $&dc"
echo "c63_ff = $&c63_ff"
echo "step_7_8_lsb = $&step_7_8_lsb"
echo "dnl_7_8_lsb = $&dnl_7_8_lsb"
echo "dnl_15_16_lsb = $&dnl_15_16_lsb"
echo "dnl_31_32_lsb = $&dnl_31_32_lsb"
echo "ramp_at_dis_v = $&vpre"
echo "dis_ns = $&dis_ns"
.endc
.end

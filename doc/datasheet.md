# lirampclock datasheet

lirampclock is a 10 MHz relaxation-oscillator hard macro for SKY130 (sky130A). It clocks the switching
converters of a battery power-management chip. It runs from a Li-ion cell (VBAT 3.0-4.1 V) and a 1.8 V rail
(VDD 1.62-1.98 V) over -40 to 125 C. You set its frequency with a 6-bit code, which the calibration
controller lrc_calctrl finds in production against a reference window. This guide tells you how to connect
it, how it behaves, and what has been measured, with the run behind each figure.

## Pins
| pin | direction | domain | what you connect |
|---|---|---|---|
| VBAT | supply | 3.0-4.1 V | the cell; feeds the bias, VREF and the ramp currents (g5v0d10v5 devices) |
| VDD | supply | 1.62-1.98 V | the 1.8 V rail; feeds the comparators, switches and phase logic; it may rise after VBAT |
| VSS | ground | | one ground for both domains |
| PD | input | VDD | 1 = power-down; the macro reads power-down while VDD is absent |
| CODE0..CODE5 | input | VDD | binary frequency code, 0 = fastest, CODE0 the LSB |
| CLK | output | VDD | full-swing clock; characterised into a sky130_fd_sc_hd__buf_2 and 20 fF |

## Operation
Two grounded ramp capacitors charge in turn from mirrored currents. Each is compared with VREF by its own
comparator; the crossing sets a phase latch, which releases the other ramp and discharges this one. The period
is

    T(D) = 2*(R*C(D)*I_VREF/I_RAMP + tau),    C(D) = C0*(D + Dc),    D = CODE[5:0]

- R is about R0/4 of res_high_po; I_VREF and I_RAMP are mixes of a PTAT and a CTAT current from one bias
  whose ratio cancels R's temperature coefficient, so T does not depend on VBAT or on the bias's absolute
  current.
- C0 is one 4 x 4 um cap_mim_m3_1 plate; Dc is the fixed offset (Coff, the off bits, and the ramp node's
  comparator input, ramp source and route), about 64 codes.
- tau is the time from a ramp's crossing to the other ramp's release: comparator, latch, discharge gate and
  switch, 3-5 ns.
- Each comparator's tail is an nfet_01v8_lvt gated by its own ramp, beside a small floor current: it draws its
  full current only as its ramp nears VREF.
- The code is sampled by the ramp that starts next: a code change takes effect within one half period. Change
  it while no calibration window is counted.

## Modes and wake-up
- Power-down (PD = 1, or VDD absent): bias, mirrors and comparators off, the ramp clamp gate at VSS, both ramps
  discharged, CLK = 0. The macro draws its power-down current from both rails.
- Wake-up (PD 1 -> 0): the bias starts; RDY (internal) rises once the bias and VREF have settled; until then
  the ramps stay discharged and the latch reset, so no short pulse leaves the macro. The first CLK edge comes
  when ramp A first crosses VREF, about 1.1 us after release at typical; from the eighth edge every period is
  within 1 % of the settled period.
- Supply order: you may bring VBAT up first with VDD absent (PD then reads as power-down), or VDD late; no ramp
  node rises above 1.98 V in any state.

@WAKEPLOT@

## Characteristics
@CHARS@

## Calibration
lrc_calctrl (rtl/lrc_calctrl.sv, synthesisable SystemVerilog) runs on the macro's own CLK and sets CODE.

| port | direction | function |
|---|---|---|
| clk | input | the macro's CLK |
| rst_n | input | asynchronous reset, active low: idle, code 32, done 0 |
| pd | input | the macro's PD: clears the count and returns to armed at once, keeping the code |
| start | input | loads code_init and starts a calibration (synchronous to clk) |
| code_init[5:0] | input | the start code |
| window | input | your reference, high for 12.8 us (128 periods at 10 MHz), asynchronous to clk |
| code[5:0] | output | to CODE0..CODE5 |
| done | output | 1 when the calibration has ended |

States: reset (idle), armed (waiting for window to rise after a low), counting (a 9-bit saturating count of CLK
while window is high), update, done. window is synchronised by two flops. At each window's fall the update is

    code' = ((code + DOFF) * count >> 7) - DOFF,   clamped to 0..63,

a linear step that would land on 10 MHz if T were exactly proportional to (D + DOFF). DOFF is 64: the
extracted ramp nodes' offset Dc is 64.1 at typical, and the truncating update needs DOFF of 64 or more so that it
does not stop at a low code one step too slow. The controller stops after four windows or as soon as an update
keeps the code. The code holds still while a window is counted. Because CLK stops in power-down, pd clears the
count asynchronously: a window that pd touched is never used for an update and does not count as one of the
four. Start a calibration with PD low and CLK running (the first edge comes about 1.1 us after release).

@CALFIG@

## Jitter
ngspice has no periodic noise analysis and its devices are silent in a transient, so jitter is quoted only as
an estimate from .noise (bench/noise.sp), in two bands:
@JITTER@

## Area
@AREA@

## Curves
@CURVES@

## Not characterised
@NOTCHAR@

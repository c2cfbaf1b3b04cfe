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
- tau is what a half period holds beyond its ramp: the crossing to the other ramp's release (comparator, latch,
  discharge gate) and the switch's turn-off and ramp start. The model takes it from block runs as each half
  period less its own ramp's linear time (tau in the agree bench's parameter files of the CI run of 6a770f6).
- Each comparator's tail is an nfet_01v8_lvt gated by its own ramp, beside a small floor current: it draws its
  full current only as its ramp nears VREF.
- CODE drives the bit switches of both arrays directly: a change reaches the ramp being charged at once, so one
  half period is disturbed (the model takes a change at the next ramp). The controller changes CODE only
  between count windows.

## Modes and wake-up
- Power-down (PD = 1, or VDD absent): bias, mirrors and comparators off, the ramp clamp gate at VSS, both ramps
  discharged, CLK = 0. The macro draws its power-down current from both rails.
- Wake-up (PD 1 -> 0): the bias starts; RDY (internal) rises once a replica of VREF has stopped moving, so
  that VREF is within 0.5 % of its running value at RDY (at most 0.376 % in the startup bench at every
  corner, both temperature ends and both VBAT ends, worst at ff, 125 C, 3.0 V, and at most 0.260 % at the
  crossings over 8 samples, CI run of 0bb910f); until then the ramps stay discharged and the latch reset, so no short pulse leaves the
  macro. VREF steps by up to about 14 % at RDY's edge, as the comparators start, and is back within 1.4 % of its
  running value 0.1 us later and within 0.5 % after 0.2 us (bench wave at tt, ss and ff, code 26, `signoff sim
  bench/dev.toml wave`, on commit 2f35fe9). The first CLK edge comes when ramp A first crosses VREF, about 1.8 us after release at typical and
  at most 2.264 us at the slow corner (CI run of 0bb910f); from the eighth edge every period is within 1 % of
  the settled period. At ss, 125 C, VBAT 4.1 V the start is slowest: over 16 samples of bench wakebuf (code 63,
  1.62 V; row wake_slow_mismatch_first_edge_us, CI run of 0bb910f) RDY came 2.48-2.86 us and the first edge
  2.57-2.95 us after the release, with VREF within 0.168 % at RDY. RDY's detector and the start-up are checked
  over mismatch (see Not characterised for what is not): at fs with res and cap high, -40 C, VDD 1.98 V, VBAT
  4.1 V, where the start-up's node s rests highest, all eight draws of bench wakebuf start (first edge 1.83-2.26 us, code 32, `signoff sim bench/dev.toml wakebuf`
  on commit 3747080).
- Supply order: you may bring VBAT up first with VDD absent (PD then reads as power-down), or VDD late; no ramp
  node rises above 1.98 V in any state. VDD's rise with PD low ends power-down as the PD pin does: with VBAT
  and VDD rising together from 0 in 1 us, or VDD rising in 1 us with VBAT present, the first edge came
  1.36-2.23 us after VDD's rise, every period from the eighth edge within 0.100 % of the settled period and no
  pulse under 49.31 % of it, at tt, ss and ff, codes 0 and 63, with VREF within 0.231 % of its settled value
  at RDY (bench vddrise, CI run of 0bb910f). With both rails rising together in 0.3 or 3 us (tt, code 26) the
  first edge came 1.83 and 1.10 us after VDD's end, with VREF within 0.125 % at RDY (same run). Over longer
  ramps the clock and RDY start before the rails have ended their rise, and the periods from the eighth edge
  include some inside the ramp and some just after its end: with both rails rising together in 8 and 10 us
  (tt, code 26) they were within 0.493 and 0.444 %; at ff, 125 C, code 0, with both rails rising together in
  4.5 and 5 us within 0.359 and 0.812 %, and with VBAT rising alone in 4.5 and 5 us, VDD present, within 0.828
  and 0.775 % (same run); at tt, code 0, VBAT alone in 4.5 us, within 0.875 % (`signoff sim
  signoff/lirampclock.toml vddrise --corner tt`, on commit ec6619b). While VBAT rises, VREF runs high by about
  0.35 % per 0.1 V/us of VBAT's slope at tt, and RDY, when it rises inside the ramp, marks a VREF that far from
  its settled value: 1.727 % in 8 us and 1.294 % in 10 us at tt (missed: signoff/pending). Where RDY must mean
  a settled VREF, hold PD high until both rails have ended their rise. If VDD is present while VBAT rises (as when VDD
  comes from a regulator on VBAT) and PD is low, the bias starts by itself as VBAT rises and has settled when
  VBAT reaches its level (VBAT from 0 to its level in 20 us, VDD present or following VBAT 0.2 V below it: bench poweron, row
  poweron_settle_us). CLK then starts before VBAT reaches 3.0 V: in the whole-macro runs of that ramp its
  first edge came with VBAT at about 1.81 V (ff, 125 C, code 0, VDD following VBAT; 2.08 V with VDD present),
  2.37 V (tt, code 26) and 2.55 V (ss, -40 C, code 63), and over the last 4 us of the run, VBAT at its level,
  it ran at 17.27, 9.974 and 5.518 MHz with no pulse under 49.55 % of the period (`signoff sim bench/dev.toml
  poweronclk` at each corner with vddmode 0 and 1, on commit 2f35fe9). Below 3.0 V its frequency is not
  characterised; hold PD high until VBAT is in range if the clock must not run there. The model starts CLK
  only once VBAT is above 2.8 V.

![Wake-up at tt, 27 C, VBAT 3.7 V, VDD 1.8 V, code 26: VREF, both ramps and CLK from the release of PD](img/wake_tt.png)

The wake-up plot is from `make curves` (doc/plot_curves.py: `signoff sim bench/dev.toml wave --corner tt
--at code=26`, on commit 6a770f6), on transistors with the pair extracted: first edge 1.829 us after release,
periods from 101.50 ns to 100.55 ns by the eighth edge.

## Characteristics
Unless a line says otherwise, every figure is from the CI run of commit ad15396 (`signoff run` on
signoff/lirampclock.toml, signoff/lirampclock_crossings.toml and signoff/lrc_comppair.toml). Figures marked
0bb910f are from the CI run of that commit, the present start-up and detector; it was stopped when the bias
loop's run at tt, 125 C had spent 14 minutes on its operating point (mended in the bench since), after every other bench of
signoff/lirampclock.toml had run and the crossings and the drawn pair had passed. The figures not marked were
not read again from it. "From" says what
made it: T = transistors with the comparator pair extracted from its layout and the other blocks their
schematics; S = transistors, schematic only; X = the drawn pair alone, extracted; M = the model with its
parameters from block runs at the corner; L = the controller's logic. Corners: tt (27 C, VBAT 3.7 V, VDD
1.8 V); ss (res and cap high, -40 C, 3.0 V, 1.62 V) and ff (res and cap low, 125 C, 4.1 V, 1.98 V), each
also at the other temperature and rail ends where the row says so; fs_slow (fs, res and cap high, 125 C, 3.0 V,
1.62 V) and sf_fast (sf, res and cap low, -40 C, 4.1 V, 1.98 V) are the slowest and fastest process crossings;
ss_fast (ss, res and cap low, -40 C, 4.1 V, 1.98 V) and ff_slow (ff, res and cap high, 125 C, 3.0 V, 1.62 V)
are the MOS corners at the other passives' ends; fs_cold_lo and fs_cold_hi are fs at -40 C, 4.1 V, 1.98 V with
res and cap low and high.

| parameter | conditions | figure | worst at | limit | from |
|---|---|---|---|---|---|
| frequency, code 2 | every corner, -40/125 C, both rail ends | 10.212-17.533 MHz | ss, 125 C, 3.0 V, 1.62 V | at least 10 MHz | T |
| frequency, code 61 | every corner, -40/125 C, both rail ends | 5.515-9.757 MHz | ff, -40 C, 4.1 V, 1.98 V | at most 10 MHz | T |
| frequency, code 2 | fs_slow; 8 mismatch samples | 10.166; 10.064-10.247 MHz | sample 2 | at least 10 MHz | T |
| frequency, code 2 | ff_slow | 10.194 MHz | | at least 10 MHz | T |
| frequency, code 61 | sf_fast; 8 mismatch samples | 9.888; 9.763-9.970 MHz | sample 3 | at most 10 MHz | T |
| frequency, code 61 | ss_fast | 9.903 MHz | | at most 10 MHz | T |
| oscillation at fs, -40 C, 4.1 V, 1.98 V | code 32; fs_cold_lo / fs_cold_hi | 12 / 7 full cycles from 3 to 4 us | fs_cold_hi | at least 3 | T |
| frequency at typical | tt, codes 2 / 26 / 61 | 13.355 / 9.972 / 7.303 MHz | | | T |
| oscillation | codes 0, 32, 63, every corner, rail and temperature end | at least 5 full cycles from 3 to 4 us | ss, code 63, -40 C | at least 3 | T |
| frequency change, VBAT 3.0 to 4.1 V | code 32, each corner | 0.042-0.275 % | ff | at most 1.5 % | T |
| frequency change, -40 to 125 C | code 32, tt | 3.127 % (0bb910f) | | at most 2 % (stretch): **missed** | T |
| first CLK edge after PD falls | codes 0 and 63, each corner | 1.619-2.264 us (0bb910f) | ss, code 63 | at most 3 us | T |
| period error from the eighth edge | codes 0 and 63, each corner | at most 0.075 % (0bb910f) | tt, code 0 | at most 1 % | T |
| shortest CLK pulse from wake-up | codes 0 and 63, each corner; code 0 over 10 samples at tt | 49.29 %; 49.11 % of the period (0bb910f) | ss, code 0; tt sample 6 | at least 40 % | T |
| first CLK edge after VDD rises with PD low | VDD 0 to its level in 1 us, with VBAT from 0 or VBAT present; codes 0 and 63, each corner | 1.361-2.234 us (0bb910f) | ss, code 63, VBAT present | at most 3 us | T |
| period error from the eighth edge, VDD rising | as above | at most 0.100 % (0bb910f) | ff, code 63, VBAT present | at most 1 % | T |
| shortest CLK pulse, VDD rising | as above | 49.31 % of the period (0bb910f) | ss, code 0, VBAT from 0 | at least 40 % | T |
| VREF at RDY against its settled value, VDD rising | as above | at most 0.231 % (0bb910f) | ff, code 63, VBAT from 0 | at most 0.5 % | T |
| first CLK edge after both rails rise together | VBAT and VDD from 0 in 0.3, 3, 8 and 10 us, PD low; tt, code 26 | 1.834 us, 1.104 us; 0.744 and 1.519 us before VDD's end in 8 and 10 us (0bb910f) | 0.3 us | at most 3 us | T |
| period error from the eighth edge, both rails rising together | as above | at most 0.493 % (0bb910f) | 8 us (the eighth edge inside the ramp) | at most 1 % | T |
| shortest CLK pulse, both rails rising together | as above | 49.39 % of the period (0bb910f) | 8 us | at least 40 % | T |
| VREF at RDY against its settled value, both rails rising together | as above | 0.125 %, 0.108 %; 1.727 % in 8 us and 1.294 % in 10 us (RDY during the ramp; 0bb910f) | 8 us | at most 0.5 %: **missed** in 8 and 10 us | T |
| first CLK edge, rails rising in 4.5 and 5 us at ff | VBAT and VDD from 0 together, or VBAT from 0 with VDD present; PD low; ff, 125 C, code 0 | 0.357-1.506 us before the rails' end (0bb910f) | 4.5 us, both rails | at most 3 us | T |
| period error from the eighth edge, rails rising in 4.5 and 5 us at ff | as above | at most 0.828 % (0bb910f) | 4.5 us, VBAT alone | at most 1 % | T |
| shortest CLK pulse, rails rising in 4.5 and 5 us at ff | as above | 49.19 % of the period (0bb910f) | 4.5 us, both rails | at least 40 % | T |
| RDY detector's margins at rest, mean less 3 sigma | tt, ss, ff, -40/125 C, 16 samples each; falling / rising side | 9.73 / 9.29 % | ss, -40 C / ff, -40 C | at least 5 % | S |
| comparator delay | ss, 1.62 V, -40/125 C; comparator A at code 0, B at code 63 | 3.20-3.53 ns | 125 C | at most 5 ns | T |
| comparator delay, mismatch | ss, 1.62 V, -40/125 C, 16 samples at each end; A at code 0, B at code 63 | 2.15-4.29 ns | 125 C, sample 11 | at most 5 ns | T |
| comparator delay, mismatch, both comparators at code 63 | as above, A and B at code 63 (later in the same runs) | 1.80-4.30 ns | 125 C, sample 2 | at most 5 ns | T |
| comparator delay, mismatch, both comparators at code 0 | as above, A and B at code 0 (later in the same runs) | 2.56-3.82 ns | -40 C, sample 13 | at most 5 ns | T |
| comparator delay in the whole macro, both comparators at code 63 | ss, 3.0 V, 1.62 V, PD and CODE from sky130_fd_sc_hd__buf_2 cells, 8 samples at each end, every crossing after RDY (outside CI, on commit 9998159: doc/attempts/comp_delay_2.md) | 2.53-5.18 ns: one comparator of one sample reads 5.09-5.18 ns at 125 C | 125 C, sample 4 | at most 5 ns: **missed** | T |
| comparator delay, the pair alone | ss, -40/125 C, code-0 and code-63 slopes | 3.381-3.724 ns | -40 C | at most 5 ns | X |
| CMFB phase margin | every corner, -40/125 C, both stages | 88.5-130.0 deg | ss, 125 C | at least 45 deg | T |
| bias CTAT loop phase margin | every corner, -40/125 C | 75.7-77.9 deg | ff, -40 C | at least 45 deg | S |
| bias start-up to 1 % | the core's PTAT and CTAT currents (through Rb and Rc), not VREF: every corner, -40/125 C, VBAT 3.0/4.1 V; after a 0.3 us VBAT ramp, after the PD release and after VDD rises late | at most 0.610 us (0bb910f) | ss, 125 C, 4.1 V | at most 1 us | S |
| bias start-up to 1 % while VBAT rises slowly | the core's PTAT and CTAT currents: every corner; VBAT from 0 in 20 us, PD low, VDD present or following VBAT; from VBAT's end | 0 us | | at most 1 us | S |
| highest ramp voltage, any state | every corner, -40/125 C, VBAT 3.0/4.1 V | at most 1.897 V (0bb910f) | ff, 125 C, 4.1 V | at most 1.98 V | T |
| total power, both rails | tt, code 26 (9.97 MHz): VBAT 97.7 uW, VDD 75.6 uW | 173.3 uW | | at most 200 uW | T |
| power-down current, both rails | ff, 125 C, 4.1 V, 1.98 V | 0.623 uA | | at most 2 uA | T |
| adaptive comparator current against a fixed-bias copy of equal delay | tt | 15.7 against 88.0 uA: 17.9 % | | at most 40 % (stretch) | T |
| model against transistors, period | codes 0, 32, 63, each corner | at most 0.333 % | ff | at most 1.5 % | M, T |
| calibration error after four windows | every start code, each corner, -40/125 C; fs_slow and sf_fast | at most 1.492 %; 1.288 % and 1.020 % | ss, -40 C | at most 2 % | M, L |
| controller bench failures; unknown outputs after reset | Icarus and Verilator; Icarus | 0; 0 | | 0; 0 | L |
| controller setup / hold slack | routed, slow / fast Liberty corner, 5 % derate, 25 MHz | 22.87 / 0.124 ns | | at least 0 | L |
| controller routing and antenna violations | after the stock flow | 0 | | 0 | L |
| controller leakage | routed, typical Liberty | 1.81 nW | | reported (stretch) | L |
| period jitter, rms (estimate) | tt, white noise (see Jitter) | 36.1 ps | | reported (stretch) | S, T |

The frequency against VBAT and temperature at code 26 and the wake-up are in Curves; the model's f against
code at tt, ss and ff too.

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
ramp nodes' offset Dc, with the pair extracted, is 64.34 at typical (`signoff sim bench/dev.toml tau --corner
tt` on commit d166245), and the truncating update needs DOFF of 64 or more so that it
does not stop at a low code one step too slow. The controller stops after four windows or as soon as an update
keeps the code. The code holds still while a window is counted. Because CLK stops in power-down, pd clears the
count asynchronously: a window that pd touched is never used for an update and does not count as one of the
four. Start a calibration with PD low and CLK running (the first edge comes about 1.8 us after release).

Calibration figures: from every start code 0 to 63, with the window's phase against CLK stepped four ways, the
controller around the model ends within 1.492 % of 10 MHz after at most four windows at every corner and both
temperature ends (worst ss, -40 C), and within 1.288 % at the slowest crossing and 1.020 % at the fastest
(calibrate, CI run of ad15396; the model's parameters from block runs at each corner). The controller's own
bench (calbench: every start code at typical, a start inside a window, PD inside the fourth window and
across a window's fall, start codes 0 to 3 at the slowest crossing, the clamps at 0 and 63) finds 0 failures
under Icarus and Verilator, and its reset test 0 unknown outputs.

One closed loop on transistors at typical, as a record (`make sweep`: bench/calloop.py, the whole macro with
the pair extracted through `signoff sim bench/dev.toml osc --corner tt`, one run per window, the count taken
as floor(f x 12.8 us) and the update stepped by the controller's rule with DOFF 64; run on commit 6a770f6):
code 0 at 13.743 MHz (count 175) to code 23 at 10.311 MHz (count 131) to code 25 at 10.085 MHz (count 129),
which the update keeps: done after three windows, +0.85 % from 10 MHz.

## Jitter
ngspice has no periodic noise analysis and its devices are silent in a transient, so jitter is quoted only as
an estimate from .noise (bench/noise.sp), in two bands:
- period jitter (white): 38.7 ps rms at tt (row jitter_rms_ps, CI run of ad15396, bench/noise.sp). The
  ramp current's noise density read at 10 MHz, near the oscillation frequency (1.08 pA/rtHz), over one ramp
  gives 21.2 ps a crossing; the comparator's input noise integrated from 10 MHz to 10 GHz, which holds its
  whole bandwidth (its -3 dB point is 137 MHz), is 360 uV and gives 17.2 ps a crossing; a period holds two independent crossings.
- long-term wander (flicker and the bias's low-frequency noise): 128 ps rms, quoted apart: the ramp
  current's density at 100 kHz (4.39 pA/rtHz, 83.6 ps) and the comparator's noise from 1 kHz to 10 MHz
  (35.2 ps). The bench adds the mirror gates' noise in I_VREF and I_RAMP as independent, though their ratio
  largely cancels it, so both figures are upper bounds.

## Area
- The drawn comparator pair, lrc_comppair: 10,890 um2 (its bounding box, from LVS in the CI run of ad15396).
  ![The comparator pair's layout: two columns mirrored about the VREF spine](img/lrc_comppair_layout.png)
- The macro, estimated: about 103,600 um2 (0.10 mm2), from `python3 doc/area_estimate.py 10890`: the other
  blocks' devices (16,977 um2 of MIM plates, poly strips and transistors with their margins, 11,289 um2 of it
  in lrc_bias with its long-unit lines) times the routing factor that the drawn pair shows against its own
  devices (5.46), plus the pair. It is an estimate: only the
  pair is drawn.

## Curves
![Frequency against VBAT at tt, 27 C, VDD 1.8 V, code 26](img/f_vs_vbat.png)
![Frequency against temperature at tt, VBAT 3.7 V, VDD 1.8 V, code 26](img/f_vs_temp.png)

f against VBAT and temperature at code 26 (`make curves`: doc/plot_curves.py, `signoff sim bench/dev.toml osc
--corner tt`, transistors, pair extracted; run on commit 6a770f6): 9.950-9.956 MHz over VBAT 3.0-4.1 V;
9.670-9.976 MHz over -40 to 125 C (3.2 % at this code, against the 2.99 % of the stretch row at code 32).

![The model's frequency against code at tt, ss and ff](img/f_vs_code.png)

f against code from the model (`make sweep`: bench/sweep.py on the parameter files of the agree bench in the
CI run of 6a770f6): 13.69 to 7.17 MHz at tt (code 26 nearest 10 MHz, 9.94 MHz), 10.70 to 5.51 MHz at ss
(code 5, 10.02 MHz), 17.21 to 9.32 MHz at ff (code 54, 9.96 MHz).

![CLK, both ramps and VREF at tt, code 26, the last 400 ns of a 4 us run](img/main_tt.png)

The main job (`make`: the wave bench at tt, code 26, transistors, pair extracted; run on commit 6a770f6):
9.953 MHz, duty 49.66 %, 173.7 uW.

## Not characterised
- Layout of everything but the comparator pair: the other blocks are simulated as schematics with estimated
  wire loads, and the macro's area is an estimate.
- Jitter by transient noise: ngspice's devices are silent in a transient; jitter is a .noise estimate.
- Frequency against temperature at other corners than tt, and the temperature drift's stretch row is missed
  (3.13 % at code 32, CI run of 0bb910f).
- RDY's time over mismatch beyond these runs of bench wakebuf (the whole macro with PD and the code from
  sky130_fd_sc_hd__buf_2 cells; `signoff sim bench/dev.toml wakebuf`): in CI, 16 samples at ss, 125 C, 4.1 V,
  1.62 V, code 63 (above); on commit ec6619b, the circuit of 0bb910f, 8 samples at ff with res and cap high,
  125 C, 4.1 V, 1.98 V, code 63: RDY 2.52-2.80 us and the first edge 2.62-2.90 us after the release, VREF within
  0.106 % at RDY; on 3747080, 8 samples at fs with res and cap high, -40 C, 4.1 V, 1.98 V, code 32, where the
  start-up's node s rests highest: RDY 1.76-2.19 us and the first edge 1.83-2.26 us, VREF within 0.286 % at RDY. Not run over mismatch on this design: ss at 3.0 V or at -40 C. RDY by 2.5 us and the
  first edge by 2.7 us, aimed at under the locked 3 us, are not met (signoff/pending, rdy_time_budget). The
  detector's margins at rest are rows (rdy_fall_margin_pct, rdy_rise_margin_pct). VREF at RDY over 16 samples
  of bench startup on the same circuit, outside CI: at most 0.443 % at ff and 0.426 % at fs with res and cap
  low, 125 C, 1.62 V, 3.0 V, the thinnest margins found under the 0.5 % aimed at.
- The rails rising in other times than 1 us: run in CI at tt, code 26, both rails together in 0.3, 3, 8 and
  10 us, and at ff, code 0, both rails together or VBAT alone in 4.5 and 5 us. Outside it, on commit ad15396
  (`signoff sim signoff/lirampclock.toml vddrise --corner ss`, then `--corner ff` and `--corner tt`, each
  running every row's cases at that corner): at ss all of them (periods from the eighth edge within 0.071 %,
  VREF at RDY up to 0.798 % in 10 us); at ff, code 26, in 0.3 to 10 us (periods within 0.515 %, VREF at RDY up
  to 3.288 % in 10 us); at tt, code 0, in 4.5 and 5 us (periods within 0.920 %, VBAT alone in 4.5 us). On
  commit 7736c52, an earlier bias, both rails in 3 us at sf_lo, sf_hi, fs_lo, fs_hi, ss_lo and ff_hi, code 32
  (first edge 0.75-1.84 us after VDD's end, VREF within 0.242 % at RDY), and over 8 mismatch samples at tt,
  code 26 (periods from the eighth edge within 0.125 %). Not run on this design: ramps at the process
  crossings or over mismatch, other ramp times at ff and ss, and other ramp shapes.
- Mismatch beyond the fixed-seed samples of the rows above (16 for the comparator delay, 10 for the wake-up
  pulse, 8 at each crossing).
- The controller's layout is checked by the stock flow only (no LVS of the logic).

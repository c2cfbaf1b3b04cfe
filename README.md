# lirampclock

A 10 MHz relaxation-oscillator hard macro in SKY130 that clocks the switching converters of a battery
power-management chip. It runs from a Li-ion cell (VBAT 3.0-4.1 V) and a 1.8 V rail (VDD 1.62-1.98 V) over
-40 to 125 C, with a power-down pin, a defined wake-up and a 6-bit frequency code that production
calibration sets. Two grounded ramp capacitors are charged in turn by mirrored currents and compared with
VREF; each comparator is adaptively biased: its tail is an nfet_01v8_lvt gated by its own ramp, in parallel
with a small floor current, so it draws its full current only as the ramp nears VREF.

    T(D) = 2*(R*C(D)*I_VREF/I_RAMP + tau),   C(D) = C0*(D + Dc),   D = CODE[5:0]

Every block is a hand-written SPICE subcircuit on the kit's devices (cells/), simulated with ngspice.

## Block diagram
```
 VBAT ──┬──────────────────┬───────────────────┬──────────────────┐            VDD (1.8 V)
 PD ──▶ │ lrc_bias         │ lrc_vref          │ lrc_rampsrc      │
(VDD)   │ const-Gm (PTAT)  │ I_VREF ─▶ R0/4    │ 2 x I_RAMP,      │
        │ + Vgs/R (CTAT),  │  + 1 pF MIM,      │ cascode, clamp,  │
        │ start-up, PD, RDY│  pre-RDY clamp    │ bleed            │
        └─ gates, IFLA/B, RDY ──┐              RAMPA            RAMPB
                                ▼                 │                │
                 ┌───────── lrc_comppair ─────────┴────────────────┴──┐   lrc_capdac x2: MIM plates,
                 │ compA(RAMPA vs VREF)     compB(RAMPB vs VREF)      │◀─ bit switches, discharge
                 └──────────── OUTA ─────────── OUTB ─────────────────┘   switch; CODE[5:0]
                                ▼                 ▼
                 lrc_phase: SR latch, discharge delay, PD and RDY hold ─▶ CLK, DISA, DISB
```

| file | block |
|---|---|
| cells/lrc_bias.spice | constant-Gm PTAT core and CTAT leg (g5v0d10v5 on VBAT), start-up, PD level shifter, clamp gate VCL, floor currents, RDY |
| cells/lrc_vref.spice | I_VREF (PTAT + CTAT mix) into R0/4 of res_high_po, 1 pF MIM, pre-RDY clamp |
| cells/lrc_rampsrc.spice | two cascoded ramp currents with the TC-cancelling mix, clamp and bleed |
| cells/lrc_capdac.spice | 6-bit ramp capacitor from one 4 um x 4 um cap_mim_m3_1 plate, bit and discharge switches |
| cells/lrc_comppair.spice | the two adaptively biased comparators (two stages, resistive CMFB, buffer, rail switch) |
| cells/lrc_phase.spice | SR latch, discharge delay, power-down and RDY hold |
| cells/lirampclock.spice | the top, with estimated route loads (benches include it) |

## Results
The results table is written from the CI run of this landing (see docs/review.md).

## Commands
- `make` runs the main job: the macro at typical (tt, 27 C, VBAT 3.7 V, VDD 1.8 V) on transistors:
  frequency and full-swing cycles at code 29, total power at the code nearest 10 MHz, and a PNG of CLK
  (black), both ramps (blue, red) and VREF (grey) in docs/img/main_tt.png.
- `make test` runs what CI runs: `signoff run` on every configuration in signoff/, whole, after printing
  signoff/pending, the list of what is open.

## Tools this project needs
- `signoff`, the project's sign-off. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
  that everything that failed stands in signoff/pending, and `SIGNOFF FAIL` or `SIGNOFF ERROR` fails CI.
- ngspice (45), the SKY130 kit under `$PDK_ROOT` (sky130A), GNU make and Python 3. The logic and layout
  steps to come use Icarus, Verilator, Yosys, OpenROAD with ORFS, Magic, netgen and KLayout, which CI
  checks for.

## Layout of the project
cells/ (one block a file), bench/ (ngspice decks and their helpers), signoff/ (configuration, the locked
limits copy, pending), docs/ (datasheet, review table, failures), tests/ (cases, fixtures, faults),
.ci/run (CI). rtl/, model/, tb/, flow/ and layout/ are for the calibration controller, the model and the
comparator pair's layout, which are not built yet (signoff/pending).

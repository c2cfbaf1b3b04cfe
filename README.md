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
| cells/lrc_vref.spice | I_VREF (PTAT + CTAT mix) into R0/4 of res_high_po with a centring trim, 1 pF MIM, pre-RDY clamp |
| cells/lrc_rampsrc.spice | two cascoded ramp currents with the TC-cancelling mix, clamp and bleed |
| cells/lrc_capdac.spice | 6-bit ramp capacitor from one 4 um x 4 um cap_mim_m3_1 plate, Coff of whole plates and a series step, bit and discharge switches |
| cells/lrc_comppair.spice | the two adaptively biased comparators (two stages, resistive CMFB, buffer, rail switch); drawn |
| layout/lrc_comppair.py | the comparator pair's layout, a klayout.db script that writes build/gds/lrc_comppair.gds |
| cells/lrc_phase.spice | SR latch, discharge release from the latch, discharge delay, power-down and RDY hold |
| cells/lirampclock.spice | the top, with estimated route loads between the blocks (benches include it) |

## Results
@RESULTS@

doc/datasheet.md is the user guide with the characteristics table and curves; doc/design_review.rst is the
design review table (each finding's failing case, severity, fix and the run that covers it), with the corner
table of T(2) and T(61), the crossing sweep and the CI times; doc/failures.md keeps each design failure with
its cause and fix; doc/design_notes.md has the derivations behind the blocks' sizes.

## Commands
- `make` runs the main job: the macro at typical (tt, 27 C, VBAT 3.7 V, VDD 1.8 V) on transistors with the
  comparator pair extracted (it builds the pair's GDS first): the power bench finds the code nearest 10 MHz
  and its total power, then the wave bench runs code 26 (MAIN_CODE) and prints frequency, duty and power, and
  bench/plot_wave.py draws CLK, both ramps and VREF into doc/img/main_tt.png.
- `make test` runs what CI runs: it prints signoff/pending (the list of what is open), builds the comparator
  pair's layout from layout/lrc_comppair.py, then runs `signoff run` whole on every configuration in
  signoff/: lirampclock.toml (the macro, kind models: every locked row on transistors with the pair extracted
  and the other blocks their schematics, the model's rows, the controller's bench and flow, four planted
  faults), lirampclock_crossings.toml (the bracket and the calibration at the slowest and fastest process
  crossings, nominal and over 8 mismatch samples) and lrc_comppair.toml (the drawn pair alone, kind analog:
  DRC, LVS, extraction, its delay row and the layout fault).
- Outside CI: `make gds` builds the comparator pair's GDS; `make crossings` runs each block's shortest bench
  once at every process crossing that the specification's ranges allow (bench/crossings.sh; its log is
  build/crossings/sweep.log); `make sweep` runs the model's code sweep at tt, ss and ff from the last
  `signoff run` (doc/img/f_vs_code.png) and one closed calibration loop on transistors at typical;
  `make curves` draws the datasheet's transistor curves (f against VBAT and temperature, the wake-up);
  `make params` regenerates the model's parameter files of the test cases (tests/cases/tt and
  tests/cases/slow) from block runs.
- While designing: `signoff sim bench/dev.toml BENCH --corner NAME --at ...` runs one bench at one corner
  (bench/dev.toml has the locked corners and every crossing, and no rows).

## Tools this project needs
- `signoff`, the project's sign-off. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
  that everything that failed stands in signoff/pending, and `SIGNOFF FAIL` or `SIGNOFF ERROR` fails CI.
- ngspice (45), the SKY130 kit under `$PDK_ROOT` (sky130A), KLayout's Python module (on `$PYTHON_EXE`),
  Magic and netgen (which signoff runs for DRC, LVS and extraction), Icarus Verilog and Verilator (the model
  and the controller's bench), Yosys and OpenROAD with ORFS in `$FLOW_HOME` (the controller's flow), GNU make,
  Python 3 with matplotlib (the plots; CI installs it).

## Layout of the project
cells/ (one block a file, and the top lirampclock.spice), layout/ (the comparator pair's klayout.db script and
its plot), bench/ (ngspice decks, command benches and bench/dev.toml), model/ (lirampclock_model.sv, the
real-valued model), rtl/ (lrc_calctrl.sv, the calibration controller), tb/ (the controller's self-checking
bench, its reset test, and the model benches that calibrate and agree run), flow/ (the controller's OpenROAD
flow script), signoff/ (configurations, the locked limits copies, pending), doc/ (datasheet.md,
design_review.rst, failures.md, design_notes.md, img/, attempts/ with the records of attempts not merged),
tests/cases/ (the model's parameter files that the controller's bench reads, generated by `make params`),
tests/faults/ (planted-bug patches), .ci/run (CI).

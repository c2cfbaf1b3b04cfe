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
Every figure below is from `signoff run signoff/lirampclock.toml`, whole, in the CI run of commit 6b499d8
(a clean clone, `bash .ci/run` with an empty HOME), which ended `SIGNOFF OPEN`: what fails stands in
signoff/pending. "Where" is the corner (tt, ss, ff as the locked limits define them) and the row's
parameters at the worst value; every figure is from the schematic (nothing is drawn yet) on transistors.
The model, the controller and its flow are not built yet, so their rows are not measured.

| row | limit | worst | where (corner and parameters) | netlist, status |
|---|---|---|---|---|
| tt_code2_mhz | at least 10 MHz | 13.331 MHz | tt code=2 | met on the schematic |
| tt_code61_mhz | at most 10 MHz | 7.3832 MHz | tt code=61 | met on the schematic |
| oscillates | at least 3  | 5 | ss code=63 temp=-40 vbat=3.0 vdd=1.62 | met on the schematic |
| code2_mhz | at least 10 MHz | 10.412 MHz | ss code=2 temp=125 vbat=3.0 vdd=1.62 | met on the schematic |
| code61_mhz | at most 10 MHz | 9.7035 MHz | ff code=61 temp=-40 vbat=4.1 vdd=1.98 | met on the schematic |
| ramp_ceiling_v | at most 1.98 V | 1.8592 V | ff temp=125 vbat=4.1 | met on the schematic |
| vbat_shift_pct | at most 1.5 % | 0.12716 % | ff | met on the schematic |
| wake_first_edge_us | at most 3 us | 1.4773 us | ss code=63 | met on the schematic |
| wake_settle_pct | at most 1 % | 0.10193 % | tt code=63 | met on the schematic |
| wake_min_pulse_pct | at least 40 % | 49.616 % | ss code=0 | met on the schematic |
| wake_min_pulse_mismatch_pct | at least 40 % | 48.978 % | tt code=0 sample 1 | met on the schematic |
| comp_delay_ns | at most 5 ns | 2.21 ns | ss temp=125 | met on the schematic |
| comp_delay_mismatch_ns | at most 5 ns | 2.946 ns | ss temp=125 sample 2 | met on the schematic |
| cmfb_pm_deg | at least 45 deg | 55.225 deg | ss temp=125 | met on the schematic |
| bias_start_us | at most 1 us | 0.84376 us | ss temp=-40 vbat=3.0 | met on the schematic |
| power_uw | at most 200 uW | 168.24 uW | tt | met on the schematic |
| pd_current_ua | at most 2 uA | 0.83698 uA | ff | met on the schematic |
| cal_err_pct | at most 2 % | - | - | not measured |
| model_agree_pct | at most 1.5 % | - | - | not measured |
| cal_bench_failures | at most 0  | - | - | not measured |
| cal_reset_unknown | at most 0  | - | - | not measured |
| flow_setup_slack_ns | at least 0 ns | - | - | not measured |
| flow_hold_slack_ns | at least 0 ns | - | - | not measured |
| flow_violations | at most 0  | - | - | not measured |
| temp_drift_pct | at most 2 % | 1.8738 % | tt | met on the schematic (stretch) |
| adaptive_ratio_pct | at most 40 % | 14.863 % | tt | met on the schematic (stretch) |
| jitter_rms_ps | no limit ps | 132.42 ps | tt | measured on the schematic (stretch) |
| cal_leakage_nw | no limit nW | - | - | not measured (stretch) |
| comp_pair_area_um2 | no limit um2 | - | - | not measured (stretch) |

The corner table of T(2) and T(61), every row by corner, and what answers each design-review finding are in
docs/review.md; the datasheet is docs/datasheet.md; design failures and their fixes are in docs/failures.md.
Some comments in cells/ and bench/ name `build/dev/h1.toml`, `h2.toml` or `h3.toml`: development
configurations with the same corners and benches as signoff/lirampclock.toml but without its [spice]
options, not kept in the repository; the figures they name are those runs'.

## Commands
- `make` runs the main job: the macro at typical (tt, 27 C, VBAT 3.7 V, VDD 1.8 V) on transistors with the
  comparator pair extracted: total power at the code nearest 10 MHz, then frequency and duty at code 26
  (MAIN_CODE) and a PNG of CLK (black), both ramps (blue, red) and VREF (grey) in doc/img/main_tt.png. It
  needs build/gds/lrc_comppair.gds: run `make gds` first.
- `make test` runs what CI runs: it prints signoff/pending (the list of what is open), builds the comparator
  pair's layout from layout/lrc_comppair.py, then runs `signoff run` whole on every configuration in
  signoff/: lirampclock.toml (the macro, kind models: every locked row, the pair extracted, the other blocks
  their schematics), lirampclock_crossings.toml (the bracket at the slowest and fastest process crossings,
  nominal and over 8 mismatch samples) and lrc_comppair.toml (the drawn pair alone, kind analog: DRC, LVS,
  extraction and its delay row).
- `make gds` builds the comparator pair's GDS; `make crossings` runs each block's shortest bench once at
  every process crossing that the specification's ranges allow (bench/crossings.sh, outside CI, about 15
  minutes on 8 cores; its log is build/crossings/sweep.log).
- While designing: `signoff sim bench/dev.toml BENCH --corner NAME --at ...` runs one bench at one corner
  (bench/dev.toml has the locked corners and every crossing, and no rows).

## Tools this project needs
- `signoff`, the project's sign-off. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
  that everything that failed stands in signoff/pending, and `SIGNOFF FAIL` or `SIGNOFF ERROR` fails CI.
- ngspice (45), the SKY130 kit under `$PDK_ROOT` (sky130A), KLayout's Python module (on `$PYTHON_EXE`),
  Magic and netgen (which signoff runs for DRC, LVS and extraction), GNU make and Python 3. The logic steps
  to come use Icarus, Verilator, Yosys and OpenROAD with ORFS, which CI checks for.

## Layout of the project
cells/ (one block a file), layout/ (the comparator pair's klayout.db script and its plot), bench/ (ngspice
decks, command benches and bench/dev.toml), signoff/ (configurations, the locked limits copies, pending),
doc/ (datasheet.md, design_review.rst, failures.md, img/, attempts/ with a design attempt not merged),
tests/faults/ (planted-bug patches), .ci/run (CI). rtl/, model/, tb/ and flow/ are for the calibration
controller and the model, which are not built yet (signoff/pending).

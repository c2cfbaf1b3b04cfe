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
(VDD)   │ const-Gm (PTAT)  │ I_VREF ─▶ R0/4    │ 1 x I_RAMP,      │
        │ + Vgs/R (CTAT),  │  + 0.25 pF MIM,   │ cascode, steered,│
        │ start-up, PD, RDY│  (long units)     │ clamp, bleed     │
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
| cells/lrc_bias.spice | constant-Gm PTAT core and CTAT leg (g5v0d10v5 on VBAT), driven lines of long mirror units, start-up, PD level shifter, clamp gate VCL, floor currents, RDY from a settling detector on a replica of VREF |
| cells/lrc_vref.spice | I_VREF (PTAT + CTAT mix of long units) into R0/4 of res_high_po with a centring trim, 0.25 pF MIM |
| cells/lrc_rampsrc.spice | one cascoded ramp current (the TC-cancelling mix of long units) steered to the ramp that charges, clamp and bleed |
| cells/lrc_capdac.spice | 6-bit ramp capacitor from one 4 um x 4 um cap_mim_m3_1 plate, Coff of whole plates and a series step, bit and discharge switches |
| cells/lrc_comppair.spice | the two adaptively biased comparators (two stages, resistive CMFB, buffer, rail switch); drawn |
| layout/lrc_comppair.py | the comparator pair's layout, a klayout.db script that writes build/gds/lrc_comppair.gds |
| cells/lrc_phase.spice | SR latch, discharge release from the latch, discharge delay, power-down and RDY hold |
| cells/lirampclock.spice | the top, with estimated route loads between the blocks (benches include it) |

## Results
Every figure below is from the CI run of commit ad15396 (a clean clone, `bash .ci/run` with an empty HOME, 50.9
minutes and 382 CPU-minutes on 8 cores, nothing else running): `signoff run`, whole, on each configuration.
signoff/lirampclock.toml ended `SIGNOFF OPEN` (41 of 42 rows met; vddrise_ramp_vref_at_rdy_pct, VREF at RDY
with both rails rising together in 8 and 10 us, is unmet and listed in signoff/pending; 3 of 3 planted faults
caught);
signoff/lirampclock_crossings.toml ended `SIGNOFF PASS` (10 of 10 rows);
signoff/lrc_comppair.toml ended `SIGNOFF PASS` (DRC, LVS, extraction, its row and the layout fault). Only
`SIGNOFF PASS` is signed off; the budgets and rows not yet met stand in signoff/pending.
Since that run the start-up's pull-downs and the settling detector's reset of C_T changed (ec6619b), and the
row wake_slow_mismatch_first_edge_us was added (16 mismatch samples at ss, 125 C, VBAT 4.1 V). The CI runs of
ec6619b and 0bb910f were stopped at a bias-loop run that did not end (the bench is mended since, in 3747080)
and give no whole table; in the run of 0bb910f the new row read 2.571-2.949 us (limit 3 us), the crossings and
the drawn pair passed, and the rows that the change moves are in doc/datasheet.md, marked 0bb910f. No whole
CI run of the present commit was made.
"Worst" is the figure nearest its limit, "where" its corner (tt, ss, ff as the locked limits define them;
fs_slow, sf_fast, ss_fast, ff_slow, fs_cold_lo and fs_cold_hi the crossings of
signoff/lirampclock_crossings.toml) and parameters, and "from" what made it: transistors (with the comparator
pair extracted from its layout and the other blocks their schematics, or schematic only), the model, the
logic, or the drawn pair alone. A 3sigma row's worst is the samples' mean less three sigma at its place. The
table is doc/results.py's output for that run.

| configuration | row | limit | worst | where | from | status |
|---|---|---|---|---|---|---|
| lirampclock | tt_code2_mhz | at least 10 MHz | 13.355 MHz | tt code=2 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | tt_code61_mhz | at most 10 MHz | 7.3033 MHz | tt code=61 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | oscillates | at least 3 | 5  | ss code=63 temp=-40 vbat=3.0 vdd=1.62 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | code2_mhz | at least 10 MHz | 10.212 MHz | ss code=2 temp=125 vbat=3.0 vdd=1.62 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | code61_mhz | at most 10 MHz | 9.7573 MHz | ff code=61 temp=-40 vbat=4.1 vdd=1.98 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | ramp_ceiling_v | at most 1.98 V | 1.8951 V | ff temp=125 vbat=4.1 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | vbat_shift_pct | at most 1.5 % | 0.27479 % | ff | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | wake_first_edge_us | at most 3 us | 2.3833 us | ss code=63 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | wake_settle_pct | at most 1 % | 0.10953 % | tt code=0 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | wake_min_pulse_pct | at least 40 % | 49.307 % | ss code=0 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | wake_min_pulse_mismatch_pct | at least 40 % | 49.117 % | tt code=0 sample 6 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | comp_delay_ns | at most 5 ns | 3.534 ns | ss temp=125 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | comp_delay_mismatch_ns | at most 5 ns | 4.287 ns | ss temp=125 sample 11 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | cmfb_pm_deg | at least 45 deg | 88.506 deg | ss temp=125 | transistors, the pair extracted (loop opened in it) | met |
| lirampclock | bias_start_us | at most 1 us | 0.79323 us | ss temp=125 vbat=4.1 | transistors, schematic (bias, VREF and ramp sources) | met |
| lirampclock | power_uw | at most 200 uW | 173.35 uW | tt | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | pd_current_ua | at most 2 uA | 0.62274 uA | ff | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | cal_err_pct | at most 2 % | 1.492 % | ss temp=-40 | model, parameters from block runs with the pair extracted | met |
| lirampclock | model_agree_pct | at most 1.5 % | 0.3329 % | ff | model against transistors, the pair extracted | met |
| lirampclock | cal_bench_failures | at most 0 | 0  | tt | logic: the controller around the model (Icarus, Verilator) | met |
| lirampclock | cal_reset_unknown | at most 0 | 0  | tt | logic: the controller around the model (Icarus, Verilator) | met |
| lirampclock | flow_setup_slack_ns | at least 0 ns | 22.871 ns | tt | logic: the routed controller (OpenROAD, sky130_fd_sc_hd) | met |
| lirampclock | flow_hold_slack_ns | at least 0 ns | 0.124 ns | tt | logic: the routed controller (OpenROAD, sky130_fd_sc_hd) | met |
| lirampclock | flow_violations | at most 0 | 0  | tt | logic: the routed controller (OpenROAD, sky130_fd_sc_hd) | met |
| lirampclock | temp_drift_pct | at most 2 % | 3.0846 % | tt | transistors, the pair extracted, other blocks schematic | unmet (stretch) |
| lirampclock | adaptive_ratio_pct | at most 40 % | 17.878 % | tt | transistors, the pair extracted (and its fixed-bias copy) | met (stretch) |
| lirampclock | jitter_rms_ps | no limit | 38.659 ps | tt | transistors, the pair extracted, other blocks schematic | measured (stretch) |
| lirampclock | cal_leakage_nw | no limit | 1.81 nW | tt | logic: the routed controller (OpenROAD, sky130_fd_sc_hd) | measured (stretch) |
| lirampclock | tt_oscillates | at least 3 | 9  | tt code=32 temp=27 vbat=3.7 vdd=1.8 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | poweron_settle_us | at most 1 us | 0 us | tt vddmode=0 | transistors, schematic (bias, VREF and ramp sources) | met |
| lirampclock | vddrise_first_edge_us | at most 3 us | 2.2935 us | ss code=63 vddmode=1 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | vddrise_settle_pct | at most 1 % | 0.08941 % | ff code=0 vddmode=0 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | vddrise_min_pulse_pct | at least 40 % | 49.276 % | ss code=0 vddmode=1 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | vddrise_vref_at_rdy_pct | at most 0.5 % | 0.31679 % | ff code=0 vddmode=0 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | vddrise_ramp_first_edge_us | at most 3 us | 1.8686 us | tt code=26 tramp=3e-07 vddmode=0 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | vddrise_ramp_settle_pct | at most 1 % | 0.37448 % | tt code=26 tramp=1e-05 vddmode=0 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | vddrise_ramp_min_pulse_pct | at least 40 % | 49.364 % | tt code=26 tramp=8e-06 vddmode=0 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | vddrise_ramp_vref_at_rdy_pct | at most 0.5 % | 1.7292 % | tt code=26 tramp=8e-06 vddmode=0 | transistors, the pair extracted, other blocks schematic | unmet |
| lirampclock | vddrise_ramp_ff_first_edge_us | at most 3 us | -0.24058 us | ff code=0 tramp=4.5e-06 vddmode=0 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | vddrise_ramp_ff_settle_pct | at most 1 % | 0.79663 % | ff code=0 tramp=4.5e-06 vddmode=2 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | vddrise_ramp_ff_min_pulse_pct | at least 40 % | 49.125 % | ff code=0 tramp=5e-06 vddmode=0 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | bias_loop_pm_deg | at least 45 deg | 75.669 deg | ff temp=-40 | transistors, schematic (lrc_bias) | met |
| lirampclock | comp_delay_code63_mismatch_ns | at most 5 ns | 4.301 ns | ss temp=125 sample 2 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | comp_delay_code0_mismatch_ns | at most 5 ns | 3.819 ns | ss temp=-40 sample 13 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock | rdy_fall_margin_pct | at least 5 % | 9.7349 % | ss temp=-40, 3sigma of 16 samples | transistors, schematic (lrc_bias) | met |
| lirampclock | rdy_rise_margin_pct | at least 5 % | 9.2904 % | ff temp=-40, 3sigma of 16 samples | transistors, schematic (lrc_bias) | met |
| lirampclock_crossings | slow_crossing_code2_mhz | at least 10 MHz | 10.166 MHz | fs_slow code=2 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock_crossings | slow_crossing_code2_mismatch_mhz | at least 10 MHz | 10.064 MHz | fs_slow code=2 sample 2 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock_crossings | fast_crossing_code61_mhz | at most 10 MHz | 9.8879 MHz | sf_fast code=61 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock_crossings | fast_crossing_code61_mismatch_mhz | at most 10 MHz | 9.9703 MHz | sf_fast code=61 sample 3 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock_crossings | ss_crossing_code61_mhz | at most 10 MHz | 9.9033 MHz | ss_fast code=61 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock_crossings | ff_crossing_code2_mhz | at least 10 MHz | 10.194 MHz | ff_slow code=2 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock_crossings | fs_cold_lo_oscillates | at least 3 | 12  | fs_cold_lo code=32 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock_crossings | fs_cold_hi_oscillates | at least 3 | 7  | fs_cold_hi code=32 | transistors, the pair extracted, other blocks schematic | met |
| lirampclock_crossings | vref_err_at_rdy_pct | at most 0.5 % | 0.15382 % | sf_fast sample 6 | transistors, schematic (bias, VREF and ramp sources) | met |
| lirampclock_crossings | crossing_cal_err_pct | at most 2 % | 1.288 % | fs_slow | model, parameters from block runs with the pair extracted | met |
| lrc_comppair | pair_delay_ns | at most 5 ns | 3.724 ns | ss temp=-40 | the drawn pair alone, extracted | met |
| lrc_comppair | pair_area_um2 | no limit | 10890 um2 | the bounding box of lrc_comppair | the drawn pair's layout | measured (stretch) |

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
  and the other blocks their schematics, the model's rows, the controller's bench and flow, three planted
  faults), lirampclock_crossings.toml (the bracket and the calibration at the slowest and fastest process
  crossings, nominal and over 8 mismatch samples, the ss and ff corners at the other passives' ends, and the
  start at fs, -40 C, 1.98 V, 4.1 V) and lrc_comppair.toml (the drawn pair alone, kind analog:
  DRC, LVS, extraction, its delay row and the layout fault). The three runs go side by side at one priority;
  each log goes to build/ci/NAME.log and is printed whole once all have ended.
- Outside CI: `make gds` builds the comparator pair's GDS; `make crossings` runs each block's shortest bench
  once at every process crossing that the specification's ranges allow (bench/crossings.sh; its log is
  build/crossings/sweep.log); `make sweep` runs the model's code sweep at tt, ss and ff from the last
  `signoff run` (doc/img/f_vs_code.png) and one closed calibration loop on transistors at typical;
  `make curves` draws the datasheet's transistor curves (f against VBAT and temperature, the wake-up);
  `make params` regenerates the model's parameter files of the test cases (tests/cases/tt and
  tests/cases/slow) from block runs; `make mismatch` measures each source of the period's mismatch on its
  own over 12 samples at both worst crossings and prints the review table's F22 table (doc/mismatch.py);
  `python3 doc/citime.py build/signoff/NAME ...` prints each bench's runs and seconds from a whole run.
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

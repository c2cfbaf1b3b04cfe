# Review table

Each finding of the design review of the plan (the design review, F1 to F10) and each case of the second
review, with what the design does about it and the run that answers it. Unless a line names another run,
every figure is from `signoff run signoff/lirampclock.toml` in the CI run of commit 6b499d8 (a clean clone, `bash .ci/run`), schematic netlists; each row of that run is listed with its corner in the last table.

| finding | what the design does | run that answers it | figure |
|---|---|---|---|
| F1 code range cannot bracket 10 MHz | every weight and Coff from one 4 x 4 um cap_mim_m3_1 plate (lrc_capdac); R of res_high_po 0.35 um wide; R's TC cancelled by the PTAT/CTAT mix of I_VREF against I_RAMP (lrc_vref, lrc_rampsrc); ramp node kept light (lrc_rampsrc adds 11 fF), Coff 6 plates, a 0.18-unit trim in R to centre the range | osc: rows code2_mhz and code61_mhz at every corner, rail and temperature end; the corner table below | code 2: 10.41 MHz at worst (ss, 125 C, 3.0 V, 1.62 V); code 61: 9.70 MHz at worst (ff, -40 C, 4.1 V, 1.98 V); met |
| F2 PTAT VREF starves the ramp-gated tail cold | CTAT leg in lrc_bias; VREF flat over temperature; lvt tail sized at ss, -40 C, 1.62 V | comp (rows comp_delay_ns, comp_delay_mismatch_ns, ss, both ends); startup prints vref_v at every corner and both ends | delay 2.21 ns nominal, 2.95 ns over 16 mismatch samples (limit 5); VREF 0.946-1.010 V (see the deviations below) |
| F3 clamp knee and stuck ceiling | one-finger clamp gated by VCL from a replica in lrc_bias, ratioed bleed of I_RAMP/25 | ceiling (row ramp_ceiling_v, every corner, -40/125 C, VBAT 3.0/4.1): running, discharge held off until the ramp stops rising, power-down, VBAT first, VDD late | 1.859 V at worst (stuck, ff, 125 C, 4.1 V); after 11 us with the discharge held off each stuck ramp rises by under 0.2 mV in the last 1 us at every corner; running 1.129 V; met |
| F4 VREF is a bare high-impedance node | 1 pF MIM on VREF driven by R0/4 (115 kOhm) with four times the current; small input pair gates | comp at codes 0 and 63 with both comparators on the real VREF (prints kick_code0_mv, kick_code63_mv); agree at codes 0, 32, 63 | kick -1.9 to +0.44 mV over nominal and 32 mismatch runs (0.19 % of VREF; budget 0.5 %); agree: not built (signoff/pending) |
| F5 plates of different sizes break binary weights | identical plates for every weight; strings of 5, 3 and 2 plates with their orientation chosen for binary steps (second review, case 1) | capdac bench: DNL at the 7/8, 15/16 and 31/32 carries (`signoff sim signoff/lirampclock.toml capdac --corner tt|ss|ff`); agree | DNL +0.14 / -0.02 / +0.32 LSB (tt / ss / ff); C0 4.09 / 4.81 / 3.44 fF; agree: not built |
| F6 the bracket sees Dt, not Doff | the bracket is taken from T(2) at the slow end and T(61) at the fast end with tau included, from transistor runs | as F1 | T(2) 96.0 ns at worst (ss, 125 C), T(61) 103.1 ns at least (ff, -40 C); Dt = 71.2 at tt from T(2) = 75.0 ns and T(61) = 135.4 ns (rows tt_code2_mhz, tt_code61_mhz: k = 1.024 ns a code) |
| F7 wake-up into an unbiased comparator | RDY from lrc_bias (a bias-current timer, held while the start-up runs); ramps discharged, latch reset, OUTA = OUTB = 0 until RDY; a pre-RDY clamp on VREF; comparators' rail switch off until RDY | wake at codes 0 and 63, every corner; its mismatch row (10 samples); startup prints rdy_us and vref_err_at_rdy_pct | first edge 1.48 us at worst; settle 0.10 % from the eighth edge; shortest pulse 49.6 % (48.98 % over mismatch); RDY 0.69-1.42 us; VREF at RDY within -1.11 to +0.25 % (budget 1 %: missed at ss by 0.1 %, see the deviations) |
| F8 VBAT up with VDD absent | PD shifter pulled to power-down while VDD is absent; VCL to VSS in power-down and during the start-up | ceiling and startup with VBAT first and VDD late | ramps at most 6.3 mV with VDD absent (ff, 125 C, 4.1 V); bias settles within 0.84 us of every event (row bias_start_us, limit 1 us) |
| F9 CI budget | 1 ns step limit with reltol 1e-4 (a quarter of the time of 0.1 ns steps for 0.04 % on the period); ceiling's running macro in a 2 us transient of its own; the planted fault aimed at the one-run pd row | the CI log of this run and its run folders' file times | the whole CI run took 20 minutes, 1209 s of it the spec checks and 5 s the planted fault; per bench (wall time, 8 runs at once): osc 783 s (122 runs), wake 241 s (16), supply 143 s (3), ceiling 137 s (12), tempco 107 s, power 105 s, comp 96 s (34), noise 70 s, adaptive 34 s, startup 17 s (12), pd 6 s, cmfb 3 s (6); the top deck runs about 9 s per simulated microsecond on one core (osc at tt, code 26, alone under `signoff sim`: 4.05 us in 36 s) |
| F10 code 63 at ss, 125 C near the count limit | the row counts full-swing cycles from 3 to 4 us; frequency rows carry the bracket | osc, row oscillates | 5 cycles at worst (ss, code 63, -40 C; limit 3); met |

## Second review of the plan
| case | what the design does | run that answers it | figure |
|---|---|---|---|
| 1. stray capacitance in the series MIM strings breaks the binary weights | held for the plan: with strings of 8, 4 and 2 plates the 7-to-8 step is about 2.5 LSB. Plate-to-substrate capacitance is now on every string node and plate in lrc_capdac (estimates from the kit's Magic extraction rules), bits 0-2 are strings of 5, 3 and 2 plates with their plate orientation chosen by search, and bits 3-5 are unit plates turned met3-to-switch so that they lose the same fraction | `python3 bench/capdac_strays.py` (the plan's strings against the design, cap nom/high/low); capdac bench on transistors at tt, ss and ff | plan: DNL +1.51 / +1.37 / +1.67 LSB at 7/8; design: 7-to-8 step 1.14 / 0.98 / 1.32 LSB, worst DNL over all 63 steps 0.33 LSB. Single bits are not binary to a few percent (bit 0 is 4-18 % low, bit 1 4-10 % high): whole-plate strings cannot tune finer. The calibration's behaviour at the 7/8 carry needs the model (signoff/pending) |

## Deviations from the plan's budgets
- VREF network: R0/4 (115 kOhm) with about 8 uA (M = I_RAMP/I_VREF about 1) instead of R0 (460 kOhm) with
  2 uA (M = 4): R0*C_VREF alone (460 ns) left VREF off by several percent at RDY. VBAT power is 116 uW
  against the 90 uW budget (power bench at tt: total 168 uW, row limit 200 uW).
- VREF sits at 0.946-1.010 V over corners and temperature ends (budget 0.86-0.95 V) since the centring trim;
  the tail overdrive only grows with it, and the highest running ramp is 1.129 V (ceiling, ff, 125 C), within
  the ramp's linear range (I_RAMP within 0.3 % up to 1.25 V, lrc_rampsrc).
- VREF at RDY is 1.0-1.1 % low at ss (budget 1 %); the wake rows hold with margin at ss (settle 0.10 %,
  shortest pulse 49.6 %).

## Corner table of T(2) and T(61) (design review F1, F6)
<!-- generated by docs/tables.py from the CI run's values.csv -->
| corner | temp, VBAT, VDD | f(2) MHz | T(2) ns | f(61) MHz | T(61) ns |
|---|---|---|---|---|---|
| tt | -40, 3.0, 1.62 | 13.225 | 75.6 | 7.337 | 136.3 |
| tt | -40, 3.0, 1.98 | 13.393 | 74.7 | 7.387 | 135.4 |
| tt | -40, 4.1, 1.62 | 13.236 | 75.5 | 7.339 | 136.3 |
| tt | -40, 4.1, 1.98 | 13.401 | 74.6 | 7.388 | 135.3 |
| tt | 125, 3.0, 1.62 | 12.993 | 77.0 | 7.241 | 138.1 |
| tt | 125, 3.0, 1.98 | 13.057 | 76.6 | 7.259 | 137.8 |
| tt | 125, 4.1, 1.62 | 13.011 | 76.9 | 7.247 | 138.0 |
| tt | 125, 4.1, 1.98 | 13.075 | 76.5 | 7.264 | 137.7 |
| ss | -40, 3.0, 1.62 | 10.553 | 94.8 | 5.765 | 173.4 |
| ss | -40, 3.0, 1.98 | 10.729 | 93.2 | 5.818 | 171.9 |
| ss | -40, 4.1, 1.62 | 10.564 | 94.7 | 5.769 | 173.3 |
| ss | -40, 4.1, 1.98 | 10.739 | 93.1 | 5.820 | 171.8 |
| ss | 125, 3.0, 1.62 | 10.412 | 96.0 | 5.704 | 175.3 |
| ss | 125, 3.0, 1.98 | 10.470 | 95.5 | 5.720 | 174.8 |
| ss | 125, 4.1, 1.62 | 10.424 | 95.9 | 5.708 | 175.2 |
| ss | 125, 4.1, 1.98 | 10.483 | 95.4 | 5.723 | 174.7 |
| ff | -40, 3.0, 1.62 | 17.050 | 58.7 | 9.643 | 103.7 |
| ff | -40, 3.0, 1.98 | 17.226 | 58.1 | 9.697 | 103.1 |
| ff | -40, 4.1, 1.62 | 17.071 | 58.6 | 9.650 | 103.6 |
| ff | -40, 4.1, 1.98 | 17.248 | 58.0 | 9.703 | 103.1 |
| ff | 125, 3.0, 1.62 | 16.714 | 59.8 | 9.506 | 105.2 |
| ff | 125, 3.0, 1.98 | 16.787 | 59.6 | 9.525 | 105.0 |
| ff | 125, 4.1, 1.62 | 16.738 | 59.7 | 9.513 | 105.1 |
| ff | 125, 4.1, 1.98 | 16.810 | 59.5 | 9.530 | 104.9 |
<!-- end of generated table -->

## Every row of the run, by corner
<!-- generated by docs/tables.py from the CI run's values.csv -->
| row | corner | least | greatest | values | netlist |
|---|---|---|---|---|---|
| adaptive_ratio_pct | tt | 14.86 | 14.86 | 1 | schematic |
| bias_start_us | ff | 0.137 | 0.4865 | 12 | schematic |
| bias_start_us | ss | 0.197 | 0.8438 | 12 | schematic |
| bias_start_us | tt | 0.1567 | 0.6197 | 12 | schematic |
| cmfb_pm_deg | ff | 71 | 120.3 | 4 | schematic |
| cmfb_pm_deg | ss | 55.22 | 80.19 | 4 | schematic |
| cmfb_pm_deg | tt | 60.63 | 93.3 | 4 | schematic |
| code2_mhz | ff | 16.71 | 17.25 | 8 | schematic |
| code2_mhz | ss | 10.41 | 10.74 | 8 | schematic |
| code2_mhz | tt | 12.99 | 13.4 | 8 | schematic |
| code61_mhz | ff | 9.506 | 9.703 | 8 | schematic |
| code61_mhz | ss | 5.704 | 5.82 | 8 | schematic |
| code61_mhz | tt | 7.241 | 7.388 | 8 | schematic |
| comp_delay_mismatch_ns | ss | 0.649 | 2.946 | 64 | schematic |
| comp_delay_ns | ss | 1.766 | 2.21 | 4 | schematic |
| jitter_rms_ps | tt | 132.4 | 132.4 | 1 | schematic |
| oscillates | ff | 9 | 17 | 24 | schematic |
| oscillates | ss | 5 | 11 | 24 | schematic |
| oscillates | tt | 7 | 14 | 24 | schematic |
| pd_current_ua | ff | 0.837 | 0.837 | 1 | schematic |
| power_uw | tt | 168.2 | 168.2 | 1 | schematic |
| ramp_ceiling_v | ff | -7.097e-08 | 1.859 | 16 | schematic |
| ramp_ceiling_v | ss | -2.395e-07 | 1.775 | 16 | schematic |
| ramp_ceiling_v | tt | -1.939e-07 | 1.792 | 16 | schematic |
| temp_drift_pct | tt | 1.874 | 1.874 | 1 | schematic |
| tt_code2_mhz | tt | 13.33 | 13.33 | 1 | schematic |
| tt_code61_mhz | tt | 7.383 | 7.383 | 1 | schematic |
| vbat_shift_pct | ff | 0.1272 | 0.1272 | 1 | schematic |
| vbat_shift_pct | ss | 0.07262 | 0.07262 | 1 | schematic |
| vbat_shift_pct | tt | 0.1023 | 0.1023 | 1 | schematic |
| wake_first_edge_us | ff | 0.8054 | 0.8302 | 2 | schematic |
| wake_first_edge_us | ss | 1.435 | 1.477 | 2 | schematic |
| wake_first_edge_us | tt | 1.055 | 1.088 | 2 | schematic |
| wake_min_pulse_mismatch_pct | tt | 48.98 | 49.95 | 10 | schematic |
| wake_min_pulse_pct | ff | 49.79 | 49.86 | 2 | schematic |
| wake_min_pulse_pct | ss | 49.62 | 49.8 | 2 | schematic |
| wake_min_pulse_pct | tt | 49.72 | 49.86 | 2 | schematic |
| wake_settle_pct | ff | 0.05726 | 0.09809 | 2 | schematic |
| wake_settle_pct | ss | 0.07656 | 0.09834 | 2 | schematic |
| wake_settle_pct | tt | 0.08244 | 0.1019 | 2 | schematic |
<!-- end of generated table -->

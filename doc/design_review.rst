Design review table
===================

Each finding of the design review (F1-F10 from the review of the plan, F11-F16 from the review of the first
cut, F17-F21 from the review of the revised plan, F22-F28 from the review of the drawn design; F12 is the
second review's case) with its failing case, its severity, what the design does about it, and the test or run
that covers it. Severity: *high* means a
row fails or a part can't work; *medium* means a margin that a corner, a crossing or mismatch eats, or a
check that can pass on a wrong result; *low* means a cost, a record or a document.

Unless a cell names another run, a figure is from the CI run named in the section "The run" below:
``signoff run`` on signoff/lirampclock.toml (kind models; the comparator pair extracted from its layout,
every other block its schematic), signoff/lirampclock_crossings.toml and signoff/lrc_comppair.toml (the pair
alone, extracted). Runs named ``bench/dev.toml`` are ``signoff sim bench/dev.toml BENCH`` with the corner and
parameters given.

.. list-table::
   :header-rows: 1
   :widths: 5 20 6 32 37

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it, and its figure
   * - F1
     - The code range can't bracket 10 MHz at the corner and temperature ends (code2_mhz at ss, 125 C;
       code61_mhz at ff, -40 C).
     - high
     - Every weight and Coff from one 4 x 4 um cap_mim_m3_1 plate (lrc_capdac); R of res_high_po 0.35 um
       wide; R's TC cancelled by the PTAT/CTAT mix of I_VREF against I_RAMP; a light ramp node; R trimmed
       to centre the range.
     - osc, rows code2_mhz and code61_mhz at every corner, rail and temperature end: code2_mhz at least 10.402 MHz (ss, 125 C, VBAT 3.0 V, VDD 1.62 V), code61_mhz at most 9.558 MHz (ff, -40 C, 4.1 V, 1.98 V): both met
   * - F2
     - A PTAT VREF starves the ramp-gated tail at ss, -40 C (comp_delay_ns).
     - high
     - CTAT leg in lrc_bias; VREF flat over temperature; lvt tail sized at ss, -40 C, 1.62 V.
     - comp (rows comp_delay_ns, comp_delay_mismatch_ns, ss, both ends), on the extracted pair: comp_delay_ns 3.44-3.90 ns, comp_delay_mismatch_ns 2.67-4.85 ns over 16 samples at each end (limit 5 ns): met. The drawn pair first gave 5.78 ns over mismatch and a stage-2 CMFB margin of 43.9 degrees (CI run of 4b38509); stage 2 got lead capacitors across its CMFB resistors and a tail 1.5 times stage 1's (doc/failures.md)
   * - F3
     - The clamp's knee and its stuck ceiling are one device at two currents (ramp_ceiling_v).
     - high
     - One-finger clamp gated by VCL from a replica in lrc_bias; a ratioed bleed of I_RAMP/25.
     - ceiling (row ramp_ceiling_v, every corner, -40/125 C, VBAT 3.0/4.1; running, discharge held off,
       power-down, VBAT first, VDD late): at most 1.875 V (ff, 125 C, VBAT 4.1 V; limit 1.98 V): met
   * - F4
     - VREF is a bare high-impedance node shared by two comparators (kickback moves the trip with code).
     - medium
     - 1 pF of MIM on VREF driven by R0/4 (about 115 kOhm) with about 8 uA.
     - comp prints kick_code0_mv and kick_code63_mv at ss over 16 samples at each end: -2.18 to +0.66 mV, at most 0.22 % of VREF; the model takes
       VREF at the crossings, kickback included, and agrees at codes 0, 32, 63 (F18).
   * - F5
     - Plates of different sizes break the binary weights at the cap corners.
     - medium
     - Identical plates; strings of 5, 3 and 2 plates with chosen orientation.
     - capdac bench, DNL at the carries (``signoff sim signoff/lirampclock.toml capdac --corner tt|ss|ff``):
       +0.14 / -0.02 / +0.32 LSB. The model takes each bit's weight from the ramp times (bench/modelparams.py),
       so a slip in one bit shows in calibrate: the planted fault capdac_bit_swap fails cal_err_pct (CI, faults: 3 of 3 caught).
   * - F6
     - The bracket sees Dt = Dc + 2 tau/k, not Doff.
     - high
     - The bracket is taken from T(2) at the slow end and T(61) at the fast end, tau included, on
       transistors; tau and Dc reduced (F11).
     - as F1 and F11: f(2) and f(61) in the corner table under "The run"; at the crossings 10.138 MHz (code 2, fs_slow) and 9.891 MHz (code 61, sf_fast)
   * - F7
     - Wake-up releases the latch into an unbiased pair against a lagging VREF (short first pulses).
     - high
     - RDY from lrc_bias once bias and VREF have settled; ramps discharged, latch reset and OUTA = OUTB = 0
       until RDY; a pre-RDY clamp on VREF; the comparators' rail switch; the output NOR's pull-up on the
       switched rail so that OUT can't pulse as RDY opens it (the former pending item comp_wake_glitch).
     - wake at codes 0 and 63, every corner, and its mismatch row (10 samples): first edge 0.81-1.48 us (limit 3), settle 0.06-0.12 % (limit 1 %), least pulse 49.45 % (ss, code 0) and 48.87 % over 10 samples at tt (limit 40 %): met. comp prints
       wake_glitch_v, the highest OUTA/OUTB level between RDY and the first crossings: 0.51-0.63 V with the
       pull-up on VDD (``bench/dev.toml comp --corner ss|ff --samples 16 --at temp=-40,125``, 64 runs, none
       crossing mid-rail), 17-30 mV with it on the switched rail (``comp --corner ss|ff --at temp=125``,
       schematic); in CI: 0.046-0.115 V over the comp runs at ss, both ends, nominal and 16 samples, pair extracted
   * - F8
     - VBAT up with VDD absent leaves PD unreadable and the ramps unguarded.
     - high
     - The PD shifter defaults to power-down while VDD is absent; VCL to VSS in power-down and during the
       start-up.
     - ceiling and startup with VBAT first and VDD late: ramp_ceiling_v as F3, its VBAT-first and VDD-late states included; bias_start_us at most 0.843 us (ss, -40 C, VBAT 4.1 V; limit 1 us): met
   * - F9
     - The CI budget does not close on paper.
     - medium
     - A 1 ns step limit with reltol 1e-4; faults aimed at short benches; the crossing rows only at the two
       worst crossings; the crossing sweep outside CI.
     - the CI log's times, section "CI time" below.
   * - F10
     - Code 63 at ss, 125 C runs near the count limit of the oscillation row.
     - low
     - The row counts full-swing cycles from 3 to 4 us; the frequency rows carry the bracket.
     - osc, row oscillates: at least 5 cycles (ss, code 63, -40 C, 3.0 V, 1.62 V; limit 3): met
   * - F11
     - The bracket misses at a process crossing that the locked corners don't reach: code 61 at 10.03 MHz at
       sf, res and cap low, -40 C, 1.98 V, 4.1 V; code 2 at 10.11 MHz at fs, res and cap high, 125 C, 1.62 V,
       3.0 V.
     - high
     - tau shortened (lrc_phase releases each ramp from the latch node, three gates instead of five, and a
       1 um discharge switch), Dc brought to about 64.5 with a series step in Coff, the pair drawn for low
       wiring capacitance on its signal and ramp nets, and R re-centred; crossing rows in
       signoff/lirampclock_crossings.toml; the sweep over every crossing (``make crossings``).
     - signoff/lirampclock_crossings.toml, nominal rows: slow_crossing_code2_mhz 10.138 MHz (at least 10), fast_crossing_code61_mhz 9.891 MHz (at most 10): met
   * - F12
     - Stray capacitance in the series MIM strings breaks the binary weights (7-to-8 step of about 2.5 LSB
       with strings of 8, 4 and 2 plates).
     - medium
     - Plate-to-substrate strays on every node; strings of 5, 3 and 2 plates with chosen orientation.
     - ``python3 bench/capdac_strays.py`` (worst DNL 0.33 LSB over all 63 steps at cap nom, high, low) and
       the capdac bench as F5. The model's C0, Dc and bit weights come from the ramp times on the real ramp
       nodes (F5).
   * - F13
     - The bias's CTAT loop is a feedback amplifier whose stability was not shown.
     - medium
     - lrc_bias is lrc_bias_core with Mc2's gate on its own port (joined in lrc_bias), so that the loop can be
       opened there with its real loads; bench biasloop (Tian's method) and the row bias_loop_pm_deg of
       signoff/lirampclock.toml (at least 45 degrees, every corner, both temperature ends).
     - biasloop: bias_loop_pm_deg 79.3-81.3 degrees at every corner and both ends (limit 45): met
   * - F14
     - The supply bench can judge a stopped oscillator with a stale measure.
     - medium
     - Each VBAT run counts its own rising edges from its own waveform, clears both edge times before
       measuring and prints them; shift_pct only when all three runs show six edges of their own.
     - A stopped run planted by hand (VDD set to 0 for the 4.1 V run, in copies of the tt run deck of
       ``signoff sim signoff/lirampclock.toml supply --corner tt``, run by ngspice): the former deck printed
       freq_mhz_vbat_4v1 = 2 and shift_pct = 372 from failed measures; the new deck printed "0 rising edges"
       for that run and no shift_pct. Row vbat_shift_pct, extracted pair: 0.081-0.138 % (limit 1.5 %), each of the three runs with its own edges: met
   * - F15
     - Figures in cells/ and docs/ cited development configurations that were not in the repository.
     - low
     - bench/dev.toml (every bench at the locked corners and every crossing, no rows) is the development
       configuration, kept in the repository outside signoff/; figures cite it or a run of signoff/; the
       first cut's figures in doc/failures.md say that they come from runs that were not kept.
     - ``grep -rn 'build/dev' cells bench signoff layout README.md doc`` finds it only in this row and in doc/attempts/f16_buffered_lines.patch, the unmerged attempt's record (its comment lines, kept as they were).
   * - F16
     - The period's mismatch spread is as large as the bracket's margin (I_VREF/I_RAMP sigma 1.96 % over 12
       samples at sf, res and cap low).
     - high
     - Not fixed after three recorded attempts (doc/failures.md): (1) longer mirror units on the bias lines
       (W=2 L=3 to W=1.5 L=20, and W/L below 1): sigma down to 1.37 % at best, but the bias start-up and RDY
       failed (settle 1.04-1.52 us); (2) the range widened instead (tau, Dc: F11), which the mismatch spread
       still exceeds; (3) buffered long-unit lines (doc/attempts/f16_buffered_lines.patch): ratio sigma 0.40 %,
       period sigma 0.80 % (from 1.47 %), but VREF 2-5 % off at RDY and 196 uW. The mismatch rows of the
       crossing configuration stand in signoff/pending with their best figures.
     - signoff/lirampclock_crossings.toml, mismatch rows (8 samples): code 2 at fs_slow 10.039-10.459 MHz (met); code 61 at sf_fast 9.740-10.195 MHz, 3 of 8 samples above 10 MHz: out of reach after three recorded attempts (doc/attempts/fast_crossing_1.md to 3.md), pending with these figures. The period's sigma over the 8 samples at fs_slow is 1.4 %
   * - F17
     - With Doff near 60 the truncating update settles at +2.2 % at the slow end.
     - high
     - Dc kept near 64 at tt (the extracted pair's ramp load included) and the controller's DOFF at 64
       (rtl/lrc_calctrl.sv), so that the truncating update does not stop one code slow at a low code.
     - tau bench's dc_ramp, extracted pair (``signoff sim bench/dev.toml tau --corner tt``): 64.675 at tt (that run on the repaired comparator, before the last R trim, on which dc_ramp does not depend; not part of CI); the model's Dc from the agree bench's block runs in CI, from 0.1 V up to VREF: 65.11 at tt, 62.03 at ss, 69.10 at ff; calbench's
       start codes 0 to 3 at the slow crossing's parameters (tests/cases/slow), and calibrate at every corner,
       both temperature ends and both crossings: calbench 0 failures, its slow-crossing start codes 0 to 3 included; cal_err_pct 0.31-1.54 % (worst ff, 125 C; limit 2 %), crossing_cal_err_pct 1.22 % (fs_slow) and 0.75 % (sf_fast): met
   * - F18
     - A model tau from the comparator alone leaves out the latch and the discharge release.
     - high
     - The model's tau is measured in bench/modelparams.py from a loop of the real blocks (pair extracted) as
       h - k: each half period less its own ramp's time, that is, the crossing to the other ramp's release
       (comparator, latch, CLK buffer, discharge gate) and the switch's turn-off and the ramp's start, at
       codes 0, 32 and 63 and at both supply ends; nothing is fitted.
     - agree, row model_agree_pct (model against the whole circuit at codes 0, 32, 63, every corner): 0.21-0.44 % (worst tt; limit 1.5 %): met
   * - F19
     - Whole Coff plates step Dc by about 8.5 LSB.
     - medium
     - Five plates and a series step (one plate in series with others in parallel).
     - tau bench's dc_ramp as F17; osc at tt, codes 2 and 61: Dc as F17; tt_code2_mhz 13.288 MHz, tt_code61_mhz 7.304 MHz
   * - F20
     - Power-down during a count window corrupts the count.
     - high
     - lrc_calctrl: pd clears the count and the window synchroniser asynchronously and returns the phase to
       armed, keeping the code; a window that pd touched is never used and does not count as one of the four.
     - calbench (Icarus and Verilator): PD inside the fourth window, PD across the fourth window's falling edge
       and across the first's from code 63; row cal_bench_failures: 0 failures under Icarus and Verilator; the planted fault calctrl_shift6 caught
   * - F21
     - Crossing rows at every rail and temperature end don't fit the CI time.
     - medium
     - CI keeps the two worst crossings at their worst rails (nominal and 8 samples); the full sweep is
       ``make crossings`` (bench/crossings.sh).
     - the CI log's time for the crossing configuration: 176 s of spec checks (section "CI time")
   * - F22
     - The bracket misses over mismatch at both crossings: 12 samples of code 2 at fs_slow 9.913-10.459 MHz, of
       code 61 at sf_fast 9.700-10.195 MHz.
     - high
     - Not fixed yet. Each source measured on its own over 12 samples at both crossings (section "Period
       mismatch by source"): the mirror ratio I_VREF/I_RAMP is most of it (1.6-1.9 % of the period), then the
       comparators' offsets (0.4-0.5 %) and tau (0.4-0.8 %, which holds the offsets' delay again); R and C are
       small. One attempt at each of the two large parts (doc/attempts/mirror_ratio_1.md,
       doc/attempts/comp_offset_1.md); neither was kept. The steered ramp source tried for F24 puts both halves
       on one source, which raised the period's sigma from 1.46 to 2.06 % at sf_fast. Second attempts, neither
       kept: every mirror unit W=1.5 L=20 on driven lines of their own cut the ratio's sigma to 0.45 % at sf_lo
       and 0.40 % at fs_hi, but VREF was 2-23 % off at RDY with the RC timer and RDY came at 2.87 us at fs_hi
       with the settling detector (doc/attempts/mirror_ratio_2.md); resistor loads in the comparator's stage 1
       cut its offset to 3.2-3.9 mV (F26). Two attempts at each part are recorded; the row stays pending.
     - ``make mismatch`` (doc/mismatch.py, outside CI); rows slow_crossing_code2_mismatch_mhz and
       fast_crossing_code61_mismatch_mhz of signoff/lirampclock_crossings.toml (8 samples): in the CI run of
       a90ac15, code 2 at fs_slow 10.042-10.462 MHz (met), code 61 at sf_fast 9.743-10.197 MHz (3 of 8 above 10 MHz: out of reach, pending)
   * - F23
     - DOFF comes from estimated strays, not from the extracted capacitance ratios.
     - high
     - Belongs to the next step, the capacitor arrays drawn and extracted; not started. Dc with the ramp
       node's real load is 64.70 at tt on the schematic arrays (tau bench's dc_ramp, ``signoff sim
       bench/dev.toml tau --corner tt``); the steered source tried for F24 gave 64.02, 0.02 above the
       controller's DOFF of 64.
     - none yet; tau bench dc_ramp as named
   * - F24
     - Power had 5 % left (190.4 of 200 uW at tt) and every mismatch cure costs current.
     - high
     - Not fixed. One ramp source steered to the ramp that charges (two g5v0d10v5 pfet switches from the one
       cascode's drain, break before make from lrc_phase's latch) gave 160.9 uW at tt with every other
       figure met on its own benches, but its new device list drew other mismatch samples, and
       comp_delay_mismatch_ns read 5.404 ns in CI (the offset spread of F26); reverted and recorded
       (doc/attempts/power_steering_1.md, doc/failures.md). With the second attempt at the comparator (F26)
       the steered source read 165.7 uW at tt and comp_delay_mismatch_ns 4.885 ns, but that pair was not kept;
       the 180 uW budget stands in signoff/pending.
     - power (row power_uw, tt): 190.5 uW in the CI run of a90ac15 (VBAT 116.0, VDD 74.6; the budget's 180 uW
       not met, pending)
   * - F25
     - CI at 169 of 187 CPU-minutes before any more block is drawn.
     - medium
     - The simulations' truncation tolerance trtol 12 for 7 (an osc run 12-15 % faster, its frequency 0.012 %
       higher) and device bypass (bypass 1: an osc run's device evaluation about 30 % faster, frequencies
       within 0.04 %, comp's delays within 0.03 ns); no locked point dropped. Each configuration's and bench's
       time in section "CI time".
     - the CI log's times (section "CI time"): the CI run of a90ac15 took 38.1 minutes and 224 CPU-minutes on
       this machine, not met (pending row ci_time_budget)
   * - F26
     - A smaller offset bought with a larger stage-1 pair breaks the delay and VREF's kickback.
     - high
     - The offset is measured on its own (bench pair's vos_mv, a slow second ramp in the same run): 6.1-6.9 mV
       sigma at ss and sf_fast. The one attempt (a plain-Vt pair of the same area, longer loads at the same
       W*L) reached 4.2-4.6 mV but 5.4 ns of delay over mismatch, over the locked 5 ns, and was reverted
       (doc/attempts/comp_offset_1.md, doc/failures.md). The second attempt (stage 1's loads two matched
       res_high_po resistors from one common-mode pfet that the CMFB drives, the same pair area) read 3.2-3.9
       mV and 4.469 / 4.882 ns at ss, -40 / 125 C, 168.4 uW with the steered source; in the macro one sample at
       sf_fast, code 2 ran at 28.04 MHz (17.92 MHz with the former pair), and it was not kept
       (doc/attempts/comp_offset_2.md). Not fixed; the 4 mV and 4.5 ns budgets stand in signoff/pending.
     - comp, rows comp_delay_ns and comp_delay_mismatch_ns at ss, both ends: in the CI run of a90ac15
       3.446-3.891 ns and at most 4.844 ns (sample 2 at -40 C); the locked 5 ns met, the 4.5 ns aimed at not
   * - F27
     - Cascodes moved into a shared mirror cell would put ramp-following nodes on routes between blocks.
     - medium
     - Belongs to the next step (the mirror bank drawn). Today each cascode's drain follows its ramp inside
       lrc_rampsrc (ramp_node_cap_ff 11.3 fF, ``signoff sim bench/dev.toml startup --corner tt``); the steered
       source tried for F24 kept the cascode's drain still (7.98 fF).
     - none yet; tau bench dc_ramp and the nominal crossing rows once the bank is drawn
   * - F28
     - A fixed RC timer for RDY can't give VREF within 0.5 % at RDY once the lines settle slower.
     - high
     - Not fixed: RDY still comes from lrc_bias's timer. The startup bench now judges VREF at RDY against the
       running operating point over a 3 us window (the former window held RDY's own edge, doc/failures.md),
       and the crossing configuration holds the new row vref_err_at_rdy_pct (at most 0.5 %, 8 samples at both
       crossings), which stands in signoff/pending. The second attempt at a settling detector (a VREF replica
       whose rate, held still for about 1 us, raises RDY) met the row at both crossings (0.15 and 0.05 % at
       worst over 8 samples), but in the macro RDY never rose in one of 16 samples at ss, -40 C and came at
       2.78 us in another at 125 C; not kept (doc/attempts/rdy_2.md).
     - startup, row vref_err_at_rdy_pct of signoff/lirampclock_crossings.toml: in the CI run of a90ac15
       0.54-3.41 % at fs_slow and 0.36-0.87 % at sf_fast over 8 samples each (not met, pending)

The run
-------

The CI run of commit a90ac15: a clean clone with ../shared beside it, ``bash .ci/run`` with an empty HOME,
38.1 minutes on this 8-core machine (224 CPU-minutes, ``time``'s user figure). signoff/lirampclock.toml ended
``SIGNOFF PASS`` (26 of 26 rows, 3 of 3 faults), signoff/lrc_comppair.toml ``SIGNOFF PASS`` (DRC, LVS,
extraction, pair_delay_ns at most 4.046 ns, area 10,558 um2, the layout fault), and
signoff/lirampclock_crossings.toml ``SIGNOFF OPEN``: fast_crossing_code61_mismatch_mhz (out of reach) and
vref_err_at_rdy_pct, both in signoff/pending. Every figure of signoff/lirampclock.toml's values.csv equals that
of the CI run of commit 106034e (30.0 minutes, 185 CPU-minutes, the same machine); a90ac15 adds documents, the
pending list and sf_fast to vref_err_at_rdy_pct's corners. The design is that of the CI run of ad8a8ca, with
trtol 12 and device bypass in the simulation options. Frequencies and power moved little (power_uw 190.41 to
190.53 uW, code2_mhz 10.402 to 10.404 MHz); small figures and discrete ones moved more (wake_settle_pct's worst
0.125 to 0.187 %, model_agree_pct's 0.444 to 0.470 %, cal_err_pct's 1.544 to 1.075 %).

The tables below are the run's T(2) and T(61) at every corner and crossing, and every row's least and
greatest figure by corner.

.. generated by doc/tables.py from the run's values.csv

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 10 10 10

   * - corner
     - temp, VBAT, VDD
     - f(2) MHz
     - T(2) ns
     - f(61) MHz
     - T(61) ns
   * - tt
     - -40, 3.0, 1.62
     - 13.145
     - 76.1
     - 7.257
     - 137.8
   * - tt
     - -40, 3.0, 1.98
     - 13.381
     - 74.7
     - 7.314
     - 136.7
   * - tt
     - -40, 4.1, 1.62
     - 13.162
     - 76.0
     - 7.260
     - 137.7
   * - tt
     - -40, 4.1, 1.98
     - 13.393
     - 74.7
     - 7.315
     - 136.7
   * - tt
     - 125, 3.0, 1.62
     - 12.932
     - 77.3
     - 7.160
     - 139.7
   * - tt
     - 125, 3.0, 1.98
     - 12.982
     - 77.0
     - 7.167
     - 139.5
   * - tt
     - 125, 4.1, 1.62
     - 12.954
     - 77.2
     - 7.165
     - 139.6
   * - tt
     - 125, 4.1, 1.98
     - 13.003
     - 76.9
     - 7.173
     - 139.4
   * - ss
     - -40, 3.0, 1.62
     - 10.475
     - 95.5
     - 5.700
     - 175.5
   * - ss
     - -40, 3.0, 1.98
     - 10.761
     - 92.9
     - 5.775
     - 173.2
   * - ss
     - -40, 4.1, 1.62
     - 10.489
     - 95.3
     - 5.703
     - 175.3
   * - ss
     - -40, 4.1, 1.98
     - 10.775
     - 92.8
     - 5.777
     - 173.1
   * - ss
     - 125, 3.0, 1.62
     - 10.404
     - 96.1
     - 5.657
     - 176.8
   * - ss
     - 125, 3.0, 1.98
     - 10.468
     - 95.5
     - 5.668
     - 176.4
   * - ss
     - 125, 4.1, 1.62
     - 10.418
     - 96.0
     - 5.661
     - 176.6
   * - ss
     - 125, 4.1, 1.98
     - 10.482
     - 95.4
     - 5.672
     - 176.3
   * - ff
     - -40, 3.0, 1.62
     - 16.910
     - 59.1
     - 9.510
     - 105.2
   * - ff
     - -40, 3.0, 1.98
     - 17.097
     - 58.5
     - 9.556
     - 104.6
   * - ff
     - -40, 4.1, 1.62
     - 16.928
     - 59.1
     - 9.516
     - 105.1
   * - ff
     - -40, 4.1, 1.98
     - 17.117
     - 58.4
     - 9.563
     - 104.6
   * - ff
     - 125, 3.0, 1.62
     - 16.538
     - 60.5
     - 9.351
     - 106.9
   * - ff
     - 125, 3.0, 1.98
     - 16.567
     - 60.4
     - 9.355
     - 106.9
   * - ff
     - 125, 4.1, 1.62
     - 16.563
     - 60.4
     - 9.359
     - 106.9
   * - ff
     - 125, 4.1, 1.98
     - 16.588
     - 60.3
     - 9.362
     - 106.8
   * - fs_slow
     - its own
     - 10.140
     - 98.6
     - -
     - -
   * - sf_fast
     - its own
     - -
     - -
     - 9.897
     - 101.0

.. list-table::
   :header-rows: 1
   :widths: 14 26 8 10 10 6

   * - configuration
     - row
     - corner
     - least
     - greatest
     - values
   * - lirampclock
     - adaptive_ratio_pct
     - tt
     - 17.7
     - 17.7
     - 1
   * - lirampclock
     - bias_loop_pm_deg
     - ff
     - 79.27
     - 81.32
     - 2
   * - lirampclock
     - bias_loop_pm_deg
     - ss
     - 79.51
     - 80.32
     - 2
   * - lirampclock
     - bias_loop_pm_deg
     - tt
     - 79.36
     - 80.81
     - 2
   * - lirampclock
     - bias_start_us
     - ff
     - 0.137
     - 0.4861
     - 12
   * - lirampclock
     - bias_start_us
     - ss
     - 0.197
     - 0.8418
     - 12
   * - lirampclock
     - bias_start_us
     - tt
     - 0.157
     - 0.6186
     - 12
   * - lirampclock
     - cal_bench_failures
     - tt
     - 0
     - 0
     - 1
   * - lirampclock
     - cal_err_pct
     - ff
     - 0.8288
     - 0.8512
     - 2
   * - lirampclock
     - cal_err_pct
     - ss
     - 0.3251
     - 1.075
     - 2
   * - lirampclock
     - cal_err_pct
     - tt
     - 0.7188
     - 0.7922
     - 2
   * - lirampclock
     - cal_leakage_nw
     - tt
     - 1.81
     - 1.81
     - 1
   * - lirampclock
     - cal_reset_unknown
     - tt
     - 0
     - 0
     - 1
   * - lirampclock
     - cmfb_pm_deg
     - ff
     - 91.17
     - 131.9
     - 7
   * - lirampclock
     - cmfb_pm_deg
     - ss
     - 87.69
     - 102.9
     - 8
   * - lirampclock
     - cmfb_pm_deg
     - tt
     - 88.85
     - 111.4
     - 8
   * - lirampclock
     - code2_mhz
     - ff
     - 16.54
     - 17.12
     - 8
   * - lirampclock
     - code2_mhz
     - ss
     - 10.4
     - 10.78
     - 8
   * - lirampclock
     - code2_mhz
     - tt
     - 12.93
     - 13.39
     - 8
   * - lirampclock
     - code61_mhz
     - ff
     - 9.351
     - 9.563
     - 8
   * - lirampclock
     - code61_mhz
     - ss
     - 5.657
     - 5.777
     - 8
   * - lirampclock
     - code61_mhz
     - tt
     - 7.16
     - 7.315
     - 8
   * - lirampclock
     - comp_delay_mismatch_ns
     - ss
     - 2.674
     - 4.844
     - 64
   * - lirampclock
     - comp_delay_ns
     - ss
     - 3.446
     - 3.891
     - 4
   * - lirampclock
     - flow_hold_slack_ns
     - tt
     - 0.124
     - 0.124
     - 1
   * - lirampclock
     - flow_setup_slack_ns
     - tt
     - 22.87
     - 22.87
     - 1
   * - lirampclock
     - flow_violations
     - tt
     - 0
     - 0
     - 1
   * - lirampclock
     - jitter_rms_ps
     - tt
     - 48.07
     - 48.07
     - 1
   * - lirampclock
     - model_agree_pct
     - ff
     - 0.187
     - 0.187
     - 1
   * - lirampclock
     - model_agree_pct
     - ss
     - 0.357
     - 0.357
     - 1
   * - lirampclock
     - model_agree_pct
     - tt
     - 0.4702
     - 0.4702
     - 1
   * - lirampclock
     - oscillates
     - ff
     - 9
     - 18
     - 24
   * - lirampclock
     - oscillates
     - ss
     - 5
     - 11
     - 24
   * - lirampclock
     - oscillates
     - tt
     - 7
     - 13
     - 24
   * - lirampclock
     - pd_current_ua
     - ff
     - 0.5531
     - 0.5531
     - 1
   * - lirampclock
     - power_uw
     - tt
     - 190.5
     - 190.5
     - 1
   * - lirampclock
     - ramp_ceiling_v
     - ff
     - -2.605e-07
     - 1.875
     - 16
   * - lirampclock
     - ramp_ceiling_v
     - ss
     - -1.1e-06
     - 1.775
     - 16
   * - lirampclock
     - ramp_ceiling_v
     - tt
     - -7.488e-07
     - 1.804
     - 16
   * - lirampclock
     - temp_drift_pct
     - tt
     - 2.088
     - 2.088
     - 1
   * - lirampclock
     - tt_code2_mhz
     - tt
     - 13.29
     - 13.29
     - 1
   * - lirampclock
     - tt_code61_mhz
     - tt
     - 7.305
     - 7.305
     - 1
   * - lirampclock
     - tt_oscillates
     - tt
     - 9
     - 9
     - 1
   * - lirampclock
     - vbat_shift_pct
     - ff
     - 0.1375
     - 0.1375
     - 1
   * - lirampclock
     - vbat_shift_pct
     - ss
     - 0.07457
     - 0.07457
     - 1
   * - lirampclock
     - vbat_shift_pct
     - tt
     - 0.1145
     - 0.1145
     - 1
   * - lirampclock
     - wake_first_edge_us
     - ff
     - 0.8053
     - 0.8307
     - 2
   * - lirampclock
     - wake_first_edge_us
     - ss
     - 1.436
     - 1.479
     - 2
   * - lirampclock
     - wake_first_edge_us
     - tt
     - 1.055
     - 1.089
     - 2
   * - lirampclock
     - wake_min_pulse_mismatch_pct
     - tt
     - 48.85
     - 49.95
     - 10
   * - lirampclock
     - wake_min_pulse_pct
     - ff
     - 49.71
     - 49.83
     - 2
   * - lirampclock
     - wake_min_pulse_pct
     - ss
     - 49.43
     - 49.7
     - 2
   * - lirampclock
     - wake_min_pulse_pct
     - tt
     - 49.59
     - 49.79
     - 2
   * - lirampclock
     - wake_settle_pct
     - ff
     - 0.07583
     - 0.1873
     - 2
   * - lirampclock
     - wake_settle_pct
     - ss
     - 0.09418
     - 0.1179
     - 2
   * - lirampclock
     - wake_settle_pct
     - tt
     - 0.124
     - 0.1473
     - 2
   * - lirampclock_crossings
     - crossing_cal_err_pct
     - fs_slow
     - 1.231
     - 1.231
     - 1
   * - lirampclock_crossings
     - crossing_cal_err_pct
     - sf_fast
     - 0.7902
     - 0.7902
     - 1
   * - lirampclock_crossings
     - fast_crossing_code61_mhz
     - sf_fast
     - 9.897
     - 9.897
     - 1
   * - lirampclock_crossings
     - fast_crossing_code61_mismatch_mhz
     - sf_fast
     - 9.743
     - 10.2
     - 8
   * - lirampclock_crossings
     - slow_crossing_code2_mhz
     - fs_slow
     - 10.14
     - 10.14
     - 1
   * - lirampclock_crossings
     - slow_crossing_code2_mismatch_mhz
     - fs_slow
     - 10.04
     - 10.46
     - 8
   * - lirampclock_crossings
     - vref_err_at_rdy_pct
     - fs_slow
     - 0.5399
     - 3.41
     - 8
   * - lirampclock_crossings
     - vref_err_at_rdy_pct
     - sf_fast
     - 0.3613
     - 0.8669
     - 8
   * - lrc_comppair
     - pair_area_um2
     - the
     - 1.056e+04
     - 1.056e+04
     - 1
   * - lrc_comppair
     - pair_delay_ns
     - ss
     - 3.596
     - 4.046
     - 4

.. end of generated tables


Crossings
---------

``make crossings`` (bench/crossings.sh, outside CI) ran each block's shortest bench once at every crossing
that the specification's ranges allow: sf and fs with res and cap low (sf_lo, fs_lo: -40 C, 1.98 V, 4.1 V
by the corners' own rails) and high (sf_hi, fs_hi: 125 C, 1.62 V, 3.0 V), each at -40 and 125 C; ss with res
and cap low (ss_lo); ff with res and cap high (ff_hi); and ff at 125 C with 1.62 V and 3.0 V (the row "ff,
125 C"). It ran on the design of commit cbc4ab5 (the sweep started from a later commit whose changes are
documents and the sweep script's handling of VBAT), 49 bench calls, with JOBS=6; the table is
doc/crossings.py's output for its log. The comparator delay here is the comp bench's at that corner's own
VDD, and the figures are nominal (no mismatch samples). Each case that missed would become a row or a listed
item; none missed.

.. generated by doc/crossings.py from build/crossings/sweep.log

.. list-table::
   :header-rows: 1

   * - corner, temp
     - f(2) MHz
     - f(61) MHz
     - first edge us
     - settle %
     - least pulse %
     - bias settle us
     - comp delay ns
     - pd current uA
   * - sf_lo, -40 C
     - 17.63
     - 9.891
     - 0.721
     - 0.1292
     - 49.55
     - 0.147-0.4848
     - 1.738-1.981
     - 0.006268
   * - sf_lo, 125 C
     - 17.09
     - 9.701
     - 0.7909
     - 0.09655
     - 49.64
     - 0.135-0.4385
     - 2.327-2.671
     - 0.06099
   * - sf_hi, -40 C
     - 10.5
     - 5.635
     - 1.284
     - 0.1286
     - 49.44
     - 0.2069-0.7402
     - 2.632-2.843
     - 0.01258
   * - sf_hi, 125 C
     - 10.38
     - 5.592
     - 1.305
     - 0.02602
     - 49.66
     - 0.197-0.6964
     - 2.905-3.355
     - 0.05208
   * - fs_lo, -40 C
     - 17.28
     - 9.74
     - 0.7951
     - 0.139
     - 49.63
     - 0.157-0.534
     - 1.848-2.136
     - 0.006702
   * - fs_lo, 125 C
     - 16.67
     - 9.492
     - 0.8911
     - 0.0865
     - 49.68
     - 0.141-0.4626
     - 2.441-2.859
     - 0.2747
   * - fs_hi, -40 C
     - 10.32
     - 5.553
     - 1.439
     - 0.1221
     - 49.57
     - 0.242-0.8252
     - 2.686-2.979
     - 0.01138
   * - fs_hi, 125 C
     - 10.14
     - 5.471
     - 1.494
     - 0.0199
     - 49.72
     - 0.221-0.7377
     - 3.039-3.616
     - 0.1913
   * - ss_lo, -40 C
     - 17.01
     - 9.835
     - 1.073
     - 0.1209
     - 49.12
     - 0.1842-0.7797
     - 3.076-3.253
     - 0.01492
   * - ss_lo, 125 C
     - 16.88
     - 9.761
     - 1.112
     - 0.1187
     - 49.4
     - 0.181-0.7608
     - 2.947-3.245
     - 0.03953
   * - ff_hi, -40 C
     - 10.33
     - 5.474
     - 1.072
     - 0.02913
     - 49.8
     - 0.1855-0.5728
     - 1.822-2.264
     - 0.006324
   * - ff_hi, 125 C
     - 10.09
     - 5.392
     - 1.166
     - 0.04435
     - 49.84
     - 0.1669-0.4498
     - 2.573-3.195
     - 0.5526
   * - ff, 125 C
     - 16.52
     - 9.349
     - 0.967
     - 0.07218
     - 49.53
     - 0.153-0.5638
     - 2.215-2.617
     - 0.3058

.. end of generated table

Misses against the specification's limits: none.

Period mismatch by source
-------------------------

Each source of the period's mismatch measured on its own over 12 fixed-seed samples at the fastest crossing
(sf_fast, code 61) and the slowest (fs_slow, code 2), against the period's own sigma there (F22).
``python3 doc/mismatch.py --run`` (``make mismatch``) runs the blocks' benches through bench/dev.toml (startup:
the ratio and R; capdac: C0 and Dc; pair, the drawn pair alone: each comparator's trip point at a slow ramp;
tau: the crossing to the other ramp's start; osc: the period) and turns each into its share of the period's
sigma; its docstring has the formulas. The tau row holds each comparator's delay, which the offsets move
too, so the offsets are counted twice in the root sum of squares; the two sums land near the measured sigma
for that reason and should not be read as a closed budget. The budget is 0.35 % for the ratio, 4 mV of
offset (about 0.26 %), 0.2 % for R, C and tau together, and 0.5 % for the period.

The design as it stands (that of 0dde2bf, two ramp sources; bench pair's vos_mv added):

.. generated by doc/mismatch.py from its runs in build/mismatch

.. list-table::
   :header-rows: 1

   * - source
     - sf_fast, code 61: sigma of the period, %
     - fs_slow, code 2: sigma of the period, %
   * - I_VREF/I_RAMP
     - 1.847
     - 1.745
   * - R
     - 0.157
     - 0.151
   * - C(61) of each array
     - 0.023
     - 0.023
   * - comparator offsets
     - 0.499
     - 0.380
   * - tau (both halves)
     - 0.443
     - 0.648
   * - root sum of squares
     - 1.971
     - 1.906
   * - the period, measured (osc)
     - 1.464 (12 samples, 9.700-10.195 MHz)
     - 1.359 (12 samples, 9.913-10.459 MHz)

sf_fast: T = 100.75 ns, ramp slope at VREF 19.65 mV/ns.
fs_slow: T = 98.42 ns, ramp slope at VREF 23.06 mV/ns.

With one steered ramp source (commit a9a38fd, the attempt of doc/attempts/power_steering_1.md, since
reverted). The same seeds draw other samples once the device list changes, so the two tables are comparable
in their sigmas, not sample by sample:

.. generated by doc/mismatch.py from its runs in build/mismatch

.. list-table::
   :header-rows: 1

   * - source
     - sf_fast, code 61: sigma of the period, %
     - fs_slow, code 2: sigma of the period, %
   * - I_VREF/I_RAMP
     - 1.870
     - 1.613
   * - R
     - 0.157
     - 0.150
   * - C(61) of each array
     - 0.023
     - 0.023
   * - comparator offsets
     - 0.498
     - 0.376
   * - tau (both halves)
     - 0.681
     - 0.760
   * - root sum of squares
     - 2.058
     - 1.828
   * - the period, measured (osc)
     - 2.055 (12 samples, 9.702-10.350 MHz)
     - 1.780 (12 samples, 9.928-10.545 MHz)

sf_fast: T = 100.08 ns, ramp slope at VREF 19.80 mV/ns.
fs_slow: T = 97.74 ns, ramp slope at VREF 23.43 mV/ns.

With one source the ratio's share is the whole I_RAMP's mismatch against I_VREF's, where two sources average
half of it over the two halves: the steering's power saving (F24) needs the ratio's cure first
(doc/attempts/mirror_ratio_1.md has what it needs); it is not built.

Temperature drift
-----------------

temp_drift_pct (stretch, at most 2 %) reads 2.088 % at tt, code 32 (CI run of a90ac15): f falls above 27 C.
Block runs at tt, VBAT 3.7 V, VDD 1.8 V at -40, 27 and 125 C (``signoff sim bench/dev.toml startup tau
--corner tt --at temp=-40,27,125``, on the design of 0dde2bf):

.. list-table::
   :header-rows: 1

   * - temp C
     - VREF V
     - I_RAMP uA
     - VREF/I_RAMP, against 27 C
     - dc_ramp
     - tau20 ns (A, B)
   * - -40
     - 0.98447
     - 7.9245
     - -0.17 %
     - 64.37
     - 3.27, 3.63
   * - 27
     - 0.99569
     - 8.0012
     - 0
     - 64.70
     - 3.52, 3.81
   * - 125
     - 1.00300
     - 7.8970
     - +2.07 %
     - 65.18
     - 4.05, 4.23

The half period is R*C*I_VREF/I_RAMP + tau = C*VREF/I_RAMP + tau. From 27 to 125 C VREF rises 0.73 % while
I_RAMP falls 1.3 % (the 10:7 P/C mix is flat only to first order: I_RAMP peaks near 27 C), so
VREF/I_RAMP rises 2.07 %; Dc grows by 0.5 LSB (the junctions on the ramp) and tau by about 0.5 ns. All three
lengthen the period at 125 C, and below 27 C they nearly cancel. The cure is a resistor whose TC tracks the
mix over the whole range, the temperature-compensation mode that comes later; nothing is changed here.

CI time
-------

From the CI run of commit a90ac15 (a clean clone, nothing else running). Configurations:
signoff/lirampclock.toml 1,541 s of spec checks and 397 s of faults; signoff/lirampclock_crossings.toml 328 s;
signoff/lrc_comppair.toml 22 s; the whole CI 38.1 minutes and 224 CPU-minutes (``time`` of .ci/run), against
the 27 minutes and 150 CPU-minutes aimed at: not met. The CI run of 106034e, the same figures on the same
machine, took 30.0 minutes and 185 CPU-minutes; the CI run of ad8a8ca took 27.9 minutes on an earlier machine.
The machine's speed moves: the flow bench, which runs no ngspice, took 150 s in the run of ad8a8ca, 212 s in
that of 106034e and 250 s in this one. Device bypass (bypass 1) cut eight osc decks run side by side from 148 s
to 110 s on this machine. A clean clone of commit 798134e, which changed only documents and signoff/pending's
reasons after a90ac15, passed ``.ci/run`` in 32.9 minutes and 203 CPU-minutes, also over the aim. Benches:
"span" is the time from the first file written in the bench's first run folder to the last in its last,
"sum" the sum over its run folders (runs go in parallel on 8 cores).

.. generated by doc/citime.py from the run folders

.. list-table::
   :header-rows: 1

   * - configuration, bench
     - runs
     - span s
     - sum s
   * - lirampclock, adaptive
     - 1
     - 110
     - 110
   * - lirampclock, agree
     - 3
     - 377
     - 810
   * - lirampclock, biasloop
     - 6
     - 14
     - 21
   * - lirampclock, calbench
     - 1
     - 19
     - 19
   * - lirampclock, calibrate
     - 6
     - 183
     - 739
   * - lirampclock, ceiling
     - 12
     - 196
     - 934
   * - lirampclock, cmfb
     - 6
     - 10
     - 20
   * - lirampclock, comp
     - 34
     - 166
     - 940
   * - lirampclock, flow
     - 1
     - 250
     - 250
   * - lirampclock, noise
     - 1
     - 80
     - 80
   * - lirampclock, osc
     - 123
     - 1379
     - 5681
   * - lirampclock, pd
     - 1
     - 9
     - 9
   * - lirampclock, power
     - 1
     - 137
     - 137
   * - lirampclock, startup
     - 12
     - 35
     - 195
   * - lirampclock, supply
     - 3
     - 146
     - 368
   * - lirampclock, tempco
     - 1
     - 143
     - 143
   * - lirampclock, wake
     - 16
     - 276
     - 1133
   * - lirampclock_crossings, calibrate
     - 2
     - 178
     - 260
   * - lirampclock_crossings, osc
     - 18
     - 171
     - 1005
   * - lirampclock_crossings, startup
     - 16
     - 57
     - 227
   * - lrc_comppair, pair
     - 2
     - 8
     - 16

Summed over every bench: 13096 s (218.3 CPU-minutes).

osc's 123 whole-circuit runs (every code, rail and temperature end of the oscillation and bracket rows) take
5,681 of the 13,096 summed seconds: about 46 s each on one core with the machine full. The decks that run the
whole macro solve with KLU, which took an osc run from 60 s to 50 s with the same figures. On 2 cores the
whole CI would take about half its CPU time, some 110 minutes on this machine: under the 120 that CI allows,
with little to spare.

Deviations from the plan's budgets
----------------------------------

- Power at tt, 27 C, 3.7 V: 190.5 uW against the budget's 180 uW with the pair extracted (row: 200 uW, met).
  The drawn pair's wiring slowed the comparators; the repair widened stage 2's tail. The steered ramp source
  that gives the budget back waits on the comparator (F24).
- Comparator part of tau at ss, 1.62 V: 3.45-3.89 ns extracted, 4.84 ns over mismatch, against a budget of
  2.5 ns and the 4.5 ns aimed at for the delay over mismatch (row: 5 ns, met).
- Period mismatch: sigma 1.36-1.46 % against 0.5 % (F16, F22); the bracket over mismatch at the fastest
  crossing is out of reach after three attempts, and two attempts at each of its parts were not kept.
- VREF at the ramps' crossings (the model's block runs in CI): 0.992 V at tt, 0.996 V at ss, 0.986 V at ff
  and at the crossings 1.039 V (fs_slow) and 0.940 V (sf_fast), outside the budget's 0.95-1.02 V at both: the
  crossings move R, and the trim that centres the code range there raises R and VREF together.
- CI: 38.1 minutes and 224 CPU-minutes against 27 minutes and 150 (F25, not met); 30.0 minutes and 185
  CPU-minutes in the run of 106034e on the same machine.

Design review table
===================

Each finding of the design review (F1-F10 from the review of the plan, F11-F16 from the review of the first
cut, F17-F21 from the review of the revised plan, F22-F28 from the review of the drawn design, F29-F35 from
faults found in the whole macro; F12 is the second review's case) with its failing case, its severity, what
the design does about it, and the test or run that covers it. Severity: *high* means a row fails or a part
can't work; *medium* means a margin that a corner, a crossing or mismatch eats, or a check that can pass on a
wrong result; *low* means a cost, a record or a document.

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
     - osc, rows code2_mhz and code61_mhz at every corner, rail and temperature end: code2_mhz at least 10.190 MHz (ss, 125 C, VBAT 3.0 V, VDD 1.62 V), code61_mhz at most 9.740 MHz (ff, -40 C, 4.1 V, 1.98 V): both met
   * - F2
     - A PTAT VREF starves the ramp-gated tail at ss, -40 C (comp_delay_ns).
     - high
     - CTAT leg in lrc_bias; VREF flat over temperature; lvt tail sized at ss, -40 C, 1.62 V.
     - comp (rows comp_delay_ns, comp_delay_mismatch_ns, ss, both ends), on the extracted pair: comp_delay_ns 3.20-3.53 ns: met; comp_delay_mismatch_ns 2.15-4.29 ns over 16 samples at each end (limit 5 ns): met (CI run of ad15396; 5.005 ns in sample 2 at 125 C on the draws before 2304d52); with both comparators at one code (F30) 1.81-4.30 ns at code 63 and 2.55-3.80 ns at code 0: met. The drawn pair first gave 5.78 ns over mismatch and a stage-2 CMFB margin of 43.9 degrees (CI run of 4b38509); stage 2 got lead capacitors across its CMFB resistors and a tail 1.5 times stage 1's (doc/failures.md)
   * - F3
     - The clamp's knee and its stuck ceiling are one device at two currents (ramp_ceiling_v).
     - high
     - One-finger clamp gated by VCL from a replica in lrc_bias; a ratioed bleed of I_RAMP/25.
     - ceiling (row ramp_ceiling_v, every corner, -40/125 C, VBAT 3.0/4.1; running, discharge held off,
       power-down, VBAT first, VDD late): at most 1.901 V (ff, 125 C, VBAT 4.1 V; limit 1.98 V): met
   * - F4
     - VREF is a bare high-impedance node shared by two comparators (kickback moves the trip with code).
     - medium
     - 0.25 pF of MIM on VREF driven by R0/4 (about 115 kOhm) with about 8 uA (R*Cv 29 ns, F34).
     - comp prints kick_code0_mv and kick_code63_mv at ss over 16 samples at each end: -5.22 to +4.16 mV, up to 0.527 % of VREF, over the 0.5 % budget in 3 of 32 samples (CI run of ad15396; -1.92 to +0.90 mV with 1 pF; pending, vref_kickback_budget); the model takes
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
     - as F1 and F11: f(2) and f(61) in the corner table under "The run"; at the crossings 10.145 MHz (code 2, fs_slow) and 9.872 MHz (code 61, sf_fast)
   * - F7
     - Wake-up releases the latch into an unbiased pair against a lagging VREF (short first pulses).
     - high
     - RDY from lrc_bias once a replica of VREF has settled (F28); ramps discharged, latch reset and OUTA =
       OUTB = 0 until RDY; the comparators' rail switch; the output NOR's pull-up on the
       switched rail so that OUT can't pulse as RDY opens it (the former pending item comp_wake_glitch).
     - wake at codes 0 and 63, every corner, and its mismatch row (10 samples): first edge 1.70-2.45 us (limit 3), settle 0.01-0.09 % (limit 1 %), least pulse 49.32 % (ss, code 0) and 49.31 % over 10 samples at tt (limit 40 %): met. comp prints
       wake_glitch_v, the highest OUTA/OUTB level between RDY and the first crossings: 0.51-0.63 V with the
       pull-up on VDD (``bench/dev.toml comp --corner ss|ff --samples 16 --at temp=-40,125``, 64 runs, none
       crossing mid-rail), 17-30 mV with it on the switched rail (``comp --corner ss|ff --at temp=125``,
       schematic); in CI: 0.041-0.080 V over the comp runs at ss, both ends, nominal and 16 samples, pair extracted
   * - F8
     - VBAT up with VDD absent leaves PD unreadable and the ramps unguarded.
     - high
     - The PD shifter defaults to power-down while VDD is absent; VCL to VSS in power-down and during the
       start-up.
     - ceiling and startup with VBAT first and VDD late: ramp_ceiling_v as F3, its VBAT-first and VDD-late states included; bias_start_us at most 0.782 us (ss, -40 C, VBAT 4.1 V; limit 1 us): met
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
     - signoff/lirampclock_crossings.toml, nominal rows: slow_crossing_code2_mhz 10.145 MHz (at least 10), fast_crossing_code61_mhz 9.872 MHz (at most 10): met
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
     - biasloop: bias_loop_pm_deg 75.8-77.6 degrees at every corner and both ends (limit 45): met (the bench sets nodesets on the start-up's and the lines' hold nodes, without which its operating point failed at ff, -40 C)
   * - F14
     - The supply bench can judge a stopped oscillator with a stale measure.
     - medium
     - Each VBAT run counts its own rising edges from its own waveform, clears both edge times before
       measuring and prints them; shift_pct only when all three runs show six edges of their own.
     - A stopped run planted by hand (VDD set to 0 for the 4.1 V run, in copies of the tt run deck of
       ``signoff sim signoff/lirampclock.toml supply --corner tt``, run by ngspice): the former deck printed
       freq_mhz_vbat_4v1 = 2 and shift_pct = 372 from failed measures; the new deck printed "0 rising edges"
       for that run and no shift_pct. Row vbat_shift_pct, extracted pair: 0.031-0.229 % (limit 1.5 %), each of the three runs with its own edges: met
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
     - Three recorded attempts failed (doc/failures.md): (1) longer mirror units on the bias lines (W=2 L=3 to
       W=1.5 L=20, and W/L below 1): sigma down to 1.37 % at best, but the bias start-up and RDY failed
       (settle 1.04-1.52 us); (2) the range widened instead (tau, Dc: F11); (3) buffered long-unit lines
       (doc/attempts/f16_buffered_lines.patch): ratio sigma 0.40 %, but VREF 2-5 % off at RDY and 196 uW. Fixed
       by the design of F22 and F28 (every mirror unit W=1.5 L=20 on driven lines, RDY from VREF's own settling,
       the steered ramp source): both crossing mismatch rows met over their 8 samples in the CI run of 6a770f6;
       the draws since the devices added to lrc_bias (F32, F33) missed the slow one in 1 of 8 samples until
       those of 2304d52 (F22).
     - signoff/lirampclock_crossings.toml, mismatch rows (8 samples, CI run of ad15396): code 2 at fs_slow
       10.064-10.247 MHz, code 61 at sf_fast 9.763-9.970 MHz: met
   * - F17
     - With Doff near 60 the truncating update settles at +2.2 % at the slow end.
     - high
     - Dc kept near 64 at tt (the extracted pair's ramp load included) and the controller's DOFF at 64
       (rtl/lrc_calctrl.sv), so that the truncating update does not stop one code slow at a low code.
     - tau bench's dc_ramp, extracted pair (``signoff sim bench/dev.toml tau --corner tt`` on d166245, not part of CI): 64.34 at tt; the model's Dc from the agree bench's block runs in CI, from 0.1 V up to VREF: 64.94 at tt, 61.86 at ss, 68.80 at ff; calbench's
       start codes 0 to 3 at the slow crossing's parameters (tests/cases/slow), and calibrate at every corner,
       both temperature ends and both crossings: calbench 0 failures, its slow-crossing start codes 0 to 3 included; cal_err_pct 0.57-1.36 % (worst ss, -40 C; limit 2 %), crossing_cal_err_pct 1.33 % (fs_slow) and 0.70 % (sf_fast): met
   * - F18
     - A model tau from the comparator alone leaves out the latch and the discharge release.
     - high
     - The model's tau is measured in bench/modelparams.py from a loop of the real blocks (pair extracted) as
       h - k: each half period less its own ramp's time, that is, the crossing to the other ramp's release
       (comparator, latch, CLK buffer, discharge gate) and the switch's turn-off and the ramp's start, at
       codes 0, 32 and 63 and at both supply ends; nothing is fitted.
     - agree, row model_agree_pct (model against the whole circuit at codes 0, 32, 63, every corner): 0.18-0.39 % (worst tt; limit 1.5 %): met
   * - F19
     - Whole Coff plates step Dc by about 8.5 LSB.
     - medium
     - Five plates and a series step (one plate in series with others in parallel).
     - tau bench's dc_ramp as F17; osc at tt, codes 2 and 61: Dc as F17; tt_code2_mhz 13.327 MHz, tt_code61_mhz 7.293 MHz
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
     - the CI log's time for the crossing configuration: 570 s of spec checks (section "CI time")
   * - F22
     - The bracket misses over mismatch at both crossings: 12 samples of code 2 at fs_slow 9.913-10.459 MHz, of
       code 61 at sf_fast 9.700-10.195 MHz.
     - high
     - In part. Each source measured on its own over 12 samples at both crossings (section "Period mismatch by
       source"): the mirror ratio I_VREF/I_RAMP was most of it (1.6-1.9 % of the period), then the
       comparators' offsets and tau. Three attempts at each large part are recorded
       (doc/attempts/mirror_ratio_1.md to 3.md, comp_offset_1.md to 3.md). Merged: attempt 3 at the ratio,
       every unit of I_VREF and I_RAMP W=1.5 L=20 on lines that lrc_bias drives, with RDY from a settling
       detector (F28); ratio sigma 0.41 % at sf_lo and 0.37 % at fs_hi over 12 samples (``signoff sim
       bench/dev.toml startup --corner sf_lo|fs_hi --samples 12``), against 0.35 %, most of the rest from the
       bias core's nfet pair. Not merged: attempt 3 at the comparator (F26), which met its 4 mV but, with the
       lines, put comp_delay_mismatch_ns at 5.588 ns. The period's sigma (section "Period mismatch by source")
       is 0.58-0.65 %, over 0.5 %; pending row period_mismatch_sigma.
     - ``make mismatch`` (doc/mismatch.py, outside CI); rows slow_crossing_code2_mismatch_mhz and
       fast_crossing_code61_mismatch_mhz of signoff/lirampclock_crossings.toml (8 samples, CI run of ad15396):
       code 2 at fs_slow 10.064-10.247 MHz, code 61 at sf_fast 9.763-9.970 MHz: met
   * - F23
     - DOFF comes from estimated strays, not from the extracted capacitance ratios.
     - high
     - Belongs to the next step, the capacitor arrays drawn and extracted; not started. Dc with the ramp
       node's real load is 64.34 at tt on the schematic arrays with the steered source (tau bench's dc_ramp,
       ``signoff sim bench/dev.toml tau --corner tt`` on d166245; 64.02 on 99b786f, before the comparator's
       reset of x; 64.70 with two sources), 0.34 above the controller's DOFF of 64.
     - none yet; tau bench dc_ramp as named
   * - F24
     - Power had 5 % left (190.4 of 200 uW at tt) and every mismatch cure costs current.
     - high
     - Fixed: one ramp source steered to the ramp that charges (two g5v0d10v5 pfet switches from the one
       cascode's drain, break before make from lrc_phase's latch; doc/attempts/power_steering_1.md), now with
       the long-unit lines (line drivers 4.6 uW) and the settling detector (about 2.1 uA from VBAT). Its first
       merge was reverted when its new mismatch draws put comp_delay_mismatch_ns at 5.404 ns; the row read
       5.005 ns on later draws, 4.177 ns on those of 2304d52 and 4.237 ns on those of 7736c52 (F30), 4.287 ns on the same draws with 0.25 pF on VREF (ad15396).
     - power (row power_uw, tt): 173.6 uW (budget 180 uW): met
   * - F25
     - CI at 169 of 187 CPU-minutes before any more block is drawn.
     - medium
     - Not met after four recorded attempts: the truncation tolerance trtol 12 for 7; device bypass; the
       configurations side by side (doc/attempts/ci_time_3.md); and comp's one-code rows from later segments of
       the locked row's own runs, agree's three codes in one run, the model's block runs side by side
       (doc/attempts/ci_time_4.md, which has the solver settings tried and not kept). No locked point dropped.
       An iteration of a whole-macro run costs about four times what it did in attempt 3 (the lines' and the
       detector's devices, and a slower machine). Each configuration's and bench's time in section "CI time".
     - the CI run of ad15396: 50.9 minutes and 382 CPU-minutes on this machine; that of 7736c52 89.1 and 664, that of 88d9d72 91.2 and 681,
       that of 077ac68 96.7 and 677 (that design's submission ran past the 120 minutes allowed), against 27
       and 150 (pending row ci_time_budget)
   * - F26
     - A smaller offset bought with a larger stage-1 pair breaks the delay and VREF's kickback.
     - high
     - Not fixed after three recorded attempts. The offset is measured on its own (bench pair's vos_mv, a slow
       second ramp in the same run): 6.5 mV sigma at fs_hi and 7.2 mV at sf_lo with the pair as drawn now
       (``make mismatch`` on 668e97d; 6.1-6.9 mV at ss and sf_fast before Mnx grew and x got its reset). (1) a plain-Vt pair of the same area
       with longer loads: 4.2-4.6 mV but 5.4 ns of delay over mismatch (doc/attempts/comp_offset_1.md); (2)
       stage 1's loads two matched res_high_po resistors from one common-mode pfet that the CMFB drives:
       3.2-3.9 mV, but one sample at sf_fast, code 2 ran at 28.04 MHz (doc/attempts/comp_offset_2.md); (3) the
       cause found (a comparator's output stayed high after its trip on the floors' small differential gain)
       and cured by a reset of the output stage's converter node once the ramp is discharged: 2.99-3.46 mV,
       4.290 / 4.962 ns at ss, -40 / 125 C, 164.5 uW; not merged, since with the long-unit lines and the
       settling detector comp_delay_mismatch_ns read 5.588 ns (doc/attempts/comp_offset_3.md and .patch). The
       4 mV budget stands in signoff/pending; the 4.5 ns aimed at for the delay over mismatch is met on the
       draws of 7736c52 only (4.301 ns in the CI run of ad15396, 4.295 ns in that of 7736c52; 4.696 ns on those of 2304d52).
     - comp, rows comp_delay_ns and comp_delay_mismatch_ns at ss, both ends (CI run of ad15396): 3.204-3.534 ns
       and at most 4.287 ns (sample 11 at 125 C): met
   * - F27
     - Cascodes moved into a shared mirror cell would put ramp-following nodes on routes between blocks.
     - medium
     - Belongs to the next step (the mirror bank drawn). With the steered source (F24) the one
       cascode's drain stays still and only the switches face the ramps (7.98 fF on the selected ramp, against
       11.3 fF with a cascode's drain following each ramp).
     - none yet; tau bench dc_ramp and the nominal crossing rows once the bank is drawn
   * - F28
     - A fixed RC timer for RDY can't give VREF within 0.5 % at RDY once the lines settle slower.
     - high
     - Fixed by the third recorded attempt (doc/attempts/rdy_1.md to 3.md): RDY comes from a settling detector
       in lrc_bias, a replica of VREF on the long-unit lines whose rate, held still for a persistence time,
       raises RDY; the detector runs on after RDY, so nothing steps the lines then; the pre-RDY clamp of
       lrc_vref is gone, and the clamp's knee sits one unit lower until RDY (the comparators' kick at RDY's
       edge then lifts a stopped ramp to 1.90 V at ff, 125 C, 4.1 V). RDY comes 1.3-2.9 us after the release
       (2.86 us at worst in 16 samples of bench wakebuf at ss, 125 C, 4.1 V, first edge 2.95 us, F35): not
       within the 2.5 us aimed at.
       The model's benches start their periods after 3.0 us.
     - startup, row vref_err_at_rdy_pct of signoff/lirampclock_crossings.toml: 0.008-0.154 % over 8 samples
       at each crossing (CI run of ad15396): met; wake_first_edge_us at most 2.383 us (ss, code 63)
   * - F29
     - VBAT rising over 20 us with VDD present and PD low left the bias stuck.
     - high
     - The start-up stays on until vr nears its running value (Msy on vr).
     - poweron, row poweron_settle_us, every corner, both VDD orders: 0 us
   * - F30
     - Both comparators at code 63 over mismatch: 5.96 ns in the macro at ss.
     - high
     - Mnx twice Mnd, x reset; after three attempts 5.18 ns, pending.
     - comp rows at codes 63, 0 (CI run of ad15396): 4.301, 3.819 ns
   * - F31
     - Code 61 at 10.06 MHz at ss, res and cap low, -40 C, 1.98 V.
     - high
     - R0's units W=0.69, the trim re-centred.
     - rows ss_crossing_code61_mhz, ff_crossing_code2_mhz: 9.882, 10.181 MHz
   * - F32
     - RDY never rose in some mismatch samples at -40 C.
     - high
     - Detector's sources at four times the area; s read by an inverter with a thick-oxide nfet.
     - margin rows, mean less 3 sigma: at least 9.73 and 9.29 % (CI run of ad15396); wakebuf at fs, res and cap high, -40 C: 8 of 8 samples start (3747080)
   * - F33
     - VDD rising with PD low started CLK with VREF far off.
     - high
     - sv holds the lines; m2 held low in the start-up; Cf, Rz on VBAT.
     - vddrise rows (CI, ad15396): 1 and 3 us met; 8, 10 us 1.73, 1.28 %, pending
   * - F34
     - Rails rising in 4-10 us: periods after they stop up to 1.7 % long.
     - high
     - Cv 11 x 11 um; Mn2c, Lqk gated at c1; Rpc and replica strings over VBAT.
     - vddrise_ramp_ff_* rows and tt ramp rows at 8 us (CI run of ad15396)
   * - F35
     - First edge 3.03 us after the release in 1 of 16 samples at ss, 125 C, 4.1 V.
     - medium
     - Start-up pull-downs Ms1..Ms3 at L=2; Tu at W=6.
     - wake_slow_mismatch_first_edge_us: 2.57-2.95 us (CI run of 0bb910f)

The run
-------

The CI run of commit ad15396: a clean clone with ../shared beside it, ``bash .ci/run`` with an empty HOME,
50.9 minutes on this 8-core machine (382 CPU-minutes, ``time``'s user and system figures), nothing else
running (section "CI time"). signoff/lirampclock.toml ended ``SIGNOFF OPEN``: 41 of 42 rows met, the one
unmet row (vddrise_ramp_vref_at_rdy_pct, F33: VREF 1.729 % off at RDY with both rails rising together in
8 us, 1.279 % in 10 us) listed in signoff/pending, and 3 of 3 faults caught; signoff/lirampclock_crossings.toml
ended ``SIGNOFF PASS``: 10 of 10 rows; signoff/lrc_comppair.toml ended ``SIGNOFF PASS`` (DRC, LVS, extraction,
pair_delay_ns, area 10,890 um2, the layout fault). F34's fix added no device, so the mismatch draws are those
of 7736c52: comp_delay_mismatch_ns reads 4.287 ns and comp_delay_code63_mismatch_ns 4.301 ns (4.237 and 4.295
ns before, with 1 pF on VREF), and code 2 at fs_slow over mismatch at least 10.064 MHz. The budgets not met
stand in signoff/pending.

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
     - 13.244
     - 75.5
     - 7.264
     - 137.7
   * - tt
     - -40, 3.0, 1.98
     - 13.478
     - 74.2
     - 7.321
     - 136.6
   * - tt
     - -40, 4.1, 1.62
     - 13.254
     - 75.4
     - 7.269
     - 137.6
   * - tt
     - -40, 4.1, 1.98
     - 13.490
     - 74.1
     - 7.325
     - 136.5
   * - tt
     - 125, 3.0, 1.62
     - 12.872
     - 77.7
     - 7.087
     - 141.1
   * - tt
     - 125, 3.0, 1.98
     - 12.923
     - 77.4
     - 7.100
     - 140.9
   * - tt
     - 125, 4.1, 1.62
     - 12.902
     - 77.5
     - 7.102
     - 140.8
   * - tt
     - 125, 4.1, 1.98
     - 12.954
     - 77.2
     - 7.114
     - 140.6
   * - ss
     - -40, 3.0, 1.62
     - 10.393
     - 96.2
     - 5.614
     - 178.1
   * - ss
     - -40, 3.0, 1.98
     - 10.663
     - 93.8
     - 5.684
     - 175.9
   * - ss
     - -40, 4.1, 1.62
     - 10.399
     - 96.2
     - 5.616
     - 178.1
   * - ss
     - -40, 4.1, 1.98
     - 10.671
     - 93.7
     - 5.687
     - 175.8
   * - ss
     - 125, 3.0, 1.62
     - 10.212
     - 97.9
     - 5.515
     - 181.3
   * - ss
     - 125, 3.0, 1.98
     - 10.274
     - 97.3
     - 5.528
     - 180.9
   * - ss
     - 125, 4.1, 1.62
     - 10.232
     - 97.7
     - 5.524
     - 181.0
   * - ss
     - 125, 4.1, 1.98
     - 10.297
     - 97.1
     - 5.538
     - 180.6
   * - ff
     - -40, 3.0, 1.62
     - 17.330
     - 57.7
     - 9.698
     - 103.1
   * - ff
     - -40, 3.0, 1.98
     - 17.523
     - 57.1
     - 9.753
     - 102.5
   * - ff
     - -40, 4.1, 1.62
     - 17.337
     - 57.7
     - 9.702
     - 103.1
   * - ff
     - -40, 4.1, 1.98
     - 17.533
     - 57.0
     - 9.757
     - 102.5
   * - ff
     - 125, 3.0, 1.62
     - 16.709
     - 59.8
     - 9.417
     - 106.2
   * - ff
     - 125, 3.0, 1.98
     - 16.749
     - 59.7
     - 9.429
     - 106.1
   * - ff
     - 125, 4.1, 1.62
     - 16.753
     - 59.7
     - 9.438
     - 106.0
   * - ff
     - 125, 4.1, 1.98
     - 16.798
     - 59.5
     - 9.451
     - 105.8
   * - fs_slow
     - its own
     - 10.166
     - 98.4
     - -
     - -
   * - sf_fast
     - its own
     - -
     - -
     - 9.888
     - 101.1
   * - ss_fast
     - its own
     - -
     - -
     - 9.903
     - 101.0
   * - ff_slow
     - its own
     - 10.194
     - 98.1
     - -
     - -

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
     - 17.88
     - 17.88
     - 1
   * - lirampclock
     - bias_loop_pm_deg
     - ff
     - 75.67
     - 77.7
     - 2
   * - lirampclock
     - bias_loop_pm_deg
     - ss
     - 76.81
     - 77.88
     - 2
   * - lirampclock
     - bias_loop_pm_deg
     - tt
     - 76.23
     - 77.78
     - 2
   * - lirampclock
     - bias_start_us
     - ff
     - 0.099
     - 0.3851
     - 12
   * - lirampclock
     - bias_start_us
     - ss
     - 0.1587
     - 0.7932
     - 12
   * - lirampclock
     - bias_start_us
     - tt
     - 0.105
     - 0.528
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
     - 1.245
     - 1.331
     - 2
   * - lirampclock
     - cal_err_pct
     - ss
     - 0.5773
     - 1.492
     - 2
   * - lirampclock
     - cal_err_pct
     - tt
     - 1.075
     - 1.104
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
     - 90.14
     - 130
     - 8
   * - lirampclock
     - cmfb_pm_deg
     - ss
     - 88.51
     - 101.3
     - 8
   * - lirampclock
     - cmfb_pm_deg
     - tt
     - 89.15
     - 110.5
     - 8
   * - lirampclock
     - code2_mhz
     - ff
     - 16.71
     - 17.53
     - 8
   * - lirampclock
     - code2_mhz
     - ss
     - 10.21
     - 10.67
     - 8
   * - lirampclock
     - code2_mhz
     - tt
     - 12.87
     - 13.49
     - 8
   * - lirampclock
     - code61_mhz
     - ff
     - 9.417
     - 9.757
     - 8
   * - lirampclock
     - code61_mhz
     - ss
     - 5.515
     - 5.687
     - 8
   * - lirampclock
     - code61_mhz
     - tt
     - 7.087
     - 7.325
     - 8
   * - lirampclock
     - comp_delay_code0_mismatch_ns
     - ss
     - 2.563
     - 3.819
     - 64
   * - lirampclock
     - comp_delay_code63_mismatch_ns
     - ss
     - 1.796
     - 4.301
     - 64
   * - lirampclock
     - comp_delay_mismatch_ns
     - ss
     - 2.151
     - 4.287
     - 64
   * - lirampclock
     - comp_delay_ns
     - ss
     - 3.204
     - 3.534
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
     - 38.66
     - 38.66
     - 1
   * - lirampclock
     - model_agree_pct
     - ff
     - 0.3329
     - 0.3329
     - 1
   * - lirampclock
     - model_agree_pct
     - ss
     - 0.02902
     - 0.02902
     - 1
   * - lirampclock
     - model_agree_pct
     - tt
     - 0.2693
     - 0.2693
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
     - 14
     - 24
   * - lirampclock
     - pd_current_ua
     - ff
     - 0.6227
     - 0.6227
     - 1
   * - lirampclock
     - power_uw
     - tt
     - 173.3
     - 173.3
     - 1
   * - lirampclock
     - poweron_settle_us
     - ff
     - 0
     - 0
     - 2
   * - lirampclock
     - poweron_settle_us
     - ss
     - 0
     - 0
     - 2
   * - lirampclock
     - poweron_settle_us
     - tt
     - 0
     - 0
     - 2
   * - lirampclock
     - ramp_ceiling_v
     - ff
     - -2.404e-07
     - 1.895
     - 16
   * - lirampclock
     - ramp_ceiling_v
     - ss
     - -8.532e-07
     - 1.806
     - 16
   * - lirampclock
     - ramp_ceiling_v
     - tt
     - -3.593e-07
     - 1.849
     - 16
   * - lirampclock
     - rdy_fall_margin_pct
     - ff
     - 9.862
     - 40.95
     - 4
   * - lirampclock
     - rdy_fall_margin_pct
     - ss
     - 9.735
     - 41.3
     - 4
   * - lirampclock
     - rdy_fall_margin_pct
     - tt
     - 9.778
     - 41.15
     - 4
   * - lirampclock
     - rdy_rise_margin_pct
     - ff
     - 9.29
     - 28.75
     - 4
   * - lirampclock
     - rdy_rise_margin_pct
     - ss
     - 11.23
     - 31.5
     - 4
   * - lirampclock
     - rdy_rise_margin_pct
     - tt
     - 10.21
     - 30.04
     - 4
   * - lirampclock
     - temp_drift_pct
     - tt
     - 3.085
     - 3.085
     - 1
   * - lirampclock
     - tt_code2_mhz
     - tt
     - 13.35
     - 13.35
     - 1
   * - lirampclock
     - tt_code61_mhz
     - tt
     - 7.303
     - 7.303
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
     - 0.2748
     - 0.2748
     - 1
   * - lirampclock
     - vbat_shift_pct
     - ss
     - 0.04224
     - 0.04224
     - 1
   * - lirampclock
     - vbat_shift_pct
     - tt
     - 0.07573
     - 0.07573
     - 1
   * - lirampclock
     - vddrise_first_edge_us
     - ff
     - 1.427
     - 1.515
     - 4
   * - lirampclock
     - vddrise_first_edge_us
     - ss
     - 2.209
     - 2.293
     - 4
   * - lirampclock
     - vddrise_first_edge_us
     - tt
     - 1.73
     - 1.765
     - 4
   * - lirampclock
     - vddrise_min_pulse_pct
     - ff
     - 49.59
     - 49.76
     - 4
   * - lirampclock
     - vddrise_min_pulse_pct
     - ss
     - 49.28
     - 49.64
     - 4
   * - lirampclock
     - vddrise_min_pulse_pct
     - tt
     - 49.49
     - 49.73
     - 4
   * - lirampclock
     - vddrise_ramp_ff_first_edge_us
     - ff
     - -1.646
     - -0.2406
     - 4
   * - lirampclock
     - vddrise_ramp_ff_min_pulse_pct
     - ff
     - 49.13
     - 49.25
     - 4
   * - lirampclock
     - vddrise_ramp_ff_settle_pct
     - ff
     - 0.1564
     - 0.7966
     - 4
   * - lirampclock
     - vddrise_ramp_first_edge_us
     - tt
     - -1.325
     - 1.869
     - 4
   * - lirampclock
     - vddrise_ramp_min_pulse_pct
     - tt
     - 49.36
     - 49.64
     - 4
   * - lirampclock
     - vddrise_ramp_settle_pct
     - tt
     - 0.06707
     - 0.3745
     - 4
   * - lirampclock
     - vddrise_ramp_vref_at_rdy_pct
     - tt
     - 0.161
     - 1.729
     - 4
   * - lirampclock
     - vddrise_settle_pct
     - ff
     - 0.08333
     - 0.08941
     - 4
   * - lirampclock
     - vddrise_settle_pct
     - ss
     - 0.02
     - 0.06897
     - 4
   * - lirampclock
     - vddrise_settle_pct
     - tt
     - 0.03322
     - 0.08746
     - 4
   * - lirampclock
     - vddrise_vref_at_rdy_pct
     - ff
     - 0.1351
     - 0.3168
     - 4
   * - lirampclock
     - vddrise_vref_at_rdy_pct
     - ss
     - 0.01067
     - 0.08945
     - 4
   * - lirampclock
     - vddrise_vref_at_rdy_pct
     - tt
     - 0.0878
     - 0.1987
     - 4
   * - lirampclock
     - wake_first_edge_us
     - ff
     - 1.649
     - 1.673
     - 2
   * - lirampclock
     - wake_first_edge_us
     - ss
     - 2.34
     - 2.383
     - 2
   * - lirampclock
     - wake_first_edge_us
     - tt
     - 1.876
     - 1.908
     - 2
   * - lirampclock
     - wake_min_pulse_mismatch_pct
     - tt
     - 49.12
     - 49.76
     - 10
   * - lirampclock
     - wake_min_pulse_pct
     - ff
     - 49.58
     - 49.76
     - 2
   * - lirampclock
     - wake_min_pulse_pct
     - ss
     - 49.31
     - 49.65
     - 2
   * - lirampclock
     - wake_min_pulse_pct
     - tt
     - 49.47
     - 49.73
     - 2
   * - lirampclock
     - wake_settle_pct
     - ff
     - 0.08333
     - 0.09746
     - 2
   * - lirampclock
     - wake_settle_pct
     - ss
     - 0.008001
     - 0.05502
     - 2
   * - lirampclock
     - wake_settle_pct
     - tt
     - 0.04561
     - 0.1095
     - 2
   * - lirampclock_crossings
     - crossing_cal_err_pct
     - fs_slow
     - 1.288
     - 1.288
     - 1
   * - lirampclock_crossings
     - crossing_cal_err_pct
     - sf_fast
     - 1.02
     - 1.02
     - 1
   * - lirampclock_crossings
     - fast_crossing_code61_mhz
     - sf_fast
     - 9.888
     - 9.888
     - 1
   * - lirampclock_crossings
     - fast_crossing_code61_mismatch_mhz
     - sf_fast
     - 9.763
     - 9.97
     - 8
   * - lirampclock_crossings
     - ff_crossing_code2_mhz
     - ff_slow
     - 10.19
     - 10.19
     - 1
   * - lirampclock_crossings
     - fs_cold_hi_oscillates
     - fs_cold_hi
     - 7
     - 7
     - 1
   * - lirampclock_crossings
     - fs_cold_lo_oscillates
     - fs_cold_lo
     - 12
     - 12
     - 1
   * - lirampclock_crossings
     - slow_crossing_code2_mhz
     - fs_slow
     - 10.17
     - 10.17
     - 1
   * - lirampclock_crossings
     - slow_crossing_code2_mismatch_mhz
     - fs_slow
     - 10.06
     - 10.25
     - 8
   * - lirampclock_crossings
     - ss_crossing_code61_mhz
     - ss_fast
     - 9.903
     - 9.903
     - 1
   * - lirampclock_crossings
     - vref_err_at_rdy_pct
     - fs_slow
     - 0.008004
     - 0.1236
     - 8
   * - lirampclock_crossings
     - vref_err_at_rdy_pct
     - sf_fast
     - 0.01029
     - 0.1538
     - 8
   * - lrc_comppair
     - pair_area_um2
     - the
     - 1.089e+04
     - 1.089e+04
     - 1
   * - lrc_comppair
     - pair_delay_ns
     - ss
     - 3.381
     - 3.724
     - 4

.. end of generated tables


Crossings
---------

``make crossings`` (bench/crossings.sh, outside CI) ran each block's shortest bench once at the crossings
that the specification's ranges allow, each case at the rails named in its row: sf and fs with res and cap low
(sf_lo, fs_lo) at -40 and 125 C with 1.98 V and 4.1 V; sf and fs with res and cap high (sf_hi, fs_hi) at -40
and 125 C with 1.62 V and 3.0 V, and fs_hi also at -40 C with 1.98 V and 4.1 V; ss with res and cap low
(ss_lo) at -40 and 125 C with 1.62 V and 3.0 V, and at -40 C with 1.98 V and 4.1 V; ff with res and cap high
(ff_hi) at -40 and 125 C with 1.98 V and 4.1 V, and at 125 C with 1.62 V and 3.0 V; ff (res and cap low) at
125 C with 1.62 V and 3.0 V. It ran on the design of 6a770f6 (the sweep script as committed after it, which
goes on past a bench that fails to run), 70 bench calls with JOBS=8; the table is doc/crossings.py's output
for its log. The comparator delay is the comp bench's at that case's VDD, and the figures are nominal (no
mismatch samples).

One case missed on the design of 6a770f6: at fs with res and cap high, -40 C, 1.98 V, 4.1 V the macro did not
start (s settled near 1.07 V, read as active, and RDY never rose, so osc and wake printed no edges and the
startup and comp benches failed to run). The design now reads s with an inverter that switches higher there (F32), and the case
is the row fs_cold_hi_oscillates of signoff/lirampclock_crossings.toml, met in the CI runs of 1c1fbe1 and 077ac68 (7
cycles); the sweep was not run again. The same corner with res and cap
low, where the design of d166245 did not start either (sl half held the long-unit lines), now runs and is the
row fs_cold_lo_oscillates; code 61 at ss_lo, -40 C, 1.98 V, 4.1 V (9.882 MHz, 10.060 MHz before R0's
re-centring, F31) is the row ss_crossing_code61_mhz, and code 2 at ff_hi, 125 C, 1.62 V, 3.0 V (10.18 MHz) is
the row ff_crossing_code2_mhz.

.. generated by doc/crossings.py from build/crossings/sweep.log

.. list-table::
   :header-rows: 1

   * - corner, temp, VDD, VBAT
     - f(2) MHz
     - f(61) MHz
     - first edge us
     - settle %
     - least pulse %
     - bias settle us
     - comp delay ns
     - pd current uA
   * - sf_lo, -40 C, 1.98 V, 4.1 V
     - 17.68
     - 9.871
     - 1.435
     - 0.05911
     - 49.4
     - 0.1786-0.4635
     - 1.636-1.819
     - 0.006798
   * - sf_lo, 125 C, 1.98 V, 4.1 V
     - 16.84
     - 9.528
     - 1.636
     - 0.1199
     - 49.5
     - 0.197-0.4422
     - 2.282-2.567
     - 0.05441
   * - sf_hi, -40 C, 1.62 V, 3.0 V
     - 10.51
     - 5.612
     - 2.191
     - 0.04425
     - 49.28
     - 0.245-0.6106
     - 2.498-2.647
     - 0.00566
   * - sf_hi, 125 C, 1.62 V, 3.0 V
     - 10.21
     - 5.477
     - 2.351
     - 0.07231
     - 49.53
     - 0.2668-0.7202
     - 2.853-3.175
     - 0.03872
   * - fs_lo, -40 C, 1.98 V, 4.1 V
     - 17.4
     - 9.759
     - 1.41
     - 0.09084
     - 49.53
     - 0.2467-0.5048
     - 1.594-1.788
     - 0.009025
   * - fs_lo, 125 C, 1.98 V, 4.1 V
     - 16.71
     - 9.466
     - 1.55
     - 0.08113
     - 49.58
     - 0.161-0.4189
     - 2.186-2.478
     - 0.2728
   * - fs_hi, -40 C, 1.62 V, 3.0 V
     - 10.38
     - 5.558
     - 2.181
     - 0.08078
     - 49.48
     - 0.2592-0.7899
     - 2.335-2.47
     - 0.006575
   * - fs_hi, 125 C, 1.62 V, 3.0 V
     - 10.14
     - 5.447
     - 2.269
     - 0.08311
     - 49.59
     - 0.2504-0.6913
     - 2.67-3.052
     - 0.1761
   * - fs_hi, -40 C, 1.98 V, 4.1 V
     - no value (miss)
     - no value (miss)
     - no value (miss)
     - no value (miss)
     - no value (miss)
     - no value (miss)
     - no value (miss)
     - 0.009019
   * - ss_lo, -40 C, 1.62 V, 3.0 V
     - 16.89
     - 9.682
     - 1.521
     - 0.1023
     - 48.86
     - 0.1976-0.7538
     - 2.813-2.91
     - 0.00621
   * - ss_lo, 125 C, 1.62 V, 3.0 V
     - 16.56
     - 9.497
     - 1.554
     - 0.1306
     - 49.21
     - 0.2123-0.6823
     - 2.768-3.011
     - 0.02469
   * - ss_lo, -40 C, 1.98 V, 4.1 V
     - 17.53
     - 9.882
     - 1.421
     - 0.1244
     - 49.4
     - 0.1968-0.523
     - 1.864-2.042
     - 0.009264
   * - ff_hi, -40 C, 1.98 V, 4.1 V
     - 10.55
     - 5.578
     - 1.195
     - 0.8004
     - 49.73
     - 0.3237-0.5156
     - 1.566-1.723
     - 0.00906
   * - ff_hi, 125 C, 1.98 V, 4.1 V
     - 10.22
     - 5.448
     - 2.59
     - 0.05287
     - 49.75
     - 0.169-0.6726
     - 2.254-2.567
     - 0.5497
   * - ff_hi, 125 C, 1.62 V, 3.0 V
     - 10.18
     - 5.433
     - 2.334
     - 0.07264
     - 49.61
     - 0.243-0.6389
     - 2.365-2.69
     - 0.2943
   * - ff, 125 C, 1.62 V, 3.0 V
     - 16.68
     - 9.403
     - 1.502
     - 0.2429
     - 49.29
     - 0.2145-0.527
     - 2.1-2.376
     - 0.2945

.. end of generated table

Misses against the specification's limits: f(2) MHz at fs_hi, -40 C, 1.98 V, 4.1 V: no value; f(61) MHz at fs_hi, -40 C, 1.98 V, 4.1 V: no value; first edge us at fs_hi, -40 C, 1.98 V, 4.1 V: no value; settle % at fs_hi, -40 C, 1.98 V, 4.1 V: no value; least pulse % at fs_hi, -40 C, 1.98 V, 4.1 V: no value; bias settle us at fs_hi, -40 C, 1.98 V, 4.1 V: no value; comp delay ns at fs_hi, -40 C, 1.98 V, 4.1 V: no value.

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

The design as it stands (that of 668e97d: the comparator with Mnx W=1 and the reset of x, R0's units W=0.69,
the start-up on vr; the later change to lrc_bias, the long-unit lines' hold during the start, moves no running
operating point; ``make mismatch`` on 2026-12-24):

.. generated by doc/mismatch.py from its runs in build/mismatch

.. list-table::
   :header-rows: 1

   * - source
     - sf_fast, code 61: sigma of the period, %
     - fs_slow, code 2: sigma of the period, %
   * - I_VREF/I_RAMP
     - 0.388
     - 0.334
   * - R
     - 0.093
     - 0.092
   * - C(61) of each array
     - 0.023
     - 0.023
   * - comparator offsets
     - 0.512
     - 0.398
   * - tau (both halves)
     - 0.310
     - 0.451
   * - root sum of squares
     - 0.719
     - 0.695
   * - the period, measured (osc)
     - 0.653 (12 samples, 9.723-9.971 MHz)
     - 0.581 (12 samples, 10.038-10.240 MHz)

sf_fast: T = 101.67 ns, ramp slope at VREF 19.65 mV/ns.
fs_slow: T = 98.93 ns, ramp slope at VREF 23.31 mV/ns.

Against the design of 99b786f (the next table) tau's share fell from 0.72-0.95 % to 0.31-0.45 % and R's from
0.18 % to 0.09 %, and the period's sigma from 0.66-0.71 % to 0.58-0.65 %, against 0.5 %. The offsets
(7.2 mV at sf_lo, 6.5 mV at fs_hi, both comparators of 12 samples) are now the largest share, then the
ratio. Attempt 3 at the offset (F26) would take its share to about 0.25 %; it was not merged.

The design of 99b786f (every mirror unit W=1.5 L=20 on driven lines, one steered ramp source, RDY from the
settling detector; the comparator before the reset of x; ``make mismatch`` on 2026-12-24):

.. generated by doc/mismatch.py from its runs in build/mismatch

.. list-table::
   :header-rows: 1

   * - source
     - sf_fast, code 61: sigma of the period, %
     - fs_slow, code 2: sigma of the period, %
   * - I_VREF/I_RAMP
     - 0.385
     - 0.336
   * - R
     - 0.184
     - 0.180
   * - C(61) of each array
     - 0.023
     - 0.023
   * - comparator offsets
     - 0.494
     - 0.373
   * - tau (both halves)
     - 0.946
     - 0.724
   * - root sum of squares
     - 1.150
     - 0.899
   * - the period, measured (osc)
     - 0.708 (12 samples, 9.763-9.978 MHz)
     - 0.658 (12 samples, 10.057-10.239 MHz)

sf_fast: T = 101.17 ns, ramp slope at VREF 19.75 mV/ns.
fs_slow: T = 98.71 ns, ramp slope at VREF 23.41 mV/ns.

With it the ratio's share fell from 1.6-1.9 % to 0.34-0.39 % of the period, and the period's sigma from 1.36-1.46 %
to 0.66-0.71 %, against 0.5 %. What is left is mostly the comparators: their offsets and tau, which holds
their delays again (so the root sum of squares, 0.90-1.15 %, counts them twice and lands above the measured
sigma).

The design of 0dde2bf (two ramp sources, short mirror units on the core's lines):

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

With one steered ramp source on the short units (commit a9a38fd, the first attempt of
doc/attempts/power_steering_1.md). The same seeds draw other samples once the device list changes, so the two tables are comparable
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
half of it over the two halves: the steering's power saving (F24) needed the ratio's cure first, which the
long-unit lines now give (the first table).

Temperature drift
-----------------

temp_drift_pct (stretch, at most 2 %) reads 3.085 % at tt, code 32 (CI run of ad15396; 2.980 % in that of 7736c52, 2.979 % in that of 88d9d72, 2.959 % in that of 077ac68, 2.994 % in that of
6a770f6, 2.990 % in that of 99b786f, 2.088 % in that of a90ac15, before the long-unit lines): f falls above
27 C. Block runs at tt, VBAT
3.7 V, VDD 1.8 V at -40, 27 and 125 C (``signoff sim bench/dev.toml startup tau --corner tt --at
temp=-40,27,125``, on 99b786f):

.. list-table::
   :header-rows: 1

   * - temp C
     - VREF V
     - I_RAMP uA
     - VREF/I_RAMP, against 27 C
     - dc_ramp
     - tau20 ns (A, B)
   * - -40
     - 0.98885
     - 7.967
     - -0.10 %
     - 63.71
     - 3.36-3.60
   * - 27
     - 0.99637
     - 8.020
     - 0
     - 64.02
     - 3.64-3.81
   * - 125
     - 0.98516
     - 7.736
     - +2.46 %
     - 64.38
     - 4.29-4.37

The half period is R*C*I_VREF/I_RAMP + tau = C*VREF/I_RAMP + tau. From 27 to 125 C I_RAMP falls 3.5 % and
VREF 1.1 %, so VREF/I_RAMP rises 2.46 % (2.07 % with the short units of 0dde2bf, where VREF rose 0.73 % and
I_RAMP fell 1.3 %): the long units' PTAT and CTAT shares no longer keep the 10:7 mix flat at 125 C. Dc grows
by about 0.4 LSB (the junctions on the ramp) and tau by about 0.6 ns. All three lengthen the period at 125 C,
and below 27 C they nearly cancel. The cure is a resistor whose TC tracks the mix over the whole range (the
temperature-compensation mode that comes later), or the P/C mix of the long units re-set; nothing is changed
here.

CI time
-------

From the CI run of commit ad15396 (a clean clone, nothing else running). The three configurations ran side by
side. The whole CI took 50.9 minutes and 382 CPU-minutes (``time`` of .ci/run), against the 27 minutes and
150 CPU-minutes aimed at: not met. Earlier runs on this machine: 7736c52 89.1 and 664, 88d9d72 91.2 and 681,
077ac68 96.7 and 677 (its submission ran past the 120 minutes allowed), 6a770f6 40.0 and 274, 99b786f 37.0 and
252. Every run was faster on this day than on 7736c52's (osc's 123 runs 8,963 s of bench time against
16,575 s), with five vddrise runs more (F34). Since 077ac68 comp runs 34 times instead of 98, agree one run a
corner instead of three, and the model's block runs go side by side (doc/attempts/ci_time_4.md). Benches:
"span" is the time from the first file written in the bench's first run folder to the last in its last, "sum"
the sum over its run folders; while the crossing configuration ran, its runs shared the cores, so the sums count
waiting as well as work and exceed the CPU time.

.. generated by doc/citime.py from the run folders

.. list-table::
   :header-rows: 1

   * - configuration, bench
     - runs
     - span s
     - sum s
   * - lirampclock, adaptive
     - 1
     - 124
     - 124
   * - lirampclock, agree
     - 3
     - 448
     - 809
   * - lirampclock, biasloop
     - 6
     - 78
     - 141
   * - lirampclock, calbench
     - 1
     - 27
     - 27
   * - lirampclock, calibrate
     - 6
     - 372
     - 1637
   * - lirampclock, ceiling
     - 12
     - 325
     - 1659
   * - lirampclock, cmfb
     - 6
     - 16
     - 18
   * - lirampclock, comp
     - 34
     - 377
     - 2537
   * - lirampclock, flow
     - 1
     - 263
     - 263
   * - lirampclock, noise
     - 1
     - 246
     - 246
   * - lirampclock, osc
     - 123
     - 2324
     - 8963
   * - lirampclock, pd
     - 1
     - 34
     - 34
   * - lirampclock, power
     - 1
     - 320
     - 320
   * - lirampclock, poweron
     - 6
     - 68
     - 142
   * - lirampclock, rdymargin
     - 96
     - 108
     - 427
   * - lirampclock, startup
     - 12
     - 84
     - 341
   * - lirampclock, supply
     - 3
     - 185
     - 406
   * - lirampclock, tempco
     - 1
     - 172
     - 172
   * - lirampclock, vddrise
     - 20
     - 406
     - 2246
   * - lirampclock, wake
     - 16
     - 331
     - 1379
   * - lirampclock_crossings, calibrate
     - 2
     - 230
     - 308
   * - lirampclock_crossings, osc
     - 22
     - 443
     - 2893
   * - lirampclock_crossings, startup
     - 16
     - 244
     - 985
   * - lrc_comppair, pair
     - 2
     - 17
     - 34

Summed over every bench: 26111 s (435.2 CPU-minutes).

The macro's configuration sums 21,891 s over its benches. osc's 123 whole-circuit runs (every code, rail and
temperature end of the oscillation and bracket rows) take 8,963 s of it, comp's 34 runs 2,537 s, and the rows
added since 6a770f6 (vddrise's 20 runs, rdymargin) 2,673 s. On 2 cores the CI would take about half its
CPU-minutes if a run cost what it costs here, some 190 minutes, past the 120 minutes that CI allows; on a day
as slow as 7736c52's, some 330. Not run on a 2-core machine.

Deviations from the plan's budgets
----------------------------------

- Comparator part of tau at ss, 1.62 V: 3.20-3.53 ns extracted, 4.29 ns over mismatch (4.30 ns with both
  comparators at code 63) on the draws of 7736c52 (CI run of ad15396), against a budget of 2.5 ns and the 4.5 ns aimed at for the
  delay over mismatch, met on these draws only (4.70 ns on those of 2304d52, 5.03 ns on those of 077ac68); in
  the whole macro one comparator of 8 samples read 5.18 ns on earlier draws (F30, comp_delay_macro_mismatch,
  pending).
- Period mismatch: sigma 0.58-0.65 % against 0.5 % (F22); the bracket holds in the crossings' 8 samples of
  the draws of 7736c52 (code 2 at fs_slow at least 10.064 MHz in the CI run of ad15396), where it missed in 1 (9.954 MHz) on the
  draws of 1c1fbe1.
- Mirror ratio: sigma 0.41 % (sf_lo) and 0.37 % (fs_hi) against 0.35 % (F22).
- VREF's bypass: 0.25 pF, not the plan's about 1 pF, so that VREF follows the bias as I_RAMP does (F34); the
  comparators' kick on VREF at the crossing then reaches -5.22 mV (0.527 %) at ss, over the 0.5 % of VREF budgeted
  (vref_kickback_budget, pending); the model takes it in (model_agree_pct 0.333 %).
- RDY: over the 2.5 us aimed at: bench wakebuf at ss, code 63, 1.62 V, 16 samples, RDY 2.57-2.94 us after the
  release at 125 C, 4.1 V, and the first edge 2.66-3.03 us, past the locked 3 us in sample 14 (2f35fe9); on 2304d52 2.32-2.48 us at 125 C, 3.0 V and 2.23-2.41 us at -40 C,
  3.0 V (rdy_time_budget, pending).
- VREF while VBAT rises: about 0.35 % high per 0.1 V/us of VBAT's slope at tt, so that with both rails rising
  together in 8 and 10 us RDY comes during the ramp with VREF 1.73 and 1.28 % off (F33, F34;
  vddrise_ramp_vref_at_rdy_pct, pending).
- VREF at the ramps' crossings (the model's block runs in CI): 1.000 V at tt, 1.025 V at ss, 0.957 V at ff
  and at the crossings 1.046 V (fs_slow) and 0.946 V (sf_fast), outside the budget's 0.95-1.02 V at ss and at
  both crossings: the crossings move R, and the trim that centres the code range there raises R and VREF
  together.
- CI: 89.1 minutes and 664 CPU-minutes against 27 minutes and 150 (F25, not met after four attempts).

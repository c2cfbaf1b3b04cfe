Design review table
===================

Each finding of the design review (F1-F10 from the review of the plan, F11-F16 from the review of the first
cut, F17-F21 from the review of the revised plan; F12 is the second review's case) with its failing case,
its severity, what the design does about it, and the test or run that covers it. Severity: *high* means a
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
     - osc, rows code2_mhz and code61_mhz at every corner, rail and temperature end: @F1@
   * - F2
     - A PTAT VREF starves the ramp-gated tail at ss, -40 C (comp_delay_ns).
     - high
     - CTAT leg in lrc_bias; VREF flat over temperature; lvt tail sized at ss, -40 C, 1.62 V.
     - comp (rows comp_delay_ns, comp_delay_mismatch_ns, ss, both ends), on the extracted pair: @F2@
   * - F3
     - The clamp's knee and its stuck ceiling are one device at two currents (ramp_ceiling_v).
     - high
     - One-finger clamp gated by VCL from a replica in lrc_bias; a ratioed bleed of I_RAMP/25.
     - ceiling (row ramp_ceiling_v, every corner, -40/125 C, VBAT 3.0/4.1; running, discharge held off,
       power-down, VBAT first, VDD late): @F3@
   * - F4
     - VREF is a bare high-impedance node shared by two comparators (kickback moves the trip with code).
     - medium
     - 1 pF of MIM on VREF driven by R0/4 (about 115 kOhm) with about 8 uA.
     - comp prints kick_code0_mv and kick_code63_mv at ss over 16 samples at each end: @F4@; the model takes
       VREF at the crossings, kickback included, and agrees at codes 0, 32, 63 (F18).
   * - F5
     - Plates of different sizes break the binary weights at the cap corners.
     - medium
     - Identical plates; strings of 5, 3 and 2 plates with chosen orientation.
     - capdac bench, DNL at the carries (``signoff sim signoff/lirampclock.toml capdac --corner tt|ss|ff``):
       +0.14 / -0.02 / +0.32 LSB. The model takes each bit's weight from the ramp times (bench/modelparams.py),
       so a slip in one bit shows in calibrate: the planted fault capdac_bit_swap fails cal_err_pct (@F5@).
   * - F6
     - The bracket sees Dt = Dc + 2 tau/k, not Doff.
     - high
     - The bracket is taken from T(2) at the slow end and T(61) at the fast end, tau included, on
       transistors; tau and Dc reduced (F11).
     - as F1 and F11: @F6@
   * - F7
     - Wake-up releases the latch into an unbiased pair against a lagging VREF (short first pulses).
     - high
     - RDY from lrc_bias once bias and VREF have settled; ramps discharged, latch reset and OUTA = OUTB = 0
       until RDY; a pre-RDY clamp on VREF; the comparators' rail switch; the output NOR's pull-up on the
       switched rail so that OUT can't pulse as RDY opens it (the former pending item comp_wake_glitch).
     - wake at codes 0 and 63, every corner, and its mismatch row (10 samples): @F7@. comp prints
       wake_glitch_v, the highest OUTA/OUTB level between RDY and the first crossings: 0.51-0.63 V with the
       pull-up on VDD (``bench/dev.toml comp --corner ss|ff --samples 16 --at temp=-40,125``, 64 runs, none
       crossing mid-rail), 17-30 mV with it on the switched rail (``comp --corner ss|ff --at temp=125``,
       schematic); in CI: @F7b@
   * - F8
     - VBAT up with VDD absent leaves PD unreadable and the ramps unguarded.
     - high
     - The PD shifter defaults to power-down while VDD is absent; VCL to VSS in power-down and during the
       start-up.
     - ceiling and startup with VBAT first and VDD late: @F8@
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
     - osc, row oscillates: @F10@
   * - F11
     - The bracket misses at a process crossing that the locked corners don't reach: code 61 at 10.03 MHz at
       sf, res and cap low, -40 C, 1.98 V, 4.1 V; code 2 at 10.11 MHz at fs, res and cap high, 125 C, 1.62 V,
       3.0 V.
     - high
     - tau shortened (lrc_phase releases each ramp from the latch node, three gates instead of five, and a
       1 um discharge switch), Dc brought to about 64.5 with a series step in Coff, the pair drawn for low
       wiring capacitance on its signal and ramp nets, and R re-centred; crossing rows in
       signoff/lirampclock_crossings.toml; the sweep over every crossing (``make crossings``).
     - signoff/lirampclock_crossings.toml, nominal rows: @F11@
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
     - biasloop: @F13@
   * - F14
     - The supply bench can judge a stopped oscillator with a stale measure.
     - medium
     - Each VBAT run counts its own rising edges from its own waveform, clears both edge times before
       measuring and prints them; shift_pct only when all three runs show six edges of their own.
     - A stopped run planted by hand (VDD set to 0 for the 4.1 V run, in copies of the tt run deck of
       ``signoff sim signoff/lirampclock.toml supply --corner tt``, run by ngspice): the former deck printed
       freq_mhz_vbat_4v1 = 2 and shift_pct = 372 from failed measures; the new deck printed "0 rising edges"
       for that run and no shift_pct. Row vbat_shift_pct, extracted pair: @F14@
   * - F15
     - Figures in cells/ and docs/ cited development configurations that were not in the repository.
     - low
     - bench/dev.toml (every bench at the locked corners and every crossing, no rows) is the development
       configuration, kept in the repository outside signoff/; figures cite it or a run of signoff/; the
       first cut's figures in doc/failures.md say that they come from runs that were not kept.
     - ``grep -rn 'build/dev' cells bench signoff layout README.md doc`` finds it only in this row.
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
     - signoff/lirampclock_crossings.toml, mismatch rows (8 samples): @F16@
   * - F17
     - With Doff near 60 the truncating update settles at +2.2 % at the slow end.
     - high
     - Dc kept near 64 at tt (the extracted pair's ramp load included) and the controller's DOFF at 64
       (rtl/lrc_calctrl.sv), so that the truncating update does not stop one code slow at a low code.
     - tau bench's dc_ramp, extracted pair (``signoff sim bench/dev.toml tau --corner tt``): @F17@; calbench's
       start codes 0 to 3 at the slow crossing's parameters (tests/cases/slow), and calibrate at every corner,
       both temperature ends and both crossings: @F17b@
   * - F18
     - A model tau from the comparator alone leaves out the latch and the discharge release.
     - high
     - The model's tau is measured in bench/modelparams.py from a loop of the real blocks (pair extracted) as
       h - k: each half period less its own ramp's time, that is, the crossing to the other ramp's release
       (comparator, latch, CLK buffer, discharge gate) and the switch's turn-off and the ramp's start, at
       codes 0, 32 and 63 and at both supply ends; nothing is fitted.
     - agree, row model_agree_pct (model against the whole circuit at codes 0, 32, 63, every corner): @F18@
   * - F19
     - Whole Coff plates step Dc by about 8.5 LSB.
     - medium
     - Five plates and a series step (one plate in series with others in parallel).
     - tau bench's dc_ramp as F17; osc at tt, codes 2 and 61: @F19@
   * - F20
     - Power-down during a count window corrupts the count.
     - high
     - lrc_calctrl: pd clears the count and the window synchroniser asynchronously and returns the phase to
       armed, keeping the code; a window that pd touched is never used and does not count as one of the four.
     - calbench (Icarus and Verilator): PD inside the fourth window, PD across the fourth window's falling edge
       and across the first's from code 63; row cal_bench_failures: @F20@
   * - F21
     - Crossing rows at every rail and temperature end don't fit the CI time.
     - medium
     - CI keeps the two worst crossings at their worst rails (nominal and 8 samples); the full sweep is
       ``make crossings`` (bench/crossings.sh).
     - the CI log's time for the crossing configuration: @F21@

The run
-------

@RUN@

Crossings
---------

@CROSSINGS@

CI time
-------

@CITIME@

Deviations from the plan's budgets
----------------------------------

@DEVIATIONS@

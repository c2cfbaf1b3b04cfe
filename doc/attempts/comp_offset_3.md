# Attempt 3 at the comparator's offset: the early trips first, then a feed-forward for stage 1

Budget: each comparator's input offset sigma 4 mV or less at ss, -40 C, ss, 125 C and sf_lo; the delay over
mismatch at most 4.5 ns at ss at both temperature ends (the locked row: at most 5 ns); kick_code0_mv within
0.5 % of VREF; the CMFB margin kept, on a loop that crosses unity; at most 180 uW at tt with the steered source,
the offset cure adding about 10 uW at most; no malfunction in the macro (design review F22, F26).

## The early trips at sf_fast, code 2

Found: with attempt 2's pair, code 2 at sf_fast ran at 15.53-28.04 MHz over 8 samples (nominal 17.64; sample 6
at 28.04, sample 3 at 15.53). In a copy of sample 6's deck with the comparators' inner nodes saved, OUTB rose at
its trip and stayed high 56 ns, through ramp A's half-cycle: lrc_phase's latch then had both inputs high and
flipped only when OUTB fell, as ramp B's tail woke with x at the inverter's threshold, and OUTB toggled more
than once. After a trip the ramp is discharged and both stages run on their floors. With resistor loads stage
1's outputs are then only I_floor*(R_L || R), about 20 mV, apart; stage 2's outputs stay within a few mV of
each other, and x falls on a fraction of the converter's 0.25 uA floor. In the nominal run x took 22-27 ns to
fall, of a 28 ns half-cycle. The pfet-load pair has far more differential gain on its floor (17.92 MHz in the
same sample).

Tried on that copy (the extracted pair's devices edited): stage 1's floor doubled, OUT high 39-42 ns (worse,
15.84 MHz); the converter's floor doubled, OUT high 22-27 ns with 1-6 ns to spare (17.94 MHz); a pull-up of rl
gated by y alone (pfet W=0.42 L=4) bootstrapped rl to 2.5 V as it turned off; a skewed inverter on the ramp
(pfet W=0.42 L=1, lvt nfet W=0.42 L=0.15) worked in the copy (17.67 MHz), but drawn with the ramp routed to the
output stage it took the nominal to 16.20 MHz.

Change (drawn and signed off, kept): a reset of x in lrc_comp_out. rl is pulled up through a long pfet (W=0.42
L=4, gate on RDYB) and a short one gated by y, so only while x is high; an lvt nfet on the ramp (W=0.42 L=0.15,
drawn beside the tails, where the ramp's track already is) holds rl low while the ramp is above about 0.4 V,
from well before the crossing until the discharge; rl drives a pull-down on x (W=0.5 L=0.15). OUT now stays
high 4-5 ns after a trip. First drawn, the long pfet's gate was on VSS and the reset's devices sat at the far
ends of the output rows: pair_delay_ns read 3.64-4.43 ns (3.39-4.17 before); with the pull-ups moved beside
the inverter, x still carried 3.1 fF more than before (3.60-4.36 ns). With the
pull-down at the inner end of the output nfets, nearest rl's trunk, and the long pfet's gate on RDYB (whose
track is already in that channel), x carries 0.7 fF more and pair_delay_ns reads 3.49-4.27 ns.

| run | attempt 2's pair (8601929) | with the reset, first drawn | as kept (13 um trim) |
|---|---|---|---|
| osc sf_fast, code 2, 8 samples: freq_mhz | 17.638; 15.527-28.043 (sigma 3.84) | 17.485; 17.349-18.014 (sigma 0.237) | 17.669; 17.506-18.227 (sigma 0.269) |

Command: `signoff sim signoff/lirampclock_crossings.toml osc --corner sf_fast --at code=2 --samples 8 -j 2`.

## Figures of the kept point

The added devices move the fixed-seed mismatch draws of the pair and of lrc_phase, so the samples below are
not attempt 2's samples. Commands: `signoff sim bench/dev.toml BENCH --corner C [--at temp=T] [--samples N]
-j 2` (pair with `--samples 12`, comp with `--samples 16`), `signoff sim signoff/lirampclock_crossings.toml osc
--corner C --at code=N --samples 8`, `signoff run signoff/lrc_comppair.toml`.

| figure | attempt 2 (kept point) | attempt 3 | budget |
|---|---|---|---|
| vos_mv sigma, pair: ss -40 / ss 125 / sf_lo | 3.26 / 3.87 / 3.22 | 2.99 / 3.46 / 2.99 | at most 4 mV |
| comp delay_ns max, ss -40 / ss 125 | 4.469 / 4.882 | 4.290 / 4.962 (4.240 / 4.920 with the 15 um trim) | at most 4.5 (locked 5) |
| comp delay_ns nominal at ss, 125 C, A / B (`signoff sim signoff/lirampclock.toml comp --corner ss --at temp=125 --samples 16 -j 2`) | not rerun | 3.703 / 4.349 (the mismatch row 4.962, sample 6) | at most 5 |
| comp kick_code0_mv, ss -40 / ss 125 | -2.04..-1.73 / -1.58..-1.23 | -2.31..-2.02 / -1.89..-1.37 | within about 5 mV |
| cmfb pm_deg, ss / ff | 94.0-94.7 / 94.3-180 | 93.4-94.1 / 93.6-180 | at least 45, loop crossing unity |
| cmfb stage 1 loop_gain_db at ff | -40.3 | -40.3 | above 0 |
| power total_uw, tt | 168.42 (code 25) | 164.52 (code 26; 166.59 at code 25 with the 15 um trim) | at most 180 |
| ceiling ramp_max_v, ff | not rerun | 1.8006 | at most 1.98 V |
| adaptive ratio_pct, tt | not rerun | 16.28 (16.66 against 102.33 uA) | at most 40 |
| pd current_ua, ff | not rerun | 0.553 | at most 2 |
| wake at ss, code 0: first_edge_us; settle_err_pct; min_pulse_pct | not rerun | 1.359; 0.096; 49.2 | 3; 1; 40 |
| osc, locked corners: code 61 at ff, 1.98 V, 4.1 V, -40 / 125 C | not rerun | 9.602 / 9.398 MHz | at most 10 |
| osc, locked corners: code 2 at ss, 1.62 V, 3.0 V, -40 / 125 C | not rerun | 10.670 / 10.446 MHz | at least 10 |
| calibrate err_pct at the crossings, fs_slow / sf_fast | 1.219 / 0.745 (the datasheet, an earlier point) | 0.577 / 1.539 | at most 2 |
| calibrate err_pct, ss -40 / 125, ff -40 / 125 (signoff/lirampclock.toml) | not rerun | 0.835 / 0.369, 1.210 / 1.432 | at most 2 |
| pair_delay_ns (signoff run), ss | 3.389-4.173 | 3.487-4.271 | at most 5 ns |
| lrc_comppair area | 12,848 um2 | 13,076 um2 | |
| osc fs_slow, code 2: nominal; 8 samples | 10.070; 9.980-10.391 (rerun here) | 10.099; 10.019-10.432 | at least 10 MHz |
| osc sf_fast, code 61: nominal; 8 samples | not rerun | 9.941; 9.845-10.284 (5 above 10) | nominal at most 10 MHz |

signoff/lrc_comppair.toml: SIGNOFF PASS (DRC, LVS, extraction, pair_delay_ns, the planted drain-strap fault
caught by LVS).

Not run here: `make test` and the whole `signoff run signoff/lirampclock.toml` (the locked rows at every point of
their grids, the model and logic rows). Run instead: four points of the locked frequency rows (the table), wake
at ss, code 0, and calibrate at ss and ff (`signoff sim signoff/lirampclock.toml calibrate --corner C --at
temp=T`) and at both crossings (`signoff sim signoff/lirampclock_crossings.toml calibrate --corner C`).

VREF's centring trim: with the reset and the 15 um trim, code 2 at fs_slow read 10.019 MHz nominal and
9.935-10.352 MHz over the 8 samples, two below 10 MHz (the pair before the reset read 9.980 MHz in sample 8
already); code 61 at sf_fast read 9.861 MHz nominal, 9.766-10.206 MHz over 8 samples. The trim is now 13 um,
which lowers VREF by about 0.9 % and raises the frequency alike at both crossings; the comparator's delay at
ss rose by 0.04-0.05 ns with the lower VREF. The row of code 61 over mismatch at the fastest crossing is the
one already out of reach (three attempts recorded); it reads 5 of 8 above 10 MHz now, 3 before. The vos_mv,
cmfb and pair_delay_ns figures do not depend on lrc_vref (their benches set VREF themselves).

## Stage 1 with a feed-forward of the tail's current (schematic only, not kept)

The suggested cure: a replica of stage 1's tail (nfet_01v8_lvt on the ramp, W=0.42 L=2, about a quarter of the
tail's W/L) into a pfet diode (W=1 L=1), mirrored by two pfets (W = fw, L=1) straight into OUTP and OUTN, so
that R_L carries only the rest of the tail's current and Mc, the CMFB's pfet, only trims. Written as a variant
of lrc_comp_st1 and run on the schematic, nominal (`signoff sim bench/dev.toml pair --schematic --corner ss
[--at temp=125]`), delay_ns A / B and vos_mv (the slow run's offset, which holds the converter's designed skew
over stage 1's gain):

| stage 1 | ss -40: delay_ns | vos_mv | ss 125: delay_ns | vos_mv |
|---|---|---|---|---|
| as kept (tail W=0.84, no feed-forward) | 2.013 / 2.194 | 3.57 | 2.259 / 2.655 | 6.36 |
| fw=0.75 | 1.956 / 2.136 | 3.56 | 2.214 / 2.625 | 7.13 |
| fw=1.5 | 1.882 / 2.109 | 3.61 | 2.249 / 2.728 | 9.19 |
| fw=2.25 | 1.817 / 2.087 | 3.67 | 2.372 / 3.024 | 13.53 |
| fw=1.5, no level shift, Mc W=4 | 3.201 / 4.034 | 9.00 | 2.367 / 2.744 | 6.43 |
| fw=1.5, no level shift, Mc W=16 | 2.848 / 3.222 | 5.23 | 2.301 / 2.685 | 6.49 |
| fw=2, no level shift, Mc W=16, tail W=1.1 | 2.838 / 3.344 | 5.64 | 2.230 / 2.564 | 5.53 |
| fw=1.5, R_ls 180 um | 2.110 / 2.260 | 3.57 | 2.230 / 2.655 | 7.97 |
| fw=3 L=2 (diode W=2 L=2), R_L 90 um | 2.288 / 2.897 | 3.18 | 2.733 / 2.845 | 6.49 |
| tail W=1.1 alone (fw=0.42 L=4) | 2.207 / 2.383 | 3.26 | 2.323 / 2.667 | 5.51 |
| tail W=1.1, fw=0.75 | 2.001 / 2.125 | 3.12 | 2.170 / 2.510 | 5.54 |
| tail W=1.3, fw=1.0 | 2.060 / 2.177 | 2.92 | 2.174 / 2.490 | 5.00 |
| tail W=1.1, fw=1.0, replica W=0.5 | 1.958 / 2.090 | 3.10 | 2.121 / 2.474 | 5.95 |

Without the level shift the outputs sat at VDD - Vsg(Mc), 0.83 V at ss, -40 C with Mc W=4, and fell to 0.42 V
as the tail woke; with Mc W=16 the cold end was still 0.8-1.0 ns slower than with the shift. With it, the feed-
forward speeds the cold end, but at 125 C stage 1's gain falls as fw grows (vos_mv rises), so the skew's share
of the delay grows; most likely the mirrored current outgrows the tail's there, where the replica and the tail
need not keep their ratio (not checked). It pays only where it lets the tail grow: tail W=1.1 with fw=1.0 cut
B's nominal delay at 125 C by 0.18 ns. Over 16 samples on the schematic (`signoff sim bench/dev.toml comp
--schematic --corner ss --at temp=125 --samples 16 -j 1`) it read 1.670-3.239 ns against 1.903-3.315 ns for the
kept stage 1: the worst sample moved by 0.08 ns, for a larger stage-1 current and a replica branch. Not drawn:
the gain at 125 C is too small to pay for the power and area. Its CMFB loop was not measured (bench cmfb runs
on the drawn pair only); with the level shift kept, the argument below holds for it as well.

## The CMFB loop at ff

Not cured. At the crossing current R_L's drop, I*R_L/2 (about 0.6 V at ss, -40 C), takes Mc's headroom, so
the CMFB can hold the outputs only below the level that Mc in triode gives. The fixed level shift (1 uA in R_ls
+ R/2, about 0.5 V) sets a target above that level at the crossing; at ss the loop keeps 12.6 dB, but at ff, 125
C, where Mc's Vsg is smallest, it has none. A loop with gain at ff needs a shift that falls with Vsg (or a
smaller R_L drop, as the feed-forward gives, together with a smaller shift), without lowering the outputs at
ss, 125 C, where stage 2's tail already runs short of headroom; removing the shift outright costs 0.8-1.0 ns
at ss, -40 C (the table above).

## Kept

On its own branch: the reset, and VREF's trim at 13 um. The early trips are cured, and the offset (sigma
2.99-3.46 mV), the delay at -40 C (4.290 ns), the kickback and the power (164.5 uW) meet their budgets. Not
met: the delay over mismatch at ss, 125 C, 4.962 ns against 4.5 (the locked 5 ns holds by 0.04 ns over these
draws), and a CMFB loop that crosses unity at ff.

Not merged. Attempt 3 at the mirror ratio and at RDY (the long-unit lines and the settling detector) was merged
instead, and the two together break a locked row. Merged with it, VREF's trim at 13 um (the pair, the lines
and the detector as on the two branches; the run folders are not kept):
- `signoff sim signoff/lirampclock.toml comp --corner ss --samples 16 -j 4`: comp_delay_mismatch_ns 5.588 ns
  at ss, 125 C, sample 2, four of 64 values above 5 (the locked row: at most 5 ns); comp_delay_ns 3.261-3.636
  ns at -40 C and 3.728-4.366 ns at 125 C, nominal; VREF over the samples at 125 C 0.925-1.023 V.
- `signoff sim signoff/lirampclock_crossings.toml osc -j 4`: code 2 at fs_slow 10.124 MHz nominal,
  10.009-10.187 MHz over 8 samples (met); code 61 at sf_fast 9.979 MHz nominal, 9.859-10.076 MHz over 8
  samples, 4 above 10 MHz.
The cause of the slower nominal delay at 125 C with both (4.366 ns, against at most 4.962 over the samples of
this attempt alone) was not looked for. The change is doc/attempts/comp_offset_3.patch, on top of
comp_offset_2.patch.

## Next

A level shift that tracks Mc's Vsg (a pfet diode of Mc's kind in the sense path instead of R_ls, or R_ls fed
from a current that scales with the pfet's overdrive), so that Mc leaves triode at ff while the outputs stay
high at ss, 125 C; then the feed-forward with a larger stage-1 tail (W=1.1, fw=1.0 above) drawn, with the
replica's ratio set at 125 C. The converter's skew (Mnx six times Mnd) sets most of the nominal offset at 125
C (6.4 mV, about 0.5 ns at code 63's slope); with x now reset while the ramp is low, a smaller skew may be
possible, but the early fire it guards against (ramp at 0.59 V) is above the reset's range.

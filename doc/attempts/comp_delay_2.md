# Attempt 2 at the comparator's delay over mismatch: Mnx twice Mnd with a reset of x

Aim: as attempt 1 (doc/attempts/comp_delay_1.md), and no comparator output held high after its trip at the
fastest crossing, code 2, where attempt 1 ran four of 8 samples slow.

## Change

Attempt 1's converter (Mnx W=1, twice Mnd) and a reset of x once the ramp is discharged, the circuit of
attempt 3 at the comparator's offset (doc/attempts/comp_offset_3.md), drawn again on the present layout: rl is
pulled up through a long pfet (W=0.42 L=4, gate on RDYB) and a short one gated by y, so only while x is high;
an lvt nfet on the ramp (W=0.42 L=0.15, drawn beside the tails, where the ramp's track is) holds rl low while
the ramp is above about 0.4 V, from before the crossing to the discharge; rl drives a pull-down on x (W=0.5
L=0.15) at the inner end of the output nfets. bench/pairvariant.py's fixed-bias copy (bench adaptive) moves
only the tails to VFIX: the reset's nfet, also an lvt on the ramp with one end on VSS, stays on the ramp.

## Runs

The added devices move the fixed-seed draws of the pair and of lrc_phase, so the samples are not attempt 1's.

| run | before | attempt 1 | attempt 2 |
|---|---|---|---|
| `signoff run signoff/lrc_comppair.toml` | PASS; pair_delay_ns 3.596-4.046; 10,558 um2 | PASS; 3.245-3.568; 10,449 um2 | PASS; 3.381-3.724; 10,890 um2; the drain-strap fault caught |
| comp_delay_ns | 3.521-3.970 | 3.158-3.479 | 3.276-3.585 |
| comp_delay_mismatch_ns | 4.952 | 4.471 | 4.509 (125 C, sample 12) |
| comp_delay_code63_mismatch_ns | 4.954 | 4.492 | 4.498 (125 C, sample 12) |
| comp_delay_code0_mismatch_ns | 4.216 | 3.944 | 4.068 (-40 C, sample 10) |
| the macro's case, 125 C: nominal; 8 samples | 3.99; 3.12-5.96 | 3.51; 2.71-5.50 | 3.62; 2.79-5.18 (sample 4, B: 5.09-5.18 at each crossing) |
| the macro's case, -40 C: nominal; 8 samples | 3.78; 2.97-5.95 (sample 7, A: 5.88-5.95) | not run | 3.43; 2.53-4.90 (sample 4, B) |
| osc sf_fast, code 2, 8 samples | 17.756; 13.763-17.903 | 17.866; 12.433-18.032 | 17.754; 17.450-17.930 |

Commands: `signoff run signoff/lrc_comppair.toml`; `signoff sim signoff/lirampclock.toml comp --corner ss -j
3`; `signoff sim signoff/lirampclock_crossings.toml osc --corner sf_fast --at code=2 --samples 8 -j 3`; the
macro's case as in attempt 1 (the osc bench's deck at ss, code 63, PD and the code bits from buf_2 cells,
signoff's seeds 1 to 8, every crossing after RDY).

## Verdict

Kept. Every comp row at ss holds with 0.49 ns or more to spare over its 16 samples, the early-trip fault at
sf_fast, code 2 is gone (the pair as it was ran sample 1 there at 13.76 MHz), and the macro's worst sample at
125 C falls from 5.96 to 5.18 ns. Not met: the macro's case, one comparator of 8 samples at 5.09-5.18 ns at
125 C. The rest of the spread is stage 1's offset, mostly its loads' (attempt 3).

## The rest of the kept point's figures

Before is the pair of the commit that added the comp bench's code parameters, run on this machine from a copy
of that commit. Commands: `signoff sim bench/dev.toml BENCH --corner C [--at ...] -j N`, except the crossings,
`signoff sim signoff/lirampclock_crossings.toml osc --corner C --at code=N` (which runs the nominal and 8
samples).

| figure | before | attempt 2 | limit or budget |
|---|---|---|---|
| comp kick_code0_mv, ss -40 / 125: nominal; 16 samples | -1.70 / -1.23; -2.06..-1.56 / -2.12..-1.02 | -1.99 / -1.42; -2.32..-1.84 / -2.18..-1.23 | within about 5 mV (0.5 % of VREF) |
| cmfb pm_deg, tt -40 / 125 | 92.9-106.3 / 88.9-111.4 | 94.8-106.5 / 89.1-110.5 | at least 45 |
| cmfb pm_deg, ss -40 / 125 | 88.4-102.9 / 87.7-99.1 | 89.9-101.3 / 88.5-98.6 | at least 45 |
| cmfb pm_deg, ff -40 / 125 | 95.7-120.6 / 91.2-131.9 | 97.6-120.1 / 90.1-130.0 | at least 45 |
| cmfb loop_gain_db, least (ff, 125 C) | 10.67 | 10.68 | above 0 |
| adaptive ratio_pct, tt | 17.70 (15.70 against 88.74 uA) | 17.88 (15.73 against 87.97 uA) | at most 40 |
| power total_uw, tt | 173.05 (code 26, 9.982 MHz) | 172.36 (code 26, 9.998 MHz) | 200; budget 180 |
| pd current_ua, ff | 0.550 | 0.550 | 2 |
| wake ss, code 0: first_edge_us; settle_err_pct; min_pulse_pct | 2.317; 0.044; 49.30 | 2.317; 0.056; 49.30 | 3; 1; 40 |
| wake ss, code 63 | 2.361; 0.023; 49.64 | 2.361; 0.010; 49.64 | as above |
| wake tt, code 0 | 1.851; 0.137; 49.45 | 1.851; 0.096; 49.50 | as above |
| wake tt, code 63 | 1.885; 0.036; 49.73 | 1.885; 0.046; 49.73 | as above |
| osc tt, code 2 / code 61 (MHz) | 13.371 / 7.312 | 13.384 / 7.326 | at least 10 / at most 10 |
| osc ss, code 2, 125 C | 10.367 | 10.389 | at least 10 |
| osc ff, code 61, -40 C | 9.585 | 9.620 | at most 10 |
| crossings: fs_slow, code 2: nominal; 8 samples | 10.162; 10.058-10.239 | 10.195; 10.070-10.281 | at least 10 |
| crossings: sf_fast, code 61: nominal; 8 samples | 9.912; 9.762-9.977 | 9.916; 9.751-10.005 (one above 10) | at most 10 |

The faster comparator raises every frequency by up to 0.4 %; at sf_fast, code 61 one sample of 8 now reads
10.005 MHz, over the crossing configuration's own row fast_crossing_code61_mismatch_mhz (at most 10 MHz; not a
locked row), which held at 9.977 MHz before. VREF's centring trim was left as it is.

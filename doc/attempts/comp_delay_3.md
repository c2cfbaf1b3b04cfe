# Attempt 2 at the comparator's delay over mismatch: stage 1's loads degenerated (schematic only)

Aim: comp_delay_code63_mismatch_ns (both comparators at code 63, ss, 1.62 V, both temperature ends, 16
samples) at most 5 ns with room for the draws of the whole macro, where one comparator read 5.34-5.50 ns at
ss, 125 C on attempt 1's pair (doc/attempts/comp_delay_1.md, the macro case); the kickback, the CMFB margin
and the power kept.

## Why the loads

In that worst sample (comparator A, sample 7 of the macro case at ss, 125 C), stage 1's differential crossed
zero 1.93 ns later than nominal. Run again with the mismatch of one group of devices switched off (mult=1e6 on
those instances of the extracted netlist, which scales only the kit's mismatch term), stage 1 crossed 1.43 ns
earlier without the loads' mismatch and 0.51 ns earlier without the input pair's; OUTA rose at 4.06 and 4.95
ns against 5.47 ns. The loads' Vt mismatch, times gm_load/gm_pair, is most of stage 1's offset.

The same split at ss, 125 C on the schematic (pair bench, nominal, one gate shifted by its own Vt sigma, that
is 5.856 mV um or 5.456 mV um over sqrt(W*L)), in mV of input offset per device: stage-1 load 3.74, stage-1
lvt pair 2.71, stage-2 pair 1.40, stage-2 load 0.73, converter pfet 0.29, Mnx 0.16; with both devices of each
pair, about 5.3, 3.8, 2.0 and 1.0 mV, 6.9 mV in all.

## Change (schematic only, not drawn)

A res_high_po (W=0.35) from VDDS to each stage-1 load's source, so that the load's gm, and with it its share of
the offset, falls by 1 + gm*R_s. Run on the schematic with attempt 1's converter (Mnx twice Mnd), 12 samples
each: `signoff sim bench/dev.toml pair --schematic --corner ss --at temp=T --samples 12 -j 3`, and the same
without --samples for the nominal. vos_mv sigma over both comparators; delay_ns A (code-0 slope) and B (code-63
slope):

| stage-1 loads | ss -40: vos sigma | delay A / B, 12 samples | nominal A / B | ss 125: vos sigma | delay A / B, 12 samples | nominal A / B |
|---|---|---|---|---|---|---|
| as attempt 1 (no R_s) | 8.30 | 1.103-2.880 / 1.595-3.145 | 2.004 / 2.060 | 7.45 | 1.183-2.686 / 1.669-3.050 | 1.932 / 2.107 |
| R_s 4 um (about 3.3 kOhm), R_ls 550 um | 4.80 | 2.203-3.018 / 1.695-2.741 | 2.570 / 2.626 | 5.00 | 1.836-2.520 / 1.482-2.487 | 2.102 / 2.269 |
| R_s 5 um | 4.68 | 2.394-3.210 / 1.976-2.984 | 2.768 / 2.880 | 4.89 | 1.864-2.537 / 1.536-2.545 | 2.131 / 2.300 |
| R_s 5 um, R_ls 600 um | 4.68 | 2.315-3.184 / 1.827-2.889 | 2.719 / 2.753 | 4.89 | 1.865-2.542 / 1.530-2.541 | 2.133 / 2.286 |
| R_s 8 um | 4.47 | 3.309-6.548 / 2.605-3.714 | 3.493 / 4.615 | 4.67 | 1.952-2.598 / 1.654-2.670 | 2.205 / 2.380 |
| R_s 15 um | no trip in the fast run | | | 4.42 | 2.157-2.769 / 1.845-2.922 | 2.43 / 2.54 |
| R_s 30 um | no trip | | | 4.27 | 3.159-5.111 / 2.483-3.561 | 3.136 / 3.937 |

At ss, -40 C with R_s 15 um the outputs' common mode collapsed as the tail woke: at the crossing o1p was at
0.31 V, stage 2's tail node at 0 V, and the load gates, still falling, at 0.55 V; the ramp went on rising past
VREF and the tail's current with it. R_s takes the loads' gm, which is also the CMFB loop's gain: the loop that
kept the outputs up as the tail woke is slower by the same factor. A larger level shift (R_ls 550 or 600 um for
450) moved the nominal delay at -40 C by 0.05 ns only.

## Verdict

Not drawn, not kept. R_s of 4 um cut the offset's sigma from 7.5-8.3 to 4.8-5.0 mV and the worst delay of the
12 samples at 125 C from 3.050 to 2.520 ns, but added 0.57 ns to the nominal delay at -40 C (code-0 slope), so
that the worst sample there gained only 0.13 ns. The layout shares each source strip of the stage-1 loads
between an A and a B finger (A A B B B B A A): separate degeneration needs the loads' row redrawn with the
sides' sources apart, which this attempt did not reach. The macro case and the rows were not run on it.

## Next

Degenerated loads need a CMFB whose speed does not rest on the loads' gm: a common-mode path to the outputs
beside the loads (lead capacitors from the outputs to the CMFB's midpoint, as stage 2 has, or a common pfet
that the CMFB drives), sized at ss, -40 C, where the collapse sets in, then the loads' row redrawn with each
side's sources on its own resistor.

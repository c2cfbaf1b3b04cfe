# Attempt 3 at the comparator's delay over mismatch: stage 1's loads degenerated

Aim: as attempts 1 and 2 (doc/attempts/comp_delay_1.md, _2.md), and the macro's case within 5 ns, where
attempt 2's pair left one comparator of 8 samples at 5.09-5.18 ns at ss, 125 C.

## Why the loads

In the worst sample of the macro's case on attempt 1's pair (comparator A, sample 7 at ss, 125 C), stage 1's
differential crossed zero 1.93 ns later than nominal. Run again with the mismatch of one group of devices
switched off (mult=1e6 on those instances of the extracted netlist, which scales only the kit's mismatch
term), stage 1 crossed 1.43 ns earlier without the loads' mismatch and 0.51 ns earlier without the input
pair's; OUTA rose at 4.06 and 4.95 ns against 5.47 ns. The loads' Vt mismatch, times gm_load/gm_pair, is most
of stage 1's offset.

The same split at ss, 125 C on the schematic (pair bench, nominal, one gate shifted by its own Vt sigma, that
is 5.856 mV um or 5.456 mV um over sqrt(W*L)), in mV of input offset per device: stage-1 load 3.74, stage-1
lvt pair 2.71, stage-2 pair 1.40, stage-2 load 0.73, converter pfet 0.29, Mnx 0.16; with both devices of each
pair, about 5.3, 3.8, 2.0 and 1.0 mV, 6.9 mV in all.

## Schematic runs

A res_high_po (W=0.35) from VDDS to each stage-1 load's source, so that the load's gm, and with it its share of
the offset, falls by 1 + gm*R_s. `signoff sim bench/dev.toml pair --schematic --corner ss --at temp=T --samples
12 -j 3`, and the same without --samples for the nominal; vos_mv sigma over both comparators, delay_ns A
(code-0 slope) and B (code-63 slope). First on attempt 1's converter:

| stage-1 loads | ss -40: vos sigma | delay A / B, 12 samples | nominal A / B | ss 125: vos sigma | delay A / B, 12 samples | nominal A / B |
|---|---|---|---|---|---|---|
| attempt 1 (no R_s) | 8.30 | 1.103-2.880 / 1.595-3.145 | 2.004 / 2.060 | 7.45 | 1.183-2.686 / 1.669-3.050 | 1.932 / 2.107 |
| R_s 4 um (about 3.3 kOhm), R_ls 550 um | 4.80 | 2.203-3.018 / 1.695-2.741 | 2.570 / 2.626 | 5.00 | 1.836-2.520 / 1.482-2.487 | 2.102 / 2.269 |
| R_s 5 um | 4.68 | 2.394-3.210 / 1.976-2.984 | 2.768 / 2.880 | 4.89 | 1.864-2.537 / 1.536-2.545 | 2.131 / 2.300 |
| R_s 8 um | 4.47 | 3.309-6.548 / 2.605-3.714 | 3.493 / 4.615 | 4.67 | 1.952-2.598 / 1.654-2.670 | 2.205 / 2.380 |
| R_s 15 um | no trip in the fast run | | | 4.42 | 2.157-2.769 / 1.845-2.922 | 2.43 / 2.54 |
| R_s 30 um | no trip | | | 4.27 | 3.159-5.111 / 2.483-3.561 | 3.136 / 3.937 |

At ss, -40 C with R_s 15 um the outputs' common mode collapsed as the tail woke: at the crossing o1p was at
0.31 V, stage 2's tail node at 0 V, and the load gates, still falling, at 0.55 V, while the ramp went on rising
past VREF. R_s takes the loads' gm, which is also the CMFB loop's gain, and its drop lowers the loads' gate,
and with it the outputs. On attempt 2's pair, as drawable (R_s as six 25 um strips in parallel, about 3.5
kOhm), B's delay over the 12 samples, mean and sigma:

| stage-1 loads | ss -40: B mean; sigma; mean + 3.2 sigma | ss 125: B mean; sigma; mean + 3.2 sigma |
|---|---|---|
| attempt 2 | 2.215; 0.566; 4.02 | 2.224; 0.470; 3.73 |
| six strips a side | 2.789; 0.368; 3.97 | 2.403; 0.329; 3.46 |
| six strips, lead caps 1.5 x 1.5 um from the outputs to the CMFB midpoint | 2.795; 0.491 | 2.532; 0.469 |
| four strips a side | 2.958; 0.408 | 2.279; 0.392 |
| six strips, R_ls 600 um | 2.660; 0.372; 3.85 | 2.396; 0.329; 3.45 |
| six strips, R_ls 750 um | 2.546; 0.371; 3.73 | 2.389; 0.328; 3.44 |

## Change (drawn, not kept)

Six strips a side and R_ls 750 um (30 strips for 18); the loads' row in three diffusion strips (A A, B B B B,
A A, a dummy at each end) so that each side's sources stay apart; the degeneration strips A B B A A B B A A B B
A with a dummy at each end, beside stage 1's CMFB pair; li bars of the dummies' ties as tall as the gate pad at
L=0.15 (a 0.085 um notch broke li.3). `signoff run signoff/lrc_comppair.toml --only drc,lvs`: DRC and LVS
pass; area 15,758 um2 (10,890 for attempt 2). The change is doc/attempts/comp_delay_3.patch, on attempt 2.

`signoff sim signoff/lirampclock.toml comp --corner ss -j 3`, the pair extracted:

| row | attempt 2 | attempt 3 |
|---|---|---|
| comp_delay_ns | 3.276-3.585 | 3.688-4.625 (-40 C) |
| comp_delay_mismatch_ns | 4.509 | 14.128 (-40 C, sample 12), 14 of 64 over 5 ns |
| comp_delay_code63_mismatch_ns | 4.498 | 5.651 (-40 C, sample 2), 8 of 64 over 5 ns |
| comp_delay_code0_mismatch_ns | 4.068 | 27.072 (-40 C, sample 12), 21 of 64 over 5 ns |

At 125 C it read 3.024-5.236 ns at code 63. The extracted column is taller, its stage-1 outputs carry about 2
fF more each (10.6 and 11.9 fF against 8.7 and 9.5 fF), and sa and sb 3-4 fF each to VSS; at -40 C the
nominal delay rose 1.2 ns over attempt 2's and the code-0 samples reached 25-27 ns, the collapse seen on the
schematic with larger R_s. Not examined further.

## Verdict

Not kept; attempt 2's pair stays. Three recorded attempts have not brought the macro's case within 5 ns.

## Next

Degenerated loads need a CMFB whose speed and level do not rest on the loads' gm and gate: a common-mode path
to the outputs beside the loads (a common pfet that the CMFB drives, as attempt 2 at the offset had) or a level
shift that grows with the loads' current, sized at ss, -40 C, where the collapse sets in, on the extracted pair
from the start.

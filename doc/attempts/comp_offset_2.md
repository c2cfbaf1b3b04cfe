# Attempt 2 at the comparator's offset: resistor loads from one common-mode pfet

Budget: each comparator's input offset sigma 4 mV or less at ss, -40 C, ss, 125 C and sf_lo, with the delay over
mismatch at most 4.5 ns at ss at both temperature ends (the locked row: at most 5 ns), kick_code0_mv within
0.5 % of VREF, the CMFB margin kept, and the pair adding about 10 uW at most at tt (design review F22, F26).

Change (drawn and signed off): stage 1's load pfet pair, whose mismatch set 6 of the 7.5 mV of offset (attempt
1's breakdown), is gone. Its outputs hang on two res_high_po loads R_L (60 um) from one common-mode pfet Mc (W=16
L=0.15) whose gate the CMFB drives; the CMFB resistors R are 240 um (100 um took a third of the differential
load), the level shift 360 um carries all of IFL (Mls W=2) with a 5 x 5 um bypass. The input pair is nfet_01v8,
W=8 L=0.5 as before (same gate charge). Stage 2's tail W=1.5 for 1.26 (W=1.8 tried). All resistors are drawn as
30 um strips (25 before), so stage 2's CMFB resistors are 120 um; each matched pair is A B B A with dummies. The layout fault
patch now carries the same drain-strap slip against the new script.

Results (the pair extracted; `signoff sim bench/dev.toml BENCH --corner C [--at temp=T] --samples N -j 2`):

| design point | vos_mv sigma ss -40 / ss 125 / sf_lo (pair, 12 samples) | comp delay_ns max ss -40 / 125 (16 samples) | power total_uw (tt) |
|---|---|---|---|
| before (d0f4f32, steered source) | 6.70 / 6.06 / 6.89 (only ss -40 rerun here) | 5.404 / not rerun here | about 161 (not rerun here) |
| stage-2 tail W=1.26 | 3.08 / 3.50 / 3.05 | 4.746 / 5.025 | 162.58 |
| stage-2 tail W=1.8 | 3.33 / 3.99 / 3.31 | 4.354 / 4.657 | 175.14 |
| stage-2 tail W=1.5 (kept) | 3.26 / 3.87 / 3.22 | 4.469 / 4.882 | 168.42 |

Commands: pair with `--samples 12` at `--corner ss`, `--corner ss --at temp=125` and `--corner sf_lo`; comp with
`--corner ss --at temp=-40 --samples 16` and `--at temp=125`; power with `--corner tt` (its code nearest 10 MHz:
25 at W=1.26 and 1.5, 24 at W=1.8).

Other figures of the kept point (W=1.5): comp's kick_code0_mv -2.04 to -1.73 mV at ss, -40 C and -1.58 to -1.23
mV at 125 C (16 samples; 0.5 % of VREF is about 5 mV; -2.05 to -1.41 mV before at ss, -40 C); `signoff run
signoff/lrc_comppair.toml` SIGNOFF PASS: DRC, LVS, extraction, pair_delay_ns 3.389-4.173 ns (at most 5), area
12,848 um2, the planted drain-strap fault caught by LVS. Bench cmfb (`signoff sim bench/dev.toml cmfb --corner
ss` and `--corner ff`): 94.0-94.7 deg at ss (stage 1's loop gain 12.6 dB, stage 2's 28.8 dB); at ff stage 2's
loops read 94.3-94.6 deg, but stage 1's loop gain is -40.3 dB and the bench prints 180 deg. Mc runs in triode at
the crossing current (at the operating point with both inputs at 1.0 V its Vsd is 16 mV at ss, -40 C and 7 mV at
ss, 125 C), so stage 1's loop has little gain there and none at ff, 125 C, and the outputs sit I*R_L/2 below
VDD. The row holds (180 >= 45), but at ff that 180 is the reading of a loop that never crosses unity, not a
margin. Nominal comp delay without mismatch, W=1.26: 3.36 / 3.69 ns at ss, -40 C and 3.76 / 4.34 ns at 125 C
(code 0 / code 63; 3.58 / 3.73 and 3.45 / 3.89 before).

The attempt's last point is W=1.5. It meets the offset (3.2-3.9 mV), the delay over mismatch at -40 C (4.469
ns), the kickback and the power (+7.4 uW). Not met: the delay over mismatch at ss, 125 C, 4.882 ns against 4.5
(the locked 5 ns holds by 0.12 ns only, over these 16 samples). W=1.8 reaches 4.657 ns there at
14 uW more than before, over the power allowance of about 10 uW.

In the macro (the W=1.5 point with the steered ramp source, the centring trim re-set to 15 um for the slower
comparator; the run folders are not kept):
- `signoff sim signoff/lirampclock_crossings.toml osc --corner fs_slow` and `--corner sf_fast`: code 2 at the
  slowest crossing 9.951 MHz with the trim at 18 um (10.139 with the former pair), 10.070 MHz at 15 um; code 61
  at the fastest 9.897 MHz. Over the 8 samples: code 2 at fs_slow 9.980-10.391 MHz (one below 10), code 61 at
  sf_fast 9.783-10.233 MHz (five above 10).
- The same run at sf_fast, code 2: sample 6 ran at 28.04 MHz (nominal 17.64; 17.92 MHz for the same sample
  with the former pair): a malfunction of the new comparator at sf, -40 C, 1.98 V under that sample's mismatch,
  not examined further.
- `signoff sim signoff/lirampclock.toml comp --corner ss`: comp_delay_mismatch_ns 4.885 ns at worst (125 C).
  `ceiling --corner ff`: 1.8006 V. `power --corner tt`: 165.7 uW (VBAT 86.3, VDD 79.4).

Kept: no. The early trips at sf_fast, code 2 are a fault that no row catches yet; the pair stays as it was.
The change is doc/attempts/comp_offset_2.patch.

Schematic figures along the way (`signoff sim bench/dev.toml pair --corner ss --schematic`, no mismatch): with R
at 100 um the offset sigma read 3.7 / 4.8 mV (12 samples, ss -40 / 125); R_L of 75 um left Mc 46 mV at ss, -40 C
and stage 2's tail in deep triode; the loads sensed at t alone (no R) let the outputs collapse as the tail kept
rising past the crossing, and the comparator did not trip at ss, -40 C; a lead capacitor across each R (1.5 x 1.5
um) slowed the comparator (3.26 against 2.95 ns); half of IFL in the shift and a 3 x 3 um bypass gave 2.95 ns
(2.35-2.50 before), all of IFL and 5 x 5 um 2.15-2.37 ns. Stage 2's pair at W=4 cut little offset at 125 C and
cost 0.19 ns there.

Next: stage 1's common mode at 125 C, where Mc is in triode and the outputs' common mode (about 1.07 V at ss)
starves stage 2's tail; a replica of the tail feeding Mc's current forward (so that the CMFB only trims) would let
the sense resistors grow without slowing the loop, and give back the gain that R takes from R_L.

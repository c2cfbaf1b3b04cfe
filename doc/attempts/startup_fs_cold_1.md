# Attempt 1 at the start-up at fs, -40 C, 1.98 V: weaker pull-ups, pull-downs at Mn1's L

Aim: s and sl, the start-up's two nodes, fall to near VSS once the bias runs at fs with res and cap low and
high, -40 C, VDD 1.98 V, VBAT 4.1 V (rows fs_cold_lo_oscillates and fs_cold_hi_oscillates), with every row of
signoff/lirampclock.toml held.

## Change

s and sl each pulled up by four pfet_01v8 W=0.42 L=15 in series (two before); Msx W=20 L=1 (L=0.5 before),
Mlx W=10 L=1 (W=5 L=0.5 before): pull-downs at Mn1's L, so that their threshold tracks vbn's (commit b1571d1).

## Runs

- Operating points of the startup deck at the five MOS corners, res and cap low and high, -40 and 125 C,
  1.98 V, 4.1 V (the deck of a `signoff sim bench/dev.toml startup` run folder with the corner edited, ngspice
  in that folder's settings): s at most 55 mV and sl at most 56 mV everywhere (before: s 0.68 V and sl 0.95 V
  at fs, res and cap low, -40 C, where VREF read 2.14 V); VREF 0.93-1.06 V.
- `signoff sim signoff/lirampclock.toml startup`: bias_start_us 0.12-1.37 us, 5 of 36 values over the 1 us
  limit, all at ss (1.367 us at 125 C, VBAT 3.0 V).

## Verdict

Not kept for s: with half the pull-up and a stronger Msx, s falls while the loops are far from their operating
point, and they creep. sl's part is kept (attempt 3, Kept).

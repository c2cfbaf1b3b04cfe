# Attempt 3 at the mirror ratio: long units on driven lines, with RDY from their own settling

Budget: I_VREF/I_RAMP sigma 0.35 % or less at both crossings over 12 fixed-seed samples (bench startup's
ratio), settle_us within 1 us at tt, ss, ff, sf_lo, fs_hi and within the samples, line drivers at most 5 uW,
power under 180 uW at tt (design review F22, F28).

Base: attempt 2's long units on driven lines (doc/attempts/mirror_ratio_2.md) merged with attempt 2's settling
detector for RDY, the detector's replica on the long-unit lines (merge commit b717535 on this branch). There:
ratio sigma 0.588 % at sf_lo over 12 samples (mean 1.0187; `signoff sim bench/dev.toml startup --corner sf_lo
--samples 12 -j 2 --out build/b_sflo`); the ratio is read 2.8-3.0 us after the release, and the detector's cut
at RDY, 0.8-1.3 us earlier, still moved the lines then (VREF swung by up to 1.4 %).

Change (commits dc9704c and fd7c24b; the detector's part is in doc/attempts/rdy_3.md):
- The detector runs on after RDY, so that nothing steps the long-unit lines at RDY.
- Line loops: Cf 5 x 5 um behind Rz of 12 units (about 0.9 MOhm) on each reference drain, for Cf 8 x 8 and 9 x
  9 um alone. Rz puts a zero near the line's own pole; the lines no longer creep back for a microsecond after
  their first approach, and VREF's overshoot after the start falls from 2.39 to 1.99 V at fs, 125 C. The
  drivers' current is unchanged.
- The mirror units, the lines' references and replicas and the core are as in attempt 2.

Result (fd7c24b unless a line says otherwise):
- Ratio sigma at sf_lo: 0.410 % (mean 1.0171; ratio_mid 0.556 %; `signoff sim bench/dev.toml startup --corner
  sf_lo --samples 12 -j 2 --out build/g_sf_lo`). Not met.
- Ratio sigma at fs_hi: 0.374 % (mean 0.9645; ratio_mid 0.498 %; `signoff sim bench/dev.toml startup --corner
  fs_hi --samples 12 -j 2 --out build/g_fs_hi`). Not met.
- Earlier states of this attempt read 0.387-0.390 % at sf_lo and 0.348-0.379 % at fs_hi: every added instance
  moves the fixed-seed draws of those after it, and twelve samples estimate a sigma to about 20 %.
- Where the ratio's spread comes from at sf_lo (operating points of the 12 sample decks of `signoff sim
  bench/dev.toml startup --corner sf_lo --samples 12 -j 2` at dc9704c, run by ngspice with one group's
  threshold mismatch removed; the kit draws threshold mismatch only, as AGAUSS/sqrt(l*w*mult), so a large mult
  on an instance removes it and leaves the draws of the others as they were): 0.389 % with all mismatch; a fit
  of the ratio against the core's I_P/I_C (sigma 3.83 %) has slope -0.074 (I_VREF is about 27 % P and I_RAMP
  about 35 % P there) and explains 0.287 %, leaving 0.263 %; with the core's devices (Mp1, Mp2, Mn1, Mn2 and
  the CTAT leg) free of mismatch, 0.28 % over the 11 samples whose operating point held (one found a false
  point); with the 33 long mirror units free, 0.357 % (so they give about 0.15 %); with the line references,
  the line replicas or the followers and sinks free, no change beyond the estimate's own noise (12 samples).
  Within the core, Mn1 against Mn2 is the likely source (not separated by a run): by the kit's coefficient
  Mn1, two fingers of W=5 L=1, has about 2.6 mV of threshold sigma against some 56 mV across Rb, cold.
- settle_us: at most 0.60 / 0.90 / 0.41 / 0.51 / 0.71 us at tt / ss / ff / sf_lo / fs_hi (`signoff sim
  bench/dev.toml startup --corner C`), and at most 0.764 us (fs_hi, 12 samples), 0.553 us (sf_lo, 12) and
  0.989 us (ss, 16; `signoff sim bench/dev.toml startup --corner ss --samples 16 -j 2`). Met, by 11 ns at ss.
- Line drivers 1.239 uA, 4.586 uW at tt (the references' source switches and the followers' drain switches, in
  the operating point of the startup deck at tt, dc9704c; the drivers did not change after it). Met.
- Power 173.13 uW at tt (`signoff sim bench/dev.toml power --corner tt`). Met.
- ratio's mean (nominal runs, `signoff sim bench/dev.toml startup --corner C`): 0.9925 / 1.0234 / 0.9567 /
  1.0159 / 0.9627 at tt / ss / ff / sf_lo / fs_hi (attempt 2: 0.9925 / 1.0233 / 0.9566 / 1.0159 / 0.9618).
- The crossings' frequency rows on this state (the rows at other points that these runs also print do not
  apply): `signoff sim signoff/lirampclock_crossings.toml osc --corner sf_fast --at code=61 -j 2 --out
  build/n_osc_sf`: 9.912 MHz nominal, 9.763-9.978 MHz over 8 samples (fast_crossing_code61_mhz and
  fast_crossing_code61_mismatch_mhz, at most 10 MHz: met; 3 of 8 samples were above 10 MHz in the CI run that
  put the latter out of reach); `--corner fs_slow --at code=2 -j 2 --out build/n_osc_fs`: 10.161 MHz nominal,
  10.057-10.239 MHz over 8 samples (at least 10 MHz: met).

Kept: the line loops' zero and the merge, as a working state on branch mr3 (VREF at RDY met at both crossings;
RDY by 2.5 us not in every sample, see the RDY record). The ratio is not met.

Next: the core's nfet pair, which alone gives about 0.29 % at sf_lo: Mn1 and Mn2 of twice the area (about 0.2
% left) with a start-up that still settles within 1 us at ss (W=10 L=1 read 1.42 us in attempt 2), or a PTAT
replica of its own in the P line's loop with large devices, outside the core's start-up; then the long units
as two L=20 units in series (their share halves, about 0.08 %), once the lines' loops are retuned for twice
the gate load; a bleed that takes no share of I_RAMP (ratio_mid).

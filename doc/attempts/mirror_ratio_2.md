# Attempt 2 at the mirror ratio: long units on driven lines of their own

Budget: I_VREF/I_RAMP sigma 0.35 % or less at both crossings over 12 fixed-seed samples (bench startup's
ratio), settle_us within 1 us at tt, ss, ff and both crossings, line drivers at most 5 uW, power under 180 uW
at tt, the period at tt near where it was (design review F22, F28).

Baseline (d0f4f32): ratio sigma 1.99 % at sf_lo (mean 1.0072; `signoff sim bench/dev.toml startup --corner
sf_lo --samples 12 -j 2`), 1.79 % at fs_hi (the review's figure, not rerun); power 160.94 uW at tt (`signoff
sim bench/dev.toml power --corner tt`); osc at tt, code 32: 9.3639 MHz (`signoff sim bench/dev.toml osc
--corner tt --at code=32`).

Change (kept on this branch, commits 4d9bb8f and 84fc30a):
- lrc_vref, lrc_rampsrc: every unit of I_VREF and I_RAMP (and the bleed reference, on the same line) is
  W=1.5 L=20. Their gates are new lines, VBPL and VBCL, and their cascode gate VBPCL; the ports keep their
  names (VBP, VBPC, VBC), so the top and the benches are unchanged.
- lrc_bias: each line held by a loop of about 0.6 uA: a reference of two long units in series at half the
  unit current against a replica of the core's current-setting side (P: 4 fingers on vbn over 6 units; C: a
  half copy of Mc2 over 34 units), a native nfet follower up, a sink of I_P on vbn down, Cf 8 x 8 and 9 x 9
  um of MIM on the reference drain; lines and drains held at VSS in power-down and while s is high. VBPCL is
  8 units below VBPC on Mnb1's current (a long unit's Vdsat is about 0.46 V). The core's lines VBP and VBC
  keep only the core's own devices, the floor, knee and timer units.
- Core P/C share: Mp1, Mp2 at W=4 L=4 a finger (I_P's sigma 3.9 % against 4.8 % at sf_lo); the floor and knee
  P units on VBP likewise (at W=2 L=2 they carried 18 % more on the new VBP).

Result (final netlist, 84fc30a):
- ratio sigma 0.450 % at sf_lo (mean 1.0186), 0.396 % at fs_hi (mean 0.9634): `signoff sim bench/dev.toml
  startup --corner sf_lo --samples 12 -j 1 --out build/z1`, and `--corner fs_hi ... --out build/z2`. Not met.
  Of the 0.45 % at sf_lo, a fit against the core's I_P/I_C (sigma 3.89 %) explains 0.23 %; 0.41 % is left,
  the long load units and the P replica (at fs_hi 0.11 % and 0.40 %). ratio_mid: 0.642 % and 0.536 % (1.93 %
  at sf_lo before); the bleed still takes its share.
- settle_us at most 0.570 / 0.871 / 0.414 / 0.484 / 0.724 us at tt / ss / ff / sf_lo / fs_hi (`signoff sim
  bench/dev.toml startup --corner C`): met. Within the samples at most 0.530 (sf_lo) and 0.739 us (fs_hi).
- line drivers 1.24 uA, 4.59 uW at tt (operating point of the startup deck at tt: the references' source
  switches and the followers' drain switches): met. Power 166.35 uW at tt (VBAT 90.99, VDD 75.36; `signoff
  sim bench/dev.toml power --corner tt`): under 180.
- osc at tt, code 32: 9.4025 MHz, +0.41 % (`signoff sim bench/dev.toml osc --corner tt --at code=32`).
- ratio's mean (nominal runs): tt 0.9958 -> 0.9925, ss 1.0275 -> 1.0233, ff 0.9541 -> 0.9566, sf_lo 1.0194 ->
  1.0159, fs_hi 0.9639 -> 0.9618 (-0.41 % to +0.26 %).
- Power-down 0.0136 uA at tt (`signoff sim bench/dev.toml pd --corner tt`); no other corner run.
- Not met, and worse than before: VREF at RDY (vref_err_at_rdy_pct) 16.1 / 3.7 / 23.0 / 20.8 / 2.3 % at tt /
  ss / ff / sf_lo / fs_hi against 0.35-1.95 % before, 9.4-34.5 % over the sf_lo samples. The lines rise from VSS
  once s falls and settle about 1-1.5 us later, while RDY comes 0.62-1.43 us after the release; the loads run
  above their current meanwhile and VREF overshoots to about 1.7 V at tt. Not run: wake, supply, ceiling,
  tempco, noise, comp, biasloop, the crossings' configuration and CI.

Kept on this branch, not for merging as it stands: it breaks VREF at RDY, and the ratio is not met.

Next: RDY from the lines' own settling (the RDY attempt's detector, or the timer restarted by s and lengthened
to the lines' 1.5 us); the loads as two L=20 units in series (a unit's current error halves; tried with Cf scaled
with the load: the lines did not settle by 2.8 us after the release within the drivers' current); a full 16-finger
P replica; the core's nfet pair (Mn1 dominates I_P's mismatch) larger with the start-up reworked so that
settle_us holds; a bleed that takes no share of I_RAMP.

# Attempt 1 at VREF at RDY: RDY from a settling detector on a VREF replica

Row: vref_err_at_rdy_pct (signoff/lirampclock_crossings.toml; VREF within 0.5 % of its running value at RDY's
rise, 8 fixed-seed samples at each crossing).

Change (built, then reverted): in lrc_bias, a copy of VREF at one eighth of its current on the same bias
lines into 8 R with Cv/8 plus 19 %, so that it settles no sooner than VREF; its capacitor's current, read at
its bottom plate, held the former RC timer reset while the replica fell or rose fast, so the timer ran only
once the replica was nearly still (a persistence of 2-3 time constants that the start-up overshoot's peak
can't meet); a foot switch cut the detector's currents once RDY rose and a latch held RDY until PD. The
pre-RDY clamp of lrc_vref was removed (it held VREF up to 2 % low at fs_slow and ss).

Result (`signoff sim bench/dev.toml startup --corner C [--samples 8]`): nominal 0.02-0.10 % at tt, ss, ff,
sf_fast and fs_slow (0.17-1.96 % before), RDY 0.98-1.66 us, settle_us at most 0.81 us; sf_fast over 8
samples 0.005-0.15 % (met); fs_slow over 8 samples 0.01-1.82 %, four of eight above 0.5 % (the detector's
threshold, a 20 % difference between matched W=2 L=2 devices, moves with their mismatch; RDY 1.08-2.07 us);
and at ss, 125 C, VBAT 4.1 V RDY rose 1 ns after the release with VREF 94.7 % off (cause not found: the new
latch against x's weak pull-up at 125 C, or a node left floating in power-down). Wake at ss and ff met; power
159.9 uW at tt. Not kept: it breaks the start at one corner.

Next: the latch cleared and the detector's inner node held low in power-down; a wider threshold margin with
larger devices and a longer persistence, with RDY still by 2.5 us at fs_slow; RDY's edge still kicks VREF
about 2.5 % at fs_slow through the comparators' rail switches.

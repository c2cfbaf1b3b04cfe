# Attempt 1 at the comparator's offset: a plain-Vt pair and longer stage-1 loads

Budget: each comparator's input offset sigma 4 mV or less at ss and at the fastest crossing, with
comp_delay_mismatch_ns at most 4.5 ns at ss (the locked row: at most 5 ns), kickback and the CMFB margin kept
(design review F22, F26).

Change (drawn and signed off, then reverted): stage 1's input pair in nfet_01v8 of the same W=8 L=0.5 (the
kit's mismatch constant for nfet_01v8 is 3.356 mV um against 5.456 for the lvt device, with the same oxide,
so the same gate charge), its loads W=3 L=0.4 for W=8 L=0.15 (W*L kept), the level-shift resistor 1300 um for
450 um, and its bypass 6 x 6 um. Loads of W=2 L=0.6 did not trip at ss, -40 C: the loads' gm is also the CMFB
loop's gain, and a slower loop let stage 1's outputs collapse as the adaptive tail woke.

Result (the pair extracted, 12 samples of bench pair's vos_mv, `signoff sim bench/dev.toml pair --corner C
--samples 12`): offset sigma 4.21 mV at ss, -40 C, 4.58 mV at ss, 125 C and 4.18 mV at sf_lo (6.70, 6.06 and
6.89 mV before). signoff/lrc_comppair.toml passed (pair_delay_ns 4.755 ns, area 16,589 um2). But the delay
over 16 samples at ss (`signoff sim bench/dev.toml comp --corner ss --at temp=-40 --samples 16`, and 125 C)
reached 5.39 ns at -40 C and 5.41 ns at 125 C: over the locked 5 ns. Not kept.

Offset by device at ss, -40 C, schematic (one gate shifted at a time by its own Vth sigma): stage-1 loads 6.05
mV, stage-1 lvt pair 3.85 mV, stage-2 pair 1.79 mV, stage-2 loads 0.95 mV, converter 0.6-0.75 mV. The lvt pair
alone at today's area takes nearly the whole 4 mV budget at any aspect ratio.

Next: stage-1 loads as a matched resistor pair from one common-mode pfet that the CMFB drives, so that the
loads' matching no longer sets the loop's speed; with the nfet_01v8 pair about 3 mV is expected.

# Attempt 2 at the fastest crossing over mismatch: longer mirror units

Row: fast_crossing_code61_mismatch_mhz (signoff/lirampclock_crossings.toml).

Change: every mirror device on the bias lines VBP and VBC, which set I_VREF and I_RAMP, tried at W=1.5 L=20,
W=2 L=6, W=2 L=4, W=2 L=3 and at W/L below 1 with equal area, in copies of the cells.

Result (startup bench at tt, ss and ff, and `signoff sim bench/dev.toml startup --corner sf_lo --samples 12`
for the ratio; those runs were not kept): I_VREF/I_RAMP's sigma fell from 1.96 % to 1.37 % at best (L=3), but
the bias start-up and RDY failed: settle 1.03-1.52 us against 1 us, RDY late or never at ss. The kit puts
mismatch on Vth only, so a unit's current sigma goes as gm/Id over sqrt(WL), and the lines' settling grows with
the same gate area driven by the core's one or two diode units. Not merged.

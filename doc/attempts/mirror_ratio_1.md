# Attempt 1 at the mirror ratio: longer units on the core's own lines

Budget: I_VREF/I_RAMP sigma 0.35 % or less at both crossings over 12 fixed-seed samples, with
bias_start_us within 1 us and VREF within 0.5 % at RDY (design review F22, F28).

Baseline (bench startup's ratio, `signoff sim bench/dev.toml startup --corner sf_lo --samples 12`, and
fs_hi): 1.97 % at sf_lo and 1.79 % at fs_hi (ratio_mid, with ramp A at 0.5 V where the bleed takes its share:
1.99 and 1.86 %).

Where it comes from (operating points of the startup deck's blocks run by ngspice with groups of devices
made mismatch-free, 40 samples; their draws differ from signoff's, so only the shares count): the W=2 L=2
units of I_VREF and I_RAMP most of it, the core's pfet diodes about 0.8 % (they move I_P against I_C, and
I_VREF and I_RAMP weigh P and C differently, about 29 % against 37 % P), the bleed about 0.5 % inside the
ramp.

Change (run and reverted): every unit of the bank W=2 L=6 on the core's own lines. Ratio about 1.09 % (the
operating-point decks), but the lines settled too slowly: settle_us 0.94 / 1.48 / 1.35 us at ss (limit 1 us)
and VREF 8.2 % off at RDY at ss, 62.8 % at sf_lo. Not kept. The third recorded attempt at the fastest
crossing (buffered lines of W=1.5 L=20 units) reached 0.40 % with the core's P/C error left in.

Next: long units on separately driven lines, the core's P/C share cut, a bleed that does not take a share of
the ramp current, and RDY from the lines' own settling.

# Attempt 3 at the fastest crossing over mismatch: buffered long-unit mirror lines

Row: fast_crossing_code61_mismatch_mhz (signoff/lirampclock_crossings.toml).

Change: the mirrors of I_VREF and I_RAMP on their own lines of W=1.5 L=20 units, each driven by a buffered
diode; the patch is doc/attempts/f16_buffered_lines.patch.

Result (with the patch applied: `signoff sim bench/dev.toml startup` and `power`, and the crossing
configuration's osc): I_VREF/I_RAMP's sigma 0.40 % over 12 samples at sf, res and cap low, and the period's
0.80 % (from 1.47 %) over 8 samples at the fastest crossing (code 61 at 10.174-10.393 MHz before centring), but
VREF was 2 % off at RDY at ss and 5 % at ff against a 1 % budget, samples at sf were 23-61 % off at RDY, and the
power rose to 196 uW at tt. Not merged: it breaks the wake-up and power rows to narrow a row that it still does
not meet without a further re-centring.

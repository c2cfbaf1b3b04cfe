# Attempt 1 at the fastest crossing over mismatch: range widened

Row: fast_crossing_code61_mismatch_mhz (signoff/lirampclock_crossings.toml; code 61 at sf, res and cap low,
-40 C, 1.98 V, 4.1 V, at most 10 MHz in each of 8 fixed-seed samples).

Change: tau and Dc cut so that the code range grows (lrc_phase releases each ramp from the latch node, three
gates instead of five; a 1 um discharge switch; Coff of five plates and a series fine step for Dc near 64), the
converter mirror of lrc_comp_out at 6 times, and R re-centred with lrc_vref's trim piece.

Result (`signoff sim signoff/lirampclock_crossings.toml osc --corner sf_fast`, the pair extracted): nominal
9.874 MHz; over the 8 samples 9.726-10.231 MHz, three samples above 10 MHz. The range's gain does not cover the
period's mismatch spread (sigma about 1.5 %), which comes from the mirror units of I_VREF and I_RAMP.

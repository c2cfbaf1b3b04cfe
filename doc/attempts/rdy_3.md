# Attempt 3 at VREF at RDY: the settling detector on the long-unit lines, running on after RDY

Row: vref_err_at_rdy_pct (signoff/lirampclock_crossings.toml; VREF within 0.5 % of its running value at RDY's
rise, 8 fixed-seed samples at each crossing). Also aimed at (design review F28): RDY in every sample, RDY by
2.5 us after the release so that the wake's first edge comes within 2.7 us, power under 180 uW at tt, the ramp
ceiling at ff, 125 C, 4.1 V under 1.98 V with margin, power-down current under 2 uA at ff.

Base: the steered ramp source with attempt 2's detector (RDY from a replica of VREF) and attempt 2 at the
mirror ratio (long units on driven lines) merged, the detector's replica on the long-unit lines as in the
integration branch before (merge commit b717535 on this branch). There, nominal: RDY 2.25 us after the release
at tt, 2.88 us at fs, 125 C (`signoff sim bench/dev.toml startup --corner C`); over 12 samples at sf_lo, VREF
swung by up to 1.4 % for 0.7 us after RDY and one sample's running operating point was false (`signoff sim
bench/dev.toml startup --corner sf_lo --samples 12 -j 2 --out build/b_sflo`); in the startup bench's event C
(VDD lost, then back) RDY latched high as VDD rose and stayed high through the start.

Change (lrc_bias; commits dc9704c and fd7c24b):
- The detector and its replica run on after RDY: Ry ends at VSS; the foot, Tq, fb and the charge dummies are
  gone. Before, the foot's cut let y rise to VBAT; the replica's long units left saturation and their gate
  charge moved VBPL and VBCL. t is held by two diodes (Tc) below the top of its source's range, so that the
  persistence source stays in saturation.
- To pay for that: an eighth replica (one P and one C long unit into 12 units, Cy 7.5 x 7.5 um) and threshold
  sources of I_C/2 (two C units in series): the same threshold in y's relative error at half the current.
  Replica and detector draw about 2.1 uA from VBAT for good.
- Persistence: I_T = I_P/2 (two P units in series) on C_T 6 x 6 um (I_C/2 on 9.5 x 9.5 um before). Cold, the
  falling comparator lets C_T go while VREF still has some 6 % to fall; hot, y lags VREF (Md's gm falls), so
  the persistence is made about three times longer at -40 C than at 125 C. Tu W=4 (W=2): it empties C_T when
  the falling comparator fires late.
- The latch Ml goes through Mls, which the start-up opens (sb = !s), and Mxs pulls x up while s is high.
- Until RDY, Skn shorts the last unit of Rkn: the clamp's knee, and a ramp stopped with VDD late, sit about 75
  mV lower when the comparators' kick at RDY's edge lifts the ramps.
- The line loops (doc/attempts/mirror_ratio_3.md): Cf 5 x 5 um behind Rz of 12 units, which removes the lines'
  creep that held VREF 0.5 % low for a microsecond at fs, 125 C.
- Benches: comp and tau take their crossings after 2.8 us (tran to 3.1 us), as attempt 2 set them; ceiling's
  state R runs for 3 us (2 us ended before RDY at ss).

Result (fd7c24b; the comments changed after it, no device):
- `signoff sim signoff/lirampclock_crossings.toml startup --corner fs_slow --samples 8 -j 2 --out build/g_xs`:
  vref_err_at_rdy_pct 0.010-0.158 %, rdy_us 2.08-2.45 us. Met.
- `signoff sim signoff/lirampclock_crossings.toml startup --corner sf_fast --samples 8 -j 2 --out build/g_xf`:
  vref_err_at_rdy_pct 0.023-0.125 %, rdy_us 1.32-1.57 us. Met.
- `signoff sim bench/dev.toml startup --corner fs_hi --samples 12 -j 2 --out build/g_fs_hi`: vref_err
  0.010-0.250 %, rdy_us 2.08-2.45 us, settle_us at most 0.76 us.
- `signoff sim bench/dev.toml startup --corner sf_lo --samples 12 -j 2 --out build/g_sf_lo`: vref_err
  0.023-0.213 %, rdy_us 1.32-1.57 us, settle_us at most 0.55 us.
- `signoff sim bench/dev.toml startup --corner ss --samples 16 -j 2 --out build/g_ss`: RDY rose in all 16
  samples, 2.06-2.59 us (sample 13 past 2.5 us); vref_err 0.005-0.073 %; settle_us at most 0.989 us.
- `signoff sim signoff/lirampclock.toml comp --corner ss --samples 16 -j 2 --out build/h_comp_ss`: every
  sample at both temperatures printed its figures (RDY rose in all 32); RDY 2.07-2.61 us after the release at
  -40 C and 2.15-2.76 us at 125 C; comp_delay_mismatch_ns at most 4.958 ns (125 C, sample 9; locked at most
  5), comp_delay_ns 3.52-3.93 ns; wake_glitch_v at most 0.116 V.
- Nominal, `signoff sim bench/dev.toml startup --corner C --out build/g1/C`: rdy_us 1.73 / 2.18 / 1.49 / 1.39
  / 2.19 us and vref_err 0.021 / 0.009 / 0.236 / 0.054 / 0.106 % at tt / ss / ff / sf_lo / fs_hi; settle_us at
  most 0.90 us (ss).
- After RDY (probe decks of the startup bench's runs, VREF read every 0.1 us, dc9704c's detector): at sf, -40
  C, sample 11, VREF within 0.1 % of its running value 0.4 us after RDY (swings of 1.4 % before); in event C
  RDY glitches to 0.61 V for under 0.1 us as VDD rises (as with the RC timer) and stays low through the start.
- `signoff sim bench/dev.toml wake --corner ss`: first_edge_us 2.234, settle_err_pct 0.046, min_pulse_pct
  49.3; `--corner ss --at temp=125 --at vbat=4.1`: 2.553 us, 0.048 %, 49.5 %; `--corner ff`: 1.558 us, 0.106
  %, 49.6 %. Code 63 and the other temperatures were not run.
- `signoff sim bench/dev.toml wake --corner ss --samples 10 -j 2 --out build/p_wake_ss10`: first_edge_us
  2.117-2.512, settle_err_pct at most 0.077, min_pulse_pct at least 48.9. Within 2.7 us.
- `signoff sim bench/dev.toml tau --corner ss` and `--corner ff`: both print from their crossings after 2.8 us
  (tau_ns 3.85-4.03 and 2.33-2.78 ns).
- `signoff sim bench/dev.toml power --corner tt`: 173.13 uW (VBAT 97.68, VDD 75.45; 180.38 uW with the quarter
  replica and one-unit thresholds running on). Met.
- `signoff sim bench/dev.toml pd --corner ff`: 0.549 uA. Met.
- `signoff sim bench/dev.toml ceiling --corner ff --out build/h_ceil_ff`: ramp_max_v 1.8999 V (state C; 1.9826
  V at dc9704c, before the knee switch), running 1.0883 V. Met, by 80 mV. `--corner ss`: 1.5734 V, running
  1.1045 V. The other temperatures and VBATs of the locked row were not run.

Not met, or not done:
- RDY by 2.5 us after the release: not in every sample. At ss, -40 C sample 13 of 16 reads 2.59 us (the
  falling comparator, its margin eaten by mismatch, held C_T reset 0.6 us after y was still), and the comp
  bench's samples at ss, 125 C read up to 2.76 us. Over 10 samples at ss, -40 C the wake's first edge stayed
  within 2.51 us (the wake bench draws its own samples); it comes some 0.05 us after RDY (ss, nominal: RDY
  2.18 us in bench startup, first edge 2.234 us), so a sample like the comp bench's latest at 125 C would put
  it near 2.8 us, against 2.7 us aimed at (3 us locked); the wake at 125 C over samples was not run. Mm at 1.5
  times Md (for 1.25) fixed sample 13 but raised RDY during the overshoot's decay in 4 of 12 samples at fs,
  125 C (VREF up to 14.5 % off); reverted.
- The comparators' kick on VREF at RDY's edge (about +3 % at fs, 125 C) is unchanged: it arises in the drawn
  pair. The knee switch only keeps the kicked ramps under the ceiling.
- Not run on this state: tempco, supply, noise, biasloop, the wake over mismatch at tt, ff and 125 C, the tau
  bench over mismatch, CI.

Kept: yes, on branch mr3.

Next: a faster readout of Cy (fewer or smaller Md, Mm, Mr fingers, so that b's pole C_b/gm(Md) shrinks; the
detector at full current would cost about 8 uW, over the 180 uW budget at tt) so that y tracks VREF hot as it
does cold; then a wider static margin for the falling comparator (Mm 1.5 times Md) without early RDY at fs,
125 C, and RDY within 2.5 us in every sample; the comparators' kick at RDY's edge, in the drawn pair.

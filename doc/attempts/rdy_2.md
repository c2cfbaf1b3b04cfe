# Attempt 2 at VREF at RDY: the settling detector made robust

Row: vref_err_at_rdy_pct (signoff/lirampclock_crossings.toml; VREF within 0.5 % of its running value at RDY's
rise, 8 fixed-seed samples at each crossing). The design review asks for RDY from the lines' and VREF's own
settling, not a fixed RC timer.

Change (lrc_bias only; attempt 1's detector taken up and reworked, the pre-RDY clamp of lrc_vref removed as
in attempt 1):
- The replica y carries a quarter of I_VREF (two P and two C units into 6 units of res_high_po, Cy 12.5 x 12.5
  um, so Ry*Cy is 1.19 R*Cv): Cy's current at a given error of y is twice what an eighth gave.
- The comparators' nfets Md, Mm, Mr are fingers of W=4 L=4 (W=2 L=2 before), for half the mismatch; their
  pfet sources stay single C units (quads of four units were tried: less mismatch, but 12 units on VBC
  stepped VREF more when the foot opened, see below).
- The falling comparator's node m is clamped by a diode Mk (W=0.5 L=4) that, with Tu (W=2 L=0.5), mirrors
  the comparator's excess current 32 times into C_T's reset. Before, m swung to 2.4 V with a few nA of
  excess, and took 0.9 us to come back once y had slowed: the wake's first edge came at 2.63 us at ss,
  125 C, 4.1 V, and at fs, 125 C a falling threshold that mismatch had raised never reset C_T at all.
- Persistence C_T 9.5 x 9.5 um (7 x 7 before): 0.96 us at fs, 125 C (from C_T's last reset to RDY, nominal),
  where VREF's decay has a time constant near 0.18 us.
- Power-down: x pulled to VDD at once by Mxp (gate !PD); m, m2 and f held at VSS by pd_h. This was attempt
  1's failure at ss, 125 C, 4.1 V: the weak string had lifted x only to 0.81 V at the end of the 0.5 us
  power-down, and RDY rose 1 ns after the release.
- After RDY: the foot cuts the detector, the replica and the persistence source, as in attempt 1. Three
  fixes for the step that the cut put on the lines: Tq pulls t to VBAT as soon as f rises (left to I_T,
  the persistence source left saturation over 1.5 us and held VBC, and VREF, 0.45 % low 1 us after RDY);
  single-unit threshold sources; two charge dummies (pfets with S and D on fb = !f) on VBC and VBPC that give
  back the charge the detector's pfets draw as they leave saturation. A third dummy, on VBP, pulled VBP the
  other way at sf, -40 C and moved the PTAT current past 1 % after VDD's late rise (settle_us 1.36-1.40 us
  in two of eight sf_lo samples); it was removed.

Result (final state, commit on branch rdy2 with this record):
- `signoff sim bench/dev.toml startup --corner fs_hi --samples 8 -j 2 --out build/x1`: vref_err_at_rdy_pct
  0.005-0.115 %, rdy_us 1.55-2.25 us, settle_us at most 0.72 us. Met (attempt 1: 0.01-1.82 %, four of eight
  above 0.5 %; the RC timer: 0.52-3.39 % over 12).
- `signoff sim bench/dev.toml startup --corner sf_lo --samples 8 -j 2 --out build/x2`: 0.001-0.057 %, rdy_us
  1.02-1.25 us, settle_us at most 0.50 us. Met.
- Nominal start, `signoff sim bench/dev.toml startup --corner C [--at temp=T --at vbat=V]`: vref_err 0.001-0.12
  %, rdy_us 1.11-2.00 us, settle_us at most 0.81 us at tt, ss, ff, sf_lo, fs_hi, and at ss, ff and tt with
  temp -40/125 and vbat 3.0/4.1 (ss 125 C 4.1 V: RDY 1.69 us, VREF 0.11 % off, settle 0.78 us). Met.
- `signoff sim bench/dev.toml wake --corner C [--at code=63] [--at temp=T --at vbat=V]`: first_edge_us 1.84
  (ss), 1.88 (ss, code 63), 2.19 and 2.23 (ss, 125 C, 4.1 V, codes 0 and 63), 1.48 (ff), 1.51 (ff, code 63),
  1.21 and 1.23 (ff, -40 C, 3.0 V, codes 0 and 63); settle_err_pct at most 0.38 %, min_pulse_pct at least 49.2 %.
  Met (within 2.7 us), but at ss, 125 C, 4.1 V the first edge comes 0.8 us later than with the RC timer
  (1.39 us).
- `signoff sim bench/dev.toml pd --corner ff`: 0.545 uA (0.551 uA before). Met.
- `signoff sim bench/dev.toml power --corner tt`: 159.85 uW (about 161 uW before; budget 180). Met.
- Other benches, against the RC timer's tree at tt: `signoff sim bench/dev.toml noise --corner tt`
  jitter_ps 51.7 (55.9 before), wander_ps 114.8 (113.0); `biasloop --corner tt` pm_deg 79.2 (78.6).
- `signoff sim bench/dev.toml ceiling --corner ff [--at temp=T --at vbat=V]`: ramp_max_v 1.9797 V at 125 C,
  4.1 V (the ff corner itself), 1.933 V at 125 C, 3.0 V, 1.748 and 1.778 V at -40 C; met (at most 1.98
  V), but the margin at ff, 125 C, 4.1 V fell from 0.116 V (1.8642 V with the RC timer) to 0.3 mV. Cause:
  in state C (VDD late, discharge held off) RDY now rises after the ramps have reached their stuck level
  (1.795 V), and the comparators' rail switches kick both ramps up by about 0.18 V, to VDD, as they kick
  VREF; with the RC timer RDY came at 1.69 V. `ceiling --corner ss` 1.6176 V.

Not met, or not done:
- RDY's edge still kicks VREF by +2.85 % at fs, 125 C (`startup --corner fs_hi`, VREF read every 40 ns
  after RDY): the comparators' rail switches open and their input pairs pull charge onto VREF; it is the
  same with the RC timer (+3.2 % there). After it, VREF sits -0.51..+0.20 % off 0.3-0.6 us after RDY and
  -0.09 % after 1 us (the foot's step, -1.35 % before the dummies). Nothing here cures the kick: the switches
  are inside the drawn comparator pair, and lrc_vref has no VDD-domain edge to cancel it with.
- tempco and supply were not run on this state (their periods start after RDY, with the detector cut).
- The dummies are sized at fs_hi, nominal; their timing against the detector's pfets moves with the corner.
  Over mismatch only sf_lo and fs_hi were run (8 samples each).

Kept: yes.

Next: cancel the comparators' kick where it arises (it now also sets ramp_max_v at ff, 125 C, 4.1 V): a
dummy input device per comparator driven from the rail switch's gate, in the drawn pair, or open the rails
before RDY from a signal of their own; time the charge
dummies from the same node as the pfets they balance (y's rise rather than f's), and check them over
mismatch at ss and ff.

# Design failures

Each failure met while designing lirampclock: what failed, its cause, and the fix. Figures name the run.
Figures of the first cut marked "first-cut development runs" came from a development configuration with the
same corners and benches as signoff/lirampclock.toml but without its [spice] options, which was not kept; the
design they describe has since changed. bench/dev.toml is the development configuration kept from then on.

## lrc_capdac: series strings lost their binary weight
Failed: with the plan's 8, 4 and 2 plate strings for bits 0-2, the 7-to-8 step was about 2.5 LSB
(DNL +1.4 to +1.7 LSB at the carries, `python3 bench/capdac_strays.py`).
Cause: each inner node of a series string carries about 0.6-2.0 fF to substrate (met3 plate area and fringe),
and an off bit's floating switch node still loads the ramp; the strays stay fixed while the MIM moves +-15 %.
Fix: strings of 5, 3 and 2 plates with the plate orientation (met3 or capm towards the switch) chosen by the
script's search, and the unit plates of bits 3-5 turned met3-to-switch so they lose the same fraction; worst
DNL 0.33 LSB over all 63 steps at cap nom, high and low (first-cut development runs of the capdac bench at tt, ss
and ff: +0.14 / -0.02 / +0.32 LSB at the carries).

## lrc_phase: power-down leakage of short pfets
Failed: the first lrc_phase drew 0.9 uA in power-down at ff, 125 C (`bench/phase.sp` at ff).
Cause: an off pfet_01v8 at l = 0.15 um leaks 15-380 nA at ff, 125 C.
Fix: every pfet at l = 0.25 um; 6.3 nA at ff, 125 C.

## lrc_phase: discharge delay spread over corners
Failed: a delay stage whose slow edge was a pfet varied by 2.1 times over corners.
Cause: the pfet is weakest at ss, -40 C.
Fix: both edges are delayed by nfet-discharge stages (l = 1.9 um into a 2 x 2 um gate load); tau_d
1.78-4.44 ns over corners and temperature ends (first-cut development runs of the phase bench).

## Whole-macro benches: period moved with the simulator's step
Failed: the osc bench at tt, code 29 gave 7.515 MHz with 0.1 ns steps and 7.602 MHz with 1 ns steps at
reltol 1e-3, a 1.2 % error, while 0.1 ns steps made each 4 us run take about 110 s.
Cause: with the default reltol the truncation-error control let the comparator's crossing and the discharge
be resolved coarsely.
Fix: reltol 1e-4 in the configuration's [spice] options with a 1 ns step limit: 7.519 MHz against
7.516 MHz at 0.05 ns, in a quarter of the time (runs of run.sp from `signoff sim signoff/lirampclock.toml
osc --corner tt --at code=29`, by hand with the step and reltol changed).

## lrc_bias, lrc_vref, lrc_rampsrc: first cut
- Mirror devices of different widths fell in different model bins of the kit (ratio errors of 30-50 %).
  Fix: every mirror device is one W=2 L=2 unit instance; ratios by count.
- pfet_01v8 W=0.42 L=20 fails the ss model's parameter check (Pclm < 0). Fix: L=15.
- A thick-oxide W=0.42 L=20 pfet at 3.7 V still passes 2 uA, too strong for a weak pull-up. Fix: the
  start-up pull-up comes from VDD, and the power-down default pull-up has its gates at VDD.
- A capacitor kick at PD release overdrove every mirror (25 uA, VREF 2.9 V). Fix: kick removed.
- A bias branch for the nfet cascode gate deadlocked the start-up. Fix: that cascode is gated at VDD.
- With no current, the VBPC diode sat at VBAT and the cascodes stayed off, so the loops could not start.
  Fix: the start-up also pulls VBPC.
- VBPC fed from the PTAT loop gave a microsecond-long settling tail. Fix: VBPC is fed from the CTAT loop.
- vbn carried about 1 pF of gates and slewed for about 1 us. Fix: W=5 L=1 fingers (tt settle 1.4 to
  0.55 us).
- The start-up overshoot charged the RDY timer and fired RDY at 0.25 us. Fix: the timer is held reset
  while the start-up is active.
- RDY glitched high when VDD rose late. Fix: a capacitor from VDD to the timer's sense node.
- Switching off a VREF precharge at RDY stepped VREF by 3-8 % and dipped every bias current by 7 %. Fix:
  VREF is driven permanently by about 8 uA into R0/4 (115 kOhm), time constant 115 ns with 1 pF.
- The start-up overshoot on VCL drove a ramp to 2.23 V when VDD rose late. Fix: VCL held at VSS while
  the start-up is active.
- Trapezoidal integration made the probe currents of the start-up bench ring by 3 % between steps. Fix:
  the block benches use gear integration.
- A plain operating point of the bias can land in a zero-current or partial state (ss 27 C, ff -40 and
  125 C): benches take the bias from a transient.

## lrc_comppair: first cut
- Stage 2 starved at ss, -40 C, 1.62 V: stage 1's outputs sat at VDD - Vsg(pfet), about 0.67 V. Fix: short
  pfet loads and a level-shifted resistive CMFB (0.5 uA through 440 kOhm).
- The first tail, lvt W/L = 4, drew 60-100 uA per stage at the crossing. Fix: W/L = 0.84.
- The first converter (one pfet against a ramp-gated sink) moved its threshold with the short pfet's
  drain-voltage sensitivity; at ff, 125 C the converter node sat mid-rail (166 uA) and the output tripped
  33 ns early. Fix: pfets on both stage-2 outputs compared by an nfet mirror.
- A slow CMFB (100 fF pole on the load gates) let stage 1's common mode collapse to 0.2 V as the tail
  woke, giving 4-9 ns delay. Fix: a MIM bypass across the shift resistor.
- Opening the CMFB loop with 1 TH / 1 TF gave wrong operating points. Fix: Tian's method with a 0 V probe,
  the loop closed at DC.
- Stage 2's CMFB resistors were left on a floating midpoint after an edit. Fix: they go to FB.
- With mismatch, the converter flipped high while the ramp was low, both outputs stuck at 1 and the
  oscillator stopped. Fix: mirror ratio 3, 0.5 uA floors and a 0.25 uA floor pull-down on the converter.
- Input-pair offset gave up to 4.8 ns delay at code 63 (ss, -40 C, 4 samples). Fix: pair W = 8 um (about
  4 mV sigma) and stage-1 loads W = 8 um.

## Whole macro: the ramp node carried 160 fF beyond the capacitor array
Failed: at tt, code 0, the half period was 51 ns where 30 ns was planned; the offset Dt came out about 106
codes instead of about 69, which shrinks the code range below the corner spread (requirement 1, design
review F1, F6). Run: a copy of the osc deck at tt, code 0, with the ramp, VREF and CLK written out.
Cause: lrc_rampsrc's eight-finger thick-oxide clamp (gate-source capacitance on the ramp) and the W = 36 um
cascode whose drain follows the ramp.
Fix: a one-finger W = 1 L = 0.5 clamp (its replica in lrc_bias rescaled), a W = 6 L = 0.6 cascode and a
narrower bleed: lrc_rampsrc now adds 10.9-11.9 fF to a ramp (ramp_node_cap_ff, first-cut
development runs of the startup bench, every corner and end), and Coff went from 7 plates to 6, so that the macro's offset
is about 71 codes at tt (codes 0 and 63 at 14.55 and 7.72 MHz, a copy of the osc deck run by ngspice
directly; 71.2 from the rows tt_code2_mhz and tt_code61_mhz of the CI run after the centring trim).

## lrc_rampsrc, lrc_bias: second round
- Cascode pfet_g5v0d10v5 at L = 0.5: its drain current rose with Vsd (+4 uA at ff, 125 C with the ramp at
  0 V), so the ramp was not linear. Fix: L = 0.6.
- A narrow cascode at L = 1 left the mirror units 0.15 V of Vsd and cut I_VREF and VREF by 7 %. Fix: W = 6
  L = 0.6 in both mirrors.
- The one-finger clamp with the old replica: stuck level 1.93 V and a 2.19 V peak at tt as VCL overshot.
  Fix: replica W = 0.5 L = 2, its resistor 17 units, its MIM 8 x 8 um.
- With the narrower cascodes VBPC lost its gate load and the start-up ran away at ss, -40 C, 3.0 V. Fix: a
  150 fF MIM from VBPC to VBAT.
- The ramp-capacitance probe's operating point fell into the zero-current state at ss, 125 C, 4.1 V. Fix: a
  .nodeset on the bias gates and a printed check of the probe's ramp current.
- Halving the PTAT core for power pushed RDY to 1.42 us and the VREF error at RDY to 0.76 %. Fix: reverted;
  only the VBPC driver was halved.

## Whole macro: the code range sat off centre
Failed: with the ramp node fixed, code 2 ran at 11.0-11.4 MHz at ss and code 61 at 10.1-10.3 MHz at ff
(`signoff sim signoff/lirampclock.toml osc --corner ss|ff --at code=2|61`): the code61_mhz row missed at ff.
Cause: the period law's scale k sat about 6 % short of the centre between the two ends of the corner spread.
Fix: a 0.18-unit trim of res_high_po in lrc_vref's R0/3 leg raises R, VREF and the period by 6 % with R's
own TC: code 2 at 10.41 MHz (ss, 125 C) and code 61 at 9.70 MHz (ff, -40 C), the worst of each.

## lrc_comppair: power-down leakage
Failed: the pd bench read 5.2 uA at ff, 125 C, 4.1 V, 1.98 V (row: 2 uA); 4.6 uA of it was lrc_comppair
(a copy of the pd deck with a VDD source per block, run through signoff sim).
Cause: with the floors at zero and the ramps low, the stages' pfet loads are on and their lvt pairs and
tails leak at ff, 125 C.
Fix: a pfet_01v8_hvt rail switch (W = 12 um) per comparator, off while RDY = 0, with the output NOR on VDD so
that OUTA and OUTB stay driven low: 0.84 uA for the macro (pd bench, ff).

## Benches
- wake: the counts of CLK edges came from sums of 0/1 vectors and the count of falls could exceed the
  falls that meas finds at the end of the run (tt, code 63: "upper limit 28 should be 27"). Fix: the count
  is rounded, and only the nr - 1 falls between the rises are measured.
- comp: the ramp slope was taken between fixed levels 0.6 and 0.85 V; a mismatch sample with VREF at
  0.79 V never reached 0.85 V and the run was void. Fix: the levels are VREF - 0.3 V and VREF - 0.05 V.
- ceiling: the running macro beside the block states made each run take up to 5 minutes (gear with 5 ns
  steps over 5 us). Fix: the macro sits in power-down through the first transient and runs in a second
  one of 2 us: about 1 minute at ff, 125 C, 4.1 V, same figures.
- pd: the first deck started from an operating point with the rails up; a failed operating point leaves
  latches anywhere. Fix: the rails ramp up with PD held at 1, so the states come from the circuit's reset.

## lrc_phase: discharge delay under its window at ff, -40 C
Failed: tau_d (CLK to the tripped ramp's DIS) was 1.778 / 1.770 ns at ff, -40 C, 1.98 V against its
1.8-4.5 ns window, already in the first cut (`signoff sim bench/dev.toml phase --corner ff --at temp=-40
--at vdd=1.98`).
Cause: the starved nfet stage spreads about 2.6 times between ff, -40 C and ss, 125 C; the window allows 2.5.
Fix: starved stages at l = 1.83 um and slow DIS pull-ups (w 0.42, l 0.42) whose edge spreads about 1.8 times:
1.82 ns at ff, -40 C and 4.49 ns at ss, 125 C (same bench). The margin at both ends is under 0.02 ns.

## lrc_phase: release through CLK was half of tau's logic part
Failed: from a comparator's output to the other ramp's release the signal went through the latch, the CLK
buffer and two NAND stages, five gates (0.54 / 0.51 ns at tt; tau 1.76 / 1.95 ns at tt, 2.38 / 2.72 ns at
fs, res and cap high, 125 C, 1.62 V: `signoff sim bench/dev.toml tau`).
Cause: the release waited for CLK, which is sized for its load outside.
Fix: DISB's gate takes Qb and DISA's Q, straight from the latch (three gates): 0.16 ns at tt, 0.22 ns at ss;
tau 1.36 / 1.56 ns at tt and 1.89 / 2.24 ns at the slow crossing (same bench). A stack swap tried on the way
pushed tau_d to 4.53 ns at ss, 125 C and was reverted. While held, Qb follows OUTA and DISB dips by up to
0.1 V by coupling (1.525 V of 1.62 V at ss, -40 C); it stays above 0.9 VDD and the hold holds (pd_hold_ok).

## lrc_capdac: whole Coff plates left Dc at 66.9
Failed: with six whole Coff plates the ramp-node offset Dc (the array with the comparator inputs, ramp source
and route, `dc_ramp` of the tau bench) was 66.9 at tt, so Dt = 71 and the code range could not bracket
10 MHz at the process crossings (design review F11, F19).
Cause: one plate steps Dc by about 8.5 codes.
Fix: five plates and a fine step of one plate in series with three in parallel (about 0.75 of a plate), and
a 1 um discharge switch: Dc 64.67 at tt (61.84 ss, 68.35 ff), Dt 68.0 (`signoff sim bench/dev.toml tau`,
osc at codes 2 and 61 at tt).

## Mirror units: longer units broke the bias start-up
Failed: to cut the period's mismatch (I_VREF/I_RAMP sigma 1.96 % over 12 samples at sf, res and cap low,
`signoff sim bench/dev.toml startup --corner sf_lo --samples 12`), every device on VBP and VBC was tried at
W=1.5 L=20, W=2 L=6, W=2 L=4, W=2 L=3 and at W/L below 1 with equal area (startup bench at tt, ss and ff with
the cells patched, runs not kept). L=20: settle 1.31-1.52 us, RDY never rose; L=6: settle 1.03-1.35 us and
VREF 31.7 % off at RDY at ff, 125 C, 4.1 V; L=4: 1.05 us; W/L below 1: 1.04-1.18 us; L=3: sigma only 1.37 %,
RDY at 1.47 us at ss, -40 C and not at all at ss, 125 C.
Cause: the kit puts mismatch on Vth only (12 mV um for pfet_g5v0d10v5), so a unit's current sigma goes as
gm/Id / sqrt(WL), while the gate lines' settling goes as their capacitance over the diode's gm: both grow
together when the units are enlarged on lines driven by the core's one or two diode units.
Fix: none in the units alone; the next attempt gives the mismatch-critical mirrors their own buffered
long-unit lines (design review table, F16).

## Mirror lines: buffered long units settle too late for RDY
Failed: the third attempt at the period's mismatch gave the mirrors of I_VREF and I_RAMP their own lines of
W=1.5 L=20 units, each driven by a buffered diode (a native nfet follower up, a level-shifted pfet follower
down, the reference units' drain loaded by copies of the core's own currents). I_VREF/I_RAMP's sigma fell from
1.96 % to 0.40 % over 12 samples at sf, res and cap low, and the period's from 1.47 % to 0.80 % over 8 samples
at the fastest crossing (code 61: 10.174-10.393 MHz), but VREF was 2 % off at RDY at ss and 5 % off at ff
(1 % budget), the samples at sf were 23-61 % off at RDY, and power rose to 196 uW at tt (`signoff sim
bench/dev.toml startup`, `power`, and the crossing configuration's osc, with the attempt's patch applied).
Cause: the P line must fall about 1.5 V from VBAT after the release, and the reference drain slews only at
the copied current (0.5-0.7 uA) into the capacitance its loop's stability needs (about 0.25 pF); a stronger
follower bias with smaller capacitors lost phase margin (42 degrees at ff, -40 C) and settled worse.
On the way: a pfet source follower left 0.1-0.3 V of headroom at VBAT 3.0 V (a native follower fixed it);
driver sinks gated on vr coupled the lines' fall into the CTAT loop and stopped it (a separate bias diode fixed
it); copies on vbn stretched the core's settling to 1.34 us (their own diode vbn2 fixed it); a 6 x 6 um
compensation MIM left 37 degrees (8 x 8 um gave 49).
Fix: none merged; the attempt is kept as doc/attempts/f16_buffered_lines.patch, and the bracket over mismatch
at the crossings stays pending (design review table, F16).

## lrc_comppair layout: first cut
Each was caught by `signoff extract signoff/lrc_comppair.toml` or `signoff run signoff/lrc_comppair.toml`.
- Dummies with their gate tied off and drain equal to source were kept by LVS (14 lvt devices against 12):
  only a device whose gate, drain and source are one net is dropped. Fix: each dummy's gate on its own outer
  strip (stage-1 pair on the tail node, loads on the switched rail).
- IFLA and OUTA were open in LVS: column B is taller (it holds the RDY inverter) and A's trunks ended above
  the shared labels. Fix: both columns take B's bottom edge.
- 16,144 off-grid licon vertices and 90 licon.2 errors: ring contacts centred by a free offset. Fix: every
  shape on the 5 nm grid.
- li.3 errors: a ring's tie pad too close to the ring's side strip. Fix: pad 0.6 um in from the corner.
- capm.2b and capm.11 errors: the MIM top plate's met3 island 0.8 um from the bottom plate. Fix: 1.8 um.
- g1 shorted to VSS: the resistor ring's met1 tie overlapped the last level-shift head's stub. Fix: tie at
  the dummy end.
- The RAMP gates came loose after the tails moved into the pair row: the RAMP label sat at the VREF track's
  height on a shortened trunk. Fix: label at the RAMP track.

## lrc_comppair layout: extracted delay twice the schematic's
Failed: the first drawn pair gave 5.6-7.1 ns at tt against 1.2-1.4 ns for the schematic, then 4.33-4.67 ns at
ss (limit 5 ns) after a first compaction (`signoff sim signoff/lrc_comppair.toml pair --corner tt|ss`, with
and without --schematic); in the macro, the slow crossing's code 2 fell from 10.62 MHz (schematic pair) to
9.90 MHz and the ramp carried 10.6 fF more (Dc 67.3 instead of 64.7, tau bench at tt).
Cause: wiring capacitance on the high-impedance nodes: 40 fF on each stage output, 28 fF on the converter
node, 27 fF on each ramp (7 fF of it to IFLA), o1p-o1n coupling of 19 fF: long tracks to trunks at the far side.
Fix: signal trunks over the devices where their tracks are shortest, tracks shared where their spans don't
overlap, no complement beside an overlapping complement, CMFB resistor heads above the loads, stage 2's pair
upside down beside stage 1's drains, the output stage under stage 2, rings as wide as their rows, RAMP on one
metal-2 track: 7-9 fF on the stage outputs, 4-6 fF on the converter nodes, 5.3 fF on each ramp, 3.36-3.74 ns at
ss and 2.16-2.45 ns at tt (same bench). With every wire removed the pair gives 1.84-2.11 ns at ss, 125 C;
a side-by-side placement of the stages with resistor heads at the drains would be the next step.
On the way: sharing tracks by a first pass's spans shorted y to OUT (spans are now iterated until they settle
and asserted apart); 1.8 um trunk pitch raised o1p-o1n to 2.98 fF (3.0 um pitch); narrow tracks without via2
pads broke via2.4 and m3.4 (0.4 um pads at every via2).

## lrc_comppair: a false trip at the fastest crossing
Failed: at sf, res and cap low, -40 C, 1.98 V, code 61, one of 8 mismatch samples of the drawn pair ran at
10.77 MHz against 9.85 MHz nominal (`signoff sim signoff/lirampclock_crossings.toml osc --corner sf_fast
--at code=61`, sample 2). Its comparator A fired while its ramp was at 0.59 V, below VREF (0.90 V): the run
deck of that sample, with ramp, VREF, OUTA and the converter nodes written out.
Cause: while a ramp is low, its comparator's tails are off and stage 2's outputs sit equal, so the
converter's quarter pfets (Mpx, Mpy) decide x by their mismatch alone; at sf, -40 C, 1.98 V the pfets carry
microamps there against the 0.25 uA floor, and a 3 times mirror (Mnx to Mnd) left x mid-rail and OUT high.
Fix: Mnx W = 3 um (6 times Mnd): sample 2 ran at 9.74 MHz and the samples at 9.67-10.17 MHz (same command,
schematic and layout both changed); the pair's delay row is run again by CI.

## lrc_comppair: delay over mismatch and stage 2's CMFB margin, extracted
Failed: in the CI run of commit 4b38509 (`signoff run signoff/lirampclock.toml`, the pair extracted)
comp_delay_mismatch_ns read 5.779 ns at ss, -40 C (sample 1, code 63, comparator B), 5.516 and 5.004 ns at
125 C (samples 1 and 12), and cmfb_pm_deg read 43.9-44.4 deg for stage 2's loops at ss and tt, -40 C.
Cause: the code-63 delay follows VREF only weakly over the 32 runs (correlation -0.41 at -40 C and -0.50 at
125 C, -8 to -13 ns/V, 0.6-0.7 ns left over); the code-0 and code-63 delays spread by the same 39-40 mV once
multiplied by their slopes, so the input-referred offset sets most of it, above all stage 1's short loads
(gm/Id 17 against the pair's 22 at the crossing). In sample 1 stage 1's differential crossed 2.43 ns after
the ramp crossed VREF, against 0.84 ns at nominal. Stage 2's CMFB: the resistors' midpoint with the load gates
made a second pole near the 355-475 MHz crossover.
On the way (copies of the comp and cmfb run decks with the extracted netlist edited, run by ngspice directly;
code 63 at ss, -40 C, sample 1 of that run):
- stage-1 loads at L = 0.5 (their offset share about 6.1 to 2.6 mV): the load gates' capacitance slowed stage
  1's CMFB, its common mode fell as the tail woke, and code 0 took 7.6 ns;
- a level shift of two floor units: stage 2's tail, in triode at the crossing at -40 C, doubled its current,
  but at 125 C stage 1's loads went into triode (Vsd 32 mV at tt, 125 C; stage 1's CMFB loop gain -13 dB in
  `signoff sim signoff/lirampclock.toml cmfb`);
- stage-2 tail three times stage 1's with converter pfets of W = 2: 4.43 ns worst over the 32 samples and
  88.8 deg, but 245 uW at tt (`signoff sim signoff/lirampclock.toml power --corner tt`); twice stage 1's with
  the quarter pfets: 204 uW;
- stage 2's CMFB resistors halved: 53.6 deg at the old currents, 40-43 deg with more stage-2 current.
Fix: a 1.5 x 1.5 um MIM across each of stage 2's CMFB resistors and stage 2's tail at 1.5 times stage 1's
(W = 1.26 um), schematic and layout: cmfb_pm_deg 87.7 deg at worst (ss, 125 C), comp_delay_ns 3.42-3.87 ns,
comp_delay_mismatch_ns 4.83 ns at worst (ss, -40 C, sample 2; 4.82 ns at 125 C), power 191.8 uW at tt
(`signoff sim signoff/lirampclock.toml comp --corner ss --at temp=-40,125 --samples 16`, cmfb, power). The
nominal delay is as before (3.57 / 3.75 ns at -40 C): the capacitors cost stage 2 about 0.2 ns, which its
tail wins back. The extracted devices come in another order, so the 16 seeds draw other samples; the
code-63 spread fell from 0.81 to 0.57 ns sigma at -40 C, and the 4.5 ns aim is not met within the power row.

## lrc_rampsrc: the steered source's first cut slowed the slow end (the steering since reverted)
Failed: with one ramp source steered by W=2 thick pfet switches (break pull-ups of lrc_phase's select
inverters W=1), code 2 at fs_slow ran at 10.106 MHz and at 9.996 MHz in one of the crossing row's 8 samples
(`signoff sim bench/dev.toml osc --corner fs_hi --at code=2 --samples 8`; the row needs at least 10 MHz).
Cause: the held ramp no longer sat at I_RAMP times its discharge switch's on-resistance (about 9 mV at fs_slow),
so each ramp climbs that much further on the one source's charge; the make also took charge from the new ramp
through the switch's gate edge and channel.
Fix: switches W=1 (half that charge, Dc 0.12 LSB lower) and the break's pull-up W=2 (the break is the new
ramp's start): the ramp's start 0.06-0.09 ns earlier at fs_slow, code 2 at 10.134 MHz, 10.024 MHz at worst
over the 8 samples (same command); power at tt 160.9 uW (`signoff sim bench/dev.toml power --corner tt`).

## The steered source moved the comparator's delay over mismatch past its row (reverted)
Failed: with the steered source merged, the CI run of 96f3b8a read comp_delay_mismatch_ns 5.404 ns at ss, -40
C, sample 8 (64 values from 2.813 to 5.404 ns, two above the locked 5 ns; 4.853 ns at worst before).
Cause: not a slower comparator (its nominal delay was unchanged): the new device list draws other fixed-seed
samples, and the comparator's offset spread (6-7 mV sigma, F26) reaches past 5 ns in two of them.
Fix: the steering reverted (doc/attempts/power_steering_1.md); the offset cure comes first.

## lrc_comppair: a lower offset bought 0.5 ns of delay over mismatch (reverted)
Failed: stage 1 with an nfet_01v8 pair of the same area, loads W=3 L=0.4 for W=8 L=0.15, a 1300 um level
shift and a 6 x 6 um bypass brought the offset sigma from 6.1-6.9 to 4.2-4.6 mV (bench pair's vos_mv, 12
samples), but comp_delay_mismatch_ns reached 5.39 ns at ss, -40 C and 5.41 ns at 125 C (`signoff sim
bench/dev.toml comp --corner ss --at temp=-40 --samples 16`), over the locked 5 ns.
Cause: the loads' gm is also the CMFB loop's gain; lower-gm loads slow the loop against the adaptive tail's
wake (W=2 L=0.6 loads did not trip at all at ss, -40 C: stage 1's outputs collapsed to 0.2-0.28 V), and the
wider columns' routes added 0.6-0.7 ns extracted. Smaller bypasses (3 x 3 um) did not trip either; a 900 um
shift left stage 2's tail in deep triode, 1600 um put the loads at 0.11 V Vsd at ff, 125 C.
Fix: none kept; the pair is as before (doc/attempts/comp_offset_1.md has the figures and the next topology).

## Mirror units: longer units on the core's lines settle too slowly (reverted)
Failed: every unit of I_VREF and I_RAMP at W=2 L=6 cut the ratio's sigma to about 1.1 %, but settle_us read
0.94 / 1.48 / 1.35 us at ss (limit 1 us) and VREF was 8.2 % off at RDY at ss and 62.8 % at sf_fast (bench
startup on a copy with the units resized).
Cause: the core's diodes drive three to four times the gate area at a lower gm.
Fix: none kept (doc/attempts/mirror_ratio_1.md); long units need lines of their own drivers.

## bench startup: VREF at RDY judged against a window that held RDY itself
Failed: vref_err_at_rdy_pct took VREF 1.3-1.5 us after the release as the settled value; at fs_slow and ss RDY
rises at 1.37-1.56 us, so the window held RDY's edge and VREF still held low by the pre-RDY clamp (1.0289 V
against a settled 1.0404 V at fs_slow), and an RDY later than 1.5 us was measured after VDD came back (one
fs_slow sample printed 95.8 %).
Cause: the window was set when RDY came by 1 us.
Fix: the PD-release window is 3 us long (VDD falls at 5.5 us), VREF is judged against the running operating
point (vref_op_v) and the error is printed as an absolute value, so that a row can hold it.

## RDY detector: RDY rose at the release after a short power-down (attempt 1)
Failed: at ss, 125 C, VBAT 4.1 V RDY rose 1 ns after the PD release with VREF 94.7 % off (`signoff sim
bench/dev.toml startup --corner ss --at temp=125 --at vbat=4.1`, attempt 1's detector).
Cause: RDY held x low through the latch; in power-down only the weak string pulled x up, and in the 0.5 us
power-down it reached 0.81 V, below the NOR's threshold, so RDY = !x rose as soon as PD fell.
Fix: Mxp pulls x to VDD while PD = 1; m, m2 and f are held at VSS in power-down (Attempt 2 at VREF at RDY).

## RDY detector: the falling comparator held C_T reset long after VREF had settled
Failed: the wake's first edge at 2.63 us at ss, 125 C, 4.1 V (`signoff sim bench/dev.toml wake --corner ss
--at temp=125 --at vbat=4.1`), against 1.39 us with the RC timer.
Cause: near its threshold the comparator's excess is a few nA; m, with some 46 fF, swung to 2.4 V and took
0.9 us to fall back once y had slowed.
Fix: a diode Mk clamps m a threshold above f and, with Tu, mirrors the excess 32 times into C_T's reset.

## RDY detector: the foot's cut stepped the mirror lines and VREF after RDY
Failed: 0.3 us after RDY VREF was 1.7 % low at fs, 125 C and still 0.45 % low 1 us after (`signoff sim
bench/dev.toml startup --corner fs_hi`, VREF read after RDY).
Cause: as the foot opens, the detector's pfets go from saturation to Vsd = 0 and draw channel and overlap
charge from VBC and VBPC (VBC +6 mV); the persistence source left saturation slowly, over 1.5 us, as I_T
charged t to VBAT.
Fix: t pulled to VBAT once f rises, single-unit threshold sources, and charge dummies on VBC and VBPC: -0.51 %
at worst 0.3-0.6 us after RDY, -0.09 % after 1 us. A dummy on VBP moved the PTAT current past 1 % after VDD's
late rise at sf, -40 C (settle_us 1.36-1.40 us in two of eight samples) and was removed.

## lrc_comppair: resistor loads behind a slow common-mode sense (attempt 2, not merged)
Failed: stage 1 with resistor loads (60 um) from one common-mode pfet and CMFB resistors of 240 um, half of IFL in
the level shift and a 3 x 3 um bypass, read pair_delay_ns 6.048 ns at ss, -40 C in `signoff run
signoff/lrc_comppair.toml` (4.04 before); the schematic alone read 2.95 ns against 2.35-2.50.
Cause: the common-mode sense ran through R/2 (about 130 kOhm) into the bypass and Mc's gate, a few ns, while the
tail woke: stage 1's outputs fell to about 0.49 V before the crossing and stage 2's tail sat at a few mV.
Fix: all of IFL in the level shift (360 um) and a 5 x 5 um bypass (pair_delay_ns 3.52-4.33 ns), then stage 2's
tail wider for 125 C (doc/attempts/comp_offset_2.md); a lead capacitor across R was slower still.

## lrc_comppair: the offset cut left the delay over mismatch short at 125 C (attempt 2, not merged)
Failed: with stage 1's resistor loads the offset sigma read 3.1-4.0 mV, but comp's delay over 16 samples at ss,
125 C read 5.025 ns (stage 2's tail W=1.26), 4.882 ns (W=1.5, the attempt's last point, 168.4 uW at tt) and 4.657 ns (W=1.8, 175.1
uW) against the 4.5 ns budget (`signoff sim bench/dev.toml comp --corner ss --at temp=125 --samples 16 -j 2`).
Cause: Mc runs in triode at the crossing current and the outputs' common mode (about 1.0 V at ss, 125 C, 1.23 V
before) leaves stage 2's tail in triode; the plain-Vt pair has less gm there than the lvt pair.
Fix: none within the power allowance yet (doc/attempts/comp_offset_2.md, Next).

## Long-unit lines: a pfet follower ran out of headroom at ss, VBAT 3.0 V
Failed: lines driven by a pfet follower (gate on the reference drain) held I_RAMP at 4.2 uA and VREF at 0.52 V
at ss (bench startup, `--corner ss`; ratio 1.155).
Cause: at ss, -40 C the line sits near 1.4 V and the follower's Vsg is 1.16 V, so the reference drain had to go
below the replica's compliance.
Fix: a native nfet follower up (Vgs about 0.37 V there) and a sink of I_P down (doc/attempts/mirror_ratio_2.md).

## Long-unit lines: lines left floating in power-down
Failed: with no switch on the lines in power-down, the power bench read 305.7 uW at tt (VBAT 118.1, VDD 187.7)
and VREF was 70 % off at RDY (bench startup at tt); both with the pfet follower of the entry above.
Cause: the benches start from an operating point in power-down, where a floating line sits anywhere; from a
low line the loads run far above their current, from a high one the loop's slew (reference current over Cf)
took microseconds.
Fix: lines and reference drains held at VSS in power-down and while the start-up is active, the references'
sources and the followers' drains opened; each start rises from below (166.35 uW at tt).

## Core nfet pair: larger fingers slowed the start
Failed: Mn1, Mn2 (and the P replica) at W=10 L=2 cut I_P's sigma at sf_lo from 3.9 to 2.5 %, but settle_us
read 1.57 us at tt and 2.14 us at ss; W=10 L=1 read 1.42 us at ss (bench startup; limit 1 us).
Cause: vbn's gate load grows with the area while Mn1's gm (weak inversion) stays at 2 I_P/(n VT).
Fix: none kept; the pair is W=5 L=1 as before.

## Long-unit lines: VREF not settled at RDY
Failed: vref_err_at_rdy_pct 16.1 / 3.7 / 23.0 / 20.8 / 2.3 % at tt / ss / ff / sf_lo / fs_hi with the driven
long-unit lines (0.35-1.95 % before; bench startup, nominal).
Cause: the lines rise from VSS once the start-up ends and settle 1-1.5 us later; RDY's timer runs from the same
instant and ends 0.62-1.43 us after the release, and the loads run above their current until the lines settle.
Fix: RDY from the settling detector on the lines (attempt 3 at VREF at RDY, merged): vref_err_at_rdy_pct at most
0.158 % over 8 samples at each crossing.

## lrc_comppair attempt 2: code 2 at sf_fast ran 60 % fast in one sample
Failed: with attempt 2's pair in the macro, `signoff sim signoff/lirampclock_crossings.toml osc --corner sf_fast`
ran code 2 at 28.04 MHz in sample 6 (nominal 17.64 MHz; 17.92 MHz for the same sample with the former pair).
Cause: not found; the new stage 1's common mode at the fast nfet corner (its CMFB loop has no gain at ff) is
the first suspect.
Fix: none; the attempt was not merged (doc/attempts/comp_offset_2.md).

## RDY detector attempt 2: RDY never rose in one sample at ss
Failed: in the macro (`signoff sim signoff/lirampclock.toml comp --corner ss`, 16 samples at each temperature),
RDY never rose within 3.1 us at -40 C, sample 9, and came at 2.57 and 2.78 us in two samples at 125 C.
Cause: the detector's thresholds are differences of matched mirrors; under some samples the falling or rising
comparator keeps C_T reset far longer than VREF takes to settle. Only 8 samples at each crossing had been run.
Fix: in attempt 2, none (not merged). Attempt 3 (merged) runs the detector on after RDY with thresholds of I_C/2:
RDY rose in all 16 samples of bench startup at ss and in all 32 runs of comp at ss.

## comp and tau benches: a fixed window assumed RDY by 1.5 us
Failed: with RDY from the settling detector, comp printed no delay in 16 of 32 runs at ss (its crossings were
taken after 1.9 us, before RDY).
Cause: the window was set when RDY came from the RC timer by 1.5 us.
Fix: crossings taken after 2.8 us with the transient to 3.1 us (merged with attempt 3 at VREF at RDY).

## Mirror attempt 2 with the settling detector: RDY late
Failed: with the long-unit lines and the detector's VREF replica on them, RDY came at 2.87 us at fs_hi and 2.25
us at tt (`signoff sim bench/dev.toml startup --corner fs_hi`, nominal), past the 2.5 us aimed at.
Cause: the lines settle 1-1.5 us after the start-up ends, and the detector's persistence (about 1 us) follows.
Fix: in part: attempt 3's persistence from I_P/2 brought RDY to 1.3-2.6 us over the samples run (2.76 us at
worst in comp at ss, 125 C); see the open entry at the end.

## RDY detector on the long-unit lines: the foot's cut stepped the lines after RDY
Failed: after RDY, VREF swung from 0.933 to 0.958 V (-1.3 % to +1.4 % of its running 0.945 V) for 0.7 us at
sf, -40 C, sample 11 (`signoff sim bench/dev.toml startup --corner sf_lo --samples 12 -j 2`, VREF read every
0.1 us after RDY); I_VREF/I_RAMP, read 0.8 us after RDY, moved with it.
Cause: once the foot opened, y rose towards VBAT, the replica's long units left saturation, and their gate
charge (W=1.5 L=20 each) moved VBPL and VBCL, which the line loops restore only slowly.
Fix: the detector and the replica run on after RDY (Ry to VSS, the foot, Tq, fb and the charge dummies
removed; t held below the top of its source's range by two diodes); VREF within 0.1 % of its running value
0.4 us after RDY in the same sample (doc/attempts/rdy_3.md).

## RDY latched high while VDD rose after a loss of VDD
Failed: in the startup bench's event C (VDD lost for 0.6 us with VBAT up), RDY rose with VDD at 6.2 us and
stayed high through the whole start that followed, with VREF still near 0 (fs, 125 C, nominal, RDY read every
0.1 us).
Cause: while VDD rises, x lags it and the NOR reads it low for a moment; the latch Ml, added with the
settling detector, held that glitch.
Fix: the latch goes through Mls, which the start-up (s high) opens, and Mxs pulls x up while s is high; RDY
now glitches to 0.61 V for under 0.1 us as VDD rises, as it did with the RC timer, and stays low until the
bias has settled.

## RDY detector running on: power over the budget
Failed: 180.38 uW at tt with the quarter replica and one-unit threshold sources running after RDY (`signoff
sim bench/dev.toml power --corner tt`; budget 180).
Cause: replica (2 P + 2 C units) and threshold sources (3 C units) draw about 4 uA from VBAT for good.
Fix: an eighth replica (1 P + 1 C unit into 12 units of Ry, Cy halved) and threshold sources of I_C/2 (two
units in series): the same threshold in y's relative error at half the current.

## RDY detector at half current: RDY later at fs, 125 C
Failed: with the eighth replica and I_C/2 thresholds, RDY did not come within the bench's 3 us window at fs,
125 C (`signoff sim bench/dev.toml startup --corner fs_hi`; 2.89 us before the halving).
Cause: y's readout, Cy into the diode Md, has a pole at C_b/gm(Md) (some 0.58 pF of Md, Mm and Mr gates);
at half the current and 125 C gm(Md) is a third of its value at -40 C, so y lags VREF when hot.
Fix: together with the line loops' zero (next entry), Cy 7.5 x 7.5 um and C_T 6 x 6 um (from 8.8 and 9.5 um):
RDY 2.14-2.50 us over 12 samples at fs, 125 C (at dc9704c).

## Long-unit lines: a slow creep after the lines' first approach
Failed: at fs, 125 C VREF came within 0.3 % of its running value only about 2.5 us after the release (bench
startup, nominal, VREF read every 0.1 us): it undershot by 0.5 % at 2.2 us and crept back over a microsecond.
Cause: each line loop has two poles of similar size, d's (Cf over the reference's gm) and the line's (its
1.2 pF of long-unit gates over the follower's gm); with Cf 8 x 8 and 9 x 9 um the loop overshot and crept back,
with 5 x 5 um alone it rang.
Fix: Cf 5 x 5 um behind Rz of 12 units (about 0.9 MOhm), a zero near the line's pole: VREF within 0.3 % about
1.9 us after the release there, and its overshoot after the start 1.99 V against 2.39 V.

## RDY detector: RDY with VREF 2.6 % off at ss, -40 C
Failed: with C_T 6 x 6 um and I_T = I_C/2, vref_err_at_rdy_pct read 2.62 % and 1.41 % in samples 15 and 16
of 16 at ss, -40 C (`signoff sim bench/dev.toml startup --corner ss --samples 16 -j 2`).
Cause: cold, I_C/2 charged C_T at 3.9 V/us, so the persistence was about 0.2 us, while VREF still had about 6 %
to fall when the falling comparator let C_T go; that comparator also fired late (its node m rises at
I_C/2 over some 0.14 pF) and Tu (W=2) emptied C_T only in part.
Fix: I_T = I_P/2 (two P units in series), a persistence some three times longer cold than hot, and Tu W=4:
vref_err_at_rdy_pct at most 0.195 % over the same 16 samples, RDY 1.92-2.49 us (at dc9704c).

## Ramp ceiling over 1.98 V at ff, 125 C, 4.1 V with RDY from the settling detector
Failed: ramp_max_v 1.9826 V in state C (VDD late, discharge held off) at ff (`signoff sim bench/dev.toml
ceiling --corner ff`; locked at most 1.98 V; 1.864 V with the RC timer).
Cause: RDY comes after the ramps have stopped at their stuck level (1.80 V), and the comparators' kick at
RDY's edge lifts both by about 0.18 V; with the RC timer RDY came while the ramp was still at 1.69 V.
Fix: until RDY, Skn shorts the last unit of Rkn, so the clamp's knee, and a stopped ramp, sit about 75 mV
lower: 1.8999 V in state C, the running ramps unchanged (1.0883 V).

## bench ceiling: state R ended before RDY at ss
Failed: state R's running ramps read 0.040 V at ss (`signoff sim bench/dev.toml ceiling --corner ss`): its
2 us transient ended before RDY (about 2.2 us after the release at ss with the settling detector).
Cause: the window was set when RDY came within 1.5 us.
Fix: state R runs for 3 us (1.1045 V at ss).

## RDY detector: the falling comparator near its threshold with y still (open)
Failed: RDY 2.59 us after the release in sample 13 of 16 at ss, -40 C (`signoff sim bench/dev.toml startup
--corner ss --samples 16 -j 2`), with VREF settled from about 1.9 us on; the wake's first edge in such a sample
would come near 2.65 us (some 0.05 us after RDY at ss).
Cause: Mm has 1.25 times Md's width; mismatch left the comparator's excess near zero with y still, so m,
clamped by Mk, took some 0.6 us to fall, and Tu (64 times Mk) held C_T reset meanwhile.
Tried: Mm fingers W=4.8 (1.5 times Md): 2.26 us in that sample, but at fs, 125 C four of twelve samples then
raised RDY at 1.29-1.35 us with VREF 11-14.5 % off (`signoff sim bench/dev.toml startup --corner fs_hi
--samples 12 -j 2`): hot, Md's readout is slow, and the higher threshold let C_T run during the overshoot's
decay. Reverted.
Fix: none yet (doc/attempts/rdy_3.md, Next).

## lrc_comppair: a comparator's output stayed high after its trip, 28 MHz in one mismatch sample (attempt 3, not merged)
Failed: with stage 1's resistor loads, sample 6 of 8 at sf_fast, code 2 ran at 28.04 MHz (nominal 17.64, 17.92
with the pfet-load pair) and sample 3 at 15.53 MHz (`signoff sim signoff/lirampclock_crossings.toml osc
--corner sf_fast --at code=2 --samples 8 -j 2`).
Cause: after a trip the ramp is discharged and both stages run on their floors. With resistor loads stage 1's
outputs sit only I_floor*(R_L || R), about 20 mV, apart there, against stage 2's offset, so stage 2's outputs
stay nearly equal and x falls on a fraction of the converter's 0.25 uA floor: in sample 6 OUTB stayed high 56
ns after its trip, into ramp A's half-cycle; lrc_phase's latch saw both inputs high and flipped only when OUTB
fell, as ramp B's tail woke with x at the inverter's threshold, and OUTB toggled more than once. In the
nominal run x took 22-27 ns to fall, of a 28 ns half-cycle. Doubling stage 1's floor made it worse (OUT high
39-42 ns); doubling the converter's floor left 1-6 ns of slack.
Fix: a reset of x in lrc_comp_out: rl, pulled up through two pfets while x is high (y low) and held low by an
lvt nfet on the ramp while the ramp is above about 0.4 V, pulls x low once the ramp is discharged. OUT now
stays high 4-5 ns; the 8 samples run at 17.35-18.01 MHz (nominal 17.48). A skewed inverter on the ramp for rl
(pfet W=0.42 L=1 on the ramp) worked as well but its gate, and the ramp's route to the output stage, took the
nominal to 16.20 MHz; a pull-up gated by y alone (W=0.42 L=4) bootstrapped rl to 2.5 V as it turned off.

## Slowest crossing: code 2 below 10 MHz in mismatch samples after the comparator's reset (attempt 3, not merged)
Failed: with the reset of x, code 2 at fs_slow read 10.019 MHz nominal and 9.935-10.352 MHz over 8 samples, two
below 10 MHz (`signoff sim signoff/lirampclock_crossings.toml osc --corner fs_slow --at code=2 --samples 8`);
the same run on the pair before the reset already read 9.980 MHz in sample 8 (10.070 nominal).
Cause: the reset's devices and routes load x, y and stage 1's outputs (pair_delay_ns 3.49-4.27 ns against
3.39-4.17 ns), which lengthens the period most at the slowest crossing; the margin had been taken up by
attempt 2's slower comparator.
Fix: VREF's centring trim 13 um (15 before): code 2 at fs_slow 10.099 MHz nominal, 10.019-10.432 MHz over the 8
samples; code 61 at sf_fast 9.941 MHz nominal.

## lrc_comppair: a feed-forward of stage 1's tail current did not pay at 125 C (attempt 3, not drawn)
Failed: a replica of stage 1's tail into a pfet mirror feeding the outputs directly (so that R_L and the
CMFB's pfet carry only the rest) sped stage 1 at ss, -40 C (B 2.109 against 2.194 ns, schematic) but slowed it
at ss, 125 C (2.728 against 2.655 ns), and more feed-forward slowed it more (3.024 ns).
Cause: at 125 C stage 1's gain fell as the feed-forward grew (the converter's skew over that gain, vos_mv,
rose from 6.4 to 13.5 mV), most likely as the mirrored current outgrew the tail's there (not checked); without
the level shift the outputs sat at 0.83 V at ss, -40 C and fell to 0.42 V as the tail woke.
Fix: none kept; with a larger tail (W=1.1) it cut the worst of 16 schematic samples at ss, 125 C by only 0.08 ns
(Attempt 3 at the comparator's offset, the feed-forward section).

## Model benches: the loop run's code change came before RDY from the settling detector
Failed: with RDY from the settling detector, `signoff run signoff/lirampclock_crossings.toml` ended in an error
at fs_slow: bench calibrate exited with "modelparams: loop: segment 0 ramp a crosses VREF after the next code
change".
Cause: bench/modelparams.py held codes 32/32 until 2.0 us, and agree took its periods from 2.0 us, both set when
RDY came from the RC timer by 1.5 us; at fs_slow RDY now comes at 2.1-2.5 us.
Fix: codes split from 3.0 us and agree's periods from 3.0 to 4.65 us; the test cases' parameter files
regenerated (make params).

## The comparator's attempt 3 and the long-unit lines together: delay over mismatch over 5 ns
Failed: with attempt 3's pair (its reset of the output stage) merged on the long-unit lines and the settling
detector, VREF's trim 13 um, `signoff sim signoff/lirampclock.toml comp --corner ss --samples 16 -j 4` read
comp_delay_mismatch_ns 5.588 ns at 125 C, sample 2 (four of 64 values over the locked 5 ns), nominal 4.366 ns
at 125 C; each branch alone read 4.962 and 4.958 ns.
Cause: not found; the new draws and the lower VREF account for part of it at most.
Fix: none; the lines and the detector were merged, the pair's attempt stays a record
(doc/attempts/comp_offset_3.md).

## lrc_bias: the bias stuck when VBAT rose over microseconds with VDD present and PD low
Failed: with VBAT rising from 0 in 20 us and PD low, the bias never started: the poweron bench read settle_us
3.9 (the whole window) at tt with VDD present and with VDD following VBAT, at ss (-40 C) both ways and at ff
(125 C) with VDD present, with VREF at 0.06-0.07 V; at tt and ff RDY rose all the same
(`signoff sim bench/dev.toml poweron --corner tt,ss,ff --at vddmode=0,1` on commit 09d7132).
Cause: while VBAT passed about 1.1-1.3 V the core conducted weakly; c1 followed VBAT because Mc1 (gate vr) was
still off, so Msx and Msy (gate c1) pulled s down before the loops reached their operating point. With vr near
0 V Mnb1 carried no current, VBPC stayed a threshold below VBAT and starved every cascoded branch, the CTAT leg
among them, so vr stayed low: a second stable state, which the start-up read as running.
Fix: Msy senses vr instead of c1 (W=4 L=1, twice Mc1's W/L), so s falls only once I_C is near
its running value, and a starved CTAT leg or cascode gate keeps the start-up on; Ccc grew from 5 x 5 to
7.5 x 7.5 um for the gate load that Msy no longer put on c1 (the CTAT loop's phase margin had fallen from 71-73
to 57-63 deg; 67-69 deg with it). The poweron bench then read 0 at every corner both ways. Msy at W=20 L=1 on vr
let s fall early and the loops crept after it (bias settling 1.52 us at ss, 125 C, VBAT 3.0 V in the startup
bench); W=4 L=1 gave at most 0.82 us there.

## lrc_bias: RDY late at ff, 125 C, 4.1 V with the long-unit lines held by s
Failed: with Msy on vr, s fell only once I_C was near its running value, and the long-unit lines, held at VSS
by s until then, came up late and drove VREF towards VBAT on the way: RDY 3.02 us after the release at ff, res
and cap high, 125 C, 4.1 V, and the wake's first edge 3.087 us there (make crossings, over the 3 us row).
Cause: the lines' hold waited for the whole start-up, where it needs only the core and the CTAT mirror to
conduct.
Fix: a node sl of its own, pulled up as s is and down once vbn and c1 are up (Mlx on vbn, Mly on c1), holds the
lines: RDY 2.48 us and the first edge 2.55 us there.

## lrc_bias: the lines half held at fs, -40 C, 1.98 V, 4.1 V
Failed: make crossings on d166245 found no CLK at fs, res and cap low, -40 C, 1.98 V, 4.1 V (osc: cycles 0 at
codes 2 and 61; wake: no edge); the startup bench read VREF 2.14 V with I_VREF and I_RAMP at 2.2 times their
values.
Cause: sl's pull-down on vbn (Mlx W=5 L=0.5) works in weak inversion, and at L=0.5 its threshold sat 57 mV above
Mn1's: it sank no more than the two-pfet pull-up from VDD (0.63 uA), so sl stopped at 0.95 V, where its four
hold switches conduct and pull the lines down.
Fix: four pull-up pfets in series (0.21-0.32 uA) and Mlx W=10 L=1, two of Mn1's fingers: sl ends at 9-56 mV
in the startup deck's runs and the case runs (row fs_cold_lo_oscillates). Not fixed: with res and cap high
there, s itself stays near 1.07 V and RDY does not come (row fs_cold_hi_oscillates, listed; three attempts in
doc/attempts/startup_fs_cold_1.md to 3.md, whose changes to s slowed the bias's settling over 1 us at ss or
let RDY come with VREF 8-23 % off at ff).

## bench osc: a CLK edge on the window's start, counted but not measured
Failed: osc at ss, code 0, -40 C, 4.1 V, 1.98 V gave no frequency in CI (the measure tlast found nothing).
Cause: a rising edge fell on 3.050 us; the count from the samples took it (the sample after it lay in the
window) and meas from 3.05 us did not, so meas looked for a twelfth rise that was not there.
Fix: osc, supply and poweronclk count a crossing only when both samples around it lie in the window, so the
count never exceeds what meas finds (11.009 MHz there).

## CI: the crossing configuration's runs timed out at nice 19
Failed: in a CI run of 46218eb the crossing configuration's spec check ended in ERROR: the osc runs at
fs_slow had not finished after 30 minutes.
Cause: it ran at nice 19 beside the macro's configuration, with a crossing sweep at nice 10 on the same
machine, and got almost no CPU; a machine with fewer cores starves it the same way.
Fix: the three configurations run side by side at one priority (Makefile, target signoff); the next run's
crossing configuration took 570 s of spec checks.

## make crossings: a case that does not start stopped the sweep
Failed: the sweep stopped at fs with res and cap high, -40 C, 1.98 V, 4.1 V: the startup bench errs when RDY
never rises (no vrdy), and bench/crossings.sh stopped at the first bench that failed to run.
Cause: the script's stop-on-failure left the later cases unrun.
Fix: a bench that fails to run is logged and the sweep goes on; the script exits non-zero at the end and
names each failed call.

## bench biasloop: gmin stepping settled on a false operating point at ss, 125 C
Failed: biasloop at ss, 125 C printed I_C 0.0125 uA and no margin in CI.
Cause: the plain Newton run failed from the nodesets, and gmin stepping (ngspice in HSPICE compatibility, as
signoff runs it) ended on a point that draws 93 mA from VBAT with the PD shifter half way, no state that the
circuit can hold.
Fix: source stepping instead of gmin stepping: I_C 0.475 uA and 69.1 deg there; 68.2-69.7 deg at every corner.

## Code 61 above 10 MHz at ss with res and cap low, -40 C, 4.1 V, 1.98 V
Failed: code 61 ran at 10.060 MHz at ss with res and cap low, -40 C, 4.1 V, 1.98 V (`signoff sim bench/dev.toml
osc --corner ss_lo --at code=61 --at temp=-40 --at vdd=1.98 --at vbat=4.1` on commit c35928f); the crossing
sweep had run ss with res and cap low only at 1.62 V and 3.0 V.
Cause: the kit's ss corner also widens the poly CD, which lowers a W=0.35 res_high_po by about 3.3 % on top of
its res corner: ss with low passives gives the shortest R*C of all, and at 1.98 V and -40 C the comparator is
quick there.
Fix: R0's units W=0.69 L=161.48, of the same resistance, which the CD moves by about 1.6 %: code 61 there
9.907 MHz, code 2 at ff with res and cap high, 125 C, 3.0 V, 1.62 V 10.201 MHz (10.046 before), the slowest
and fastest crossings unchanged (10.157 and 9.914 MHz). The crossing configuration holds both cases as rows.

## lrc_comppair: delay over mismatch at code 63 with both comparators at one code
Failed: in the whole macro at ss, code 63, VDD 1.62 V, with PD and the code bits from sky130_fd_sc_hd__buf_2
cells, comparator A of one of 8 mismatch samples read 5.85-5.96 ns at every crossing at 125 C (nominal 3.99
ns), over the locked 5 ns; the comp bench ran comparator A only at code 0 and passed (4.952 ns at worst).
Cause: stage 1's offset (about 22 mV in that sample, most of it from the loads' Vt mismatch) at the slope of
code 63 (about 11 mV/ns), on a nominal delay of which 1.3 ns was the converter's skew of six.
Fix: the comp bench's codes are parameters and two rows run both comparators at code 63 and at code 0; Mnx
twice Mnd with a reset of x (doc/attempts/comp_delay_1.md, _2.md): the comp rows at ss at most 4.51 ns, the
macro's case at most 5.18 ns at 125 C (one comparator of 8 samples), not yet within 5 ns.

## lrc_comppair: an output held high after its trip at sf_fast, code 2 (attempt 1 at the delay)
Failed: with Mnx twice Mnd, code 2 at sf_fast ran at 12.43-18.03 MHz over 8 samples, four of them slow
(`signoff sim signoff/lirampclock_crossings.toml osc --corner sf_fast --at code=2 --samples 8`); OUTA stayed
high 68 ns after its trip in sample 1, through ramp B's half-cycle. The pair before the change did the same
in one sample (13.76 MHz).
Cause: after the discharge both stages run on their floors, stage 1's outputs at most I_floor*R (about 45 mV)
apart and stage 2's some 20 mV, so x falls on the floor pull-down's 0.25 uA and Mnx's small share, over some
30 ns of a 28 ns half-cycle.
Fix: a reset of x once the ramp is discharged (the circuit of attempt 3 at the offset): 17.45-17.93 MHz.

## lrc_comppair: degenerated stage-1 loads let the outputs collapse at ss, -40 C (schematic)
Failed: with 12.5 kOhm (15 um) from VDDS to each stage-1 load's source, the comparator did not trip in the pair
bench's fast run at ss, -40 C (`signoff sim bench/dev.toml pair --schematic --corner ss --at temp=-40`).
Cause: at the crossing o1p fell to 0.31 V and stage 2's tail node to 0 V while the ramp went on rising past
VREF: R_s divides the loads' gm, which is also the CMFB loop's gain, and its drop lowers the loads' gate and
with it the outputs' common mode.
Fix: none kept. Drawn with six 25 um strips a side (about 3.5 kOhm) and the level shift 750 um for 450, the
extracted pair collapsed the same way at ss, -40 C: comp_delay_code0_mismatch_ns 27.07 ns and
comp_delay_code63_mismatch_ns 5.65 ns (`signoff sim signoff/lirampclock.toml comp --corner ss`); attempt 2's
pair stays (doc/attempts/comp_delay_3.md and .patch).

## lrc_bias: RDY never rose in one mismatch sample at -40 C (the settling detector's margin at rest)
Failed: the whole macro with PD and the code from sky130_fd_sc_hd__buf_2 cells (bench wakebuf), ss, -40 C, 3.0
V, 1.62 V, code 63, sample 2 of 2: no RDY and no CLK in 6 us, the detector's node m at 0.860 V (`signoff sim
bench/dev.toml wakebuf --corner ss --at code=63 --samples 2` on the design of b92531b); the same draw failed at
other corners at -40 C.
Cause: at rest Mm (5/4 of Md, which carries I0) must sink more than Ir; both I0 and Ir were two C units in
series, and in that sample Ir read 23 % above I0 (332 against 270 nA) with Mm 1.22 times Md, so m stayed at
Mk's threshold, Tu held C_T reset and RDY never rose. Over 24 samples of bench rdymargin at each corner, Ir/I0
spread 6 % (sigma) and Ir2/I0 5.5 %; the rising side's margin, mean less three sigma over 16 samples, read
-4.2 to 1.3 % (rows rdy_fall_margin_pct and rdy_rise_margin_pct, at least 5 %).
Fix: I0, Ir and Ir2 each two strings of four C units in series (the same density at four times the area):
Ir/I0 and Ir2/I0 spread about 3 %.

## lrc_bias: RDY never rose in one mismatch sample at ss, -40 C, 4.1 V, 1.98 V (s read mid-rail)
Failed: with the detector's sources mended, bench wakebuf at ss, -40 C, 4.1 V, 1.98 V, code 63 gave no RDY and
no CLK in sample 1 of 4 (`signoff sim bench/dev.toml wakebuf --corner ss --at code=63 --at vbat=4.1 --at
vdd=1.98 --samples 4`); the detector's node m sat low (75 mV).
Cause: the start-up's node s rested at 0.98 V once the loops ran: its pull-down on vbn and vr sank hardly more
than its pull-up from VDD. A balanced inverter read that as active, so sb held x up and Ts held C_T reset.
At 1.98 V over mismatch s rests anywhere from about 0.1 to 1 V (bench rdymargin, s_rest_v, 24 samples at ss,
-40 C, 0.09-0.71 V).
Fix: the logic that s gates (x's pull-up, RDY's latch, C_T's reset, VCL's hold) reads it at about two thirds of
VDD (sb from a pfet W=1 L=0.15 against an nfet W=0.42 L=4, and sa = !sb); only the start-up's own pull-downs
take s. The four samples there then start (RDY 2.14-2.39 us, VREF within 0.043 % at RDY), and the nominal
case at fs with res and cap high, -40 C, 1.98 V, 4.1 V, which never started, starts (RDY 1.97 us).

## lrc_bias: VDD rising with PD low left the long-unit lines unheld
Failed: the whole macro with PD low and VDD rising, with VBAT from 0 in 1 us or late (bench vddrise): RDY
rose with VREF at 0 V (both rails together) or 7-40 % low (VDD late) at tt, ss and ff; at tt with both rails
together a period from the eighth edge was 141.5 % off at code 0, and at ss the first edge came 3.07-3.25 us
after VDD's rise (`signoff sim signoff/lirampclock.toml vddrise --corner tt|ss|ff` on 11db15c).
Cause: after the release the lines VBPL, VBCL and their drivers' d nodes are held at VSS by sl, pulled up from
VDD and down once the core conducts. With VDD rising with or after VBAT that pull-up is nearly off below about
1.4 V, while the PD shifter lets go at about 0.85 V; the core conducted first and pulled sl down before it
rose. The lines started near VBAT (their gate load couples them up with VBAT, or their drivers take them up
while the core is off), the sinks of I_P slewed them down over 4-5 us, and the settling detector, seeing a
VREF that did not move, raised RDY.
Fix: a second hold node sv on VBAT beside sl, with four more hold switches: eight long pfets gated at VDD pull
it up (strongly with VDD absent), the running core pulls it down (Mvx on vbn over Mly), Mvr holds it at VSS
while PD = 1 and Mvk once sl is up, so that a release by PD is left to sl; while both rails rise from 0, Mvf
follows sp, which Csp couples up with VBAT, and Msq (c1) and Mspd (PD) hold sp at VSS otherwise: left open, sp
followed a later 20 us VBAT ramp and half held the lines (VREF 16.7 % off at tt, bench poweron), or drove Mvr
in power-down (70 uA at ff). Moving sl itself to VBAT (tried first) met vddrise but started the PD release
with the lines held from VBAT: the wake's first edge 2.20 us at tt (1.80 before) and no RDY in the startup
bench's PD window at ss, -40 C, 4.1 V.

## lrc_bias: RDY on the tail of VREF's swing at ff, VDD late
Failed: bench vddrise at ff, 125 C, code 63, VDD rising late: VREF 0.522 % off its settled value at RDY, over
the 0.5 % row (CI run of 1c1fbe1).
Cause: after its overshoot VREF swings by about 1 % over 0.5 us, following the lines' cascode gate VBPCL as it
settles; the replica y, on the same lines, does not show it, so the detector lets C_T go while VREF is still
high, and at ff, 125 C the persistence, set by the PTAT I_T, is shortest.
Fix: C_T 6.5 x 6.5 um (6 x 6 before; persistence +17 %): at most 0.403 % at ff and 0.178 % at tt (`signoff
sim bench/dev.toml vddrise --corner tt,ss,ff --at vddmode=0,1 --at code=0,63` on ddc8b14). 7 x 7 um read
0.408 % and y's cascode at VREF's density 0.480 %. Cost: RDY later by about 35 ns at ss, 125 C, 4.1 V (startup
bench, `signoff sim bench/dev.toml startup --corner ss --at temp=125 --at vbat=4.1`: 2.660 us with 6 x 6 um;
2.695 us in the CI run of 077ac68) and about 80 ns at ss, -40 C (row wake_first_edge_us
at ss, code 63: 2.371 us in the CI run of 1c1fbe1, 2.450 us in that of 077ac68).

## Bench startup: VREF's reference taken inside the step at RDY
Failed: startup at ss, 125 C, 4.1 V read VREF 0.844 % off at RDY (CI run of 1c1fbe1).
Cause: the reference was VREF 2.8-3.0 us after the release, and RDY came at 2.66 us; VREF steps by about 3 %
at RDY's edge as the comparators start (in a copy of the vddrise deck at ff with the pair's input on a copy of
VREF the step was gone) and decays in about 0.2 us, so the reference still held the step. VREF at RDY was within 0.06 % of the operating point.
Fix: the release window is 4 us and the reference 3.8-4.0 us after the release: 0.026 % there (CI run of
077ac68, bench startup's printed figure).

## lrc_bias: s read too low at fs, res and cap high, -40 C
Failed: bench wakebuf at fs with res and cap high, -40 C, 4.1 V, 1.98 V, code 32, sample 1 of 8 never raised
RDY (8d0a69d; one of 4 samples on 0134249).
Cause: once the loops run, s rests there part way (1.166 V in that sample) instead of at VSS, and the
inverter that reads it (pfet_01v8 W/L 6.7, nfet_01v8 0.42/4) switched at 1.18 V: sb sat at its threshold, sa
held C_T reset and x high.
Fix: the inverter's nfet is a thick-oxide nfet_g5v0d10v5 0.42/1, whose threshold lifts the trip point to
1.23 V there (the inverter alone, dc; 0.48-0.74 VDD over the corners). An nfet_01v8 at L=8 (1.225 V) also
started the sample, but its 15 fF more gate on s, which a 0.4-0.65 uA pull-up charges, slowed the whole
start: at ss, 125 C, 4.1 V, code 63 the first edge came 2.84-3.06 us after the release over 8 samples,
over the 3 us limit. The thick-oxide gate adds about 1 fF; the same runs read 2.71-2.94 us (2.77-2.99 us
before). The trip point can't go much higher: the pfet's threshold caps it (twice its W moved it 5-35 mV).

## CI: a submitted run past 120 minutes
Failed: the CI of the submission of ceed894 did not finish within its 120 minutes; the macro's configuration
was stopped while its checks ran. Here the same design's CI (077ac68) took 96.7 minutes and 677 CPU-minutes.
Cause: an iteration of a whole-macro run now costs about four times what it did at the third attempt at the
CI time (the lines' and the detector's 205 MOSFETs in lrc_bias, and a slower machine), and the configuration held more
starts than it needs: comp ran its two one-code rows as 64 runs of their own, agree three starts a corner,
and the model's block runs went one after another, so that the planted fault capdac_bit_swap (calibrate at
six corners, two at a time) held the machine a quarter busy for the last 15.5 minutes.
Fix: comp's one-code rows from later segments of the locked row's runs, agree's codes in one run, the model's
block runs side by side (doc/attempts/ci_time_4.md): comp's runs 34 instead of 98 (4,446 s of bench time for 8,822),
agree 1,434 s for 2,311, the fault's tail 621 s for 931. Not enough: the CI run of 88d9d72 took 91.2 minutes and
681 CPU-minutes, since every run was slower that day (osc's 123 runs 16,685 s against 14,897 s); still pending
(ci_time_budget).

## lrc_bias: RDY at the peak of VREF's overshoot with both rails rising in 3 us
Failed: bench vddrise at tt, 27 C, code 26, VBAT and VDD rising together from 0 in 3 us: RDY 0.05 us after
VDD's end with VREF at 2.01 V, 101 % over its settled 1.00 V (`signoff sim bench/dev.toml vddrise --corner
tt --at code=26 --at vddmode=0 --at tramp=0.3u,1u,3u,10u` on 1b3d220; 0.3 and 1 us read 0.126 and 0.220 %).
Cause: with VDD rising slowly the start-up works for about 0.25 us while the lines are still held, and drives
the core's VBC hard, so Ir2 takes the detector's rising-side node m2 up to VBAT. When the lines let go and y
overshoots (to 2.69 V), m2 does not fall past its inverter's threshold before y turns over; the falling side
(m) answers only about 0.3 us after the turn, and C_T, released with the start-up near y's peak, runs out
first: RDY at 3.15 us with y at 1.85 V. With 1 us ramps the start-up is short, m2 stands low when the lines
let go, and the rising side holds C_T over the peak.
Fix: XSn8 holds m2 at VSS while the start-up is active (sa), so the rising side starts in its 'moving' state:
in 3 us VREF 0.159 % off at RDY, 1.18 us after VDD's end (same command on the fix).

## lrc_bias: VREF high while VBAT rises (both rails rising in 10 us) (open)
Failed: the same command, 10 us: RDY rose 1.39 us before VDD's end (VDD at 1.55 V) with VREF 15.0 % over its
settled value; the periods from the eighth edge, still inside the ramp, up to 3.65 % off.
Cause: each long-unit line's loop integrates on its d node, whose compensation (Cf behind Rz) and Rz's
parasitic capacitance went to VSS. d follows VBAT, so while VBAT rises the reference supplies their charging
current and the line sits low by that current's share of the reference's: VBPL 38 mV low at 0.37 V/us, the
long units about 15 % over their current.
Fix: Cf and Rz's body on VBAT (Rz over an n-well): 3.52 % at RDY in 10 us, and the periods from the eighth
edge within 0.866 % (same command). Not enough for the 0.5 % row (vddrise_ramp_vref_at_rdy_pct, pending).
Third attempt, not kept: the Rpc string's body on VBAT as well, 2.80 % against 2.63 % with VDD present and
VBAT rising in 10 us (a copy of the vddrise deck). What is left, from a run of lrc_bias, lrc_vref and
lrc_rampsrc alone with VBAT rising 3.0 to 3.7 V in 2 us (VREF 3.03 % high at the ramp's end): with the lines'
native followers' body at their source it reads 0.85 %; with the followers at W=2 (W=10 now) 2.66 %;
without the hold switches on d 2.70 %; without the lines' wire loads 2.95 %. The native follower's body is
the substrate, so it can't be lifted; a thick nfet in an isolated p-well would raise d by its threshold and
take the reference's headroom at VBAT 3.0 V (not tried).

## lrc_bias, lrc_vref: periods long just after the rails stop rising in 4 to 10 us
Failed: bench vddrise at ff, 125 C, code 0, both rails rising together from 0 in 4.5 us: periods from the
eighth edge up to 1.682 % off, just after the rails' end; 1.488 % in 5 us, 1.380 % with VBAT alone rising in
4.5 us and VDD present, and 1.172 % at tt, code 26, in 8 us (`signoff sim bench/dev.toml vddrise --at
vddmode=0 --at tramp=...` on 7c5ff1d).
Cause: while VBAT rises the bias currents run high (about 7 % at 0.9 V/us), VREF and I_RAMP alike. When VBAT
stops, I_RAMP comes back within about 0.25 us, but VREF follows I_VREF through R*Cv (115 ns with Cv at
22 x 22 um), so VREF/I_RAMP runs up to about 2 % high for a few periods. Within the ramp the offset also
shortens the periods by up to about 1 %: the mixes of I_VREF and I_RAMP differ, and the comparators run faster.
The offset has three parts: the core's Mn2c and the VBPL replica's cascode Lqk were gated at VDD, which
coupled VDD's rise into I_P; the Rpc string's charge from VSS made VBPCL lag; and each line's d node draws its
capacitance's share of VBAT's rise from the reference.
Fix: Cv at 11 x 11 um (R*Cv 29 ns); Mn2c and Lqk gated at c1; Rpc, the VBPL replica's source string and the top
10 units of VBCL's over an n-well on VBAT, so that they push a current in step with VBAT into the replicas'
sources. Same command: 0.156, 0.754 and 0.638 % in 4.5, 5 and 6 us at ff; 0.797 and 0.658 % with VBAT alone in
4.5 and 6 us; 0.374 % at tt in 10 us. Cv alone: 0.285 % in 4.5 us but 1.077 % in 5 us (the periods inside
the ramp 1 % short); Cv and the strings over VBAT, with Mn2c and Lqk still gated at VDD: 1.020 % in 5 us.
VREF at RDY in the joint ramps at tt, 8 and 10 us: 1.729 and 1.279 % (3.52 % in 10 us
before), still over 0.5 % (vddrise_ramp_vref_at_rdy_pct, pending).
Not kept: the lines' native followers as thick nfets in an isolated p-well with their body at their source
(the ramp offset about halved, but the lines started slower at ss, -40 C, and VREF was 0.686 % off at RDY at
ss, code 63, both rails in 1 us); MIM capacitors from VBAT to the replicas' sources (two new devices re-drew
the mismatch samples, and code 61 at sf_fast read up to 10.073 MHz over its 8 samples).

## lrc_bias: the first edge past 3 us over mismatch at ss, 125 C, VBAT 4.1 V
Failed: bench wakebuf at ss, 125 C, VBAT 4.1 V, VDD 1.62 V, code 63 over 16 fixed-seed samples: the first edge
2.661-3.029 us after the release, past 3 us in sample 14 (`signoff sim bench/dev.toml wakebuf --corner ss --at
temp=125 --at vbat=4.1 --at vdd=1.62 --at code=63 --samples 16` on 2f35fe9; row
wake_slow_mismatch_first_edge_us).
Cause: the start-up let the lines go 0.53 us after the release, and VREF was within 0.5 % from about 1.65 us
on. The settling detector let C_T go only at about 2.5 us: at VBAT 4.1 V the replica y overshoots to about
3 V, its fall draws more than I0 through Cy, so Md is cut off and b, the readout's node, takes about 1 us to
come back; the persistence then adds about 0.45 us. The samples spread by 0.37 us as the falling comparator's
threshold is met on b's slow return.
Fix: the start-up's pull-downs Ms1..Ms3 at L=2 (from 4): the lines go at 0.37 us. Alone, they let C_T charge
part way near y's peak, where neither comparator holds it, in sample 3 at fs, res and cap low, 125 C, 1.62 V,
3.0 V, and VREF was 0.522 % off at RDY there (0.135 % before); Tu at W=6 (from 4) resets it. Same command:
2.571-2.949 us; ff with res and cap high, 125 C, 4.1 V, 1.98 V, code 63, 8 samples: 2.615-2.897 us. VREF at RDY
over 16 samples of bench startup: at ff 0.443 % (0.450 % before), at fs with res and cap low, 125 C, 1.62 V,
3.0 V 0.426 % (0.449 % before). Where s rests part way (fs, res and cap high, -40 C, 1.98 V, 4.1 V) Ms1..Ms3
still pull a little: I_P 0.47 % and VREF 0.19 % higher than at L=4.
Not kept (runs of sample 14 at ss, 125 C, 4.1 V and of samples 3 and 10 at fs, res and cap low, 125 C, then the
16-sample runs named):
- Cy at 5, 5.5, 6, 6.5 and 7 um (y's lag shorter): first edge up to 2.755 us at 6.5 um and 2.889 us at 7 um
  over the 16 samples, but VREF at RDY at fs, res and cap low, 125 C up to 2.61 % (6.5 um) and 2.24 % (7 um),
  and at fs_hi up to 0.29 % (6.5 um), 0.68 % (6 um), 2.62 % (5.5 um) and 2.85 % (5 um). There the lines
  undershoot and creep back for some 0.5 us after their first approach, which y's longer lag covers.
- I0, Ir and Ir2 at four times their current (the same eight units each as four strings of two), with Cy at
  10.6 or 12.5 um: first edge 2.13-2.40 us (10.6 um), but VREF at RDY up to 0.544 % at fs_hi, 1.52 % at fs, res
  and cap low, 125 C, and 0.677 % at ss, -40 C; at 12.5 um 6.64 % at fs_hi in one sample. The faster readout
  follows the lines' creep and let C_T go on it.
- Ms1..Ms3 at L=2 with Tu at W=4 (above), with Ivn at L=8 as well (VREF 0.551 % off at RDY at ff), or with Tu
  at W=8 (the first edge 3.004 us in sample 14: the falling side lets go later as y slows).
- An nfet from VBAT into b, gated by m, in Sn7's place, to hold b up while y falls: the first edge 2.956 us in
  sample 14, and VREF 2.05 % off at RDY in sample 3 at fs, res and cap low, 125 C.

## bench biasloop: the operating point not found with the start-up's pull-downs at L=2
Failed: in the CI run of ec6619b the biasloop run at ff, 125 C had not finished after 30 minutes, and
bias_loop_pm_deg was not measured.
Cause: source stepping fails at that corner (it did with L=4 as well), and ngspice falls back to a transient of
its own in 100 ns steps; with the stronger pull-downs that transient no longer ended.
Tried: the fallback in 10 ns steps (36 s at ff, 125 C, 77.696 deg; 77.699 deg with L=4): in the CI run of
0bb910f the run at tt, 125 C then did not end, the transient starting from source stepping's last failed step.
Fix: the operating point from the transient alone, started from the bench's nodesets (optran 0 0 0 10n 10u 0):
the six runs end in 30-43 s, 75.651-77.883 deg (`signoff sim signoff/lirampclock.toml biasloop --corner
tt,ss,ff` on 3747080).

# Attempt 1 at the power budget: one ramp source steered to the ramp that charges

Budget: at most 180 uW at tt, 27 C, 3.7 V (the locked row: at most 200 uW; 190.4 uW in the CI run of ad8a8ca,
VBAT 115.9, VDD 74.5), line drivers at most 5 uW, the offset cure adding no current (design review F24).

Change (branch steer, merged in 0e00c1d and reverted in 3d71b82): lrc_rampsrc with one bank (10 P + 7 C units)
and one cascode whose drain k feeds two g5v0d10v5 pfet switches (W=1 L=0.5, body at VBAT), one to each
ramp's clamp; lrc_phase drives their gates from two new inverters, SELAN = !Qb and SELBN = !Q, so that the old
switch breaks one gate before the new one makes (the NOR latch's Qb falls before Q rises on a set, and the
reverse on a reset); the current of the gap is stored on k and reaches the new ramp at the make. The on switch
keeps k about one Vsg above VSS (1.3-1.8 V), inside the cascode's range at VBAT 3.0 V; the off switch's gate at
VDD keeps it off at any ramp voltage. A thin-oxide switch on the ramp side would need a gate a Vgs above a
1.15 V ramp, more than VDD gives at ss.

Result (`signoff sim bench/dev.toml BENCH --corner C`): power at tt 160.9 uW (VBAT 86.2, VDD 74.7); the ramp's
start 0.02-0.09 ns earlier (tau bench's tau0); dc_ramp 64.02 at tt (64.70 before: the cascode's drain no longer
follows the ramp); code 2 at fs_slow 10.134 MHz, 10.024 MHz at worst over the crossing row's 8 samples; code 61
at sf_fast 9.868 MHz; ceiling at most 1.864 V; power-down 0.551 uA; wake, supply, phase, biasloop met; jitter
estimate 55.9 ps (48.1 before). The first cut (switches W=2) put one of the 8 slow-crossing samples at 9.996 MHz
(doc/failures.md). Over 12 samples the period's sigma rose from 1.46 to 2.06 % at sf_fast and from 1.36 to
1.78 % at fs_slow (design review table, Period mismatch by source): both halves now share one source, whose
mismatch against I_VREF no longer averages over two.

Why it was not kept: in the CI run of 96f3b8a (`bash .ci/run` on a clean clone) the locked row
comp_delay_mismatch_ns read 5.404 ns at ss, -40 C, sample 8 (at most 5 ns; 4.853 ns before). The nominal
comparator delay did not move (3.44-3.89 ns at ss, 125 C); the new device list draws other fixed-seed samples,
and the comparator's offset spread (F26) puts two of the 64 new values above 5 ns. The steering waits on the
offset cure, after which it can come back as it is.

# Attempt 1 at the comparator's delay over mismatch: the converter's skew from 6 to 2

Aim: comp_delay_code63_mismatch_ns (both comparators at code 63, ss, 1.62 V, -40 and 125 C, 16 fixed-seed
samples, pair extracted) at most 5 ns, and the whole macro's case at code 63 (8 samples at each temperature
end, every crossing after RDY) under 5 ns too; the kickback, the CMFB margin, the power (200 uW row, 180 uW
budget) and every row that holds now kept.

## The failing case on this machine

`signoff sim signoff/lirampclock.toml comp --corner ss -j 3` on the pair as it was (the bench's window from
3.0 us; from 2.8 us sample 13 at 125 C, RDY at 2.924 us, left ramp B no code-63 crossing before the run's end):

| row | figure |
|---|---|
| comp_delay_ns | 3.521-3.970 ns |
| comp_delay_mismatch_ns | at most 4.952 ns (125 C, sample 9) |
| comp_delay_code63_mismatch_ns | at most 4.954 ns (125 C, sample 9): A 2.533-4.747 / B 2.656-4.778 ns at -40 C, A 3.085-4.941 / B 2.832-4.954 ns at 125 C |
| comp_delay_code0_mismatch_ns | at most 4.216 ns (-40 C, sample 7) |

The bench's draws leave the new row 0.046 ns under the limit. The macro's own case was rebuilt from the osc
bench's deck (`signoff sim bench/dev.toml osc --corner ss --at code=63 --at temp=T`) with PD and the six code
bits driven by sky130_fd_sc_hd__buf_2 cells on VDD, signoff's seeds 1 to 8 with mismatch, saving both ramps,
VREF, OUTA, OUTB and RDY, and every rising crossing after RDY taken to OUT's mid-rail (about 9 a comparator
in the 4.05 us run). At 125 C it reads 3.99 ns nominal and 3.12-5.96 ns over the 8 samples: comparator A of
sample 7 at 5.85-5.96 ns at each crossing, B of sample 4 at 5.00-5.06 ns. With 500 Ohm code drivers (the osc
bench as it is) the same seeds fall on other devices and read at most 4.81 ns.

Where the time goes (nominal, ss, 125 C, both at code 63, a copy of the comp deck saving the pair's inner
nodes): stage 1's outputs cross 1.32 ns after the ramp crosses VREF, stage 2's at 2.10 ns, x at mid-rail at
3.40 ns, y at 3.70 ns, OUT at 3.92 ns. x rises only once Mpx carries six times Mpy's current, about n*Ut*ln 6
of stage 2's differential: a fixed lag of 1.3 ns at this slope, and at 125 C about 6 mV of input offset.

## Change

Mnx W=1 for 3 (twice Mnd, not six times), in cells/lrc_comppair.spice and layout/lrc_comppair.py.
On the schematic pair bench first (`signoff sim bench/dev.toml pair --schematic --corner ss --at temp=T
--samples 12 -j 3`, B at the code-63 slope; nominal without --samples):

| Mnx | ss -40: nominal A / B | B over 12 samples | ss 125: nominal A / B | B over 12 samples |
|---|---|---|---|---|
| W=3 (6 times) | 2.351 / 2.504 | 2.005-3.624 | 2.222 / 2.553 | 2.087-3.514 |
| W=1.5 (3 times) | 2.091 / 2.169 | 1.693-3.261 | 2.015 / 2.250 | 1.792-3.202 |
| W=1 (2 times) | 2.004 / 2.060 | 1.595-3.145 | 1.932 / 2.107 | 1.669-3.050 |
| W=0.75 | 1.986 / 2.035 | 1.573-3.121 | 1.908 / 2.079 | 1.636-3.009 |

Also tried on the schematic with W=1 and not kept: stage 2's pair W=4 (nominal B 2.323 ns at 125 C, slower),
stage 1's tail W=1.05 (2.014 ns, 0.09 ns for a quarter more of stage 1's current), stage 2's tail W=1.5 (2.041
ns); stage 1's loads W=8 L=0.3 or L=0.5, or W=4 L=0.3 with R_ls 650 um: the offset's sigma 5.2-6.8 mV at 125 C
against 7.5, but no trip or 5-15 ns at -40 C (the loads' gm is the CMFB's gain, and the outputs' common mode
fell as the tail woke).

## Runs of the drawn point

| run | before | attempt 1 |
|---|---|---|
| `signoff run signoff/lrc_comppair.toml` | PASS; pair_delay_ns 3.596-4.046; area 10,558 um2 | PASS; 3.245-3.568 ns; 10,449 um2; the drain-strap fault caught |
| comp_delay_ns | 3.521-3.970 | 3.158-3.479 |
| comp_delay_mismatch_ns | 4.952 | 4.471 (-40 C, sample 13) |
| comp_delay_code63_mismatch_ns | 4.954 | 4.492 (-40 C, sample 4) |
| comp_delay_code0_mismatch_ns | 4.216 | 3.944 (-40 C, sample 13) |
| the macro's case, 125 C, buf_2 drivers: nominal; 8 samples | 3.99; 3.12-5.96 (sample 7, A) | 3.51; 2.71-5.50 (sample 7, A: 5.34-5.50) |
| osc sf_fast, code 2, 8 samples (crossing configuration) | 17.756 nominal; 13.763-17.903 | 17.866 nominal; 12.433-18.032 |

Commands: `signoff sim signoff/lirampclock.toml comp --corner ss -j 3` (16 samples, both ends, all four comp
rows); `signoff sim signoff/lirampclock_crossings.toml osc --corner sf_fast --at code=2 --samples 8 -j 3`.

## Verdict

Not kept as it stands. The bench's rows gain 0.27-0.48 ns, but the macro's worst sample still reads 5.50 ns
at 125 C, and at sf_fast, code 2 four of 8 samples ran slow (12.43, 14.97, 16.21, 16.51 MHz against about
17.9). In sample 1 OUTA stayed high 68 ns after its trip (24 ns nominal), through ramp B's half-cycle, so that
lrc_phase's latch held both inputs high: after the discharge both stages run on their floors, stage 1's outputs
are at most I_floor*R (about 45 mV) apart, stage 2's some 20 mV, and x falls on the floor pull-down's 0.25 uA
and Mnx's small share, over some 30 ns. The pair as it was does the same in one sample of 8 (sample 1, 13.76
MHz); at 6 times Mnx pulled harder. Attempt 2 adds a reset of x.

In the macro's worst sample (comparator A, sample 7 at 125 C) stage 1's outputs crossed 1.93 ns later than
nominal (3.25 against 1.32 ns): an offset of about 22 mV in stage 1 alone, which a shorter converter lag can't
hide.

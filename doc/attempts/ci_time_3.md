# Attempt 3 at the CI time: solver settings, the ceiling bench's length, configurations side by side

Budget: CI at most 27 minutes and 150 CPU-minutes (time's user figure of `bash .ci/run`) on 8 cores, with no
locked point dropped (design review F25). Attempts 1 and 2 are in the review table's F25 row: the truncation
tolerance trtol 12 for 7, and device bypass (bypass 1). The CI run of a90ac15 took 38.1 minutes and 224
CPU-minutes, that of 798134e 32.9 and 203, on this machine.

## Where an osc run's time goes
One run deck of the CI run of 798134e (osc at tt, code 32, 27 C, 3.7 V, 1.8 V), copied and run by `ngspice -b`
with `rusage all` after its tran, on this machine with two other simulations running:

- 30.4 s in all: 17.9 s of device loads, 5.8 s of factoring, 1.7 s of solves; 44,186 Newton iterations over
  10,395 timepoints, 8,080 accepted and 2,315 rejected.
- Timepoints: 1 ns apart (the deck's step, which sets the largest) until the oscillation starts at about
  1.1 us, then about 250 a period: two a nanosecond along each ramp and some 70 around each trip, discharge and
  release.

The same deck with one option changed (frequency 9.37721 MHz with the settings of the configuration):

| change | iterations | accepted / rejected | analysis s | freq_mhz |
|---|---|---|---|---|
| none | 44,186 | 8,080 / 2,315 | 22.0-28.2 | 9.37721 |
| method gear | 55,377 | 10,515 / 3,538 | 32.9 | 9.37676 |
| vntol 1e-5, abstol 1e-10 | 42,932 | 8,048 / 2,320 | 26.2 | 9.37909 |
| chgtol 1e-15 | 61,032 | 12,353 / 4,254 | 36.6 | 9.37706 |
| itl4 20 | 44,186 | 8,080 / 2,315 | 29.0 | 9.37721 |
| xmu 0.3 | 46,772 | 8,223 / 2,330 | 23.0 | 9.39139 |
| xmu 0.45 | 44,644 | 8,018 / 2,302 | 22.5 | 9.38277 |
| reltol 2e-4 | 32,374 | 6,138 / 1,426 | 24.9 | 9.40478 |
| reltol 5e-4 | 21,242 | 4,734 / 602 | 17.6 | 9.41801 |
| trtol 20 | 34,477 | 6,475 / 1,555 | 25.3 | 9.39915 |
| trtol 40 | 26,524 | 5,346 / 992 | 21.8 | 9.41655 |
| reltol 1e-3, trtol 1.2 | 42,951 | 8,121 / 2,353 | 22.3 | 9.38265 |
| largest step 2 ns | 43,166 | 6,516 / 2,503 | 23.0 | 9.37664 |
| largest step 4 ns | 34,278 | 4,718 / 1,996 | 18.4 | 9.62012 |
| largest step 10 ns | 27,201 | 3,608 / 1,668 | 14.2 | 10.1114 |
| step 0.5 ns | 51,526 | 11,480 / 2,153 | 33.1 | 9.3784 |

The analysis seconds moved by some 25 % with the machine's load from one run to the next; the iterations are
the firmer figure. Whatever takes iterations away moves the frequency by 0.2-8 %, against the 1.4 % that the
bracket keeps at the slowest crossing; the step of 2 ns keeps the frequency but not the iterations. None was
kept.

## Why the CPU-minutes grow on 8 cores
The same deck took 22-27 s alone, 27.7 s beside four processes that only count in a loop, 31-34 s as one of
four copies side by side, and 43 s in the CI run (eight workers). The loss comes from ngspice processes
sharing the cache and memory (about 300 MB each), not from the cores' clock: on 8 workers every run costs
about 1.8 times its CPU time alone. Fewer workers would spend fewer CPU-minutes and more minutes of wall time.

## The ceiling bench's length
State C held for 5 us instead of 11 (the transient 7 us instead of 13): every ramp_max_v the same to 0.1 mV over
the 12 points (`signoff sim signoff/lirampclock.toml ceiling --corner tt,ss,ff --at temp=-40,125 --at
vbat=3.0,4.1 -j 3`), but rise_mv up to 2.1 mV in the last microsecond (at most 0.03 mV at 11 us: the ramp had
not stopped), and the run still took 55 s of CPU against 51 s for the whole deck alone: the second transient,
the whole macro running for 2 us, is most of it. Not kept.

## Kept: the configurations side by side
In the CI run of 798134e, the planted fault capdac_bit_swap reran cal_err_pct's six calibrate runs on two cores
for 291 s (23:05:52 to 23:10:43) while the other six cores were idle, and the crossing configuration only
started after it. `make test` now runs the three configurations side by side: the macro's at normal priority,
the crossings' and the pair's at nice 19, so that they take the cores that the macro's configuration leaves idle
and yield them when it needs them. The CPU-minutes stay what they were.

Result, the CI run of 99b786f (a clean clone, `bash .ci/run` with an empty HOME, on this machine): 37.0
minutes and 252 CPU-minutes, all three configurations SIGNOFF PASS. The crossing and pair configurations, at nice
19, ended inside the macro's 2,214 s (1,851 s of spec checks, 363 s of faults); one after another they would
have added their own minutes after it. The same run carries the long-unit lines and the settling detector,
whose later RDY lengthened the comp (to 3.1 us), ceiling (state R 3 us) and model runs (periods from 3.0 us):
the macro's benches sum 13,875 s against 13,096 s for all three configurations in the run of a90ac15. Not met:
27 minutes and 150 CPU-minutes; the row ci_time_budget stays in signoff/pending. A clean clone of 8774d51 (documents
and comments after 99b786f) took 30.1 minutes and 196 CPU-minutes with the same figures.

# Attempt 4 at the CI time: fewer whole starts, the model's runs side by side

Budget: CI at most 27 minutes and 150 CPU-minutes (time's user figure of `bash .ci/run`) on 8 cores, with no
locked point dropped (design review F25). Attempts 1 to 3 are in the review table's F25 row and
doc/attempts/ci_time_3.md. The CI run of 077ac68 took 96.7 minutes and 677 CPU-minutes on this machine; the
CI of a later submission, the same design, did not finish within 120 minutes.

## Where the time goes now
One osc run deck of the CI run of 077ac68 (tt, code 0, -40 C, 3.0 V, 1.62 V), copied and run by `ngspice -b`
with `rusage all` after its tran, alone on this machine: 134.6 s, 94.4 s of device loads, 16.7 s of
factoring; 50,036 Newton iterations over 11,376 timepoints (8,618 accepted). In attempt 3 an osc deck (tt,
code 32, 27 C) took 30.4 s and 44,186 iterations: an iteration now costs about four times as much. The lines
and the detector put 205 MOSFETs in lrc_bias (175 of them thick-oxide, whose model carries a body resistor
network), about half of the macro's 450; and the startup deck of 6a770f6 at tt, run alone, took 32.6 s,
where its runs had averaged 16 s in that commit's CI.

Timepoints of that run: 1 ns apart (the largest step) until the oscillation starts at about 1.9 us, about
21 % of them; then some 110 a period, about 60 along the ramp and 50 in 3 ns around each trip, discharge
and release.

## Settings tried on that deck (not kept)
freq_mhz against a run at reltol 1e-5 (13.6093 MHz; 89,256 iterations):

| change | iterations | freq_mhz | error |
|---|---|---|---|
| none (reltol 1e-4, trtol 12, largest step 1 ns) | 50,036 | 13.6135 | +0.031 % |
| reltol 2e-4 | 36,332 | 13.6276 | +0.13 % |
| reltol 3e-4 | not read | 13.6409 | +0.23 % |
| reltol 1e-3 | 17,942 | 13.7064 | +0.71 % |
| trtol 30 | 33,174 | 13.626 | +0.12 % |
| trtol 60 | 23,570 | 13.7064 | +0.71 % |
| largest step 2 ns | 49,886 | 13.6131 | +0.028 % |
| largest step 4 ns | 49,278 | 13.6124 | +0.023 % |
| abstol 1e-11 | 50,052 | 13.615 | +0.042 % |
| method gear | 64,046 | 13.6139 | +0.034 % |

Every setting that takes iterations away reads the frequency high, the unsafe side of the code-2 rows, by
more than the 0.04 % that the configuration's comment claims. The loose runs (reltol 1e-3, trtol 60) all
read 13.7064 MHz: their steps sit on the 1 ns grid, which sets each trip's time.

- reltol 1e-3 until 2.9 us, then 1e-4 (`stop when`, `option reltol`, `resume`): the option did not reach
  the running analysis; the run read 13.7301 MHz in 17,691 iterations.
- Bench comp with its largest step 1 ns or 2 ns instead of 0.5 ns (ss, 125 C, sample 2): 36 % and 39 %
  faster, but comparator B's delay read 5.055 and 5.038 ns, against 5.005 ns at 0.5 ns and 5.021 ns at
  0.1 ns.
- Bench startup with its largest step 5 ns or 10 ns instead of 2 ns (crossing sf_fast, sample 1): 43 %
  faster, but vref_err_at_rdy_pct read 1.55 and 1.58 % against 0.186 %.
- Bench ceiling's first transient with its largest step 20 ns instead of 5 ns: figures the same, 14 % faster.
  Not kept: the saving is small beside the rest.

## Kept
- Bench comp holds three segments in one run, the codes changing mid-run: codea/codeb to 3.3 us (the
  locked rows' delay_ns, as before), both ramps at code 63 to 3.8 us, both at code 0 to 4.1 us. The project's
  rows at one code read those segments, so the comparator's 98 runs become 34. delay_ns is the same in all
  16 samples at ss, 125 C; the one-code figures lie within -0.013 to +0.047 ns of their own runs (mean
  +0.01 ns).
- Bench agree holds its three codes in one run (0, 32, 63, each period over a window that opens 0.3-0.35 us
  after the change), started beside the parameters' block runs: periods within 0.016 % of three runs at ss
  and ff.
- bench/modelparams.py runs the loop run and the runs at the other supply ends side by side: the same
  parameter files; calibrate at tt, 125 C took 189 s where it had taken 352 s. The planted fault
  capdac_bit_swap reruns calibrate at six corners, two at a time, at the end of the macro's configuration.

The result is in the review table's F25 row and section "CI time".

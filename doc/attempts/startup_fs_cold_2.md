# Attempt 2 at the start-up at fs, -40 C, 1.98 V: s with two pull-ups and Msx at L=1

Aim: as attempt 1 (doc/attempts/startup_fs_cold_1.md), with the bias settling within 1 us.

## Change

From attempt 1: s back to two pull-up pfets, Msx kept at W=20 L=1; sl as in attempt 1.

## Runs

The startup deck's transient (the deck of a `signoff sim signoff/lirampclock.toml startup` run folder, corner,
rails and cells edited, ngspice in that folder's settings; s and sl read over the run's last 0.1 us):
- ss, -40 and 125 C, 3.0 and 4.1 V, 1.62 V: bias_start_us at most 0.798 us, RDY 2.18-2.55 us.
- -40 C, 1.98 V, 4.1 V: s stayed at 0.82-1.15 V and RDY did not come at ff, tt, ss, sf and fs with res and
  cap high and at fs and ff with res and cap low (every case run there); at fs with res and cap high, 125 C,
  s stayed at 0.82 V, with no RDY.

## Verdict

Not kept. At L=1 Msx sinks less than at L=0.5 at these corners, though Mn1 sits at L=1; with Msy in series
below it, the stack's current stays at the pull-up's.

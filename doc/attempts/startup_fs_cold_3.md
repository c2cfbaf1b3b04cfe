# Attempt 3 at the start-up at fs, -40 C, 1.98 V: Msy at Mc1's L

Aim: as attempt 1 (doc/attempts/startup_fs_cold_1.md).

## Change

s as before attempt 1 (two pull-ups, Msx W=20 L=0.5); sl as in attempt 1. Msy, the device on vr in the
stack, at Mc1's L: its threshold at L=1 read 34 mV above Mc1's at fs, -40 C, where Msy limited the stack to
0.63 uA, the pull-up's current. Variants: Msy W=8 L=2, W=6 L=2, W=5 L=1.5, W=4 L=1.5, and Msx W=40 L=0.5 with
Msy above or below it.

## Runs

The startup deck's transient as in attempt 2, at fs with res and cap high and low (-40 C, 1.98 V, 4.1 V), ff
with res and cap low (-40 and 125 C, 1.98 V, 3.0 V), ff with res and cap high (125 C, 1.98 V, 4.1 V) and ss
with res and cap high (125 C, 1.62 V, 3.0 and 4.1 V; -40 C, 3.0 V):

| Msy | fs, res and cap high, -40 C | ff, 3.0 V | ff, res and cap high, 125 C | bias settling at ss |
|---|---|---|---|---|
| W=4 L=1 (kept) | s 1.07 V, no RDY | RDY 1.23-1.34 us, VREF within 0.09 % | RDY 2.52 us | at most 0.78 us |
| W=8 L=2 | s 0.67 V, RDY 2.12 us | RDY 0.68-0.70 us, VREF 7.7-22.6 % off | settling 1.02 us | at most 0.92 us |
| W=6 L=2 | s 1.00 V, no RDY | 125 C: RDY 0.66 us, 30.6 % off | s 0.61 V, no RDY | at most 0.82 us |
| W=5 L=1.5 | s 1.02 V, no RDY | 125 C: RDY 0.65 us, 28.1 % off | RDY 2.54 us | at most 0.79 us |
| W=4 L=1.5 | s 1.10 V, no RDY | RDY 1.23-1.34 us | s 0.69 V, no RDY | at most 0.79 us |

Msx W=40 L=0.5 (Msy W=4 L=1, above or below it): s 0.96-1.07 V at fs, res and cap high, -40 C, no RDY.

## Verdict

Not met. s is a node that the start-up's own loop holds: while s is part way up, Ms1-Ms3 add current until
the stack sinks the pull-up's, so a threshold low enough for fs at -40 C lets the start-up let go early at ff
(VREF overshoots and RDY comes early) and leaves the loops to creep. sl's part of attempt 1 is kept: with it
the case with res and cap low runs (s 0.68 V, under the thresholds of what it drives), and the row
fs_cold_hi_oscillates stays listed as unmet. Next: a start-up whose node switches (hysteresis from sb) rather
than settling part way, so that its threshold can sit near the running current at every corner.

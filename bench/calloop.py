#!/usr/bin/env python3
"""lirampclock calibration loop on transistors at typical

usage: python3 bench/calloop.py [START_CODE]   (make sweep; default start code 0)

One closed calibration loop as a record, outside CI: the whole macro on transistors (the pair extracted) at
tt, 27 C, VBAT 3.7 V, VDD 1.8 V through `signoff sim bench/dev.toml osc`, one run per count window. The count of
a 12.8 us window is taken from that run's frequency, floor(f * 12.8 us), the count a window that opens just
after a CLK edge gathers; the update is rtl/lrc_calctrl.sv's rule, code' = ((code + DOFF) * count >> 7) - DOFF
clamped to 0..63 with its DOFF, stepped here in Python (the RTL itself is checked around the model by
calbench). It stops after four windows or when an update keeps the code, as the controller does, and runs the
final code once more for its frequency. Writes build/calloop/calloop.csv (window, code, f_mhz, count, next code)
and prints each step.
"""
import csv
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "calloop")
WINDOW_US = 12.8
AT = ["--at", "temp=27", "--at", "vbat=3.7", "--at", "vdd=1.8"]


def doff():
    m = re.search(r"parameter\s+int\s+DOFF\s*=\s*(\d+)", open(os.path.join(ROOT, "rtl", "lrc_calctrl.sv")).read())
    if not m:
        sys.exit("calloop: no DOFF in rtl/lrc_calctrl.sv")
    return int(m.group(1))


def freq(code):
    out = os.path.join(OUT, "code%d" % code)
    r = subprocess.run([os.environ.get("SIGNOFF", "signoff"), "sim", "bench/dev.toml", "osc", "--corner", "tt",
                        "--at", "code=%d" % code] + AT + ["--samples", "0", "-j", "1", "--out", out],
                       cwd=ROOT, capture_output=True, text=True)
    m = re.search(r"freq_mhz=([0-9.eE+-]+)", r.stdout)
    if r.returncode != 0 or not m:
        sys.exit("calloop: the osc run at code %d failed:\n%s" % (code, r.stdout + r.stderr))
    return float(m.group(1))


def main():
    code = int(sys.argv[1]) if len(sys.argv) > 1 else 0
    d = doff()
    os.makedirs(OUT, exist_ok=True)
    rows = []
    for window in range(1, 5):
        f = freq(code)
        count = min(511, math.floor(f * WINDOW_US))
        new = min(63, max(0, ((code + d) * count >> 7) - d))
        print("calloop: window %d code %d f_mhz %.4f count %d next code %d" % (window, code, f, count, new))
        rows.append([window, code, f, count, new])
        if new == code:
            break
        code = new
    f = freq(code) if rows[-1][4] != rows[-1][1] else rows[-1][2]
    print("calloop: final code %d f_mhz %.4f err_pct %.3f" % (code, f, (f - 10) * 10))
    with open(os.path.join(OUT, "calloop.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["window", "code", "f_mhz", "count", "next_code"])
        w.writerows(rows)
        w.writerow(["final", code, f, "", ""])


if __name__ == "__main__":
    main()

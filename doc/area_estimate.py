#!/usr/bin/env python3
"""Macro area estimate

The blocks not drawn, from their devices' sizes, and the drawn pair's area.

usage: python3 doc/area_estimate.py [PAIR_AREA_UM2]
Each device of cells/*.spice (the pair and the top excepted) counts its drawn size plus a margin: MIM plates
w+1.5 by l+1.5 um, res_high_po strips on a 0.83 um pitch with 4 um of heads, MOSFETs w+1.5 by l+1.2 um;
lrc_capdac counts twice (two ramps). The blocks' area is that device area times ROUTING (wiring, wells, taps
and spacing), the factor that the drawn pair shows against its own device area. Prints each block's device
area and the estimate. It is an estimate, not a layout.
"""
import glob
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COUNT = {"lrc_capdac": 2}


def device_area(path):
    mim = res = mos = 0.0
    for line in open(path):
        if line.startswith("*"):
            continue
        m = re.search(r"cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)", line)
        if m:
            mim += (float(m.group(1)) + 1.5) * (float(m.group(2)) + 1.5)
        m = re.search(r"res_high_po\S*\s+w=([\d.]+)\s+l=([\d.]+)", line)
        if m:
            res += (float(m.group(2)) + 4) * 0.83
        m = re.search(r"fet\S*\s+w=([\d.]+)\s+l=([\d.]+)", line)
        if m:
            mos += (float(m.group(1)) + 1.5) * (float(m.group(2)) + 1.2)
    return mim + res + mos


def main():
    pair = float(sys.argv[1]) if len(sys.argv) > 1 else None
    pair_dev = device_area(os.path.join(ROOT, "cells", "lrc_comppair.spice")) * 2
    routing = pair / pair_dev if pair else 2.5
    total = 0.0
    for f in sorted(glob.glob(os.path.join(ROOT, "cells", "lrc_*.spice"))):
        name = os.path.basename(f)[:-6]
        if name == "lrc_comppair":
            continue
        a = device_area(f) * COUNT.get(name, 1)
        total += a
        print("%-12s devices %7.0f um2" % (name, a))
    print("pair devices %7.0f um2 (both comparators), drawn %s um2: routing factor %.2f"
          % (pair_dev, "%.0f" % pair if pair else "-", routing))
    est = total * routing + (pair or 0)
    print("estimate: blocks %.0f um2 x %.2f + pair %s = %.0f um2" % (total, routing, "%.0f" % pair if pair else "0", est))


if __name__ == "__main__":
    main()

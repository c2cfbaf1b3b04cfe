#!/usr/bin/env python3
"""lirampclock model: frequency against code at each locked corner

usage: python3 bench/sweep.py [RUN]   (make sweep)

Reads the model's parameter files that the agree bench wrote in a signoff run of signoff/lirampclock.toml,
RUN/spec/agree/<corner>*/lrc_params.svh for the corners tt, ss and ff (RUN: build/signoff/lirampclock, the
folder of `signoff run signoff/lirampclock.toml`, by default). For each corner it runs tb/lrc_period_tb.sv under
Icarus at every code 0..63 at the corner's rails, and writes build/sweep/f_vs_code_<corner>.csv (code,
period_ns, f_mhz) and the plot doc/img/f_vs_code.png.
"""
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = {"tt": (1.8, 3.7), "ss": (1.62, 3.0), "ff": (1.98, 4.1)}   # locked rails: vdd, vbat
SOURCES = ["model/lirampclock_model.sv", "tb/lrc_period_tb.sv"]
OUT = os.path.join(ROOT, "build", "sweep")


def fail(msg):
    sys.exit("sweep: " + msg)


def sweep(corner, svh, vdd, vbat):
    work = os.path.join(OUT, corner)
    os.makedirs(work, exist_ok=True)
    # the parameter file is the only lrc_params.svh on the include path
    text = open(svh).read()
    open(os.path.join(work, "lrc_params.svh"), "w").write(text)
    vvp = os.path.join(work, "period.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-I", work, "-s", "lrc_period_tb", "-o", vvp]
                       + [os.path.join(ROOT, s) for s in SOURCES], cwd=work, capture_output=True, text=True)
    if r.returncode != 0:
        fail("iverilog failed for %s:\n%s" % (corner, r.stdout + r.stderr))
    rows = []
    for code in range(64):
        r = subprocess.run(["vvp", "-n", vvp, "+code=%d" % code, "+vdd=%g" % vdd, "+vbat=%g" % vbat],
                           cwd=work, capture_output=True, text=True)
        m = re.findall(r"^period_ns = (\S+)\s*$", r.stdout, re.M)
        if r.returncode != 0 or len(m) != 1:
            fail("the period bench failed at %s code %d:\n%s" % (corner, code, r.stdout + r.stderr))
        p = float(m[0])
        rows.append((code, p, 1e3 / p))
    with open(os.path.join(OUT, "f_vs_code_%s.csv" % corner), "w") as f:
        f.write("# lirampclock model, corner %s, VDD %g V, VBAT %g V, parameters from %s\n" % (corner, vdd, vbat, svh))
        f.write("code,period_ns,f_mhz\n")
        for c, p, fm in rows:
            f.write("%d,%.5f,%.5f\n" % (c, p, fm))
    return rows


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "lirampclock")
    curves = {}
    for corner, (vdd, vbat) in CORNERS.items():
        found = sorted(glob.glob(os.path.join(run, "spec", "agree", corner + "*", "lrc_params.svh")))
        if len(found) != 1:
            fail("%d parameter files for corner %s under %s/spec/agree (run signoff first)" % (len(found), corner, run))
        curves[corner] = sweep(corner, found[0], vdd, vbat)
        print("sweep: %s from %s" % (corner, found[0]))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for corner, colour in (("ss", "tab:blue"), ("tt", "black"), ("ff", "tab:red")):
        vdd, vbat = CORNERS[corner]
        ax.plot([r[0] for r in curves[corner]], [r[2] for r in curves[corner]], ".-", color=colour, ms=3,
                label="%s, VDD %g V, VBAT %g V" % (corner, vdd, vbat))
    ax.axhline(10, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("CODE")
    ax.set_ylabel("frequency (MHz)")
    ax.set_title("lirampclock model: frequency against code (parameters from block runs)")
    ax.set_xlim(0, 63)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    png = os.path.join(ROOT, "doc", "img", "f_vs_code.png")
    fig.savefig(png, dpi=110)
    print("sweep: wrote build/sweep/f_vs_code_{tt,ss,ff}.csv and doc/img/f_vs_code.png")


if __name__ == "__main__":
    main()

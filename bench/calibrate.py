#!/usr/bin/env python3
"""lirampclock calibration on the model

Every start code at one corner

usage: python3 bench/calibrate.py   (a command bench: signoff sets the corner's SIGNOFF_* variables)

The model's parameters come from the block runs of bench/modelparams.py at the corner (written to
SIGNOFF_DIR/lrc_params.svh); tb/lrc_calsweep_tb.sv then runs the model with rtl/lrc_calctrl.sv under Icarus
at the corner's VDD and VBAT, from every start code and window phase. Its lines (settled code, count and
frequency per start code and phase) go to run.log; printed: err_pct (worst |f - 10 MHz| / 10 MHz, %),
unfinished (runs without done after four windows) and runs. A failed simulation, compile or unparsed line
exits non-zero.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modelparams  # noqa: E402

ROOT = modelparams.ROOT
SOURCES = ["model/lirampclock_model.sv", "rtl/lrc_calctrl.sv", "tb/lrc_calsweep_tb.sv"]
PHASES = 4


def fail(msg):
    sys.exit("calibrate: " + msg)


def main():
    env, note, vvp = modelparams.model_bench("lrc_calsweep_tb", SOURCES, "calibrate")
    run_dir = env["dir"]
    cmd = ["vvp", "-n", vvp, "+vdd=%g" % env["vdd"], "+vbat=%g" % env["vbat"], "+phases=%d" % PHASES]
    r = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True)
    note("$ " + " ".join(cmd) + "\n" + r.stdout + r.stderr)
    out = r.stdout + r.stderr
    if r.returncode != 0 or re.search(r"\b(FATAL|ERROR)\b", out, re.I):
        fail("the calibration bench failed (exit %d); see run.log" % r.returncode)
    cal = re.findall(r"^cal start=(\d+) phase=(\d+) code=(\d+) count=(\d+) windows=(\d+) f_mhz=(\S+) err_pct=(\S+)\s*$",
                     r.stdout, re.M)
    figs = {}
    for name in ("runs", "unfinished", "err_pct"):
        m = re.findall(r"^%s = (\S+)\s*$" % name, r.stdout, re.M)
        if len(m) != 1:
            fail("the bench printed %d lines '%s = ...'; see run.log" % (len(m), name))
        try:
            figs[name] = float(m[0])
        except ValueError:
            fail("unparsed '%s = %s'" % (name, m[0]))
    if figs["runs"] != 64 * PHASES or len(cal) != 64 * PHASES:
        fail("%d runs and %d cal lines, not %d" % (figs["runs"], len(cal), 64 * PHASES))
    worst = max(abs(float(c[6])) for c in cal)
    if abs(worst - figs["err_pct"]) > 0.01 + 0.01 * worst:   # the two lines may round differently
        fail("err_pct %g is not the worst of the cal lines (%g)" % (figs["err_pct"], worst))
    print("runs = %d" % figs["runs"])
    print("unfinished = %d" % figs["unfinished"])
    print("err_pct = %.4g" % figs["err_pct"])


if __name__ == "__main__":
    main()

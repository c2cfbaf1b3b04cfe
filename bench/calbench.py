#!/usr/bin/env python3
"""Calibration controller bench

The bench tb/lrc_calctrl_tb.sv under Icarus and under Verilator, and the four-state
reset test tb/lrc_calreset_tb.sv under Icarus.

usage: python3 bench/calbench.py [--cases DIR]   (a command bench; DIR holds tt/lrc_params.svh and
slow/lrc_params.svh, default tests/cases)

Builds and runs in $SIGNOFF_DIR (a new temporary folder when unset), one log a step, and prints
    failures = <Icarus failures + Verilator failures>
    reset_unknown = <controller outputs found X or Z after reset>
A failed compile, a crash, a time-out, a missing or doubled figure line, or FAIL lines that disagree with
the bench's own count exit non-zero.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "lirampclock_model.sv"
RTL = ROOT / "rtl" / "lrc_calctrl.sv"
TB = ROOT / "tb" / "lrc_calctrl_tb.sv"
TB_RESET = ROOT / "tb" / "lrc_calreset_tb.sv"

# time-outs, s: a build, a run
T_BUILD = 300
T_RUN = 120


def die(msg):
    print("calbench: " + msg, file=sys.stderr)
    sys.exit(1)


def step(name, cmd, out, timeout, cwd=None):
    """Run one step, its output into OUT/NAME.log; its stdout, or exit on a failure."""
    log = out / (name + ".log")
    try:
        p = subprocess.run([str(c) for c in cmd], cwd=cwd or out, capture_output=True, text=True,
                           timeout=timeout)
    except FileNotFoundError as e:
        die(f"{name}: {e}")
    except subprocess.TimeoutExpired:
        die(f"{name}: timed out after {timeout} s")
    log.write_text("$ " + " ".join(str(c) for c in cmd) + "\n" + p.stdout + p.stderr)
    if p.returncode != 0:
        sys.stderr.write(p.stdout[-3000:] + p.stderr[-3000:])
        die(f"{name}: exit {p.returncode} (log {log})")
    return p.stdout


def figure(name, text, key):
    """The one 'KEY = N' line of a run; FAIL lines must number N."""
    vals = re.findall(r"^%s = (\d+)\s*$" % key, text, re.M)
    if len(vals) != 1:
        die(f"{name}: {len(vals)} '{key} =' lines, expected one")
    n = int(vals[0])
    fails = [l for l in text.splitlines() if l.startswith("tb: FAIL")]
    for l in fails:
        print(f"{name}: {l}")
    if len(fails) != n:
        die(f"{name}: {len(fails)} FAIL lines against '{key} = {n}'")
    return n


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--cases", default=str(ROOT / "tests" / "cases"))
    args = ap.parse_args()
    cases = Path(args.cases).resolve()
    for f in [MODEL, RTL, TB, TB_RESET, cases / "tt" / "lrc_params.svh", cases / "slow" / "lrc_params.svh"]:
        if not f.is_file():
            die(f"missing {f}")

    out = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="calbench_")).resolve()
    out.mkdir(parents=True, exist_ok=True)

    # Icarus
    step("icarus_build", ["iverilog", "-g2012", "-I", cases, "-o", out / "calctrl_tb.vvp", MODEL, RTL, TB],
         out, T_BUILD)
    n_icarus = figure("icarus", step("icarus_run", ["vvp", "-n", out / "calctrl_tb.vvp"], out, T_RUN),
                      "failures")

    # Verilator: one build job; every delay in the bench and the model is non-zero at run time
    vdir = out / "verilator"
    step("verilator_build", ["verilator", "--binary", "--timing", "--no-sched-zero-delay", "-j", "1",
                             "--top-module", "lrc_calctrl_tb", "-Mdir", vdir, "-I" + str(cases),
                             MODEL, RTL, TB], out, T_BUILD)
    n_verilator = figure("verilator", step("verilator_run", [vdir / "Vlrc_calctrl_tb"], out, T_RUN),
                         "failures")

    # four-state reset test, Icarus
    step("reset_build", ["iverilog", "-g2012", "-o", out / "calreset_tb.vvp", RTL, TB_RESET], out, T_BUILD)
    n_unknown = figure("reset", step("reset_run", ["vvp", "-n", out / "calreset_tb.vvp"], out, T_RUN),
                       "reset_unknown")

    print(f"icarus: {n_icarus} failed checks; verilator: {n_verilator} failed checks")
    print(f"failures = {n_icarus + n_verilator}")
    print(f"reset_unknown = {n_unknown}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""lirampclock model against transistors

The period at codes 0, 32 and 63 at one corner

usage: python3 bench/agree.py   (a command bench: signoff sets the corner's SIGNOFF_* variables)

The model's parameters come from the block runs of bench/modelparams.py at the corner. The whole macro
(cells/lirampclock.spice on the cells that signoff supplies, the comparator pair extracted) runs as
bench/osc.sp runs it: PD falls at 50 ns through 500 Ohm, codes through 500 Ohm, CLK into a buf_2 and 20 fF.
One run holds the three codes in turn, as a register loaded mid-run would (lrc_tb_code3): code 0 to 3.9 us,
code 32 to 5.5 us, code 63 to the end. Each code's period is the mean over the rising mid-rail CLK edges in
its window (WINDOWS), which opens 0.3-0.35 us after the change, at least eight periods at the slowest
corner.
The model's period at the same code and rails comes from tb/lrc_period_tb.sv under Icarus.
Printed per code: codeD_period_ns (transistors), codeD_model_ns, codeD_err_pct (signed, model against
transistors); then err_pct, the worst |difference| in %. A failed run or unparsed figure exits non-zero.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import modelparams  # noqa: E402

ROOT = modelparams.ROOT
CODES = [0, 32, 63]
T_CHANGE = [3.9e-6, 5.5e-6]          # code 0 -> 32, 32 -> 63
WINDOWS = [(3.0e-6, 3.9e-6), (4.2e-6, 5.5e-6), (5.85e-6, 7.7e-6)]
SOURCES = ["model/lirampclock_model.sv", "tb/lrc_period_tb.sv"]


def fail(msg):
    sys.exit("agree: " + msg)


def osc_deck(env):
    vdd, vbat = env["vdd"], env["vbat"]
    d = ["lirampclock agree: the macro's period at codes %s" % ", ".join(str(c) for c in CODES),
         ".include " + env["header"], ".include " + env["netlist"],
         ".include " + os.path.join(ROOT, "cells", "lirampclock.spice"),
         ".include " + os.path.join(ROOT, "bench", "harness.spice"),
         "Vbat vbat_s 0 %g" % vbat, "Rbat vbat_s vbat 1",
         "Vdd vdd_s 0 %g" % vdd, "Rdd vdd_s vdd 1",
         "Vpd pd_s 0 PWL(0 %g 50n %g 51n 0)" % (vdd, vdd), "Rpd pd_s pd 500",
         "Xcode c0 c1 c2 c3 c4 c5 0 lrc_tb_code3 c1=%d c2=%d c3=%d t2=%.4g t3=%.4g lvl=%g"
         % (CODES[0], CODES[1], CODES[2], T_CHANGE[0], T_CHANGE[1], vdd),
         "Xdut vbat vdd 0 pd c0 c1 c2 c3 c4 c5 clk lirampclock",
         "Vddl vddl 0 %g" % vdd, "Xload clk vddl 0 lrc_tb_clkload",
         ".control", "set num_threads=1", "save v(clk)",
         # 1 ns steps with reltol 1e-4: the period within 0.04 % of a 0.05 ns run (bench/osc.sp)
         "tran 1n %.4g" % WINDOWS[-1][1],
         "let vm = %g" % (0.5 * vdd),
         "let n = length(time)",
         "let mid = v(clk) gt vm"]
    for code, (t0, t1) in zip(CODES, WINDOWS):
        d += ["let win = (time[1,n-1] ge %.4g) * (time[1,n-1] le %.4g)" % (t0, t1),
              "let nr = floor(mean(win*mid[1,n-1]*(1-mid[0,n-2]))*(n-1) + 0.5)",
              # a measure that finds nothing keeps its old value
              "let tfirst = 0", "let tlast = 0",
              "meas tran tfirst when v(clk)=$&vm rise=1 from=%.4g" % t0,
              "meas tran tlast when v(clk)=$&vm rise=$&nr from=%.4g" % t0,
              "let period_ns = (tlast - tfirst)/(nr - 1)*1e9",
              "echo \"code%d_edges = $&nr\"" % code,
              "echo \"code%d_run_period_ns = $&period_ns\"" % code]
    d += [".endc", ".end"]
    return "\n".join(d) + "\n"


def main():
    # the macro's run goes beside the block runs of the parameters
    env = modelparams.corner_env()
    run_dir = env["dir"]
    started = modelparams.start_ngspice("osc", osc_deck(env), run_dir)
    try:
        env, note, vvp = modelparams.model_bench("lrc_period_tb", SOURCES, "agree")
        v = modelparams.finish_ngspice(started, run_dir)
    finally:
        if started[2].poll() is None:
            started[2].kill()
    worst, lines = None, []
    for code, (t0, t1) in zip(CODES, WINDOWS):
        if v.get("code%d_run_period_ns" % code, 0) <= 0 or v.get("code%d_edges" % code, 0) < 8:
            fail("code %d: fewer than 8 rising CLK edges from %g to %g s; see mp_osc.log" % (code, t0, t1))
        t_ns = v["code%d_run_period_ns" % code]
        cmd = ["vvp", "-n", vvp, "+code=%d" % code, "+vdd=%g" % env["vdd"], "+vbat=%g" % env["vbat"]]
        r = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True)
        note("$ " + " ".join(cmd) + "\n" + r.stdout + r.stderr)
        m = re.findall(r"^period_ns = (\S+)\s*$", r.stdout, re.M)
        if r.returncode != 0 or re.search(r"\b(FATAL|ERROR)\b", r.stdout + r.stderr, re.I) or len(m) != 1:
            fail("the period bench failed at code %d (exit %d); see run.log" % (code, r.returncode))
        try:
            m_ns = float(m[0])
        except ValueError:
            fail("unparsed 'period_ns = %s'" % m[0])
        err = (m_ns - t_ns) / t_ns * 100
        lines += ["code%d_period_ns = %.5g" % (code, t_ns), "code%d_model_ns = %.5g" % (code, m_ns),
                  "code%d_err_pct = %.4g" % (code, err)]
        worst = abs(err) if worst is None else max(worst, abs(err))
    print("\n".join(lines))
    print("err_pct = %.4g" % worst)


if __name__ == "__main__":
    main()

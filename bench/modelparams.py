#!/usr/bin/env python3
"""lirampclock model parameters from block simulations at one corner

usage: python3 bench/modelparams.py           at the corner that signoff sets (SIGNOFF_CORNER, SIGNOFF_TEMP,
                                              SIGNOFF_VDD, SIGNOFF_VBAT, SIGNOFF_HEADER, SIGNOFF_NETLIST,
                                              SIGNOFF_DIR): writes SIGNOFF_DIR/lrc_params.svh
       python3 bench/modelparams.py --cases   (make params) the parameter files of the test cases,
                                              tests/cases/tt and tests/cases/slow, through signoff sim

The model's half period is h(D) = C0*(DC + sum W_i*D_i)*VREF/IRAMP + tau. Every parameter comes from ngspice
runs of the macro's own blocks, wired as in cells/lirampclock.spice (read from it, with ramp B's code ports
split off and a 0 V probe in each ramp source output), with the comparator pair as signoff supplies it:
  loop run at the corner's VDD: PD falls at 50 ns; codes A = B = 32 up to 3.0 us (the whole macro at code 32,
      so the first CLK edge gives TWAKE); then ramp A and ramp B take the code pairs of SEGMENTS, 300 ns each
      (a code changes at a fixed time; only ramps released after the change are measured)
  a run at each supply end that the corner's VDD is not (1.62 V, 1.98 V): TAU_LO, TAU_HI
For a ramp released by its DIS falling through VDD/2:
  t_r  = t(ramp = VREF) - t(ramp = 0.1 V)             the ramp's working part, on its real node load
  k    = t_r * VREF / (VREF - 0.1 V)                  C(D)*VREF/I_RAMP over the real ramp
  h    = t(other DIS falls, after the crossing) - t(own DIS falls)
                                                      the half period that the ramp sets: its ramp, its
                                                      comparator (at its own slope), latch, discharge gate
  DC, W_i = k(0)/lsb, (k(2^i) - k(0))/lsb, lsb = (k(63) - k(0))/63: the capacitance ratios over the real
            ramp, each bit measured alone (codes 1, 2, 4, 8, 16, 32)
  tau     = mean of h - k over codes 0, 32 and 63 on both ramps: the crossing to the other ramp's release
            (comparator, latch, CLK buffer, discharge gate) plus the switch's turn-off and the ramp's start
  VREF = VREF at the crossings (kickback included); IRAMP = mean probe current over the ramp at code 63;
  C0 = lsb*IRAMP/VREF (one code's ramp time, k(63) - k(0) over 63, as a capacitance)
  TAU_LO, TAU_HI = mean of h - k at 1.62 V and 1.98 V (codes 0, 32, 63, both ramps)
  TWAKE = first CLK rise - PD's mid-edge, at code 32
Every figure must parse: a failed run or measure exits non-zero.
"""
import glob
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "cells", "lirampclock.spice")
VDD_LO, VDD_HI = 1.62, 1.98
T_WAKE_END = 3.0e-6          # codes 32/32 until here; RDY from the settling detector is due by 2.5 us
T_SEG = 300e-9               # a segment holds a full period after its code change at the slowest corner
SEGMENTS = [(0, 63), (63, 0), (32, 32), (1, 2), (4, 8), (16, 32)]
TAU_SEGMENTS = SEGMENTS[:3]  # codes 0, 32, 63 on both ramps
V_START = 0.1                # the ramp's working part starts here (well above its discharged 6-9 mV)
STEP = "0.1n"                # tran step
TMAX = "1n"                  # largest step: h within 0.04 % of a 0.5 ns largest step


def fail(msg):
    sys.exit("modelparams: " + msg)


# ---- the top, with ramp B's code split off and the ramp currents probed
def split_top():
    text = open(TOP).read()
    m = re.search(r"^\.subckt\s+lirampclock\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        fail("no .subckt lirampclock in " + TOP)
    ports, body = m.group(1).split(), m.group(2).strip("\n").split("\n")
    codes = ["CODE%d" % i for i in range(6)]
    if ports[4:10] != codes or ports[-1] != "CLK":
        fail("the top's ports are not VBAT VDD VSS PD CODE0..CODE5 CLK")
    out, seen = [], set()
    for line in body:
        f = line.split()
        if f and f[0].lower() == "xcapb":
            f = [("CODEB" + w[4:]) if w in codes else w for w in f]
            seen.add("capb")
        elif f and f[0].lower() == "xramp":
            f = [{"RAMPA": "RAMPA_I", "RAMPB": "RAMPB_I"}.get(w, w) for w in f]
            seen.add("ramp")
            out.append(" ".join(f))
            out += ["Vpra RAMPA_I RAMPA 0", "Vprb RAMPB_I RAMPB 0"]
            continue
        out.append(" ".join(f) if f else line)
    if seen != {"capb", "ramp"}:
        fail("the top has no xcapb or no xramp line to split")
    head = ".subckt lrc_mp_top " + " ".join(ports[:10] + ["CODEB%d" % i for i in range(6)] + ports[10:])
    return "\n".join([head] + out + [".ends lrc_mp_top"])


def code_sources(name, schedule, vdd):
    """PWL bit sources through 500 Ohm (a register's output) for a list of (t_from, code)."""
    lines = []
    for b in range(6):
        pts = []
        for j, (t, c) in enumerate(schedule):
            v = vdd * ((c >> b) & 1)
            if j == 0:
                pts.append("0 %g" % v)
            else:
                pts.append("%.6e %g %.6e %g" % (t, prev, t + 0.2e-9, v))
            prev = v
        lines.append("V%s%d %s%d_s 0 PWL(%s)" % (name, b, name, b, " ".join(pts)))
        lines.append("R%s%d %s%d_s %s%d 500" % (name, b, name, b, name, b))
    return lines


def loop_deck(vdd, vbat, segments, env):
    """The macro on split codes: codes 32/32 to T_WAKE_END, then each segment for T_SEG."""
    t_sw = [T_WAKE_END + i * T_SEG for i in range(len(segments))]
    tstop = T_WAKE_END + len(segments) * T_SEG
    sa = [(0, 32)] + [(t, s[0]) for t, s in zip(t_sw, segments)]
    sb = [(0, 32)] + [(t, s[1]) for t, s in zip(t_sw, segments)]
    d = ["lirampclock model parameters: loop run at VDD %g V" % vdd,
         ".include " + env["header"], ".include " + env["netlist"],
         ".include " + os.path.join(ROOT, "bench", "harness.spice"),
         split_top(),
         "Vbat vbat_s 0 %g" % vbat, "Rbat vbat_s vbat 1",
         "Vdd vdd_s 0 %g" % vdd, "Rdd vdd_s vdd 1",
         "Vpd pd_s 0 PWL(0 %g 50n %g 51n 0)" % (vdd, vdd), "Rpd pd_s pd 500"]
    d += code_sources("ca", sa, vdd) + code_sources("cb", sb, vdd)
    d += ["Xdut vbat vdd 0 pd " + " ".join("ca%d" % b for b in range(6)) + " "
          + " ".join("cb%d" % b for b in range(6)) + " clk lrc_mp_top",
          "Vddl vddl 0 %g" % vdd, "Xload clk vddl 0 lrc_tb_clkload",
          ".control", "set num_threads=1",
          "save v(clk) v(xdut.rampa) v(xdut.rampb) v(xdut.vref) v(xdut.disa) v(xdut.disb) "
          "i(v.xdut.vpra) i(v.xdut.vprb)",
          "tran %s %.6e 0 %s" % (STEP, tstop, TMAX),
          "let vm = %g" % (0.5 * vdd),
          "meas tran tw when v(clk)=$&vm rise=1",
          "let twake_s = tw - 50.5n",
          "echo \"twake_s = $&twake_s\""]
    for i, t in enumerate(t_sw):
        for me, ot in (("a", "b"), ("b", "a")):
            p = "s%d%s" % (i, me)
            d += ["meas tran %s_rel when v(xdut.dis%s)=$&vm fall=1 td=%.6e" % (p, me, t),
                  "meas tran %s_x when v(xdut.ramp%s)=v(xdut.vref) rise=1 td=$&%s_rel" % (p, me, p),
                  "meas tran %s_s when v(xdut.ramp%s)=%g rise=1 td=$&%s_rel" % (p, me, V_START, p),
                  "meas tran %s_relo when v(xdut.dis%s)=$&vm fall=1 td=$&%s_x" % (p, ot, p),
                  "meas tran %s_vref find v(xdut.vref) at=$&%s_x" % (p, p),
                  "meas tran %s_i avg i(v.xdut.vpr%s) from=$&%s_s to=$&%s_x" % (p, me, p, p),
                  "let %s_h = %s_relo - %s_rel" % (p, p, p),
                  "let %s_tr = %s_x - %s_s" % (p, p, p),
                  "let %s_iabs = abs(%s_i)" % (p, p),
                  "let %s_rl = %s_relo - %s_x" % (p, p, p)]
            for q in ("x", "h", "tr", "vref", "iabs", "rl"):
                d.append("echo \"%s_%s = $&%s_%s\"" % (p, q, p, q))
    d += [".endc", ".end"]
    return "\n".join(d) + "\n"


def start_ngspice(name, deck, run_dir):
    """Starts one ngspice run (one thread) on deck, its output into mp_NAME.log; finish_ngspice reads it."""
    path = os.path.join(run_dir, "mp_%s.sp" % name)
    open(path, "w").write(deck)
    out = open(os.path.join(run_dir, "mp_%s.log" % name), "w")
    proc = subprocess.Popen(["ngspice", "-b", path], cwd=run_dir, stdout=out, stderr=subprocess.STDOUT)
    out.close()
    return name, path, proc


def run_ngspice(name, deck, run_dir):
    return finish_ngspice(start_ngspice(name, deck, run_dir), run_dir)


def finish_ngspice(started, run_dir):
    name, path, proc = started
    rc = proc.wait()
    log = open(os.path.join(run_dir, "mp_%s.log" % name)).read()
    if rc != 0 or re.search(r"^\s*Error", log, re.M | re.I):
        fail("ngspice failed on %s (exit %d); see mp_%s.log" % (path, rc, name))
    vals = {}
    for line in log.split("\n"):
        m = re.match(r"^(\w+) = (\S+)\s*$", line)
        if m:
            try:
                v = float(m.group(2))
            except ValueError:
                fail("%s: unparsed figure: %s" % (name, line))
            if not math.isfinite(v):
                fail("%s: figure not finite: %s" % (name, line))
            vals[m.group(1)] = v
    return vals


def ramps(vals, segments, name):
    """Per ramp released in each segment: code, side, h, k, VREF, probe current, crossing to release."""
    out = []
    for i, seg in enumerate(segments):
        for side, code in zip("ab", seg):
            p = "s%d%s" % (i, side)
            try:
                x, h, tr, vref, cur, rel = (vals[p + "_" + q] for q in ("x", "h", "tr", "vref", "iabs", "rl"))
            except KeyError as e:
                fail("%s: figure %s not printed (a measure failed); see mp_%s.log" % (name, e, name))
            if x > T_WAKE_END + (i + 1) * T_SEG:
                fail("%s: segment %d ramp %s crosses VREF after the next code change" % (name, i, side))
            if not (0 < tr < h < T_SEG and 0.3 < vref < 1.5 and cur > 0):
                fail("%s: segment %d ramp %s out of range: h %g s, t_r %g s, VREF %g V" % (name, i, side, h, tr, vref))
            k = tr * vref / (vref - V_START)
            out.append(dict(code=code, side=side, h=h, k=k, vref=vref, i=cur, rel=rel, seg=i))
    return out


def mean(xs):
    xs = list(xs)
    return sum(xs) / len(xs)


def corner_env():
    try:
        env = dict(corner=os.environ["SIGNOFF_CORNER"], temp=float(os.environ["SIGNOFF_TEMP"]),
                   vdd=float(os.environ["SIGNOFF_VDD"]), vbat=float(os.environ["SIGNOFF_VBAT"]),
                   header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                   dir=os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError) as e:
        fail("signoff's environment is incomplete: %s" % e)
    return env


def params(env, log=print):
    """Runs the block simulations at the corner of env; returns the parameters and writes DIR/lrc_params.svh."""
    vdd, vbat = env["vdd"], env["vbat"]
    # the loop run and the runs at the other supply ends go side by side
    ends = [v for v in (VDD_LO, VDD_HI) if abs(v - vdd) > 1e-6]
    started = [start_ngspice("loop", loop_deck(vdd, vbat, SEGMENTS, env), env["dir"])]
    started += [start_ngspice("tau_%dmv" % round(v * 1000), loop_deck(v, vbat, TAU_SEGMENTS, env), env["dir"])
                for v in ends]
    try:
        done = [finish_ngspice(st, env["dir"]) for st in started]
    finally:
        for _, _, proc in started:
            if proc.poll() is None:
                proc.kill()
    main = done[0]
    rs = ramps(main, SEGMENTS, "loop")
    twake = main.get("twake_s")
    if twake is None or not 0 < twake < T_WAKE_END:
        fail("loop: no CLK edge before %g s; see mp_loop.log" % T_WAKE_END)

    def k_at(code):
        return mean(r["k"] for r in rs if r["code"] == code)

    # capacitance ratios over the real ramp
    lsb_k = (k_at(63) - k_at(0)) / 63
    dc = k_at(0) / lsb_k
    w = [(k_at(1 << b) - k_at(0)) / lsb_k for b in range(6)]

    def x_of(code):
        return dc + sum(w[b] for b in range(6) if code >> b & 1)

    # tau: what each half period holds beyond its ramp, h - k(D), codes 0, 32, 63 on both ramps
    # at the corner's VDD each code's k is its mean over every ramp of that code (segment 5's code-32 ramp too)
    taus = {vdd: mean(r["h"] - k_at(r["code"]) for r in rs if r["seg"] < len(TAU_SEGMENTS))}
    for v, vals in zip(ends, done[1:]):
        name = "tau_%dmv" % round(v * 1000)
        rv = ramps(vals, TAU_SEGMENTS, name)
        taus[v] = mean(r["h"] - r["k"] for r in rv)
        for r in rv:
            log("modelparams: VDD %g V ramp %s code %2d  h %.4f ns  tau %.4f ns  release %.4f ns"
                % (v, r["side"], r["code"], r["h"] * 1e9, (r["h"] - r["k"]) * 1e9, r["rel"] * 1e9))
    tau_lo = taus[min(taus, key=lambda x: abs(x - VDD_LO))]
    tau_hi = taus[min(taus, key=lambda x: abs(x - VDD_HI))]

    vref = mean(r["vref"] for r in rs)
    iramp = mean(r["i"] for r in rs if r["code"] == 63)
    c0 = lsb_k * iramp / vref
    p = dict(VREF_V=vref, IRAMP_A=iramp, C0_F=c0, DC=dc, W0=w[0], W1=w[1], W2=w[2], W3=w[3], W4=w[4], W5=w[5],
             TAU_LO_S=tau_lo, TAU_HI_S=tau_hi, VDD_LO_V=VDD_LO, VDD_HI_V=VDD_HI, TWAKE_S=twake)
    for k_, v_ in p.items():
        if not (math.isfinite(v_) and v_ > 0):
            fail("parameter %s = %g is not a positive number" % (k_, v_))

    # the block runs behind each figure, into the log
    log("modelparams: corner %s, %g C, VDD %g V, VBAT %g V" % (env["corner"], env["temp"], vdd, vbat))
    for r in rs:
        log("modelparams: segment %d ramp %s code %2d  h %.4f ns  k %.4f ns  tau %.4f ns  release %.4f ns  "
            "VREF %.5f V  I %.4f uA" % (r["seg"], r["side"], r["code"], r["h"] * 1e9, r["k"] * 1e9,
                                        (r["h"] - r["k"]) * 1e9, r["rel"] * 1e9, r["vref"], r["i"] * 1e6))
    tau_i = tau_lo + (tau_hi - tau_lo) * (vdd - VDD_LO) / (VDD_HI - VDD_LO)
    log("modelparams: tau at VDD %s: %s ns; interpolated at %g V %.4f ns against %.4f ns"
        % ("/".join("%g" % v for v in sorted(taus)), "/".join("%.4f" % (taus[v] * 1e9) for v in sorted(taus)),
           vdd, tau_i * 1e9, taus[vdd] * 1e9))
    for r in rs:
        code = r["code"]
        hm = c0 * x_of(code) * vref / iramp + tau_i
        log("modelparams: model h(%d) %.4f ns against the loop's %.4f ns (%+.3f %%)"
            % (code, hm * 1e9, r["h"] * 1e9, (hm - r["h"]) / r["h"] * 100))
    for k_, v_ in p.items():
        log("%s = %.6g" % (k_.lower(), v_))
    write_svh(os.path.join(env["dir"], "lrc_params.svh"), p,
              "corner %s, %g C, VDD %g V, VBAT %g V" % (env["corner"], env["temp"], vdd, vbat),
              "bench/modelparams.py", "loop runs mp_loop.sp and mp_tau_*.sp in the run folder")
    return p


def model_bench(top, sources, who):
    """The start of a model bench at signoff's corner: its run.log, the parameters from the block runs, and
    the model's testbench TOP compiled by Icarus with them; returns (env, note, vvp)."""
    env = corner_env()
    run_dir = env["dir"]
    log = open(os.path.join(run_dir, "run.log"), "w")

    def note(line):
        log.write(line + "\n")
        log.flush()

    params(env, log=note)
    for src in sources:
        if not os.path.isfile(os.path.join(ROOT, src)):
            sys.exit("%s: missing %s" % (who, src))
    vvp = os.path.join(run_dir, top + ".vvp")
    cmd = ["iverilog", "-g2012", "-I", run_dir, "-s", top, "-o", vvp] + [os.path.join(ROOT, src) for src in sources]
    r = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True)
    note("$ " + " ".join(cmd) + "\n" + r.stdout + r.stderr)
    if r.returncode != 0:
        sys.exit("%s: iverilog failed (exit %d); see run.log" % (who, r.returncode))
    return env, note, vvp


def write_svh(path, p, where, by, runs):
    fmt = lambda k: ".%s(%.6g)" % (k, p[k])
    rows = [["VREF_V", "IRAMP_A", "C0_F", "DC"], ["W0", "W1", "W2", "W3", "W4", "W5"],
            ["TAU_LO_S", "TAU_HI_S", "VDD_LO_V", "VDD_HI_V", "TWAKE_S"]]
    body = ", \\\n    ".join(", ".join(fmt(k) for k in row) for row in rows)
    text = ("// lirampclock model parameters: %s (generated by %s; do not edit)\n"
            "// from the block runs of bench/modelparams.py at that corner (%s)\n"
            "`define LRC_MODEL_PARAMS %s\n" % (where, by, runs, body))
    open(path, "w").write(text)


# ---- make params: the test cases' parameter files through signoff sim
CASES = [  # folder, configuration, corner, rails and temperature pinned
    ("tt", "signoff/lirampclock.toml", "tt", ["temp=27", "vbat=3.7", "vdd=1.8"]),
    ("slow", "signoff/lirampclock_crossings.toml", "fs_slow", ["temp=125", "vbat=3.0", "vdd=1.62"]),
]


def cases():
    for folder, config, corner, at in CASES:
        out = os.path.join(ROOT, "build", "params", folder)
        shutil.rmtree(out, ignore_errors=True)
        cmd = [os.environ.get("SIGNOFF", "signoff"), "sim", config, "params", "--corner", corner,
               "--samples", "0", "-j", "1", "--out", out]
        for a in at:
            cmd += ["--at", a]
        print("modelparams: " + " ".join(cmd))
        r = subprocess.run(cmd, cwd=ROOT)
        found = glob.glob(os.path.join(out, "spec", "params", "*", "lrc_params.svh"))
        if r.returncode != 0 or len(found) != 1:
            fail("signoff sim for %s failed or left %d parameter files" % (folder, len(found)))
        text = open(found[0]).read().split("\n")
        head = text[0].replace("generated by bench/modelparams.py", "generated by bench/modelparams.py --cases")
        dest = os.path.join(ROOT, "tests", "cases", folder)
        os.makedirs(dest, exist_ok=True)
        open(os.path.join(dest, "lrc_params.svh"), "w").write("\n".join(
            [head, "// test case %s: make params, signoff sim bench params at corner %s; its block runs are not kept"
             % (folder, corner)] + text[2:]))
        print("modelparams: wrote tests/cases/%s/lrc_params.svh" % folder)


def main():
    if sys.argv[1:] == ["--cases"]:
        cases()
    elif sys.argv[1:]:
        fail("usage: modelparams.py [--cases]")
    else:
        params(corner_env())


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Datasheet curves

Frequency against VBAT, against temperature, and the wake-up.

usage: python3 doc/plot_curves.py [--replot]      (from the project's root; `make curves`)
Outside CI. The macro on transistors with the comparator pair extracted (build/gds/lrc_comppair.gds from
`make gds`), corner tt (process tt, VDD 1.8 V), every parameter pinned, one core, one run after another:
  vbat  signoff sim bench/dev.toml osc --corner tt --at code=26 --at temp=27 --at vdd=1.8
            --at vbat=3.0,3.3,3.7,4.1 -j 1 --out build/curves/vbat
  temp  signoff sim bench/dev.toml osc --corner tt --at code=26 --at vbat=3.7 --at vdd=1.8
            --at temp=-40,0,27,85,125 -j 1 --out build/curves/temp
  wake  signoff sim bench/dev.toml wave --corner tt --at code=26 --at temp=27 --at vbat=3.7 --at vdd=1.8
            -j 1 --out build/curves/wake
The osc bench's freq_mhz (rising mid-rail CLK crossings 3 to 4 us after power-down release) makes
doc/img/f_vs_vbat.png and doc/img/f_vs_temp.png; the wave bench's wave.txt (CLK, RAMPA, RAMPB, VREF from
the start of the run; power-down released at 50.5 ns) makes doc/img/wake_tt.png, up to the tenth rising
CLK edge. Each curve's points go to build/curves/*.csv. --replot reads the runs' logs in build/curves/
instead of simulating. Exits non-zero if a run fails or a point is missing.
"""
import csv
import os
import pathlib
import re
import subprocess
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import plot_wave  # noqa: E402  (its wave.txt reader)

SIGNOFF = os.environ.get("SIGNOFF", "signoff")
CONFIG = "bench/dev.toml"
OUT = pathlib.Path("build/curves")
IMG = pathlib.Path("doc/img")
CODE = 26
VBATS = [3.0, 3.3, 3.7, 4.1]
TEMPS = [-40, 0, 27, 85, 125]
RELEASE_S = 50.5e-9          # wave bench: PD falls from 50 to 51 ns
EDGES = 10

RUNS = {
    "vbat": ["osc", "--at", f"code={CODE}", "--at", "temp=27", "--at", "vdd=1.8",
             "--at", "vbat=" + ",".join(f"{v:g}" for v in VBATS)],
    "temp": ["osc", "--at", f"code={CODE}", "--at", "vbat=3.7", "--at", "vdd=1.8",
             "--at", "temp=" + ",".join(f"{t:g}" for t in TEMPS)],
    "wake": ["wave", "--at", f"code={CODE}", "--at", "temp=27", "--at", "vbat=3.7", "--at", "vdd=1.8"],
}


def command(name):
    return [SIGNOFF, "sim", CONFIG] + RUNS[name][:1] + ["--corner", "tt"] + RUNS[name][1:] + \
        ["-j", "1", "--out", str(OUT / name)]


def simulate(name):
    cmd = command(name)
    print("plot_curves: " + " ".join(cmd), flush=True)
    t0 = time.monotonic()
    res = subprocess.run(cmd, capture_output=True, text=True)
    wall = time.monotonic() - t0
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{name}.log").write_text(res.stdout + res.stderr)
    print(res.stdout, end="", flush=True)
    print(f"plot_curves: {name} took {wall:.0f} s, exit {res.returncode}", flush=True)
    if res.returncode != 0:
        sys.stderr.write(res.stderr)
        sys.exit(f"plot_curves: the {name} run failed (exit {res.returncode})")


# a printed result line: "osc tt code=26.0 temp=27.0 vbat=3.0 vdd=1.8: cycles=10, freq_mhz=9.95"
LINE = re.compile(r"^(\w+) (\w+)((?: [\w.]+=[^ :]+)*): (.+)$")


def results(name, bench):
    log = OUT / f"{name}.log"
    if not log.exists():
        sys.exit(f"plot_curves: no {log}; run without --replot first")
    out = []
    for line in log.read_text().splitlines():
        m = LINE.match(line)
        if not m or m.group(1) != bench or m.group(2) != "tt":
            continue
        at = dict(kv.split("=", 1) for kv in m.group(3).split())
        figs = {}
        for kv in m.group(4).split(", "):
            k, _, v = kv.partition("=")
            try:
                figs[k.strip()] = float(v)
            except ValueError:
                continue
        out.append(({k: float(v) for k, v in at.items()}, figs))
    return out


def curve(name, key, values):
    points = []
    rows = results(name, "osc")
    for v in values:
        hits = [f for at, f in rows if abs(at.get(key, float("nan")) - v) < 1e-9 and at.get("code") == CODE]
        if len(hits) != 1 or "freq_mhz" not in hits[0]:
            sys.exit(f"plot_curves: {name}: no single freq_mhz at {key}={v:g} in {OUT / (name + '.log')}")
        points.append((v, hits[0]["freq_mhz"]))
    return points


def write_csv(path, header, rows):
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(header)
        w.writerows(rows)
    print(f"plot_curves: {path}")


def footer(fig, name):
    fig.text(0.01, 0.01, "run: signoff " + " ".join(command(name)[1:]), fontsize=5.5, color="0.4")


def plot_f(name, points, xlabel, title, png):
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    xs, ys = zip(*points)
    ax.plot(xs, ys, "o-", color="black", linewidth=1.2, markersize=4)
    for x, y in points:
        ax.annotate(f"{y:.3f}", (x, y), textcoords="offset points", xytext=(0, 6), ha="center", fontsize=7)
    ax.set_xlabel(xlabel)
    ax.set_ylabel("CLK frequency (MHz)")
    lo, hi = min(ys), max(ys)
    pad = max(0.02, 0.25 * (hi - lo))
    ax.set_ylim(lo - pad, hi + 2 * pad)
    ax.grid(True, color="0.88", linewidth=0.6)
    ax.set_title(title, fontsize=9)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    footer(fig, name)
    fig.savefig(png)
    plt.close(fig)
    print(f"plot_curves: {png} ({png.stat().st_size} bytes)")


def wave_rows():
    return plot_wave.read(plot_wave.newest_wave(OUT / "wake"))


def rising(rows, level):
    edges = []
    for a, b in zip(rows, rows[1:]):
        if a[1] < level <= b[1]:
            edges.append(a[0] + (level - a[1]) * (b[0] - a[0]) / (b[1] - a[1]))
    return edges


def plot_wake(png):
    rows = wave_rows()
    edges = [t for t in rising(rows, 0.9) if t > RELEASE_S]
    if len(edges) < EDGES:
        sys.exit(f"plot_curves: wake: {len(edges)} rising CLK edges after the release, {EDGES} needed")
    table = []
    for k, t in enumerate(edges[:EDGES]):
        period = (edges[k + 1] - t) * 1e9 if k + 1 < len(edges) else float("nan")
        table.append((k + 1, f"{(t - RELEASE_S) * 1e6:.4f}", f"{period:.2f}"))
    write_csv(OUT / "wake_edges.csv", ["edge", "t_from_release_us", "period_to_next_ns"], table)
    t_end = edges[EDGES - 1] + 60e-9
    sel = [r for r in rows if r[0] <= t_end]
    t_us = [(r[0] - RELEASE_S) * 1e6 for r in sel]
    fig, ax = plt.subplots(figsize=(8, 3.6), dpi=100)
    for col, label, colour in ((4, "VREF", "0.55"), (2, "RAMPA", "tab:blue"), (3, "RAMPB", "tab:red"),
                               (1, "CLK", "black")):
        ax.plot(t_us, [r[col] for r in sel], color=colour, linewidth=0.9, label=label)
    ax.axvline(0, color="tab:green", linewidth=0.8, linestyle="--")
    ax.annotate("PD released", (0, 2.05), xytext=(4, 0), textcoords="offset points", fontsize=7,
                color="tab:green")
    ax.set_xlim(t_us[0], t_us[-1])
    ax.set_ylim(-0.1, 2.3)
    ax.set_xlabel("time from power-down release (us)")
    ax.set_ylabel("voltage (V)")
    ax.grid(True, color="0.88", linewidth=0.6)
    first = (edges[0] - RELEASE_S) * 1e6
    ax.set_title(f"Wake-up, tt, 27 C, VBAT 3.7 V, VDD 1.8 V, code {CODE}: first CLK edge {first:.3f} us "
                 f"after release", fontsize=9)
    ax.legend(loc="upper right", fontsize=7, ncol=4, framealpha=0.9)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    footer(fig, "wake")
    fig.savefig(png)
    plt.close(fig)
    print(f"plot_curves: {png} ({png.stat().st_size} bytes)")


def main():
    replot = sys.argv[1:] == ["--replot"]
    if sys.argv[1:] and not replot:
        sys.exit(__doc__)
    if not replot:
        if not pathlib.Path("build/gds/lrc_comppair.gds").exists():
            sys.exit("plot_curves: build/gds/lrc_comppair.gds is missing; run `make gds` first")
        for name in RUNS:
            simulate(name)
    IMG.mkdir(parents=True, exist_ok=True)
    OUT.mkdir(parents=True, exist_ok=True)
    vb = curve("vbat", "vbat", VBATS)
    write_csv(OUT / "f_vs_vbat.csv", ["vbat_v", "freq_mhz"], vb)
    plot_f("vbat", vb, "VBAT (V)", f"CLK frequency against VBAT, tt, 27 C, VDD 1.8 V, code {CODE}",
           IMG / "f_vs_vbat.png")
    tp = curve("temp", "temp", TEMPS)
    write_csv(OUT / "f_vs_temp.csv", ["temp_c", "freq_mhz"], tp)
    plot_f("temp", tp, "temperature (C)", f"CLK frequency against temperature, tt, VBAT 3.7 V, VDD 1.8 V, "
           f"code {CODE}", IMG / "f_vs_temp.png")
    plot_wake(IMG / "wake_tt.png")


if __name__ == "__main__":
    main()

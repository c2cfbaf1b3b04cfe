#!/usr/bin/env python3
"""Main job waveform plot

CLK, both ramps and VREF at typical, from the wave bench.

usage: plot_wave.py RUN_FOLDER OUT.png
The run is the Makefile's `main` target's second step,
    signoff sim signoff/lirampclock.toml wave --corner tt --at code=26 --at temp=27 --at vbat=3.7 --at vdd=1.8
whose deck (bench/wave.sp) writes wave.txt (time, CLK, RAMPA, RAMPB, VREF) into its run folder under
RUN_FOLDER (build/signoff/lirampclock.sim.wave); the newest wave.txt there is plotted, and the run folder's
name (corner and parameters) is the title.
Traces: CLK black, RAMPA blue, RAMPB red, VREF grey, over the last 400 ns of the run.
"""
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

WINDOW_S = 400e-9


def newest_wave(folder):
    files = sorted(pathlib.Path(folder).rglob("wave.txt"), key=lambda p: p.stat().st_mtime)
    if not files:
        sys.exit(f"plot_wave: no wave.txt under {folder}")
    return files[-1]


def read(path):
    rows = []
    for line in path.read_text().splitlines():
        parts = line.split()
        if len(parts) < 5:
            continue
        try:
            rows.append([float(x) for x in parts[:5]])
        except ValueError:
            continue
    if len(rows) < 2:
        sys.exit(f"plot_wave: {path} holds no data")
    return rows


def title(run_dir):
    # run folders are named CORNER_PARAM_VALUE_..., e.g. tt_code_26.0_temp_27.0_vbat_3.7_vdd_1.8
    parts = run_dir.name.split("_")
    words = [parts[0]]
    names = {"code": ("code ", ""), "temp": ("", " C"), "vbat": ("VBAT ", " V"), "vdd": ("VDD ", " V")}
    for name, value in zip(parts[1::2], parts[2::2]):
        pre, unit = names.get(name, (name + " ", ""))
        v = float(value)
        words.append(f"{pre}{v:g}{unit}")
    return "lirampclock wave bench, " + ", ".join(words)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    path = newest_wave(sys.argv[1])
    rows = read(path)
    t_end = rows[-1][0]
    rows = [r for r in rows if r[0] >= t_end - WINDOW_S]
    t_us = [r[0] * 1e6 for r in rows]
    fig, ax = plt.subplots(figsize=(8, 3.4), dpi=100)
    for col, label, colour in ((4, "VREF", "0.55"), (2, "RAMPA", "tab:blue"), (3, "RAMPB", "tab:red"),
                               (1, "CLK", "black")):
        ax.plot(t_us, [r[col] for r in rows], color=colour, linewidth=1.0, label=label)
    ax.set_xlabel("time (us; power-down released at 0.05 us)")
    ax.set_ylabel("voltage (V)")
    ax.set_ylim(-0.1, 2.3)
    ax.set_xlim(t_us[0], t_us[-1])
    ax.grid(True, color="0.88", linewidth=0.6)
    ax.set_title(title(path.parent), fontsize=10)
    ax.legend(loc="upper right", fontsize=8, ncol=4, framealpha=0.9)
    fig.tight_layout()
    out = pathlib.Path(sys.argv[2])
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"plot_wave: {path} -> {out}")


if __name__ == "__main__":
    main()

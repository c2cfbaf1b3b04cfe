#!/usr/bin/env python3
"""Turn the wave bench's wave.txt (time, CLK, RAMPA, RAMPB, VREF) into a small PNG, with no plotting package.

usage: plot_wave.py RUN_FOLDER OUT.png   (the newest wave.txt under RUN_FOLDER is used)
Traces: CLK black, RAMPA blue, RAMPB red, VREF grey; y axis 0 to 2 V with 0.5 V grid lines, x axis the
last 400 ns of the run with 50 ns grid lines.
"""
import pathlib
import struct
import sys
import zlib

W, H, M = 800, 320, 30


def read(folder):
    files = sorted(pathlib.Path(folder).rglob("wave.txt"), key=lambda p: p.stat().st_mtime)
    if not files:
        sys.exit(f"plot_wave: no wave.txt under {folder}")
    rows = []
    for line in files[-1].read_text().split("\n"):
        parts = line.split()
        if len(parts) >= 5:
            try:
                rows.append([float(x) for x in parts[:5]])
            except ValueError:
                continue
    if len(rows) < 2:
        sys.exit(f"plot_wave: {files[-1]} holds no data")
    return rows


def png(path, pix):
    raw = b"".join(b"\x00" + bytes(v for px in row for v in px) for row in pix)
    def chunk(tag, data):
        return struct.pack(">I", len(data)) + tag + data + struct.pack(">I", zlib.crc32(tag + data) & 0xFFFFFFFF)
    data = b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", W, H, 8, 2, 0, 0, 0))
    data += chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b"")
    pathlib.Path(path).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(path).write_bytes(data)


def main():
    rows = read(sys.argv[1])
    t1 = rows[-1][0]
    rows = [r for r in rows if r[0] >= t1 - 400e-9]
    t0 = rows[0][0]
    pix = [[(255, 255, 255)] * W for _ in range(H)]
    def xy(t, v):
        x = M + int((t - t0) / (t1 - t0) * (W - 2 * M))
        y = H - M - int(v / 2.0 * (H - 2 * M))
        return min(max(x, 0), W - 1), min(max(y, 0), H - 1)
    for g in range(5):                       # 0, 0.5, ... 2 V
        _, y = xy(t0, g * 0.5)
        for x in range(M, W - M):
            pix[y][x] = (200, 200, 200)
    t = t0
    while t <= t1:
        x, _ = xy(t, 0)
        for y in range(M, H - M):
            pix[y][x] = (220, 220, 220)
        t += 50e-9
    colours = {1: (0, 0, 0), 2: (0, 70, 200), 3: (200, 30, 30), 4: (120, 120, 120)}
    for col, rgb in colours.items():
        last = None
        for r in rows:
            p = xy(r[0], r[col])
            if last:
                (xa, ya), (xb, yb) = last, p
                for s in range(max(abs(xb - xa), abs(yb - ya)) + 1):
                    f = s / max(abs(xb - xa), abs(yb - ya), 1)
                    pix[round(ya + f * (yb - ya))][round(xa + f * (xb - xa))] = rgb
            last = p
    png(sys.argv[2], pix)


if __name__ == "__main__":
    main()

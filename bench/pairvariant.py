#!/usr/bin/env python3
"""Drawn-pair variants

Runs a bench deck on copies of the extracted lrc_comppair with one net opened.

usage: python3 bench/pairvariant.py DECK   (a command bench: signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR)

The extracted pair is flat, with the schematic's net names (xa_g1 is comparator A's stage-1 load-gate net).
A bench that must open a loop or re-bias a device inside it instantiates a variant, written here from the
extracted subcircuit with the devices named below moved to a new net, which becomes an extra port:
  lrc_comppair_open_<c><k>  (c = a or b, k = 1 or 2): the pfet_01v8 gates on x<c>_g<k> (stage k's loads) move to
                            x<c>_g<k>_ld; extra ports FB G = x<c>_g<k> x<c>_g<k>_ld (the CMFB output, the
                            load gates)
  lrc_comppair_fixed:       the gates of the nfet_01v8_lvt tails (gate on a ramp, one end on VSS, the other on a
                            stage's source net x<c>_x<k>_s) move to VFIX; extra port VFIX. The output stage's
                            reset nfet, also an lvt on the ramp, stays on it
The deck's own lines follow the header, the netlist and the variants; ngspice runs it in SIGNOFF_DIR, and
every "name = value" line it prints is printed again. A failed run, a variant whose net is missing, or a
deck that prints nothing fails the bench.
"""
import os
import re
import subprocess
import sys

PAIR = "lrc_comppair"


def pair_block(text):
    m = re.search(r"^\.subckt\s+%s\s+(.*?)$(.*?)^\.ends" % PAIR, text, re.M | re.S | re.I)
    if not m:
        sys.exit("pairvariant: no .subckt %s in the netlist" % PAIR)
    body = m.group(2)
    if re.search(r"^x\S*\s.*\blrc_comp(_st1|_st2|_out)?\s*$", body, re.M | re.I):
        sys.exit("pairvariant: %s is hierarchical (the schematic); variants are cut from the extracted, flat netlist" % PAIR)
    return m.group(1).split(), body.strip("\n").split("\n")


def device(line):
    """(nodes, model) of a MOSFET line 'Xn d g s b model ...', else None."""
    f = line.split()
    if len(f) >= 6 and f[0][0] in "xX" and f[5].startswith("sky130_fd_pr__") and "fet" in f[5]:
        return f, f[5]
    return None


def variant(name, ports, body, extra, move):
    out, moved = [], 0
    for line in body:
        d = device(line)
        if d and move(d[0], d[1]):
            f = d[0]
            f[2] = extra[-1]
            line = " ".join(f)
            moved += 1
        out.append(line)
    if moved == 0:
        sys.exit("pairvariant: %s moves no device" % name)
    head = ".subckt %s %s %s" % (name, " ".join(ports), " ".join(extra))
    return [f"* {name}: {moved} device gates moved to {extra[-1]}", head] + out + [".ends " + name], moved


def main():
    deck = open(sys.argv[1]).read().split("\n")
    header, netlist, run = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]
    ports, body = pair_block(open(netlist).read())
    wanted = set(re.findall(r"\b(%s_(?:open_[ab][12]|fixed))\b" % PAIR, "\n".join(deck[1:]), re.I))
    lines = []
    for name in sorted(wanted):
        if name.endswith("fixed"):
            def tail(f, model):
                other = f[3] if f[1].upper() == "VSS" else f[1]
                return ("nfet_01v8_lvt" in model and f[2].upper() in ("RAMPA", "RAMPB") and "VSS" in (f[1].upper(), f[3].upper())
                        and other.lower().endswith("_s"))
            v, n = variant(name, ports, body, ["VFIX"], tail)
        else:
            c, k = name[-2], name[-1]
            net = f"x{c}_g{k}"
            def load(f, model, net=net):
                return model.endswith("pfet_01v8") and f[2].lower() == net
            v, n = variant(name, ports, body, [net, net + "_ld"], load)
        print(f"pairvariant: {name}, {n} gates moved")
        lines += v
    path = os.path.join(run, "run.sp")
    with open(path, "w") as f:
        f.write(deck[0] + "\n.include " + header + "\n.include " + netlist + "\n")
        f.write("\n".join(lines) + "\n" + "\n".join(deck[1:]) + "\n")
    r = subprocess.run(["ngspice", "-b", path], cwd=run, capture_output=True, text=True)
    open(os.path.join(run, "run.log"), "w").write(r.stdout + r.stderr)
    figures = [l for l in r.stdout.split("\n") if re.match(r"^\w+ = [-+0-9.eE]+\s*$", l)]
    for l in r.stdout.split("\n"):
        if l.startswith(("cmfb:", "adaptive:")):
            print(l)
    if r.returncode != 0 or re.search(r"^Error", r.stdout + r.stderr, re.M) or not figures:
        sys.exit(f"pairvariant: ngspice failed on {path} (exit {r.returncode}); see run.log")
    print("\n".join(figures))


if __name__ == "__main__":
    main()

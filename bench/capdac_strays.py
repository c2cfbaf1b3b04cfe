#!/usr/bin/env python3
"""lrc_capdac strays

On-minus-off step of every bit with plate-to-substrate and switch junction strays: a series string of MIM
plates loses weight to the capacitance of its inner nodes to substrate, and a floating (off) bottom node still
loads the ramp.
Every string is a ladder from RAMP down to its switch node; the input capacitance is folded from the
switch end up. Orientation: 'b' = the plate's met3 bottom plate (kit terminal c1) faces the switch end,
't' = its capm/met4 top plate (c0) faces the switch end.

Figures (fF), each a wire-load estimate:
  plate C: the kit model sky130_fd_pr__cap_mim_m3_1 (camimc, cpmimc, m3_dw, tol_m3 of the r+c corner files).
  CB = 0.96 + 0.04: met3 bottom plate 4.4 um square (capm + 0.2 um bottom surround of the kit's Magic
       device) over field, 12.37 aF/um2 area and 40.99 aF/um fringe (sky130A.tech, extract style ngspice,
       allm3 defaultareacap / defaultperimeter), plus 0.04 fF of met3 link. c1 is this plate: Magic
       extracts the device as '*mimcap *m3', top plate first.
  CT = 0.3: capm/met4 top plate (shielded by its own met3 plate) plus a met4 link of about 5 um at
       36.68 aF/um fringe (allm4 defaultperimeter) and 8.42 aF/um2 area.
  CJ = 0.40 + 0.1: drain of an off nfet_01v8 0.42/0.15 with ad 0.12 um2, pd 1.42 um, gate at VSS, at 0 V
       (an ngspice AC probe on the tt models), plus 0.1 fF of met1/li link. The transistor bench agrees:
       DNL at every carry +0.137 / -0.012 / +0.330 LSB here at cap nom / high / low, +0.142 / -0.016 / +0.325
       from signoff sim signoff/lirampclock.toml capdac --corner tt / ss / ff.
Orientation search (--search): every string length and c0/c1 order of bits 0-2 is tried and the set with
the smallest worst DNL over all 63 steps at cap nom/high/low is kept (DESIGN below). The strays are fixed while the MIM
moves +-15 %, so a string's loss moves with the cap corner; the unit plates are turned with their met3
bottom plate to the switch (1.1 fF + a 0.84 um switch) so that they lose about the same fraction.
Coff (coff below): 5 whole plates and a fine step of one plate (met3 on RAMP) in series with one (capm on
the inner node, met3 on VSS); the inner node carries 2 CT + 0.1 fF of link, so the step is a little over
half a plate, and RAMP carries the first plate's CB (in lrc_capdac's RAMP stray, not here).
Run: python3 bench/capdac_strays.py [--search]
"""
import itertools
import sys

CB, CT, CJ = 1.0, 0.3, 0.5


def cj(w):
    """switch node: 0.1 fF link + nfet_01v8 drain (0.40 fF at w 0.42, 0.93 fF at w 1.0, linear between)."""
    return 0.1 + 0.40 + 0.92 * (w - 0.42)

def plate(corner):
    # kit model, 4 um x 4 um drawn; returns fF
    camimc, cpmimc, tol = {"nom": (2.00, 0.19, 0.0), "high": (2.231, 0.35, -0.0455),
                           "low": (1.778, 0.03, 0.0455)}[corner]
    wc = 4.0 - 0.025 + tol
    return camimc * wc * wc + cpmimc * 4 * wc

def series(a, b):
    return a * b / (a + b)

def string_c(cp, orient, on):
    """Input capacitance at RAMP of a string; orient lists plates from RAMP to the switch node."""
    # switch node: junction + the last plate's side facing it
    cnode = CJ + (CB if orient[-1] == "b" else CT)
    y = 1e9 if on else cnode
    for i in range(len(orient) - 1, -1, -1):
        y = series(cp, y)
        if i > 0:  # inner node between plate i-1 (its switch-side plate) and plate i (its ramp-side plate)
            y += (CB if orient[i - 1] == "b" else CT) + (CT if orient[i] == "b" else CB)
    ramp_side = CT if orient[0] == "b" else CB  # constant load on RAMP (part of Coff)
    return y, ramp_side

def bit(cp, orient):
    on, rs = string_c(cp, orient, True)
    off, _ = string_c(cp, orient, False)
    return on, off, on - off, rs


# The design (cells/lrc_capdac.spice): strings from RAMP to their switch, plates listed from RAMP.
DESIGN = [
    [("bbtbt", 0.42)],          # bit 0: 5 plates
    [("bbt", 0.42)],            # bit 1: 3 plates
    [("tt", 0.42)],             # bit 2: 2 plates
    [("b", 0.84)] * 1,          # bit 3: 1 plate, own switch
    [("b", 0.84)] * 2,          # bit 4: 2 plates, each its own switch
    [("b", 0.84)] * 4,          # bit 5: 4 plates, each its own switch
]
# strings of 8, 4, 2 plates in one orientation, for comparison
EIGHT_FOUR_TWO = [[("tttttttt", 0.42)], [("tttt", 0.42)], [("tt", 0.42)], [("b", 0.84)], [("b", 0.84)] * 2, [("b", 0.84)] * 4]


def dac(cp, spec):
    global CJ
    on, off = [], []
    for strings in spec:
        a = b = 0.0
        for orient, w in strings:
            CJ = cj(w)
            r = bit(cp, list(orient))
            a += r[0]
            b += r[1]
        on.append(a)
        off.append(b)
    code = [sum(on[k] if (d >> k) & 1 else off[k] for k in range(6)) for d in range(64)]
    lsb = (code[63] - code[0]) / 63
    return on, off, lsb, code


def report(name, spec):
    print(f"== {name}")
    for corner in ("nom", "high", "low"):
        cp = plate(corner)
        on, off, lsb, code = dac(cp, spec)
        print(f"cap {corner}: plate {cp:.2f} fF, C0 (LSB) {lsb:.3f} fF")
        for k in range(6):
            print(f"  bit {k}: on {on[k]:7.3f} fF  off {off[k]:6.3f} fF  step {on[k]-off[k]:7.3f} fF"
                  f" = {(on[k]-off[k])/lsb:6.3f} C0 (binary {2**k})")
        dnl = [(code[d] - code[d - 1]) / lsb - 1 for d in range(1, 64)]
        worst = max(range(63), key=lambda i: abs(dnl[i]))
        print(f"  DNL 7/8 {dnl[7]:+.3f}, 15/16 {dnl[15]:+.3f}, 31/32 {dnl[31]:+.3f} LSB;"
              f" worst {dnl[worst]:+.3f} LSB at {worst}/{worst+1}")


def search():
    """Every length (bit 0: 4-6, bit 1: 2-4, bit 2: 2-3 plates) and c0/c1 order of the three strings, units
    as in DESIGN; keeps the set with the smallest worst |DNL| over all 63 steps at cap nom/high/low."""
    global CJ
    corners = ("nom", "high", "low")
    unit = {}
    cache = {}
    for c in corners:
        cp = plate(c)
        on, off, _, _ = dac(cp, [[]] * 3 + DESIGN[3:])
        unit[c] = (on[3:], off[3:])
        CJ = cj(0.42)
        for n in range(2, 7):
            for o in itertools.product("tb", repeat=n):
                r = bit(cp, list(o))
                cache[c, "".join(o)] = (r[0], r[1])
    best = None
    cand = [["".join(o) for n in ns for o in itertools.product("tb", repeat=n)] for ns in ((4, 5, 6), (2, 3, 4), (2, 3))]
    for o0, o1, o2 in itertools.product(*cand):
        worst = 0.0
        for c in corners:
            on = [cache[c, o0][0], cache[c, o1][0], cache[c, o2][0]] + unit[c][0]
            off = [cache[c, o0][1], cache[c, o1][1], cache[c, o2][1]] + unit[c][1]
            step = [a - b for a, b in zip(on, off)]
            lsb = sum(step) / 63
            # the step from code d-1 to d: the lowest set bit of d turns on, all below it turn off
            for d in range(1, 64):
                k = (d & -d).bit_length() - 1
                dnl = (step[k] - sum(step[:k])) / lsb - 1
                worst = max(worst, abs(dnl))
            if best and worst >= best[0]:
                break
        if best is None or worst < best[0]:
            best = (worst, o0, o1, o2)
    print(f"search: best strings {best[1]}, {best[2]}, {best[3]}: worst |DNL| {best[0]:.3f} LSB")


def coff(cp):
    """Coff at RAMP (fF): whole plates (met3 on VSS) plus the fine step, the plate's strays on RAMP excluded."""
    inner = cp + 2 * CT + 0.1
    return 5 * cp + series(cp, inner)


if __name__ == "__main__":
    if "--search" in sys.argv:
        search()
    report("for comparison: strings of 8, 4, 2 plates in one orientation", EIGHT_FOUR_TWO)
    report("design: strings of 5, 3, 2 plates, oriented bbtbt, bbt, tt; units b", DESIGN)
    for corner in ("nom", "high", "low"):
        cp = plate(corner)
        lsb = dac(cp, DESIGN)[2]
        c = coff(cp)
        print(f"Coff at cap {corner}: {c:.2f} fF = {c / lsb:.2f} C0 (fine step {c - 5 * cp:.2f} fF,"
              f" {(c - 5 * cp) / cp:.3f} plate; 6 plates {6 * cp / lsb:.2f} C0)")
